import numpy as np
from scipy.optimize import least_squares

from . import MeasureError
from .rf import finite, sweep

SOURCE_RESISTANCE = 50.0
COMPRESSION_DB = 1.0


# POWER AND AMPLITUDE

def available_dbm(emf, resistance=SOURCE_RESISTANCE):
    """Available power of a source of peak EMF emf behind resistance, in dBm."""
    return 10 * np.log10(np.square(emf) / (8 * resistance) / 1e-3)


def emf_of(dbm, resistance=SOURCE_RESISTANCE):
    return np.sqrt(8 * resistance * 1e-3 * 10 ** (np.asarray(dbm) / 10))


# POLE PAIR

def pole_pair_response(frequency, gain, f0, q):
    s = 1j * np.asarray(frequency) / f0
    return gain / (1 + s / q + s * s)


def pole_pair(frequency, response, what):
    """Gain, f0 and q of gain / (1 + s/(q w0) + s^2/w0^2) that best fit the magnitude of response in dB.
    The sign of the gain is the response's at its lowest frequency."""
    frequency = sweep(frequency, what)
    response = finite(response, what)
    if response.shape != frequency.shape:
        raise MeasureError(f"{what} has {response.size} points for {frequency.size} frequencies")
    magnitude = 20 * np.log10(np.abs(response))
    finite(magnitude, f"the magnitude of {what}")

    def error(x):
        return 20 * np.log10(np.abs(pole_pair_response(frequency, x[0], x[1] * 1e9, x[2]))) - magnitude

    start = [abs(response[0]), frequency[-1] / 1e9, 0.7]
    result = least_squares(error, start, bounds=([0, 1e-3, 0.05], [np.inf, 1e3, 20]), x_scale=[start[0], 1, 1])
    if not result.success:
        raise MeasureError(f"the pole pair fit of {what} did not converge ({result.message})")
    sign = -1.0 if np.real(response[0]) < 0 else 1.0
    return sign * result.x[0], result.x[1] * 1e9, result.x[2]


# INPUT

def input_parallel(frequency, admittance, at, what):
    """Parallel resistance and capacitance of an admittance at one frequency, interpolated on a log scale."""
    frequency = sweep(frequency, what)
    admittance = finite(admittance, what)
    if not frequency[0] <= at <= frequency[-1]:
        raise MeasureError(f"{what} does not reach {at / 1e6:.6g} MHz")
    conductance = np.interp(np.log(at), np.log(frequency), admittance.real)
    susceptance = np.interp(np.log(at), np.log(frequency), admittance.imag)
    if conductance <= 0:
        raise MeasureError(f"{what} has no positive conductance at {at / 1e6:.6g} MHz")
    return 1 / conductance, susceptance / (2 * np.pi * at)


# CUBIC TERM

def cubic(amplitude_in, amplitude_out, what):
    """Small-signal gain g and cubic coefficient c3 of out = g (v + c3 v^3), from a one-tone sweep.
    The fundamental of that law is g (A + 3/4 c3 A^3), so the gain is a line in A^2. Only the points
    within 1 dB of the smallest input's gain are used, since higher orders bend the line past them."""
    amplitude_in = finite(amplitude_in, f"the input amplitudes of {what}")
    amplitude_out = finite(amplitude_out, f"the output amplitudes of {what}")
    if amplitude_in.shape != amplitude_out.shape or amplitude_in.ndim != 1:
        raise MeasureError(f"{what} needs one output amplitude for each input amplitude")
    if np.any(amplitude_in <= 0) or np.any(np.diff(amplitude_in) <= 0):
        raise MeasureError(f"the input amplitudes of {what} are not positive and rising")
    if np.any(amplitude_out <= 0):
        raise MeasureError(f"the output amplitudes of {what} are not positive")
    gain = amplitude_out / amplitude_in
    inside = np.abs(20 * np.log10(gain / gain[0])) <= COMPRESSION_DB
    if np.count_nonzero(inside) < 3:
        raise MeasureError(f"{what} has {np.count_nonzero(inside)} points within {COMPRESSION_DB} dB "
                           f"of its small-signal gain, and the fit needs three")
    slope, intercept = np.polyfit(np.square(amplitude_in[inside]), gain[inside], 1)
    return intercept, 4 * slope / (3 * intercept)


def intercept_amplitude(c3):
    """Input amplitude of each of two equal tones at which the cubic law's IM3 reaches the fundamental."""
    if c3 == 0 or not np.isfinite(c3):
        raise MeasureError(f"a cubic term of {c3} has no third-order intercept")
    return float(np.sqrt(4 / (3 * abs(c3))))


# TWO-TONE AND COMPRESSION

def intercept_dbm(input_dbm, fundamental_db, im3_db):
    """Input third-order intercept from one two-tone level, each tone's power in dB of any one unit."""
    values = [input_dbm, fundamental_db, im3_db]
    if not all(np.isfinite(value) for value in values):
        raise MeasureError(f"a two-tone level of {input_dbm} dBm gave fundamental {fundamental_db} "
                           f"and IM3 {im3_db}, not all finite")
    if im3_db >= fundamental_db:
        raise MeasureError(f"at {input_dbm} dBm the IM3 ({im3_db:.4g} dB) is not below the fundamental "
                           f"({fundamental_db:.4g} dB), so the level is past compression")
    return input_dbm + (fundamental_db - im3_db) / 2


def compression_point(input_dbm, gain_db, what, drop=COMPRESSION_DB):
    """Input power at which the gain first falls drop dB below its value at the lowest input."""
    input_dbm = finite(input_dbm, f"the input powers of {what}")
    gain_db = finite(gain_db, f"the gains of {what}")
    if input_dbm.shape != gain_db.shape or input_dbm.size < 2 or np.any(np.diff(input_dbm) <= 0):
        raise MeasureError(f"{what} needs rising input powers, one gain each")
    target = gain_db[0] - drop
    below = np.flatnonzero(gain_db <= target)
    if below.size == 0:
        raise MeasureError(f"the gain of {what} does not fall {drop} dB by {input_dbm[-1]:.4g} dBm")
    second = below[0]
    first = second - 1
    share = (target - gain_db[first]) / (gain_db[second] - gain_db[first])
    return float(input_dbm[first] + share * (input_dbm[second] - input_dbm[first]))
