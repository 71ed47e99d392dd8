import pytest

from charter_lna import MeasureError, records

HEADER = "row,where,value,unit,netlist"


def values(path, lines):
    path.write_text("\n".join([HEADER, *lines]) + "\n")
    return path


def config(path):
    path.write_text('[[spec]]\nname = "gain"\nfigure = "ac.gain_db"\nmin = 14.0\n\n'
                    '[[spec]]\nname = "nf"\nfigure = "noise.nf_db"\nmax = 4.0\n')
    return path


def test_table_marks_each_miss(tmp_path):
    rows = records.load_values(values(tmp_path / "values.csv", [
        "gain,hot,13.5,dB,extracted", "gain,cold,15.0,dB,extracted",
        "nf,hot,3.2,dB,extracted", "nf,cold,4.5,dB,extracted"]))
    table = records.corner_table(rows, records.limits_of(config(tmp_path / "rows.toml"))).splitlines()
    assert table[0] == "| Row | Limit | hot | cold |"
    assert table[2] == "| gain | at least 14.0 dB | 13.5 (missed) | 15 |"
    assert table[3] == "| nf | at most 4.0 dB | 3.2 | 4.5 (missed) |"


def test_table_keeps_places_in_either_order(tmp_path):
    rows = records.load_values(values(tmp_path / "values.csv", [
        "gain,cold,15.0,dB,schematic", "gain,hot,13.5,dB,schematic", "nf,hot,3.2,dB,schematic"]))
    table = records.corner_table(rows, {}).splitlines()
    assert table[0] == "| Row | Limit | cold | hot |"
    assert table[3] == "| nf |  dB | not run | 3.2 |"


@pytest.mark.parametrize("lines", [
    ["gain,hot,high,dB,extracted"],
    [],
])
def test_garbled_values_fail(tmp_path, lines):
    with pytest.raises(MeasureError):
        records.load_values(values(tmp_path / "values.csv", lines))


