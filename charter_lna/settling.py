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


def pin_edges(time, pin, supply, directions, what):
    """A control pin's edges, which must be exactly directions (-1 a fall, +1 a rise), each as (departure, 50% point).

    A state's final value is taken before the departure, where the pin last sat within 1% of the
    supply of its old level, so that the edge itself never enters it."""
    full = supply[-1]
    edges = crossings(time, pin, 0.5 * full)
    if [direction for _, direction in edges] != list(directions):
        seen = ", ".join(f"{'rise' if direction > 0 else 'fall'} at {at * 1e6:.4g} us" for at, direction in edges)
        wanted = " and then ".join("rise once" if direction > 0 else "fall once" for direction in directions)
        raise MeasureError(f"{what} must {wanted}, and it has {seen or 'no edge'}")
    found = []
    for at, direction in edges:
        old = 0.0 if direction > 0 else full
        resting = np.flatnonzero((time < at) & (np.abs(pin - old) <= 0.01 * full))
        if resting.size == 0:
            raise MeasureError(f"{what} never rests at {old:.3g} V before its edge at {at * 1e6:.4g} us")
        found.append((float(time[resting[-1]]), at))
    return found


def mode_edges(time, mode, supply, what):
    """MODE's fall and then its rise, the only two edges allowed."""
    return pin_edges(time, mode, supply, (-1, 1), what)


def settle_time(time, values, start, stop, tolerance, relative, what, final_span=None):
    """Time from start until values stay within tolerance of their final value before stop.

    The final value is the mean over the last final_span seconds, or over the last tenth of the state."""
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 20:
        raise MeasureError(f"{what} holds fewer than 20 points from {start * 1e6:.4g} to {stop * 1e6:.4g} us")
    span, values = time[inside], values[inside]
    tail = values[span >= stop - (FINAL_SHARE * (stop - start) if final_span is None else final_span)]
    if tail.size < 2:
        raise MeasureError(f"{what} holds fewer than 2 points in its final span before {stop * 1e6:.4g} us")
    final = tail.mean()
    band = tolerance * abs(final) if relative else tolerance
    if band <= 0:
        raise MeasureError(f"{what} ends at zero, so a relative band has no width")

    # a slow tail would move the final value itself, so the final span must be flat
    if abs(tail[-1] - tail[0]) > 0.1 * band:
        raise MeasureError(
            f"{what} still moves by {abs(tail[-1] - tail[0]):.3g} over the final span of its "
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
    plot = raw.load(path, ["time", "v(vdd)", "v(mode)", "v(en)", "v(out)", "i(vdd)"])
    time = np.real(plot["time"])
    if time.size < 2 or np.any(np.diff(time) <= 0):
        raise MeasureError(f"the time of {path} is not strictly increasing")
    supply, mode, en, out = (np.real(plot[name]) for name in ("v(vdd)", "v(mode)", "v(en)", "v(out)"))
    current = -np.real(plot["i(vdd)"])
    for name, values in (("v(vdd)", supply), ("v(mode)", mode), ("v(en)", en), ("v(out)", out), ("i(vdd)", current)):
        if not np.all(np.isfinite(values)):
            raise MeasureError(f"{name} of {path} is not finite")

    powered = ramp_end(time, supply, f"v(vdd) of {path}")
    (leave_high, fall), (leave_low, rise) = mode_edges(time, mode, supply, f"v(mode) of {path}")
    (leave_on, off), (leave_off, on) = pin_edges(time, en, supply, (-1, 1), f"v(en) of {path}")
    if not powered < leave_high:
        raise MeasureError(f"MODE falls at {fall * 1e6:.4g} us in {path}, before the supply is up")
    if not rise < leave_on:
        raise MeasureError(f"EN falls at {off * 1e6:.4g} us in {path}, before MODE has risen again")

    def state(name, start, stop):
        current_us, current_final = settle_time(time, current, start, stop, CURRENT_TOLERANCE, True,
                                                f"the supply current after {name} in {path}")
        out_us, out_final = settle_time(time, out, start, stop, LEVEL_TOLERANCE, False,
                                        f"OUT after {name} in {path}")
        times = [(f"settle_{name}_us", max(current_us, out_us) * 1e6),
                 (f"settle_{name}_idd_us", current_us * 1e6),
                 (f"settle_{name}_out_us", out_us * 1e6)]
        return times, (current_final, out_final)

    results, _ = state("ramp", powered, leave_high)
    to_low, low = state("to_low", fall, leave_low)
    to_high, high = state("to_high", rise, leave_on)
    results += to_low + to_high

    # In power-down OUT is held by leakage alone and drifts for a millisecond,
    # so only the supply current is judged, in the running current's band.
    down_us, _ = settle_time(time, current, off, leave_off, CURRENT_TOLERANCE * high[0], False,
                             f"the supply current after power_down in {path}")
    results.append(("settle_power_down_us", down_us * 1e6))
    results += state("wake", on, time[-1])[0]

    results += [("idd_high_ma", high[0] * 1e3), ("idd_low_ma", low[0] * 1e3),
                ("out_high_v", high[1]), ("out_low_v", low[1])]
    return results
