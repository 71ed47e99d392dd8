import math
import sys
from pathlib import Path

import numpy as np

from . import MeasureError, bench_environment, bias, raw, rf
from .deck import LARGEST_BOARD_CAP, fixture, running_lo, simulate, transistor_body
from .post import report, window_gain
from .settling import pin_edges, ramp_end, settle_time

# SCHEDULE
# The IP runs first, so the board capacitor holds RFIN's running level when EN
# falls, as in the radio. Starting in power-down would leave the keeper to
# charge the board capacitor from 0 V at under a microamp, which takes
# milliseconds.
RAMP = 1e-6  # supply ramp with EN high
RUN = 50e-6  # EN high once the supply is up
EDGE_TIME = 10e-9
FALL = RAMP + RUN  # EN starts to fall
POWER_DOWN = 2e-3  # EN low, between the 50% points of its edges
EDGE = FALL + POWER_DOWN  # EN starts to rise
EDGE_MIDDLE = EDGE + EDGE_TIME / 2
SCHEDULE_TOLERANCE = 10e-9  # on EN's edges, counted from the supply

# CURRENTS
# The currents are followed for twice the bias reading's 20 us, because a
# settling time is read only from the first half of its record, and a wake-up
# that must recharge the board capacitor can take longer than 10 us.
BIAS_AFTER = 20e-6
HOLD = 40e-6
TOLERANCE = 0.02  # of each branch's final current
FINAL_SPAN = 1e-6  # the last microsecond gives the final current

# TIME STEPS
# Nothing moves in the power-down but leakage, so the step may grow to
# QUIET_STEP there. From EN's edge on, pulse sources on nodes of their own put
# breakpoints at most COARSE_STEP apart up to the bias reading and TAIL_STEP
# apart after it, and in the waking window up to the tone. At tt on the
# extraction of the design before the keeper, with EN low from the supply ramp
# and 10 nF, a 1 us QUIET_STEP with breakpoints 10 ns apart for the currents
# and 5 ns apart in the waking window moved the settling time by 1 ns, the bias
# current by under 0.1 nA and the gain 5 us after the edge by 0.03 dB. It was
# not repeated on the present schedule.
QUIET_STEP = 10e-6
COARSE_STEP = 20e-9
TAIL_STEP = 500e-9

# RF window: 30 LO and 31 tone periods ending 5 us after the edge. The tone
# and the LO start 100 ns before its end, as in the function bench.
WINDOW_AFTER = 5e-6
RF_LEAD = 100e-9

CODES = "mode=1 dm=16 dp=16"
SUPPLY = f"vdd vdd 0 pwl 0 0 {RAMP:.6g} {{vdd}}"
SOURCE = f"xsource vs rfin source50 cboard={LARGEST_BOARD_CAP}"
BRANCHES = ("i1", "ibottom", "itop", "ibias")
BRANCH_NAMES = ("idd", *BRANCHES)
RAW_FILES = ("wakeup.raw", "wakeup_window.raw", "reference_window.raw")



# DECKS

def en_pwl():
    return (f"alter @ven[pwl] = [ 0 $&vsupply {FALL:.9g} $&vsupply {FALL + EDGE_TIME:.9g} 0 "
            f"{EDGE:.9g} 0 {EDGE + EDGE_TIME:.9g} $&vsupply ]")


def clock(name, start, stop, spacing):
    """Evenly spaced breakpoints from start to stop, at most spacing apart, from a source on a node of its own."""
    periods = math.ceil((stop - start) / (3 * spacing) * (1 - 1e-9))
    corner = (stop - start) / (3 * periods)
    return (f"v{name} {name} 0 pulse(0 1 {start:.12g} {corner:.12g} {corner:.12g} {corner:.12g} "
            f"{3 * corner:.12g} {periods})")