def test_wrong_header_and_missing_file_fail(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,value\ngain,15\n")
    with pytest.raises(MeasureError):
        records.load_values(path)
    with pytest.raises(MeasureError):
        records.load_values(tmp_path / "absent.csv")


def test_code_sweep_reads_each_run(tmp_path):
    for code, figure in ((8, 2.5), (9, 2.25)):
        folder = tmp_path / "spec" / "noise_hi" / f"tt_dp_{float(code)}"
        folder.mkdir(parents=True)
        (folder / "post.log").write_text(f"nf_max_db = {figure + 0.5}\nnf_868_db = {figure}\n")
    table = records.code_sweep(tmp_path, "noise_hi", "tt", "dp", [8, 9], ["nf_868_db", "nf_max_db"])
    assert table == [[8, 2.5, 3.0], [9, 2.25, 2.75]]

    with pytest.raises(MeasureError):
        records.code_sweep(tmp_path, "noise_hi", "tt", "dp", [8, 9], ["nf_300_db"])
    with pytest.raises(MeasureError):
        records.code_sweep(tmp_path, "noise_hi", "tt", "dp", [8, 10], ["nf_868_db"])


def test_cells_say_what_each_block_simulated(tmp_path):
    (tmp_path / "cells.spice").write_text(
        "* The cells of bench ac_hi\n* lna_core, extracted by Magic\n.subckt lna_core A B\nX1 A B r\n.ends\n"
        "* bias_cgm\n.subckt bias_cgm A\n.ends\n")
    assert records.cells_of(tmp_path) == "lna_core extracted by Magic, bias_cgm from its schematic"
    (tmp_path / "cells.spice").write_text(".subckt lna_core A B\n")
    with pytest.raises(MeasureError):
        records.cells_of(tmp_path)


def test_compare_sets_runs_side_by_side(tmp_path):
    for label, top in (("c", 0.92), ("rc", 1.05)):
        (tmp_path / label).mkdir()
        (tmp_path / label / "command.log").write_text(f"itop_ma = {top}\nratio = 4.1\n")
    table = records.compare([("c", tmp_path / "c"), ("rc", tmp_path / "rc")], "command.log").splitlines()
    assert table[0] == "| Figure | c | rc |"
    assert table[2] == "| itop_ma | 0.92 | 1.05 |"

    (tmp_path / "rc" / "command.log").write_text("itop_ma = 1.05\n")
    with pytest.raises(MeasureError):
        records.compare([("c", tmp_path / "c"), ("rc", tmp_path / "rc")], "command.log")


def test_compare_names_the_cells_first(tmp_path, capsys):
    (tmp_path / "post.log").write_text("settle_ramp_us = 0.69\n")
    (tmp_path / "cells.spice").write_text("* lna_core, extracted by Magic\n.subckt lna_core A\n.ends\n")
    assert records.main(["compare", "post.log", "--cells", f"tt={tmp_path}"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[0] == "Cells: lna_core extracted by Magic."
    assert lines[4] == "| settle_ramp_us | 0.69 |"


# PARAMETER SWEEP

def sweep_values(path, lines):
    return records.load_values(values(path, [f"{row},{corner} pad_metal_pf={value},{figure},dB,configured"
                                             for row, corner, value, figure in lines]))


def s11_limits():
    return {"s11_hi": (None, -8.0), "s11_lo": (None, -8.0)}


def every_point(worse_row="s11_lo", worse_corner="hot"):
    """S11 rising with the pad at both corners; one row at one corner misses from 0.3 pF on."""
    lines = []
    for row in ("s11_hi", "s11_lo"):
        for corner in ("cold", "hot"):
            for value, figure in (("0.1", -12.0), ("0.2", -10.0), ("0.3", -9.0)):
                missed = row == worse_row and corner == worse_corner and value == "0.3"
                lines.append((row, corner, value, -7.5 if missed else figure))
    return lines


@pytest.mark.parametrize("row, corner", [("s11_lo", "hot"), ("s11_hi", "cold")])
def test_sweep_finds_the_largest_value_that_holds(tmp_path, row, corner):
    rows = sweep_values(tmp_path / "values.csv", every_point(row, corner))
    grid, swept = records.sweep_grid(rows, ["s11_hi", "s11_lo"], ["cold", "hot"], "pad_metal_pf")
    assert swept == [0.1, 0.2, 0.3]
    assert grid[row][(corner, 0.3)] == -7.5
    assert records.largest_holding(grid, swept, s11_limits()) == (0.2, (0.3, row, corner))

    lines = records.sweep_tables(grid, swept, ["cold", "hot"], "pad_metal_pf", s11_limits(),
                                 {"s11_hi": "dB", "s11_lo": "dB"}).splitlines()
    assert lines[0] == "s11_hi, at most -8.0 dB:"
    assert lines[2] == "| pad_metal_pf | cold | hot |"
    assert "| 0.3 | -7.5 (missed) | -9 |" in lines or "| 0.3 | -9 | -7.5 (missed) |" in lines
    assert lines[-1] == f"Every row holds at every corner up to pad_metal_pf = 0.2. The next value, 0.3, misses {row} at {corner}."


def test_sweep_that_holds_throughout_or_not_at_all(tmp_path):
    rows = sweep_values(tmp_path / "values.csv", every_point(worse_row="none"))
    grid, swept = records.sweep_grid(rows, ["s11_hi", "s11_lo"], ["cold", "hot"], "pad_metal_pf")
    assert records.largest_holding(grid, swept, s11_limits()) == (0.3, None)
    assert records.largest_holding(grid, swept, {"s11_hi": (None, -13.0), "s11_lo": (None, -8.0)}) == (
        None, (0.1, "s11_hi", "cold"))


@pytest.mark.parametrize("lines", [
    [line for line in every_point() if line[1:3] != ("hot", "0.2")],  # a run left no figure
    every_point() + [("s11_hi", "warm", "0.1", -12.0)],  # a corner outside the list
    [(row, corner, "wide" if value == "0.1" else value, figure) for row, corner, value, figure in every_point()],
    [line for line in every_point() if line[0] == "s11_hi"],  # a row missing
    [(row, corner, value, "nan" if value == "0.2" else figure) for row, corner, value, figure in every_point()],
])
def test_incomplete_or_garbled_sweep_fails(tmp_path, lines):
    rows = sweep_values(tmp_path / "values.csv", lines)
    with pytest.raises(MeasureError):
        records.sweep_grid(rows, ["s11_hi", "s11_lo"], ["cold", "hot"], "pad_metal_pf")


def test_sweep_command_fails_without_runs(tmp_path, capsys):
    assert records.main(["sweep", str(tmp_path), str(config(tmp_path / "rows.toml")), "pad_metal_pf", "s11_hi"]) == 1
    assert "no run folders" in capsys.readouterr().err
