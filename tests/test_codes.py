import numpy as np
import pytest

from charter_lna import MeasureError, codes

CODE = np.arange(32)


def table(path, dm_high=(24, 40), dm_low=(20, 36), dp_high=48, dp_low=40, edit=None):
    """Write a codes table whose figures are known: I1 = (a + code)/b mA, I_top = (c - code)/32 mA."""
    rows = []
    for mode, (a, b), c in ((1, dm_high, dp_high), (0, dm_low, dp_low)):
        for pin in (0, 1):
            for code in CODE:
                i1 = 1e-3 * (a + (code if pin == 0 else 16)) / b
                itop = 1e-3 * (c - (code if pin == 1 else 16)) / 32
                ibottom = 4 * i1
                out = 0.30 + 0.002 * code * (1 if mode else -1)
                rows.append([mode, pin, code, i1, ibottom, itop, ibottom - itop, out, 9e-3])
    if edit:
        edit(rows)
    lines = [" ".join(codes.COLUMNS)] + [" ".join(f"{value:.9g}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


def figures(path):
    return dict(codes.figures(path))


def test_known_answers(tmp_path):
    result = figures(table(tmp_path / "codes.txt"))
    assert result["dm_step_max_pct"] == pytest.approx(100 / 36, rel=1e-6)
    assert result["dm_down_pct"] == pytest.approx(40.0, rel=1e-6)
    assert result["dm_up_pct"] == pytest.approx(37.5, rel=1e-6)
    assert result["dp_step_max_pct"] == pytest.approx(100 / 24, rel=1e-6)
    assert result["dp_up_pct"] == pytest.approx(50.0, rel=1e-6)
    assert result["dp_down_pct"] == pytest.approx(100 * 15 / 32, rel=1e-6)
    assert result["dm_monotonic"] == 1 and result["dp_monotonic"] == 1
    assert result["itop_min_ma"] == pytest.approx(9 / 32, rel=1e-6)
    assert result["out_min_v"] == pytest.approx(0.30 - 0.062, rel=1e-6)
    assert result["out_max_v"] == pytest.approx(0.30 + 0.062, rel=1e-6)


def test_worst_mode_is_picked_in_both_orders(tmp_path):
    forward = figures(table(tmp_path / "a.txt"))
    reverse = figures(table(tmp_path / "b.txt", dm_high=(20, 36), dm_low=(24, 40), dp_high=40, dp_low=48))
    for name in ("dm_step_max_pct", "dm_down_pct", "dm_up_pct", "dp_step_max_pct", "dp_up_pct",
                 "dp_down_pct", "itop_min_ma"):
        assert forward[name] == pytest.approx(reverse[name], rel=1e-9), name


def test_ratio_of_par_to_bottom_takes_the_largest(tmp_path):
    def starve(rows):
        rows[5][5] = 1e-5
        rows[5][6] = rows[5][4] - 1e-5

    result = figures(table(tmp_path / "codes.txt", edit=starve))
    row_ratio = 1 - 1e-5 / (4e-3 * 29 / 40)
    assert result["ipar_over_ibottom_max"] == pytest.approx(row_ratio, rel=1e-9)
    assert result["itop_min_ma"] == pytest.approx(0.01, rel=1e-9)


@pytest.mark.parametrize("pin, column", [(0, 3), (1, 5)])
def test_a_reversed_step_is_not_monotonic(tmp_path, pin, column):
    def swap(rows):
        first = 32 * pin + 10
        rows[first][column], rows[first + 1][column] = rows[first + 1][column], rows[first][column]

    result = figures(table(tmp_path / "codes.txt", edit=swap))
    assert result["dm_monotonic" if pin == 0 else "dp_monotonic"] == 0
    assert result["dp_monotonic" if pin == 0 else "dm_monotonic"] == 1


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        codes.figures(tmp_path / "codes.txt")


def test_empty_file_fails(tmp_path):
    (tmp_path / "codes.txt").write_text("")
    with pytest.raises(MeasureError):
        codes.figures(tmp_path / "codes.txt")


def test_garbled_line_fails(tmp_path):
    path = table(tmp_path / "codes.txt")
    lines = path.read_text().splitlines()
    lines[7] = lines[7].replace(lines[7].split()[4], "nan?")
    path.write_text("\n".join(lines))
    with pytest.raises(MeasureError):
        codes.figures(path)


def test_short_sweep_fails(tmp_path):
    path = table(tmp_path / "codes.txt", edit=lambda rows: rows.pop(40))
    with pytest.raises(MeasureError):
        codes.figures(path)


def test_command_fails_without_a_table(tmp_path, measure):
    code, figures_printed, error = measure("codes", tmp_path)
    assert code == 1 and not figures_printed and "codes.txt" in error


def test_report_names_a_starved_code(tmp_path):
    def starve(rows):
        rows[32 + 31][5] = -1e-5
        rows[32 + 31][6] = rows[32 + 31][4] + 1e-5

    clean = codes.report([("tt", table(tmp_path / "a.txt"))])
    starved = codes.report([("tt", table(tmp_path / "b.txt", edit=starve))])
    assert "I_bottom): none." in clean
    assert "DP 31 in high mode" in starved and "none." not in starved
