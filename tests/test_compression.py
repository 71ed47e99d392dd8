import pytest

from charter_lna import MeasureError, compression


def run_folder(path, **figures):
    path.mkdir(parents=True)
    (path / "command.log").write_text("".join(f"{name} = {value}\n" for name, value in figures.items()))
    return path


def test_record_gives_each_corner_against_the_first_version(tmp_path):
    tt = run_folder(tmp_path / "tt", gain_hi_db=21.0, p1db_hi_dbm=-17.05, gain_lo_db=20.1, p1db_lo_dbm=-16.5)
    ff = run_folder(tmp_path / "ff", gain_hi_db=20.0, p1db_hi_dbm=-16.0, gain_lo_db=19.0, p1db_lo_dbm=-15.5)
    text = compression.record([("tt", tt), ("ff_cold", ff)])
    assert "| tt | 21.00 | -17.1 | -20.0 | -19.3 | +2.2 | 20.10 | -16.5 | -20.1 |" in text
    assert "| ff_cold | 20.00 | -16.0 | -18.2 |  |  | 19.00 | -15.5 | -18.4 |" in text


def test_record_fails_on_a_missing_figure(tmp_path):
    tt = run_folder(tmp_path / "tt", gain_hi_db=21.0, p1db_hi_dbm=-17.0)
    with pytest.raises(MeasureError, match="p1db_lo_dbm"):
        compression.record([("tt", tt)])
