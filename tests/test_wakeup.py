import math

import numpy as np
import pytest

from charter_lna import MeasureError, bias, raw, wakeup
from test_bias import extracted_core

VDD = 1.8
EDGE = wakeup.EDGE_MIDDLE
FINALS = {"idd": 9e-3, "i1": 1.7e-3, "ibottom": 7e-3, "itop": 0.93e-3, "ibias": 20e-6}
TAUS = {"idd": 0.6e-6, "i1": 0.5e-6, "ibottom": 0.7e-6, "itop": 0.8e-6, "ibias": 0.2e-6}


def coarse_time():
    stop = wakeup.EDGE + wakeup.EDGE_TIME + wakeup.HOLD
    return np.append(np.arange(0, stop - 1e-9, 20e-9), stop)


def supply_and_en(time, en_rises=True):
    supply = VDD * np.clip(time / wakeup.RAMP, 0, 1)
    if not en_rises:
        return supply, np.full(time.size, VDD)
    en = VDD * np.clip((time - wakeup.EDGE) / wakeup.EDGE_TIME, 0, 1)
    return supply, en


def currents_record(folder, taus=TAUS, en=None, edge=EDGE):
    """Every branch at its leakage in power-down, then rising to its final value after EN's edge."""
    time = coarse_time()
    supply, rising = supply_and_en(time)
    vectors = {"time": time, "v(vdd)": supply, "v(en)": rising if en is None else en}
    for branch, final in FINALS.items():
        elapsed = np.clip(time - edge, 0, None)
        values = np.where(time < edge, 1e-9, final * (1 - np.exp(-elapsed / taus[branch])))
        vectors["i(vdd)" if branch == "idd" else branch] = -values if branch == "idd" else values
    raw.write(folder / "wakeup.raw", "Transient Analysis", vectors)


def window_record(folder, name, gain_db, waking=True, end=None):
    """The RF window's record: coarse steps from the ramp, then 5 ps steps once the tone and LO run."""
    end = EDGE + wakeup.WINDOW_AFTER if end is None else end
    start = end - wakeup.RF_LEAD
    time = np.concatenate((np.arange(0, start, 2e-9), start + np.arange(0, wakeup.RF_LEAD + 1e-15, 5e-12)))
    time[-1] = end
    supply, en = supply_and_en(time, waking)
    running = time >= start
    rfin = 0.8 + np.where(running, 0.5e-3 * np.sin(2 * np.pi * 868e6 * (time - start)), 0.0)
    out = (0.3 + 10 ** (gain_db / 20) * (rfin - 0.8)
           + np.where(running, 0.05 * np.sin(2 * np.pi * 840e6 * (time - start) + 0.4), 0.0))
    raw.write(folder / f"{name}.raw", "Transient Analysis",
              {"time": time, "v(vdd)": supply, "v(en)": en, "v(rfin)": rfin, "v(out)": out})


def every_record(folder, gain_db=17.0, reference_db=17.5):
    currents_record(folder)
    window_record(folder, "wakeup_window", gain_db)
    window_record(folder, "reference_window", reference_db, waking=False)


# CURRENTS

def test_known_settling(tmp_path):
    currents_record(tmp_path)
    figures = dict(wakeup.currents(tmp_path / "wakeup.raw"))

    # each branch rises from nothing, so it enters a 2% band after tau ln 50, counted from EN's 50% point
    for branch, tau in TAUS.items():
        assert figures[f"settle_{branch}_us"] == pytest.approx(tau * 1e6 * math.log(50), abs=0.02), branch
    assert figures["settle_us"] == pytest.approx(0.8 * math.log(50), abs=0.02)
    assert figures["ibias_ua"] == pytest.approx(20.0, abs=0.01)


@pytest.mark.parametrize("slowest", ["i1", "ibias"])
def test_worst_branch_in_either_order(tmp_path, slowest):
    taus = dict(TAUS, **{slowest: 1.2e-6})
    currents_record(tmp_path, taus=taus)
    figures = dict(wakeup.currents(tmp_path / "wakeup.raw"))
    assert figures["settle_us"] == pytest.approx(1.2 * math.log(50), abs=0.02)
    assert figures["settle_us"] == figures[f"settle_{slowest}_us"]


