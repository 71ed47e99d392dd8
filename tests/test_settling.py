import math

import numpy as np
import pytest

from charter_lna import raw

VDD = 1.8
FALL = 60.005e-6  # 50% points of 10 ns edges at 60 and 110 us
RISE = 110.005e-6
OFF = 160.005e-6  # EN's edges at 160 and 210 us
ON = 210.005e-6
RAMP = 10e-6


def decay(time, start, before, after, tau):
    """Steps from before to after at start with time constant tau."""
    elapsed = np.clip(time - start, 0, None)
    return np.where(time < start, before, after + (before - after) * np.exp(-elapsed / tau))


def pin(time, edges):
    """High, then low from the first edge and high again from the second, with 10 ns edges."""
    level = np.full(time.size, VDD)
    for at, after in zip(edges, (0.0, VDD)):
        level = np.where(time >= at + 5e-9, after, np.where(time <= at - 5e-9, level, VDD / 2))
    return level


def record(folder, mode_edges=(FALL, RISE), en_edges=(OFF, ON), out_tau_low=3e-6, off_tau=0.2e-6):
    time = np.arange(0, 260e-6 + 1e-12, 5e-9)
    supply = VDD * np.clip(time / RAMP, 0, 1)
    mode = pin(time, mode_edges)
    en = pin(time, en_edges)

    # supply current: 9 mA high, 5.5 mA low, starting at 18 mA after the ramp; each
    # state starts to change as MODE leaves its level, 5 ns before the 50% point
    fall, rise = FALL - 5e-9, RISE - 5e-9
    current = decay(time, RAMP, 18e-3, 9e-3, 1e-6)
    current = decay(time, fall, current, 5.5e-3, 0.5e-6)
    current = decay(time, rise, current, 9e-3, 2e-6)

    # power-down: 0.1 uA, then back to 9 mA after EN rises
    off, on = OFF - 5e-9, ON - 5e-9
    current = decay(time, off, current, 0.1e-6, off_tau)
    current = decay(time, on, current, 9e-3, 1.5e-6)

    # OUT: 0.34 V high, 0.30 V low, from 0 V after the ramp
    out = decay(time, RAMP, 0.0, 0.34, 2e-6)
    out = decay(time, fall, out, 0.30, out_tau_low)
    out = decay(time, rise, out, 0.34, 1e-6)

    # OUT drifts up by leakage in power-down, 4 mV a microsecond, and returns after EN rises
    out = np.where((time >= off) & (time < on), 0.34 + 4e3 * (time - off), out)
    out = decay(time, on, 0.34 + 4e3 * (on - off), 0.34, 1e-6) * (time >= on) + out * (time < on)

    raw.write(folder / "settling.raw", "Transient Analysis",
              {"time": time, "v(vdd)": supply, "v(mode)": mode, "v(en)": en, "v(out)": out, "i(vdd)": -current})


def test_known_settling(tmp_path, measure):
    record(tmp_path)
    code, figures, error = measure("settling", tmp_path)
    assert code == 0, error

    # an exponential of time constant tau enters a band b after a step d at tau ln(d/b),
    # counted here from the 50% point of MODE's edge
    expected = {
        "settle_ramp_idd_us": 1 * math.log(9 / 0.09),
        "settle_ramp_out_us": 2 * math.log(0.34 / 0.01),
        "settle_to_low_idd_us": 0.5 * math.log(3.5 / 0.055) - 0.005,
        "settle_to_low_out_us": 3 * math.log(0.04 / 0.01) - 0.005,
        "settle_to_high_idd_us": 2 * math.log(3.5 / 0.09) - 0.005,
        "settle_to_high_out_us": 1 * math.log(0.04 / 0.01) - 0.005,
        "settle_power_down_us": 0.2 * math.log(9 / 0.09) - 0.005,
        "settle_wake_idd_us": 1.5 * math.log(9 / 0.09) - 0.005,
        "settle_wake_out_us": 1 * math.log(0.2 / 0.01) - 0.005,
    }
    for name, value in expected.items():
        assert figures[name] == pytest.approx(value, abs=0.01), name
    assert figures["settle_ramp_us"] == pytest.approx(expected["settle_ramp_out_us"], abs=0.01)
    assert figures["settle_to_low_us"] == pytest.approx(expected["settle_to_low_out_us"], abs=0.01)
    assert figures["settle_to_high_us"] == pytest.approx(expected["settle_to_high_idd_us"], abs=0.01)
    assert figures["settle_wake_us"] == pytest.approx(expected["settle_wake_idd_us"], abs=0.01)
    assert figures["idd_high_ma"] == pytest.approx(9.0, abs=1e-3)
    assert figures["idd_low_ma"] == pytest.approx(5.5, abs=1e-3)
    assert figures["out_low_v"] == pytest.approx(0.30, abs=1e-4)


def test_mode_rising_first_fails(tmp_path, measure):
    record(tmp_path, mode_edges=(RISE, FALL))
    code, _, error = measure("settling", tmp_path)
    assert code != 0
    assert "fall once and then rise once" in error


def test_power_down_time_follows_the_collapse(tmp_path, measure):
    # twice the time constant, twice the time
    record(tmp_path, off_tau=0.4e-6)
    code, figures, error = measure("settling", tmp_path)
    assert code == 0, error
    assert figures["settle_power_down_us"] == pytest.approx(0.4 * math.log(9 / 0.09) - 0.005, abs=0.01)


def test_en_rising_first_fails(tmp_path, measure):
    record(tmp_path, en_edges=(ON, OFF))
    code, _, error = measure("settling", tmp_path)
    assert code != 0
    assert "v(en)" in error and "fall once and then rise once" in error


def test_en_falling_before_mode_rises_fails(tmp_path, measure):
    record(tmp_path, en_edges=(100e-6, ON))
    code, _, error = measure("settling", tmp_path)
    assert code != 0
    assert "before MODE has risen again" in error


def test_unsettled_state_fails(tmp_path, measure):
    record(tmp_path, out_tau_low=30e-6)
    code, _, error = measure("settling", tmp_path)
    assert code != 0
    assert "lengthen the state" in error


def test_missing_and_garbled_records_fail(tmp_path, measure):
    code, _, error = measure("settling", tmp_path)
    assert code != 0
    assert "no such file" in error

    record(tmp_path)
    path = tmp_path / "settling.raw"
    path.write_bytes(path.read_bytes()[:-4000])
    code, _, error = measure("settling", tmp_path)
    assert code != 0
    assert "truncated" in error


def test_missing_vector_fails(tmp_path, measure):
    time = np.linspace(0, 1e-6, 100)
    raw.write(tmp_path / "settling.raw", "Transient Analysis", {"time": time, "v(vdd)": time, "v(out)": time})
    code, _, error = measure("settling", tmp_path)
    assert code != 0
    assert "lacks vector" in error
