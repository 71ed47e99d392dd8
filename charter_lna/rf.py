import numpy as np
import skrf

from . import MeasureError

BOLTZMANN = 1.380649e-23  # J/K
T0 = 290.0  # K, reference temperature of the noise figure


# CONVERSIONS

def db20(values):
    with np.errstate(divide="ignore"):
        return 20 * np.log10(np.abs(values))


def noise_figure_db(inoise, resistance=50.0):
    # inoise is referred to the source voltage, and the source resistor itself is noiseless in the deck
    density = np.abs(inoise) ** 2
    return 10 * np.log10(1 + density / (4 * BOLTZMANN * T0 * resistance))


def mhz(frequency):
    return f"{frequency / 1e6:.6g} MHz"


# CHECKS

def finite(values, what):
    values = np.asarray(values)
    bad = np.count_nonzero(~np.isfinite(values))
    if bad:
        raise MeasureError(f"{what} is not finite at {bad} of {values.size} points")
    return values


def sweep(frequency, what):
    frequency = np.asarray(frequency)
    if np.iscomplexobj(frequency):
        if np.any(frequency.imag != 0):
            raise MeasureError(f"{what} has a complex frequency")
        frequency = frequency.real
    if frequency.ndim != 1 or frequency.size < 2:
        raise MeasureError(f"{what} needs at least two frequency points")
    finite(frequency, f"the frequency of {what}")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise MeasureError(f"the frequency of {what} is not positive and strictly increasing")
    return frequency


def cover(frequency, low, high, what):
    # ngspice steps a decade sweep in floating point, so an end point may miss its nominal value by a few ulp
    slack = 1e-9
    if low < frequency[0] * (1 - slack) or high > frequency[-1] * (1 + slack):
        raise MeasureError(
            f"the sweep of {what} runs from {mhz(frequency[0])} to {mhz(frequency[-1])}, "
            f"and does not reach {mhz(low)} to {mhz(high)}")


# PICKS

def value_at(frequency, values_db, at, what):
    cover(frequency, at, at, what)
    value = float(np.interp(np.log(at), np.log(frequency), values_db))
    return float(finite(value, f"{what} at {mhz(at)}"))


def band(frequency, values_db, low, high, what):
    cover(frequency, low, high, what)
    inside = values_db[(frequency > low) & (frequency < high)]
    edges = np.interp(np.log([low, high]), np.log(frequency), values_db)
    picks = np.concatenate(([edges[0]], inside, [edges[1]]))
    return finite(picks, f"{what} from {mhz(low)} to {mhz(high)}")


def edges_3db(frequency, gain_db, what):
    finite(gain_db, what)
    peak = int(np.argmax(gain_db))
    target = gain_db[peak] - 3.0
    where = f"3 dB below its peak of {gain_db[peak]:.4g} dB at {mhz(frequency[peak])}"

    below = np.flatnonzero(gain_db[:peak] <= target)
    if below.size == 0:
        raise MeasureError(f"{what} does not fall {where} before the sweep start at {mhz(frequency[0])}")
    above = np.flatnonzero(gain_db[peak:] <= target)
    if above.size == 0:
        raise MeasureError(f"{what} does not fall {where} before the sweep end at {mhz(frequency[-1])}")

    low = _crossing(frequency, gain_db, below[-1], below[-1] + 1, target)
    high = _crossing(frequency, gain_db, peak + above[0] - 1, peak + above[0], target)
    return low, high


def _crossing(frequency, values_db, first, second, target):
    share = (target - values_db[first]) / (values_db[second] - values_db[first])
    return float(np.exp(np.log(frequency[first]) + share * np.log(frequency[second] / frequency[first])))


# TWO-PORTS

def two_port(frequency, s11, s12, s21, s22, z0=50.0):
    s = np.empty((len(frequency), 2, 2), dtype=complex)
    s[:, 0, 0] = s11
    s[:, 0, 1] = s12
    s[:, 1, 0] = s21
    s[:, 1, 1] = s22
    return skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="hz"), s=s, z0=z0)


def rollett(network):
    s = network.s
    delta = np.abs(s[:, 0, 0] * s[:, 1, 1] - s[:, 0, 1] * s[:, 1, 0])
    with np.errstate(divide="ignore", invalid="ignore"):
        k = np.asarray(network.stability, dtype=float)
    return k, delta


# TRANSIENT

def tone(time, values, frequency, window, what):
    time = finite(np.asarray(time).real, f"the time of {what}")
    values = finite(np.asarray(values).real, what)
    if time.size < 2 or np.any(np.diff(time) < 0):
        raise MeasureError(f"the time of {what} is not an increasing record")
    start = time[-1] - window
    if start < time[0] - 1e-9 * window:
        raise MeasureError(
            f"{what} spans {(time[-1] - time[0]) * 1e9:.6g} ns, "
            f"shorter than the {window * 1e9:.6g} ns window")

    # resample the last window finely enough that the sum stands for the integral
    native = np.count_nonzero(time >= start)
    count = max(4096, 4 * native)
    grid = start + window * np.arange(count) / count
    samples = np.interp(grid, time, values)
    phasor = 2 / count * np.sum(samples * np.exp(-2j * np.pi * frequency * (grid - start)))
    return float(abs(phasor))