def currents_deck(header, netlist, probes):
    """The IP running from the supply ramp, 2 ms of power-down, EN rising, and every branch current followed."""
    stop = EDGE + EDGE_TIME + HOLD
    lines = fixture("charter_lna branch currents as EN rises after 2 ms of power-down", header,
                    transistor_body(netlist), CODES, ["vs vs 0 dc 0", SOURCE], supply=SUPPLY,
                    extra=[".csparam vsupply={vdd}", clock("clock", EDGE, EDGE + BIAS_AFTER, COARSE_STEP),
                           clock("tail", EDGE + BIAS_AFTER, stop, TAIL_STEP),
                           "* Gear integration, because the trapezoidal rule leaves a slow drift in the bias currents",
                           ".option method=gear"])
    saved = sorted({probe for found in probes.values() for probe in found})
    lines += [en_pwl(), "save v(vdd) v(en) i(vdd) " + " ".join(saved),
              f"tran {COARSE_STEP:.6g} {stop:.9g} 0 {QUIET_STEP:.6g} uic"]
    lines += [f"let {branch} = " + " + ".join(found) for branch, found in probes.items()]
    lines += ["write wakeup.raw v(vdd) v(en) i(vdd) " + " ".join(probes), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def window_deck(header, netlist, waking):
    """The RF window that ends 5 us after EN's edge, from power-down or with EN high throughout.

    The reference runs exactly as long from the supply ramp. It is at rest until the tone and the LO
    start, so it needs no breakpoints before them."""
    window_end = EDGE_MIDDLE + WINDOW_AFTER
    start = window_end - RF_LEAD
    source = [f".param trf={start:.9g}",
              "vs vs 0 dc 0 sin(0 1m 868meg {trf} 0 0)",
              SOURCE]
    title = ("charter_lna gain 5 us after EN rises from 2 ms of power-down" if waking
             else "charter_lna gain at the same time with EN high throughout")
    extra = [".csparam vsupply={vdd}"]
    if waking:
        extra.append(clock("clock", EDGE, start, COARSE_STEP))
    lines = fixture(title, header, transistor_body(netlist), CODES, source, supply=SUPPLY, lo=running_lo("trf"),
                    extra=extra)
    if waking:
        lines.append(en_pwl())
    name = "wakeup_window" if waking else "reference_window"
    lines += [f"tran 5p {window_end:.9g} 0 {QUIET_STEP:.6g} uic",
              f"write {name}.raw v(vdd) v(en) v(rfin) v(out)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# FIGURES

def vector(plot, name, path):
    """A vector that ngspice may have written as NAME, v(NAME) or, for a current, i(NAME)."""
    for key in (f"i({name})", name):
        if key in plot:
            values = np.real(plot[key])
            return rf.finite(values, f"{key} of {path}")
    raise MeasureError(f"{path}: plot '{plot.name}' lacks vector {name}")


def en_edge(time, en, supply, path):
    """The 50% point of EN's rise, which must come POWER_DOWN after its one fall, RUN after the supply is up."""
    (_, fall), (_, rise) = pin_edges(time, en, supply, (-1, 1), f"v(en) of {path}")
    powered = ramp_end(time, supply, f"v(vdd) of {path}")
    if (abs(fall - powered - (RUN + EDGE_TIME / 2)) > SCHEDULE_TOLERANCE
            or abs(rise - fall - POWER_DOWN) > SCHEDULE_TOLERANCE):
        raise MeasureError(f"EN falls {(fall - powered) * 1e6:.6g} us after the supply is up and rises "
                           f"{(rise - fall) * 1e6:.6g} us later in {path}, not {RUN * 1e6:.6g} us and "
                           f"{POWER_DOWN * 1e6:.6g} us")
    return rise


def currents(path, branches=BRANCH_NAMES):
    """Settling time of each branch after EN's edge, and the bias current BIAS_AFTER it."""
    plots = raw.read(path)
    plot = raw.find(plots, ["time", "v(vdd)", "v(en)", "i(vdd)"], str(path))
    time = np.real(plot["time"])
    if time.size < 2 or np.any(np.diff(time) <= 0):
        raise MeasureError(f"the time of {path} is not strictly increasing")
    supply = vector(plot, "v(vdd)", path)
    edge = en_edge(time, vector(plot, "v(en)", path), supply, path)
    if time[-1] < edge + HOLD:
        raise MeasureError(f"{path} ends {(time[-1] - edge) * 1e6:.4g} us after EN's edge, "
                           f"short of {HOLD * 1e6:.4g} us")

    results = []
    worst = 0.0
    for branch in branches:
        values = -vector(plot, "i(vdd)", path) if branch == "idd" else vector(plot, branch, path)
        settled, final = settle_time(time, values, edge, time[-1], TOLERANCE, True,
                                     f"{branch} after EN's edge in {path}", FINAL_SPAN)
        if final <= 0:
            raise MeasureError(f"{branch} in {path} ends at {final:.4g} A, so it does not flow")
        results.append((f"settle_{branch}_us", settled * 1e6))
        worst = max(worst, settled)
        if branch == "ibias":
            results.append(("ibias_ua", float(np.interp(edge + BIAS_AFTER, time, values)) * 1e6))
    return [("settle_us", worst * 1e6), *results]


def window(path, waking):
    """Gain in the window, which must end WINDOW_AFTER after EN's rise, or at that time with EN high throughout."""
    plot = raw.load(path, ["time", "v(vdd)", "v(en)", "v(rfin)", "v(out)"])
    time = np.real(plot["time"])
    if time.size < 2 or np.any(np.diff(time) <= 0):
        raise MeasureError(f"the time of {path} is not strictly increasing")
    supply, en = vector(plot, "v(vdd)", path), vector(plot, "v(en)", path)
    if waking:
        edge, where = en_edge(time, en, supply, path), "EN's edge"
    else:
        if np.any(en < 0.99 * supply[-1]):
            raise MeasureError(f"v(en) of {path} is not held high throughout")
        edge = ramp_end(time, supply, f"v(vdd) of {path}") + EDGE_MIDDLE - RAMP
        where = "the time of EN's edge in the waking run"
    if abs(time[-1] - (edge + WINDOW_AFTER)) > 1e-9:
        raise MeasureError(f"the window of {path} ends {(time[-1] - edge) * 1e6:.6g} us after {where}, "
                           f"not {WINDOW_AFTER * 1e6:.4g} us")
    return window_gain(path)


def figures(folder):
    results = currents(folder / "wakeup.raw")
    gain = window(folder / "wakeup_window.raw", True)
    reference = window(folder / "reference_window.raw", False)
    return results + [("gain_db", gain), ("reference_gain_db", reference), ("gain_error_db", abs(gain - reference))]


# COMMAND

def main():
    environment = bench_environment("charter_lna.wakeup")
    if environment is None:
        return 2
    folder, header, netlist = environment

    def measure():
        probes = bias.branches(Path(netlist).read_text(), wanted=BRANCHES)
        for name in RAW_FILES:
            (folder / name).unlink(missing_ok=True)
        simulate(folder, "wakeup", currents_deck(header, netlist, probes))
        simulate(folder, "wakeup_window", window_deck(header, netlist, True))
        simulate(folder, "reference_window", window_deck(header, netlist, False))
        return figures(folder)

    return report("charter_lna.wakeup", measure)


if __name__ == "__main__":
    sys.exit(main())
