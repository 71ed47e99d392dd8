import math

import numpy as np
import pytest

from charter_lna import MeasureError, antenna, raw
from test_bias import SCHEMATIC, extracted_core

W = 2 * math.pi * antenna.FREQUENCY
PERIODS = antenna.READ_SETTLE + antenna.READ_WINDOW
GATE, D1, VDD, DTB = "xdut.xcore.xamp.g", "xdut.xcore.xamp.d1", "vdd", "xdut.xcore.xamp.dtb"
PAIRS = {("m1", "drain"): {("rfin", D1)}, ("m1", "source"): {("rfin", "0")},
         ("mtop", "drain"): {(GATE, VDD), (GATE, DTB)}}


def record(path, dc=0.3, ramp=1e-3, top_swing=0.9, switched_swing=0.5, garble=None):
    """One read run with known answers: a 1 V source with 25 mV of DC, harmonics of 20 and 10 mV at the
    antenna, RFIN at dc with 0.9 V of swing and a 1 mV ramp over the window, and half-wave diode currents."""
    time = np.arange(PERIODS * 400 + 1) * antenna.PERIOD / 400
    phase = W * time
    window_start = time[-1] - antenna.READ_WINDOW * antenna.PERIOD
    ramp_part = ramp * np.clip((time - window_start) / (time[-1] - window_start), 0, None)
    vectors = {
        "time": time,
        "v(tx)": 0.025 + np.sin(phase),
        "v(ant)": 0.6 * np.sin(phase) + 0.3 * np.cos(phase) + 0.02 * np.sin(2 * phase) + 0.01 * np.cos(3 * phase),
        "v(rfin)": dc + 0.9 * np.sin(phase) + ramp_part,
        "i(vdd)": np.full(time.size, -20e-6),
        "esd_up": np.full(time.size, -1e-9),
        "esd_down": 2e-4 * np.clip(-np.sin(phase), 0, None),
        f"v({D1})": np.full(time.size, 1.0),
        f"v({GATE})": top_swing * np.sin(phase),
        "v(vdd)": np.zeros(time.size),
        f"v({DTB})": (top_swing - switched_swing) * np.sin(phase),
    }
    if garble:
        vectors[garble][len(time) // 2] = np.nan
    raw.write(path, "Transient Analysis", vectors)
    return path


# EMF

def test_emf_gives_the_antenna_power():
    assert antenna.emf_of(10) == pytest.approx(1.0)
    assert antenna.emf_of(-10) == pytest.approx(0.1)


# WINDOW

def test_known_window(tmp_path):
    figures = dict(antenna.read_window(record(tmp_path / "antenna.raw"), antenna.READ_WINDOW, PAIRS))

    assert figures["rfin_dc_v"] == pytest.approx(0.3005, abs=1e-5)
    assert figures["rfin_min_v"] == pytest.approx(-0.6, abs=2e-3)
    assert figures["rfin_max_v"] == pytest.approx(1.2, abs=2e-3)
    assert figures["rfin_drift_mv"] == pytest.approx(0.5, abs=0.01)

    assert figures["esd_down_peak_ua"] == pytest.approx(200, rel=1e-3)
    assert figures["esd_down_average_ua"] == pytest.approx(200 / math.pi, rel=1e-3)
    assert figures["esd_up_peak_ua"] == pytest.approx(-1e-3)
    assert figures["esd_up_average_ua"] == pytest.approx(-1e-3)

    # 25 mV of DC over 25 ohm, and the power that reaches the antenna node from the source:
    # (0.3 - (0.6^2 + 0.3^2 + 0.02^2 + 0.01^2)/2) / 25 W
    assert figures["board_current_ua"] == pytest.approx(1000, rel=1e-3)
    assert figures["absorbed_mw"] == pytest.approx(2.99, rel=1e-3)
    assert figures["harmonic2_dbm"] == pytest.approx(10 * math.log10(0.02 ** 2 / 50 / 1e-3), abs=0.01)
    assert figures["harmonic3_dbm"] == pytest.approx(10 * math.log10(0.01 ** 2 / 50 / 1e-3), abs=0.01)
    assert figures["idd_ua"] == pytest.approx(20)

    assert figures["m1_gate_drain_v"] == pytest.approx(1.6, abs=2e-3)
    assert figures["m1_gate_source_v"] == pytest.approx(1.2, abs=2e-3)


@pytest.mark.parametrize("top, switched", [(0.9, 0.5), (0.5, 0.9)])
def test_largest_gate_oxide_in_either_order(tmp_path, top, switched):
    # the gate against VDD swings top, against the switched half's drain switched
    figures = dict(antenna.read_window(record(tmp_path / "antenna.raw", top_swing=top, switched_swing=switched),
                                       antenna.READ_WINDOW, PAIRS))
    assert figures["mtop_gate_drain_v"] == pytest.approx(max(top, switched), abs=2e-3)


def test_board_current_and_peaks_of_the_window_alone(tmp_path):
    path = record(tmp_path / "search.raw")
    assert antenna.board_current(path, 3) == pytest.approx(1e-3, rel=1e-3)
    assert antenna.esd_peaks(path, 3) == pytest.approx({"up": -1e-9, "down": 2e-4}, rel=1e-3)


def test_short_missing_or_garbled_record_fails(tmp_path):
    path = record(tmp_path / "antenna.raw")
    with pytest.raises(MeasureError, match="short of"):
        antenna.read_window(path, PERIODS + 1, PAIRS)
    with pytest.raises(MeasureError):
        antenna.read_window(tmp_path / "absent.raw", antenna.READ_WINDOW, PAIRS)
    with pytest.raises(MeasureError, match="not finite"):
        antenna.read_window(record(tmp_path / "nan.raw", garble="v(rfin)"), antenna.READ_WINDOW, PAIRS)
    (tmp_path / "text.raw").write_text("not a raw file\n")
    with pytest.raises(MeasureError):
        antenna.board_current(tmp_path / "text.raw", 3)
    raw.write(tmp_path / "lacking.raw", "Transient Analysis", {"time": np.arange(10) * 1e-12, "v(tx)": np.zeros(10)})
    with pytest.raises(MeasureError, match="v\\(ant\\)"):
        antenna.board_current(tmp_path / "lacking.raw", 3)


# SEARCHES

@pytest.mark.parametrize("start", [0.0, 1.2])
def test_level_found_from_either_side(start):
    calls = []

    def current_at(level):
        calls.append(level)
        # a diode's exponential below the root, a resistor's line above it
        return 1e-3 * math.expm1((level - 0.21) / 0.05) if level < 0.21 else 5e-3 * (level - 0.21)

    level, current = antenna.find_level(current_at, start)
    assert level == pytest.approx(0.21, abs=antenna.SEARCH_BRACKET)
    assert len(calls) <= antenna.SEARCH_RUNS


def test_level_found_at_once_when_settled():
    assert antenna.find_level(lambda level: 1e-9, 0.8) == (0.8, 1e-9)


def test_level_without_a_root_fails():
    with pytest.raises(MeasureError, match="not found"):
        antenna.find_level(lambda level: -1e-3, 0.0)


@pytest.mark.parametrize("side", ["up", "down"])
def test_quiet_level_from_either_diode(side):
    def peaks_at(dbm):
        return {"up": 1e-9, "down": 1e-9, side: 5e-6 if dbm > 3 else 0.5e-6}

    assert antenna.quiet_level(peaks_at) == 3


def test_quiet_level_fails_when_every_level_conducts():
    with pytest.raises(MeasureError, match="every level"):
        antenna.quiet_level(lambda dbm: {"up": 2e-6, "down": 0.0})


# NETS

def test_schematic_gate_oxide_pairs():
    pairs = antenna.oxide_pairs(SCHEMATIC)
    assert pairs[("m1", "drain")] == {("rfin", "xdut.xcore.xamp.d1")}
    assert pairs[("m1", "source")] == {("rfin", "0")}
    assert pairs[("mtop", "drain")] == {(GATE, "vdd"), (GATE, DTB)}
    assert pairs[("mtop", "source")] == {(GATE, "xdut.xcore.xamp.ox")}


@pytest.mark.parametrize("swap", [False, True])
def test_extracted_gate_oxide_pairs(swap):
    pairs = antenna.oxide_pairs(extracted_core(swap=swap))
    assert pairs[("m1", "drain")] == {("rfin", "xdut.xcore.xamp_d1__a_1t2")}
    assert pairs[("mbottom", "drain")] == {("rfin", "xdut.xcore.xamp_ox"), ("rfin", "xdut.xcore.xamp_dbb")}
    assert pairs[("mtop", "drain")] == {("xdut.xcore.xamp_g", "vdd"), ("xdut.xcore.xamp_g", "xdut.xcore.xamp_dtb")}


def test_netlist_without_the_amplifier_fails():
    with pytest.raises(MeasureError, match="m1"):
        antenna.oxide_pairs(SCHEMATIC.replace("RFIN VSS VSS", "OUT VSS VSS"))
