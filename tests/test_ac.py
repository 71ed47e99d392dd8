import shutil

import numpy as np
import pytest
from scipy.optimize import brentq

from charter_lna import raw

LOW_POLE = 1 / (2 * np.pi * 1e3 * 1.59154943e-12)  # component values of bandpass_ac.cir
HIGH_POLE = 1 / (2 * np.pi * 1e3 * 53.0516477e-15)


def band_pass(frequency, low, high, gain=1.0):
    x = 1j * frequency / low
    return gain * x / (1 + x) / (1 + 1j * frequency / high)


def db(value):
    return 20 * np.log10(np.abs(value))


def edges(response, low, high):
    peak = np.sqrt(low * high)
    target = db(response(peak)) - 3.0
    return (brentq(lambda f: db(response(f)) - target, low / 100, peak),
            brentq(lambda f: db(response(f)) - target, peak, high * 100))


def write_ac(folder, frequency, gain):
    rfin = 0.5 * np.exp(0.3j) * np.ones(frequency.size)
    raw.write(folder / "ac.raw", "AC Analysis", {"frequency": frequency + 0j, "v(rfin)": rfin, "v(out)": gain * rfin})


def test_band_pass_deck(ngspice, measure):
    folder = ngspice("bandpass_ac.cir")
    code, figures, error = measure("ac", folder)
    assert code == 0, error

    def response(f):
        return band_pass(f, LOW_POLE, HIGH_POLE, 4.0)

    low, high = edges(response, LOW_POLE, HIGH_POLE)
    assert figures["f3db_low_mhz"] == pytest.approx(low / 1e6, rel=2e-3)
    assert figures["f3db_high_mhz"] == pytest.approx(high / 1e6, rel=2e-3)
    assert figures["gain_868_db"] == pytest.approx(db(response(868e6)), abs=0.01)
    assert figures["gain_min_db"] == pytest.approx(min(db(response(300e6)), db(response(960e6))), abs=0.01)


def test_ascii_raw_reads_the_same(ngspice, measure, tmp_path_factory):
    binary = ngspice("bandpass_ac.cir")
    ascii = tmp_path_factory.mktemp("ascii")
    shutil.copy(binary / "ac_ascii.raw", ascii / "ac.raw")
    binary_code, binary_figures, binary_error = measure("ac", binary)
    ascii_code, ascii_figures, ascii_error = measure("ac", ascii)
    assert binary_code == 0, binary_error
    assert ascii_code == 0, ascii_error
    assert binary_figures and binary_figures == ascii_figures


def test_single_poles_far_apart(tmp_path, measure):
    frequency = np.logspace(3, 12, 9 * 200 + 1)
    write_ac(tmp_path, frequency, band_pass(frequency, 1e6, 20e9, 10.0))
    code, figures, error = measure("ac", tmp_path)
    assert code == 0, error

    # 3 dB down, not half power, lies 0.24 % beyond each pole
    low, high = edges(lambda f: band_pass(f, 1e6, 20e9), 1e6, 20e9)
    assert low == pytest.approx(1.0024e6, rel=2e-4)
    assert figures["f3db_low_mhz"] == pytest.approx(low / 1e6, rel=1e-4)
    assert figures["f3db_high_mhz"] == pytest.approx(high / 1e6, rel=1e-4)


@pytest.mark.parametrize("high_pass", [False, True])
def test_edge_outside_sweep_fails(tmp_path, measure, high_pass):
    frequency = np.logspace(6, 11, 101)
    low, high = (1e3, 2e9) if high_pass is False else (50e6, 1e15)
    write_ac(tmp_path, frequency, band_pass(frequency, low, high))
    code, _, error = measure("ac", tmp_path)
    assert code != 0
    assert ("sweep start" if high_pass is False else "sweep end") in error


TILT_FREQUENCY = np.concatenate(([1e6], np.logspace(8, 9.5, 31), [1e11]))


@pytest.mark.parametrize("slope", [4.0, -4.0])
def test_least_gain_at_either_edge(tmp_path, measure, slope):
    gain_db = 20 + slope * np.log10(TILT_FREQUENCY / 868e6)
    gain_db[[0, -1]] = 0.0
    write_ac(tmp_path, TILT_FREQUENCY, 10 ** (gain_db / 20))
    code, figures, error = measure("ac", tmp_path)
    assert code == 0, error
    worst = 300e6 if slope > 0 else 960e6
    assert figures["gain_min_db"] == pytest.approx(20 + slope * np.log10(worst / 868e6), abs=1e-4)
    assert figures["gain_868_db"] == pytest.approx(20.0, abs=1e-4)


@pytest.mark.parametrize("order", [(12.0, 15.0), (15.0, 12.0)])
def test_least_gain_inside_band(tmp_path, measure, order):
    gain_db = np.full(TILT_FREQUENCY.size, 20.0)
    gain_db[[0, -1]] = 0.0
    inside = np.flatnonzero((TILT_FREQUENCY > 300e6) & (TILT_FREQUENCY < 960e6))
    gain_db[inside[1]], gain_db[inside[-2]] = order
    gain_db[inside[0] - 2] = 10.0  # out of band, must be ignored
    write_ac(tmp_path, TILT_FREQUENCY, 10 ** (gain_db / 20))
    code, figures, error = measure("ac", tmp_path)
    assert code == 0, error
    assert figures["gain_min_db"] == pytest.approx(12.0, abs=1e-4)
