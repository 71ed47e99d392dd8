import math

import numpy as np
import pytest

from charter_lna import MeasureError, bias, raw, wakeup
from test_bias import extracted_core

VDD = 1.8
EDGE = wakeup.EDGE_MIDDLE
FINALS = {"idd": 9e-3, "i1": 1.7e-3, "ibottom": 7e-3, "itop": 0.93e-3, "ibias": 20e-6}
TAUS = {"idd": 0.6e-6, "i1": 0.5e-6, "ibottom": 0.7e-6, "itop": 0.8e-6, "ibias": 0.2e-6}


def record_time(rise=wakeup.EDGE, stop=None, following=20e-9):
    """Fine points through the ramp, a microsecond apart in the power-down, and following apart from EN's rise to stop."""
    stop = rise + wakeup.EDGE_TIME + wakeup.HOLD if stop is None else stop
    ramp = np.linspace(0, wakeup.RAMP, 101)
    fall = wakeup.FALL + np.linspace(0, wakeup.EDGE_TIME, 11)
    quiet = np.concatenate((np.arange(wakeup.RAMP, wakeup.FALL, 1e-6), fall, np.arange(fall[-1], rise - 0.5e-6, 1e-6)))
    after = np.append(np.arange(rise, stop - following / 2, following), [rise + wakeup.EDGE_TIME, stop])
    return np.unique(np.concatenate((ramp, quiet, after[after <= stop])))


def supply_and_en(time, en_rises=True, rise=wakeup.EDGE, fall=wakeup.FALL):
    """The supply's ramp, and EN high from the start, low from fall and high again from rise."""
    supply = VDD * np.clip(time / wakeup.RAMP, 0, 1)
    if not en_rises:
        return supply, np.full(time.size, VDD)
    low = np.clip((time - fall) / wakeup.EDGE_TIME, 0, 1) - np.clip((time - rise) / wakeup.EDGE_TIME, 0, 1)
    return supply, VDD * (1 - low)


def currents_record(folder, taus=TAUS, en=None, edge=EDGE, rise=wakeup.EDGE):
    """Every branch at its leakage in power-down, then rising to its final value after edge."""
    time = record_time(min(rise, edge))
    supply, rising = supply_and_en(time, rise=rise)
    vectors = {"time": time, "v(vdd)": supply, "v(en)": rising if en is None else en(time)}
    for branch, final in FINALS.items():
        elapsed = np.clip(time - edge, 0, None)
        values = np.where(time < edge, 1e-9, final * (1 - np.exp(-elapsed / taus[branch])))
        vectors["i(vdd)" if branch == "idd" else branch] = -values if branch == "idd" else values
    raw.write(folder / "wakeup.raw", "Transient Analysis", vectors)


def window_record(folder, name, gain_db, waking=True, end=None, rise=wakeup.EDGE):
    """The RF window's record: coarse steps from the ramp, then 5 ps steps once the tone and LO run."""
    end = rise + wakeup.EDGE_TIME / 2 + wakeup.WINDOW_AFTER if end is None else end
    start = end - wakeup.RF_LEAD
    time = np.concatenate((record_time(min(rise, start), start), start + np.arange(5e-12, wakeup.RF_LEAD + 1e-15, 5e-12)))
    time[-1] = end
    supply, en = supply_and_en(time, waking, rise)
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


def pulse(deck, name):
    """Start, corner and count of the breakpoint source vNAME in a deck."""
    line = next(line for line in deck.splitlines() if line.startswith(f"v{name} {name} 0 pulse("))
    low, high, start, rise, fall, width, period, count = (float(word) for word in line[line.index("(") + 1:-1].split())
    assert (low, high) == (0, 1) and rise == fall == width and period == pytest.approx(3 * rise, rel=1e-9)
    return start, rise, int(count)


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
    def falling(time):
        return supply_and_en(time, rise=np.inf)[1]

    currents_record(tmp_path, en=falling)
    with pytest.raises(MeasureError, match="must fall once and then rise once"):
        wakeup.currents(tmp_path / "wakeup.raw")


@pytest.mark.parametrize("power_down", [4e-6, 1.9e-3, 2.1e-3])
def test_power_down_other_than_two_milliseconds_fails(tmp_path, power_down):
    rise = wakeup.FALL + power_down
    currents_record(tmp_path, edge=rise + wakeup.EDGE_TIME / 2, rise=rise)
    with pytest.raises(MeasureError, match="rises .* us later"):
        wakeup.currents(tmp_path / "wakeup.raw")


def test_power_down_from_the_supply_ramp_fails(tmp_path):
    # EN low from the ramp on leaves the board capacitor uncharged when the power-down starts
    def low_from_the_ramp(time):
        return supply_and_en(time, fall=wakeup.RAMP - wakeup.EDGE_TIME, rise=wakeup.RAMP + wakeup.POWER_DOWN)[1]

    currents_record(tmp_path, en=low_from_the_ramp, rise=wakeup.RAMP + wakeup.POWER_DOWN)
    with pytest.raises(MeasureError, match="EN falls"):
        wakeup.currents(tmp_path / "wakeup.raw")


def test_slow_wake_up_is_measured(tmp_path):
    # a wake-up longer than 10 us reads as a figure, not as a refusal
    currents_record(tmp_path, taus=dict(TAUS, itop=3e-6))
    figures = dict(wakeup.currents(tmp_path / "wakeup.raw"))
    assert figures["settle_us"] == pytest.approx(3 * math.log(50), abs=0.02)
    assert figures["settle_us"] == figures["settle_itop_us"]