def test_time_counts_from_en_not_from_the_ramp(tmp_path):
    # currents that start 1 us after EN's edge read 1 us slower
    currents_record(tmp_path, edge=EDGE + 1e-6)
    figures = dict(wakeup.currents(tmp_path / "wakeup.raw"))
    assert figures["settle_us"] == pytest.approx(1 + 0.8 * math.log(50), abs=0.02)


def test_en_falling_fails(tmp_path):
    time = coarse_time()
    falling = VDD - supply_and_en(time)[1]
    currents_record(tmp_path, en=np.minimum(falling, VDD * np.clip(time / wakeup.RAMP, 0, 1)))
    with pytest.raises(MeasureError, match="must rise once"):
        wakeup.currents(tmp_path / "wakeup.raw")


def test_unsettled_branch_fails(tmp_path):
    currents_record(tmp_path, taus=dict(TAUS, itop=8e-6))
    with pytest.raises(MeasureError, match="itop"):
        wakeup.currents(tmp_path / "wakeup.raw")


# GAIN

@pytest.mark.parametrize("gain_db, reference_db", [(17.0, 17.5), (17.5, 17.0)])
def test_gain_error_in_either_direction(tmp_path, gain_db, reference_db):
    every_record(tmp_path, gain_db, reference_db)
    figures = dict(wakeup.figures(tmp_path))
    assert figures["gain_db"] == pytest.approx(gain_db, abs=0.01)
    assert figures["reference_gain_db"] == pytest.approx(reference_db, abs=0.01)
    assert figures["gain_error_db"] == pytest.approx(0.5, abs=0.01)


def test_window_at_the_wrong_time_fails(tmp_path):
    window_record(tmp_path, "wakeup_window", 17.0, end=EDGE + 2 * wakeup.WINDOW_AFTER)
    with pytest.raises(MeasureError, match="after EN's edge"):
        wakeup.window(tmp_path / "wakeup_window.raw", True)


def test_reference_with_en_low_fails(tmp_path):
    window_record(tmp_path, "reference_window", 17.0, waking=True)
    with pytest.raises(MeasureError, match="not held high"):
        wakeup.window(tmp_path / "reference_window.raw", False)


# RECORDS AND RUNS

def test_missing_and_garbled_records_fail(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        wakeup.figures(tmp_path)

    every_record(tmp_path)
    path = tmp_path / "reference_window.raw"
    path.write_bytes(path.read_bytes()[:-4000])
    with pytest.raises(MeasureError, match="truncated"):
        wakeup.figures(tmp_path)

    path.write_bytes(b"Title: not a raw file\n\x00\xff")
    with pytest.raises(MeasureError):
        wakeup.figures(tmp_path)


def test_failed_simulation_fails(tmp_path):
    deck = "broken deck\nv1 a 0 1\nr1 a b 1k\nx1 b 0 missing_cell\n.control\ntran 1n 10n\n.endc\n.end\n"
    with pytest.raises(MeasureError, match="ngspice failed"):
        wakeup.simulate(tmp_path, "broken", deck)


def test_command_outside_signoff_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert wakeup.main() != 0
    assert "SIGNOFF_DIR" in capsys.readouterr().err


def test_command_without_branches_fails(tmp_path, monkeypatch, capsys):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* no cells\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    assert wakeup.main() == 1
    output = capsys.readouterr()
    assert not output.out and "branch" in output.err


# DECKS

def test_branch_currents_add_every_finger(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(extracted_core(swap=True))
    probes = bias.branches(netlist.read_text(), wanted=tuple(bias.BRANCHES))
    deck = wakeup.currents_deck(tmp_path / "header.spice", netlist, probes)
    i1 = next(line for line in deck.splitlines() if line.startswith("let i1 = "))
    assert i1.count(" + ") == 19 and " - " not in i1
    assert "alter @ven[pwl] = [ 0 0 5e-06 0 5.01e-06 $&vsupply ]" in deck


def test_window_ends_five_microseconds_after_the_edge(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n")
    waking = wakeup.window_deck(tmp_path / "header.spice", netlist, True)
    reference = wakeup.window_deck(tmp_path / "header.spice", netlist, False)
    assert "tran 5p 1.0005e-05 0 5e-09 uic" in waking and "tran 5p 1.0005e-05 0 5e-09 uic" in reference
    assert "alter @ven[pwl]" in waking and "alter @ven[pwl]" not in reference
    assert ".param trf=9.905e-06" in waking
