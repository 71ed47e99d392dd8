import numpy as np
import pytest

from charter_lna import MeasureError, fit, rf

FREQUENCY = np.geomspace(100e6, 3e9, 120)


# POLE PAIR

@pytest.mark.parametrize("gain, f0, q", [(-12.4, 2.27e9, 0.42), (8.0, 1.1e9, 1.3)])
def test_pole_pair_is_recovered(gain, f0, q):
    response = fit.pole_pair_response(FREQUENCY, gain, f0, q)
    found = fit.pole_pair(FREQUENCY, response, "a synthetic pole pair")
    assert found == pytest.approx((gain, f0, q), rel=1e-4)


def test_pole_pair_refuses_garbled_response():
    response = fit.pole_pair_response(FREQUENCY, 10, 2e9, 0.5)
    response[7] = np.nan
    with pytest.raises(MeasureError, match="not finite"):
        fit.pole_pair(FREQUENCY, response, "a response")
    with pytest.raises(MeasureError, match="points"):
        fit.pole_pair(FREQUENCY, response[:-1], "a response")


# INPUT

def test_input_parallel_reads_resistance_and_capacitance():
    admittance = 1 / 50.5 + 2j * np.pi * FREQUENCY * 1.2e-12
    rin, cin = fit.input_parallel(FREQUENCY, admittance, 868e6, "an input")
    assert rin == pytest.approx(50.5, rel=1e-6)
    assert cin == pytest.approx(1.2e-12, rel=1e-3)
    with pytest.raises(MeasureError, match="does not reach"):
        fit.input_parallel(FREQUENCY, admittance, 5e9, "an input")
    with pytest.raises(MeasureError, match="no positive conductance"):
        fit.input_parallel(FREQUENCY, -admittance.real + 0j, 868e6, "an input")


# CUBIC TERM AND INTERCEPT

def fundamental_of_cubic(gain, c3, amplitude):
    return gain * (amplitude + 0.75 * c3 * amplitude ** 3)


def test_cubic_recovers_gain_and_sign():
    amplitude = np.geomspace(1e-3, 0.2, 12)
    for c3 in (-147.0, 60.0):
        gain, found = fit.cubic(amplitude, np.abs(fundamental_of_cubic(9.8, c3, amplitude)), "a cubic law")
        assert gain == pytest.approx(9.8, rel=1e-6)
        assert found == pytest.approx(c3, rel=1e-6)


def test_cubic_needs_points_before_compression():
    amplitude = np.array([0.05, 0.07, 0.09])
    with pytest.raises(MeasureError, match="within 1.0 dB"):
        fit.cubic(amplitude, fundamental_of_cubic(10, -147.0, amplitude), "a compressed sweep")
    with pytest.raises(MeasureError, match="not positive"):
        fit.cubic(amplitude, -amplitude, "a sweep of negative amplitudes")
    with pytest.raises(MeasureError, match="rising"):
        fit.cubic(amplitude[::-1], amplitude, "a reversed sweep")


def two_tone_record(gain, c3, amplitude, f1=868e6, f2=869e6, points=200_000):
    time = np.arange(points + 1) / points * 1e-6
    v = amplitude * (np.sin(2 * np.pi * f1 * time) + np.sin(2 * np.pi * f2 * time))
    return time, gain * (v + c3 * v ** 3)


def test_two_tone_intercept_of_a_known_cubic():
    # a cubic's IM3 meets the fundamental where each tone's amplitude is sqrt(4 / (3 |c3|))
    c3 = -147.0
    amplitude = 2e-3
    time, out = two_tone_record(10.0, c3, amplitude)
    tones = [rf.tone(time, out, frequency, 1e-6, "a two-tone record") for frequency in (868e6, 867e6)]
    level_db = 20 * np.log10(amplitude)
    intercept_db = fit.intercept_dbm(level_db, 20 * np.log10(tones[0]), 20 * np.log10(tones[1]))
    expected_db = 20 * np.log10(fit.intercept_amplitude(c3))
    assert intercept_db == pytest.approx(expected_db, abs=0.02)
    # twice the cubic term moves the intercept by 1.5 dB
    assert 20 * np.log10(fit.intercept_amplitude(2 * c3)) == pytest.approx(expected_db - 3.01, abs=0.01)


def test_intercept_refuses_a_level_past_compression():
    with pytest.raises(MeasureError, match="past compression"):
        fit.intercept_dbm(-5.0, -20.0, -18.0)
    with pytest.raises(MeasureError, match="not all finite"):
        fit.intercept_dbm(-30.0, float("nan"), -80.0)
    with pytest.raises(MeasureError, match="no third-order intercept"):
        fit.intercept_amplitude(0.0)


# COMPRESSION

def test_compression_point_interpolates_the_first_crossing():
    level = np.array([-40.0, -30.0, -20.0, -10.0])
    gain = np.array([20.0, 19.9, 19.0, 15.0])
    assert fit.compression_point(level, gain, "a sweep") == pytest.approx(-20.0)
    gain = np.array([20.0, 19.5, 18.5, 15.0])
    assert fit.compression_point(level, gain, "a sweep") == pytest.approx(-25.0)
    with pytest.raises(MeasureError, match="does not fall"):
        fit.compression_point(level, np.array([20.0, 19.9, 19.8, 19.5]), "a sweep")


def test_available_power_round_trip():
    assert fit.available_dbm(fit.emf_of(-10.0)) == pytest.approx(-10.0)
    # 0.2 V EMF behind 50 ohm makes 0.1 mW available
    assert fit.available_dbm(0.2) == pytest.approx(-10.0, abs=1e-9)