def test_bias_read_twenty_microseconds_after_the_edge(tmp_path):
    # a slow bias is still 0.7% short 20 us after the edge, and within 0.01% of its final value at the record's end
    currents_record(tmp_path, taus=dict(TAUS, ibias=4e-6))
    figures = dict(wakeup.currents(tmp_path / "wakeup.raw"))
    assert figures["ibias_ua"] == pytest.approx(20 * (1 - math.exp(-5)), abs=0.002)
    assert figures["settle_ibias_us"] == pytest.approx(4 * math.log(50), abs=0.02)


def test_short_record_fails(tmp_path):
    time = record_time(stop=wakeup.EDGE + wakeup.BIAS_AFTER)
    supply, en = supply_and_en(time)
    vectors = {"time": time, "v(vdd)": supply, "v(en)": en, "i(vdd)": -np.full(time.size, 9e-3)}
    vectors.update({branch: np.full(time.size, FINALS[branch]) for branch in wakeup.BRANCHES})
    raw.write(tmp_path / "wakeup.raw", "Transient Analysis", vectors)
    with pytest.raises(MeasureError, match="short of 40 us"):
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


def test_window_after_a_short_power_down_fails(tmp_path):
    window_record(tmp_path, "wakeup_window", 17.0, rise=wakeup.FALL + 4e-6)
    with pytest.raises(MeasureError, match="rises .* us later"):
        wakeup.window(tmp_path / "wakeup_window.raw", True)


@pytest.mark.parametrize("end", [wakeup.FALL + 4e-6 + wakeup.WINDOW_AFTER, EDGE + wakeup.WINDOW_AFTER + 1e-6])
def test_reference_at_another_time_after_the_supply_fails(tmp_path, end):
    window_record(tmp_path, "reference_window", 17.0, waking=False, end=end)
    with pytest.raises(MeasureError, match="after the time of EN's edge in the waking run"):
        wakeup.window(tmp_path / "reference_window.raw", False)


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

def decks(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(extracted_core(swap=True))
    probes = bias.branches(netlist.read_text(), wanted=wakeup.BRANCHES)
    header = tmp_path / "header.spice"
    return (wakeup.currents_deck(header, netlist, probes), wakeup.window_deck(header, netlist, True),
            wakeup.window_deck(header, netlist, False))


def test_branch_currents_add_every_finger(tmp_path):
    deck = decks(tmp_path)[0]
    i1 = next(line for line in deck.splitlines() if line.startswith("let i1 = "))
    assert i1.count(" + ") == 19 and " - " not in i1
    assert "alter @ven[pwl] = [ 0 $&vsupply 5.1e-05 $&vsupply 5.101e-05 0 0.002051 0 0.00205101 $&vsupply ]" in deck


def test_every_deck_holds_ten_nanofarads_on_the_board(tmp_path):
    for deck in decks(tmp_path):
        sources = [line for line in deck.splitlines() if line.startswith("xsource ")]
        assert sources == ["xsource vs rfin source50 cboard=4.7n"]
        assert "vdd vdd 0 pwl 0 0 1e-06 {vdd}" in deck.splitlines()


def test_currents_follow_at_a_bounded_step(tmp_path):
    deck = decks(tmp_path)[0]
    assert "tran 2e-08 0.00209101 0 1e-05 uic" in deck and ".option method=gear" in deck

    # breakpoints at most 20 ns apart from the edge through the bias reading, then at most 500 ns to the end
    start, corner, count = pulse(deck, "clock")
    assert start == wakeup.EDGE and corner <= 20e-9
    assert start + 3 * corner * count == pytest.approx(wakeup.EDGE + 20e-6, abs=1e-12)
    start, corner, count = pulse(deck, "tail")
    assert start == pytest.approx(wakeup.EDGE + 20e-6, abs=1e-12) and corner <= 500e-9
    assert start + 3 * corner * count == pytest.approx(0.00209101, abs=1e-12)


def test_window_ends_five_microseconds_after_the_edge(tmp_path):
    _, waking, reference = decks(tmp_path)
    assert "tran 5p 0.002056005 0 1e-05 uic" in waking and "tran 5p 0.002056005 0 1e-05 uic" in reference
    assert "alter @ven[pwl]" in waking and "alter @ven[pwl]" not in reference
    assert ".param trf=0.002055905" in waking

    # breakpoints at most 20 ns apart from the edge until the tone and the LO start
    start, corner, count = pulse(waking, "clock")
    assert start == wakeup.EDGE and corner <= 20e-9
    assert start + 3 * corner * count == pytest.approx(0.002055905, abs=1e-12)


def test_reference_differs_in_en_and_breakpoints_alone(tmp_path):
    _, waking, reference = decks(tmp_path)
    waking, reference = waking.splitlines(), reference.splitlines()
    clock = next(line for line in waking if line.startswith("vclock "))
    written = "write {}.raw v(vdd) v(en) v(rfin) v(out)"
    assert [line for line in waking if line not in reference] == [
        waking[0], clock, wakeup.en_pwl(), written.format("wakeup_window")]
    assert [line for line in reference if line not in waking] == [reference[0], written.format("reference_window")]
