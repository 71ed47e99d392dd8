import math

import numpy as np
import pytest

from charter_lna import MeasureError, antenna, raw
from test_bias import SCHEMATIC, extracted_core

W = 2 * math.pi * antenna.FREQUENCY
PERIODS = antenna.SETTLE + antenna.WINDOW
GATE, D1, VDD, DTB = "xdut.xcore.xamp.g", "xdut.xcore.xamp.d1", "vdd", "xdut.xcore.xamp.dtb"
PAIRS = {("m1", "drain"): {("rfin", D1)}, ("m1", "source"): {("rfin", "0")},
         ("mtop", "drain"): {(GATE, VDD), (GATE, DTB)}}


def record(path, dc=0.3, board=20e-9, top_swing=0.9, switched_swing=0.5, garble=None):
    """One RF run with known answers: a 1 V source with 25 mV of DC, harmonics of 20 and 10 mV at the
    antenna, RFIN at dc with 0.9 V of swing, board nA of DC under 5 mA of RF through the board
    capacitor, and half-wave diode currents, on time points that an adaptive step would give."""
    steps = 1 + 0.5 * np.sin(np.arange(PERIODS * 400) * 0.37) ** 2
    time = np.concatenate(([0.0], np.cumsum(steps)))
    time *= PERIODS * antenna.PERIOD / time[-1]
    phase = W * time
    vectors = {
        "time": time,
        "v(tx)": 0.025 + np.sin(phase),
        "v(ant)": 0.6 * np.sin(phase) + 0.3 * np.cos(phase) + 0.02 * np.sin(2 * phase) + 0.01 * np.cos(3 * phase),
        "v(rfin)": dc + 0.9 * np.sin(phase),
        "i(vboard)": board + 5e-3 * np.sin(phase + 0.4) + 1e-3 * np.cos(2 * phase),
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
    figures = dict(antenna.read_window(record(tmp_path / "antenna.raw"), antenna.WINDOW, PAIRS))

    assert figures["rfin_dc_v"] == pytest.approx(0.3, abs=1e-6)
    assert figures["rfin_min_v"] == pytest.approx(-0.6, abs=2e-3)
    assert figures["rfin_max_v"] == pytest.approx(1.2, abs=2e-3)

    assert figures["esd_down_peak_ua"] == pytest.approx(200, rel=1e-3)
    assert figures["esd_down_average_ua"] == pytest.approx(200 / math.pi, rel=1e-3)
    assert figures["esd_up_peak_ua"] == pytest.approx(-1e-3)
    assert figures["esd_up_average_ua"] == pytest.approx(-1e-3)

    # the power that reaches the antenna node from the source: (0.3 - (0.6^2 + 0.3^2 + 0.02^2 + 0.01^2)/2) / 25 W
    assert figures["board_current_ua"] == pytest.approx(0.02, abs=1e-3)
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
                                       antenna.WINDOW, PAIRS))
    assert figures["mtop_gate_drain_v"] == pytest.approx(max(top, switched), abs=2e-3)


@pytest.mark.parametrize("board", [-50e-9, 0.0, 50e-9])
def test_board_current_to_a_nanoampere_under_milliamperes(tmp_path, board):
    path = record(tmp_path / "search.raw", board=board)
    assert antenna.board_current(path, 3) == pytest.approx(board, abs=1e-9)
    assert antenna.esd_peaks(path, 3) == pytest.approx({"up": -1e-9, "down": 2e-4}, rel=1e-3)


def test_average_of_a_ramp_between_time_points():
    time = np.array([0.0, 0.3, 1.1, 2.0])
    assert antenna.average(time, 2 * time, 0.5, 1.5) == pytest.approx(2.0)


def test_short_missing_or_garbled_record_fails(tmp_path):
    path = record(tmp_path / "antenna.raw")
    with pytest.raises(MeasureError, match="short of"):
        antenna.read_window(path, PERIODS + 1, PAIRS)
    with pytest.raises(MeasureError):
        antenna.read_window(tmp_path / "absent.raw", antenna.WINDOW, PAIRS)
    with pytest.raises(MeasureError, match="not finite"):
        antenna.read_window(record(tmp_path / "nan.raw", garble="v(rfin)"), antenna.WINDOW, PAIRS)
    (tmp_path / "text.raw").write_text("not a raw file\n")
    with pytest.raises(MeasureError):
        antenna.board_current(tmp_path / "text.raw", 3)
    raw.write(tmp_path / "lacking.raw", "Transient Analysis", {"time": np.arange(10) * 1e-12, "v(tx)": np.zeros(10)})
    with pytest.raises(MeasureError, match="i\\(vboard\\)"):
        antenna.board_current(tmp_path / "lacking.raw", 3)


