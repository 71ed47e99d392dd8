import numpy as np
import pytest

from charter_lna import raw, rf

RF = 868e6
LO = 840e6


def write_record(folder, time, rfin, out):
    raw.write(folder / "function.raw", "Transient Analysis", {"time": time, "v(rfin)": rfin, "v(out)": out})


def record(end):
    # uneven steps of 2 to 8 ps, as a simulator with step control leaves them
    steps = np.random.default_rng(7).uniform(2e-12, 8e-12, int(end / 2e-12))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return time[time <= end]


def test_tone_amplitude():
    time = record(50e-9)
    values = 0.3 * np.cos(2 * np.pi * RF * time - 0.7) + 0.1 * np.sin(2 * np.pi * LO * time) - 0.2
    assert rf.tone(time, values, RF, 30 / LO, "v(out)") == pytest.approx(0.3, rel=1e-3)
    assert rf.tone(time, values, LO, 30 / LO, "v(out)") == pytest.approx(0.1, rel=1e-3)


def test_mixer_deck(ngspice, measure):
    folder = ngspice("mixer_function.cir")
    code, figures, error = measure("function", folder)
    assert code == 0, error
    assert figures["gain_db"] == pytest.approx(17.50, abs=0.01)


def test_synthetic_record(tmp_path, measure):
    time = record(60e-9)
    rfin = 0.01 * np.sin(2 * np.pi * RF * time + 0.3) + 0.002 * np.sin(2 * np.pi * LO * time)
    out = 0.075 * np.sin(2 * np.pi * RF * time + 1.1) + 0.3 * np.sin(2 * np.pi * LO * time + 0.2) + 0.45

    # start-up with twice the gain, before the last window
    out += np.where(time < 20e-9, 0.075 * np.sin(2 * np.pi * RF * time + 1.1), 0.0)
    write_record(tmp_path, time, rfin, out)
    code, figures, error = measure("function", tmp_path)
    assert code == 0, error
    assert figures["gain_db"] == pytest.approx(17.50, abs=0.01)


def test_short_record_fails(tmp_path, measure):
    time = record(35e-9)
    tone = np.sin(2 * np.pi * RF * time)
    write_record(tmp_path, time, tone, 7.5 * tone)
    code, _, error = measure("function", tmp_path)
    assert code != 0
    assert "shorter than" in error
