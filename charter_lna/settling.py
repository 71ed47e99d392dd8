import numpy as np

from . import MeasureError, raw

CURRENT_TOLERANCE = 0.01  # of the final supply current
LEVEL_TOLERANCE = 0.010  # V, on OUT's DC level
FINAL_SHARE = 0.1  # the last tenth of a state gives its final value
RAMP_END = 1e-4  # the ramp ends where the supply is this close to its final value, relative


# PICKS

def ramp_end(time, supply, what):
    """First time the supply is within RAMP_END of its final value."""
    final = supply[-1]
    if final <= 0:
        raise MeasureError(f"{what} ends at {final:.4g} V, so the supply never came up")
    reached = np.flatnonzero(supply >= final * (1 - RAMP_END))
    return float(time[reached[0]])


def crossings(time, values, level):
    """Times at which values pass through level, each with +1 for a rise and -1 for a fall."""
    above = values >= level
    found = []
    for index in np.flatnonzero(above[1:] != above[:-1]):
        start, stop = values[index], values[index + 1]
        share = (level - start) / (stop - start)
        found.append((float(time[index] + share * (time[index + 1] - time[index])), 1 if stop > start else -1))
    return found


def mode_edges(time, mode, supply, what):
    """MODE's fall and then its rise, the only two edges allowed, each as (departure, 50% point).

    A state's final value is taken before the departure, where MODE last sat within 1% of the
    supply of its old level, so that the edge itself never enters it."""
    full = supply[-1]
    edges = crossings(time, mode, 0.5 * full)
    if [direction for _, direction in edges] != [-1, 1]:
        seen = ", ".join(f"{'rise' if direction > 0 else 'fall'} at {at * 1e6:.4g} us" for at, direction in edges)
        raise MeasureError(f"{what} must fall once and then rise once, and it has {seen or 'no edge'}")
    found = []
    for (at, direction), old in zip(edges, (full, 0.0)):
        resting = np.flatnonzero((time < at) & (np.abs(mode - old) <= 0.01 * full))
        if resting.size == 0:
            raise MeasureError(f"{what} never rests at {old:.3g} V before its edge at {at * 1e6:.4g} us")
        found.append((float(time[resting[-1]]), at))
    return found


def settle_time(time, values, start, stop, tolerance, relative, what):
    """Time from start until values stay within tolerance of their final value before stop."""
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 20:
        raise MeasureError(f"{what} holds fewer than 20 points from {start * 1e6:.4g} to {stop * 1e6:.4g} us")
    span, values = time[inside], values[inside]
    tail = values[span >= stop - FINAL_SHARE * (stop - start)]
    final = tail.mean()
    band = tolerance * abs(final) if relative else tolerance
    if band <= 0:
        raise MeasureError(f"{what} ends at zero, so a relative band has no width")

    # a slow tail would move the final value itself, so the last tenth must be flat
    if abs(tail[-1] - tail[0]) > 0.1 * band:
        raise MeasureError(
            f"{what} still moves by {abs(tail[-1] - tail[0]):.3g} over the last tenth of its "
            f"{(stop - start) * 1e6:.4g} us state, so its final value is not known; lengthen the state")

    outside = np.flatnonzero(np.abs(values - final) > band)
    if outside.size == 0:
        return 0.0, float(final)
    last = outside[-1]
    if last + 1 >= span.size:
        raise MeasureError(f"{what} is still outside its band at {stop * 1e6:.4g} us")

    # the return into the band is placed between the last point outside and the next one
    error = np.abs(values[[last, last + 1]] - final)
    share = (error[0] - band) / (error[0] - error[1])
    settled = span[last] + share * (span[last + 1] - span[last]) - start
    if settled > 0.5 * (stop - start):
        raise MeasureError(
            f"{what} takes {settled * 1e6:.4g} us of a {(stop - start) * 1e6:.4g} us state to settle, "
            "so its final value is not known; lengthen the state")
    return float(settled), float(final)


# BENCH

def figures(path):
    plot = raw.load(path, ["time", "v(vdd)", "v(mode)", "v(out)", "i(vdd)"])
    time = np.real(plot["time"])
    if time.size < 2 or np.any(np.diff(time) <= 0):
        raise MeasureError(f"the time of {path} is not strictly increasing")
    supply, mode, out = (np.real(plot[name]) for name in ("v(vdd)", "v(mode)", "v(out)"))
    current = -np.real(plot["i(vdd)"])
    for name, values in (("v(vdd)", supply), ("v(mode)", mode), ("v(out)", out), ("i(vdd)", current)):
        if not np.all(np.isfinite(values)):
            raise MeasureError(f"{name} of {path} is not finite")

    powered = ramp_end(time, supply, f"v(vdd) of {path}")
    (leave_high, fall), (leave_low, rise) = mode_edges(time, mode, supply, f"v(mode) of {path}")
    if not powered < leave_high:
        raise MeasureError(f"MODE falls at {fall * 1e6:.4g} us in {path}, before the supply is up")
    states = [("ramp", "high", powered, leave_high), ("to_low", "low", fall, leave_low),
              ("to_high", "high", rise, time[-1])]

    results = []
    finals = {}
    for name, level, start, stop in states:
        current_us, current_final = settle_time(time, current, start, stop, CURRENT_TOLERANCE, True,
                                                f"the supply current after {name} in {path}")
        out_us, out_final = settle_time(time, out, start, stop, LEVEL_TOLERANCE, False,
                                        f"OUT after {name} in {path}")
        results += [(f"settle_{name}_us", max(current_us, out_us) * 1e6),
                    (f"settle_{name}_idd_us", current_us * 1e6),
                    (f"settle_{name}_out_us", out_us * 1e6)]
        finals[level] = (current_final, out_final)

    results += [("idd_high_ma", finals["high"][0] * 1e3), ("idd_low_ma", finals["low"][0] * 1e3),
                ("out_high_v", finals["high"][1]), ("out_low_v", finals["low"][1])]
    return results