# SEARCHES

SETTLED = antenna.SEARCH_LEVEL / 245e3  # at RFIN's DC resistance with EN low, tt

@pytest.mark.parametrize("start", [0.0, 1.2])
def test_level_found_from_either_side(start):
    calls = []

    def current_at(level):
        calls.append(level)
        # a diode's exponential below the root, a resistor's line above it
        return level, 1e-3 * math.expm1((level - 0.21) / 0.05) if level < 0.21 else 5e-3 * (level - 0.21)

    level, current = antenna.find_level(current_at, start, SETTLED)
    assert level == pytest.approx(0.21, abs=antenna.SEARCH_BRACKET)
    assert len(calls) <= antenna.SEARCH_RUNS


def test_level_found_at_once_when_settled():
    assert antenna.find_level(lambda level: (level, 1e-9), 0.8, SETTLED) == (0.8, 1e-9)


def test_level_found_where_runs_land_off_the_asked_level():
    def current_at(level):
        ran = level + 3e-3
        return ran, 4e-6 * (ran - 0.5)

    level, current = antenna.find_level(current_at, 0.8, SETTLED)
    assert abs(current) <= SETTLED or level == pytest.approx(0.5, abs=antenna.SEARCH_BRACKET)
    assert current == pytest.approx(4e-6 * (level - 0.5))


def test_level_without_a_root_fails():
    with pytest.raises(MeasureError, match="not found"):
        antenna.find_level(lambda level: (level, -1e-3), 0.0, SETTLED)


@pytest.mark.parametrize("side", ["up", "down"])
def test_quiet_level_from_either_diode(side):
    def peaks_at(dbm):
        return {"up": 1e-9, "down": 1e-9, side: 5e-6 if dbm > 3 else 0.5e-6}

    assert antenna.quiet_level(peaks_at) == 3


@pytest.mark.parametrize("onset, expected, tries", [(13, 12, [10, 12, 14]), (11, 10, [10, 12]),
                                                    (20, 16, [10, 12, 14, 16])])
def test_quiet_level_above_the_first(onset, expected, tries):
    tried = []

    def peaks_at(dbm):
        tried.append(dbm)
        return {"up": 1e-9, "down": 5e-6 if dbm >= onset else 1e-9}

    assert antenna.quiet_level(peaks_at) == expected
    assert tried == tries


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


# STOPPED RUNS

def fake_ngspice(stopping, message="doAnalyses: TRAN:  Timestep too small; time = 8.69896e-10"):
    """A stand-in for the checked ngspice run that stops, as the kit's diode can, at the levels in stopping."""
    def simulate(folder, name, text):
        level = float(text)
        (folder / f"{name}.log").write_text(message if level in stopping else "done\n")
        if level in stopping:
            raise MeasureError(f"ngspice failed on {name}.sp")
        return folder / f"{name}.raw"
    return simulate


def test_stopped_level_runs_again_beside_it(tmp_path, monkeypatch):
    stopping = {0.8454, 0.8454 + antenna.NUDGES[1]}
    monkeypatch.setattr(antenna, "simulate", fake_ngspice(stopping))
    ran = []
    level, path = antenna.run_level(tmp_path, "antenna_+10dbm", lambda name, level: repr(level), 0.8454, ran)
    assert level == pytest.approx(0.8454 + antenna.NUDGES[2])
    assert ran == ["antenna_+10dbm_0", "antenna_+10dbm_1", "antenna_+10dbm_2"]
    assert path == tmp_path / "antenna_+10dbm_2.raw"


def test_level_that_always_stops_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(antenna, "simulate", fake_ngspice({0.5 + nudge for nudge in antenna.NUDGES}))
    with pytest.raises(MeasureError, match="every level"):
        antenna.run_level(tmp_path, "antenna_+10dbm", lambda name, level: repr(level), 0.5, [])


def test_other_failures_are_not_run_again(tmp_path, monkeypatch):
    monkeypatch.setattr(antenna, "simulate", fake_ngspice({0.5}, message="Error: unknown subckt"))
    ran = []
    with pytest.raises(MeasureError, match="ngspice failed"):
        antenna.run_level(tmp_path, "antenna_+10dbm", lambda name, level: repr(level), 0.5, ran)
    assert ran == ["antenna_+10dbm_0"]
