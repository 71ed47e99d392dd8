import hashlib
import json

import pytest

from charter_lna import MeasureError, datasheet

CORNERS = '[[corner]]\nname = "tt"\n\n[[corner]]\nname = "hot"\n\n'
LIMITS = (CORNERS
          + '[[spec]]\nname = "gain"\nfigure = "ac.gain_db"\nmin = 14.0\nunit = "dB"\n\n'
          + '[[spec]]\nname = "nf_mc"\nfigure = "noise.nf_db"\nmax = 3.5\nunit = "dB"\nsamples = 3\ncorners = ["tt"]\n\n'
          + '[[spec]]\nname = "iip3"\nfigure = "model.iip3_dbm"\nmin = -10.0\nunit = "dBm"\nstretch = true\ncorners = ["tt"]\n')
SCHEMATIC = CORNERS + '[[spec]]\nname = "step"\nfigure = "codes.step_pct"\nmax = 3.0\nunit = "%"\n'
EXTRACTED = "* The cells of bench {bench}\n* lna_core, extracted by Magic\n.subckt lna_core A\n.ends\n* bias_cgm\n.subckt bias_cgm A\n.ends\n"
DRAWN = "* The cells of bench {bench}\n* lna_core\n.subckt lna_core A\n.ends\n"


def run(root, name, values, cells, inputs=None):
    folder = root / "build" / "signoff" / name
    for bench, text in cells.items():
        (folder / "spec" / bench / "tt").mkdir(parents=True)
        (folder / "spec" / bench / "tt" / "cells.spice").write_text(text.format(bench=bench))
    (folder / "spec").mkdir(parents=True, exist_ok=True)
    (folder / "spec" / "values.csv").write_text("row,where,value,unit,netlist\n" + "\n".join(values) + "\n")
    report = {"version": "1.6c", "name": name, "verdict": "OPEN", "inputs": inputs or {}, "checks": {}}
    (folder / "report.json").write_text(json.dumps(report))
    return folder


@pytest.fixture
def project(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "lna.limits.toml").write_text(LIMITS)
    (tmp_path / "signoff" / "lna.toml").write_text('include = "signoff/lna.limits.toml"\n')
    (tmp_path / "signoff" / "lna_schematic.toml").write_text(SCHEMATIC)
    (tmp_path / "core.gds").write_bytes(b"drawn")
    digest = hashlib.sha256(b"drawn").hexdigest()
    run(tmp_path, "lna", ["gain,tt,19.5,dB,schematic", "gain,hot,13.9,dB,schematic",
                          "nf_mc,tt sample 1,2.3,dB,schematic", "nf_mc,tt sample 2,2.6,dB,schematic",
                          "nf_mc,tt sample 3,2.4,dB,schematic"],
        {"ac": EXTRACTED, "noise": EXTRACTED}, {"core.gds": digest})
    run(tmp_path, "lna_schematic", ["step,tt,2.4,%,schematic"], {"codes": DRAWN})
    return tmp_path


def table(configs=("signoff/lna.toml", "signoff/lna_schematic.toml")):
    return datasheet.rows_table(datasheet.load_runs(list(configs))).splitlines()


def test_every_row_at_every_corner_with_its_source(project):
    lines = table()
    assert lines[0] == "| Row | Source | Configuration | Limit | tt | hot |"
    assert lines[2] == "| gain | extracted | lna.toml | at least 14 dB | 19.5 dB | 13.9 dB (missed) |"
    assert lines[3] == "| nf_mc | extracted | lna.toml | at most 3.5 dB | 2.6 dB, worst of 3 samples |  |"
    assert lines[4] == "| iip3 (stretch) | model | lna.toml | at least -10 dBm | not run |  |"
    assert lines[5] == "| step | schematic | lna_schematic.toml | at most 3 % | 2.4 % | not run |"


def test_missing_figure_is_not_run(project):
    values = project / "build" / "signoff" / "lna" / "spec" / "values.csv"
    values.write_text("row,where,value,unit,netlist\ngain,tt,19.5,dB,schematic\n")
    lines = table(["signoff/lna.toml"])
    assert lines[2] == "| gain | extracted | lna.toml | at least 14 dB | 19.5 dB | not run |"
    assert lines[3] == "| nf_mc | not run | lna.toml | at most 3.5 dB | not run |  |"


@pytest.mark.parametrize("content", [None, "", "{\"version\": \"1.6c\"}", "[1, 2]", "verdict: PASS"])
def test_missing_or_garbled_report_fails(project, content):
    path = project / "build" / "signoff" / "lna" / "report.json"
    if content is None:
        path.unlink()
    else:
        path.write_text(content)
    with pytest.raises(MeasureError):
        table()


def test_changed_layout_fails(project):
    (project / "core.gds").write_bytes(b"redrawn")
    with pytest.raises(MeasureError, match="core.gds changed"):
        table()


def test_splice_fills_the_markers_or_adds_the_section():
    body = "| Row |\n|---|"
    added = datasheet.splice("# Datasheet\n\nText.\n", body)
    assert added.endswith(f"{datasheet.SECTION}\n\n{datasheet.BEGIN}\n{body}\n{datasheet.END}\n")
    assert datasheet.splice(added, "new") == added.replace(body, "new")
    assert datasheet.splice(datasheet.splice(added, "new"), body) == added

    with pytest.raises(MeasureError):
        datasheet.splice(f"# Datasheet\n{datasheet.END}\n{datasheet.BEGIN}\n", body)
    with pytest.raises(MeasureError):
        datasheet.splice(f"# Datasheet\n{datasheet.BEGIN}\n", body)
