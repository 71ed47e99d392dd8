import math
import re
import sys
from pathlib import Path

import numpy as np

from . import MeasureError, bench_environment, bias, raw, rf
from .deck import FAILURE as NGSPICE_FAILURE
from .deck import LARGEST_BOARD_CAP, ROOT, TOP, fixture, transistor_body
from .deck import simulate as checked_ngspice
from .post import report

FREQUENCY = 868e6
PERIOD = 1 / FREQUENCY
SOURCE_OHMS = 25.0  # the PA and the antenna in parallel
ANTENNA_OHMS = 50.0
TOP_DBM = 10.0
LEVELS_DBM = (16, 14, 12, 10, 6, 3, 0, -3, -6, -10)
CONDUCTION = 1e-6  # a forward peak above this counts as conduction
POWER_DOWN_LIMIT = 50e-6  # the running IP draws milliamps
PROBE = 20e-9  # current into RFIN either side of the power-down operating point
CODES = "mode=1 dm=16 dp=16"

# RF runs: whole periods for the nodes inside the IP to settle, then whole
# periods read. Node B follows RFIN through Rf within nanoseconds, but KEEP
# took about 20 periods at tt. At a 2 ps bound the trapezoidal rule stopped
# with a too small time step at tt, so the runs are bounded at 5 ps.
SETTLE, WINDOW, STEP = 24, 8, 5e-12

# RFIN's DC level under drive. In the RF runs the board capacitor is a DC
# source, which 4.7 nF is at 868 MHz (0.04 ohm), and the search moves its
# voltage until the average current it gives RFIN vanishes. That is where the
# capacitor's charge comes to rest through the keeper's path, milliseconds
# later and out of a transient's reach. The search ends when the remaining
# current, through RFIN's DC resistance with EN low, would move the level by
# less than SEARCH_LEVEL.
SEARCH_RUNS = 12
SEARCH_SPAN = 0.1  # first step away from the starting level
SEARCH_BRACKET = 5e-3
SEARCH_LEVEL = 20e-3

# The kit's diode to VSS steps its charge by 0.84 fC at 0.1 V forward at ff_hot,
# and a run whose negative peak at RFIN turns near there stops ngspice
# with a too small time step, whatever the integration method or tolerances.
# At ff_hot, levels from 0.8444 to 0.8544 V stopped but for 0.8464 V. Such a
# level is run again 10 and then 20 mV to either side.
NUDGES = (0.0, 10e-3, -10e-3, 20e-3, -20e-3)
STOPPED = re.compile(r"(?i)timestep too small")

# Each junction's conduction current, anode to cathode: ngspice's id less the
# capacitance's current, which id includes and which reaches 0.2 mA at +10 dBm
ESD = {"up": "@d.xpad.xesdup.xd1.dsky130_fd_pr__diode_pd2nw_05v5",
       "down": "@d.xpad.xesddown.xd1.dsky130_fd_pr__diode_pw2nd_05v5"}
OXIDE = {"m1": "i1", "mbottom": "ibottom", "mtop": "itop"}  # device to bias.BRANCHES entry

# ngspice in batch mode exits with 0 after most failures, so its log is read. An
# operating point found only by the transient fallback fails too, because it
# can leave the power-down state unsettled.
FAILURE = re.compile(NGSPICE_FAILURE.pattern + "|transient op")


def emf_of(dbm):
    """Peak EMF behind 25 ohm for a PA that puts dbm into a 50 ohm antenna."""
    return math.sqrt(2 * ANTENNA_OHMS * 1e-3 * 10 ** (dbm / 10))


# NETS

def dut_nodes():
    for line in (ROOT / "benches" / "dut.spice").read_text().splitlines():
        if line.lower().startswith("xdut "):
            return [node.lower() for node in line.split()[1:-1]]
    raise MeasureError("benches/dut.spice has no xdut line")


def node_names(netlist_text, top_text=None):
    """ngspice's name in the bench of each flat net below charter_lna, as bias.devices names them."""
    subcircuits = bias.read_subcircuits(netlist_text)
    if "charter_lna" not in subcircuits:
        for name, body in bias.read_subcircuits(TOP.read_text() if top_text is None else top_text).items():
            subcircuits.setdefault(name, body)
    if "charter_lna" not in subcircuits:
        raise MeasureError("neither the netlist nor the top level holds a subcircuit charter_lna")
    ports = subcircuits["charter_lna"][0]
    nodes = dut_nodes()
    if len(nodes) != len(ports):
        raise MeasureError(f"xdut has {len(nodes)} nodes, but charter_lna has {len(ports)} ports")

    names = {port: node for port, node in zip(ports, nodes)}

    def walk(name, path, nets, prefix):
        for instance, instance_nodes, model, _ in subcircuits[name][1]:
            mapped = []
            for node in instance_nodes:
                local = bias.base(node)
                if local not in nets:
                    nets[local] = (prefix + local, f"{path}.{node}")
                    names.setdefault(prefix + local, f"{path}.{node}")
                mapped.append(nets[local])
            if model in subcircuits:
                inner = subcircuits[model][0]
                if len(inner) != len(mapped):
                    raise MeasureError(f"{instance} of {name} has {len(mapped)} nodes, but {model} has {len(inner)}")
                walk(model, f"{path}.{instance}", dict(zip(inner, mapped)), f"{prefix}{instance}_")

    walk("charter_lna", bias.DUT_PATH, {port: (port, node) for port, node in zip(ports, nodes)}, "")
    return names


def oxide_pairs(netlist_text, top_text=None):
    """{(device, terminal): {(gate, node)}} in ngspice's names, for the drain and the source of every finger."""
    names = node_names(netlist_text, top_text)
    found = bias.devices(netlist_text, top_text)
    pairs = {}
    for device, branch in OXIDE.items():
        drains, sources = pairs.setdefault((device, "drain"), set()), pairs.setdefault((device, "source"), set())
        for _, model, nodes, _ in found:
            if len(nodes) != 4:
                continue
            drain, gate, source, _ = nodes
            for rule_model, rule_gate, drain_side, source_side in bias.BRANCHES[branch]:
                if model != rule_model or gate not in rule_gate:
                    continue
                # an extraction may turn a finger round
                if drain in source_side and source in drain_side:
                    drain, source = source, drain
                if drain in drain_side and source in source_side:
                    drains.add((names[gate], names[drain]))
                    sources.add((names[gate], names[source]))
        if not drains:
            raise MeasureError(f"the netlist holds no finger of {device} ({branch} in charter_lna.bias)")
    return pairs


# DECKS

def deck(header, netlist, title, name, emf, level, saved):
    """EN low, and either the operating point alone or the transmitter on the antenna node with RFIN's DC at level."""
    if level is None:
        source = [f"xboard ant rfin board_cap cboard={LARGEST_BOARD_CAP}", "rant ant 0 50", "iprobe 0 rfin dc 0"]
    else:
        source = [f"vtx tx 0 dc 0 sin(0 {emf:.6g} {FREQUENCY:.6g})",
                  f"rtx tx ant {SOURCE_OHMS:g}",
                  f"vboard ant rfin dc {-level:.6g}"]
    lines = fixture(title, header, transistor_body(netlist), CODES, source)
    lines.append("alter @ven[dc] = 0")
    if level is None:
        # the operating point at the sweep's middle, and RFIN's DC resistance from its ends
        lines += ["save rfin vdd i(vdd) en", f"dc iprobe {-PROBE:g} {PROBE:g} {PROBE:g}", f"write {name}.raw rfin i(vdd) en"]
    else:
        nodes = " ".join(sorted({"tx", "ant", "rfin", *saved}))
        lines += [f"save i(vdd) i(vboard) {nodes} " + " ".join(f"{probe}[id] {probe}[capcur]" for probe in ESD.values()),
                  f"tran {STEP:.6g} {(SETTLE + WINDOW) * PERIOD:.9g} 0 {STEP:.6g}",
                  *(f"let esd_{side} = {probe}[id] - {probe}[capcur]" for side, probe in ESD.items()),
                  f"write {name}.raw i(vdd) i(vboard) esd_up esd_down {nodes}"]
    return "\n".join(lines + [".endc", ".end"]) + "\n"


# FIGURES

def trace(plot, name, path):
    """A vector of the plot; ground reads zero, and a current may be named NAME or i(NAME)."""
    if name == "0":
        return np.zeros(len(plot["time"]))
    key = name if name in plot or f"i({name})" not in plot else f"i({name})"
    return rf.finite(np.real(plot[key]), f"{name} of {path}")


def window_of(time, window, path):
    """The record's time and the start and end of its last whole periods."""
    time = rf.finite(np.real(time), f"the time of {path}")
    if time.size < 2 or np.any(np.diff(time) <= 0):
        raise MeasureError(f"the time of {path} is not strictly increasing")
    start = time[-1] - window * PERIOD
    if start < time[0] - 1e-15:
        raise MeasureError(f"{path} spans {(time[-1] - time[0]) * 1e9:.4g} ns, short of {window} periods")
    return time, start, time[-1]


def average(time, values, start, stop):
    """The average over start to stop by the trapezoidal rule on the simulator's own time points.

    Over whole periods this keeps a current's DC part to nanoamperes under milliamperes of RF."""
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    return float(np.trapezoid(np.interp(points, time, values), points) / (stop - start))


def board_current(path, window):
    """Average current from the board capacitor into RFIN over the last periods, in A."""
    plot = raw.load(path, ["time", "i(vboard)"])
    time, start, stop = window_of(plot["time"], window, path)
    return average(time, trace(plot, "i(vboard)", path), start, stop)


def esd_peaks(path, window):
    """Peak forward current of each ESD diode over the last periods, in A."""
    plot = raw.load(path, ["time"])
    time, start, _ = window_of(plot["time"], window, path)
    inside = time >= start
    return {side: float(trace(plot, f"esd_{side}", path)[inside].max()) for side in ESD}


def read_window(path, window, pairs):
    """The figures of the last periods of an RF run, as (name, value) in volts, amperes and watts."""
    plot = raw.load(path, ["time", "v(tx)", "v(ant)", "v(rfin)", "i(vdd)", "i(vboard)"])
    time, start, stop = window_of(plot["time"], window, path)
    inside = time >= start

    def mean(values):
        return average(time, values, start, stop)

    rfin = trace(plot, "v(rfin)", path)
    antenna = trace(plot, "v(ant)", path)
    current = (trace(plot, "v(tx)", path) - antenna) / SOURCE_OHMS
    figures = [("rfin_dc_v", mean(rfin)),
               ("rfin_min_v", float(rfin[inside].min())),
               ("rfin_max_v", float(rfin[inside].max()))]
    for side in ESD:
        values = trace(plot, f"esd_{side}", path)
        figures += [(f"esd_{side}_peak_ua", 1e6 * float(values[inside].max())),
                    (f"esd_{side}_average_ua", 1e6 * mean(values))]
    figures += [("board_current_ua", 1e6 * mean(trace(plot, "i(vboard)", path))),
                ("absorbed_mw", 1e3 * mean(antenna * current))]
    for harmonic in (2, 3):
        amplitude = rf.tone(time[time >= start - PERIOD], antenna[time >= start - PERIOD],
                            harmonic * FREQUENCY, window * PERIOD, f"v(ant) of {path}")
        power = amplitude ** 2 / (2 * SOURCE_OHMS)
        figures.append((f"harmonic{harmonic}_dbm", 10 * math.log10(max(power, 1e-30) / 1e-3)))
    figures.append(("idd_ua", -1e6 * mean(trace(plot, "i(vdd)", path))))

    for (device, terminal), found in pairs.items():
        largest = max(float(np.abs(trace(plot, gate, path) - trace(plot, node, path))[inside].max())
                      for gate, node in found)
        figures.append((f"{device}_gate_{terminal}_v", largest))
    return figures


def find_level(current_at, start, settled, span=SEARCH_SPAN, runs=SEARCH_RUNS):
    """RFIN's DC level at which the board capacitor's average current vanishes, and that current.

    current_at(level) gives the level it ran, which may lie a few millivolts off the one asked
    for, and the current there. The current into RFIN rises with the level, so the search steps
    away from start until the sign changes, then closes the bracket by the Illinois form of
    false position, until the current is within settled amperes."""
    level, current = current_at(start)
    count = 1
    other, other_current = None, None
    while abs(current) > settled:
        if count >= runs:
            raise MeasureError(f"RFIN's DC level was not found in {runs} runs; the board current was "
                               f"{current * 1e6:.4g} uA at {level:.4g} V")
        if other is None or (other_current > 0) == (current > 0):
            # no bracket yet: step on, twice as far each time
            other, other_current = level, current
            level, current = current_at(level + (-span if current > 0 else span))
            span *= 2
        else:
            if abs(level - other) <= SEARCH_BRACKET:
                break
            guess, guess_current = current_at((other * current - level * other_current) / (current - other_current))
            if (guess_current > 0) == (current > 0):
                other_current /= 2
            else:
                other, other_current = level, current
            level, current = guess, guess_current
        count += 1
    return level, current


def quiet_level(peaks_at, levels=LEVELS_DBM, first=TOP_DBM):
    """The highest level at which no ESD diode's forward peak exceeds CONDUCTION, and the levels tried.

    The search starts at first and goes up while no diode conducts, or down until none does."""
    def quiet(dbm):
        return max(peaks_at(dbm).values()) <= CONDUCTION

    levels = sorted(levels)
    index = levels.index(first)
    if quiet(first):
        while index + 1 < len(levels) and quiet(levels[index + 1]):
            index += 1
        return levels[index]
    for dbm in reversed(levels[:index]):
        if quiet(dbm):
            return dbm
    raise MeasureError(f"an ESD diode conducts at every level down to {levels[0]:g} dBm")


# COMMAND

def simulate(folder, name, text):
    checked_ngspice(folder, name, text, FAILURE)
    return folder / f"{name}.raw"


def run_level(folder, prefix, text_of, asked, ran):
    """The level that ran, asked or a few millivolts above it, and its raw file; ran gathers every run's name."""
    for nudge in NUDGES:
        level, name = asked + nudge, f"{prefix}_{len(ran)}"
        ran.append(name)
        try:
            return level, simulate(folder, name, text_of(name, level))
        except MeasureError:
            log = folder / f"{name}.log"
            if not log.exists() or not STOPPED.search(log.read_text()):
                raise
    raise MeasureError(f"ngspice stopped with a too small time step at {asked:.4g} V and at every level "
                       f"within {max(NUDGES) * 1e3:g} mV of it")


def measure(folder, header, netlist):
    pairs = oxide_pairs(Path(netlist).read_text())
    saved = sorted({node for found in pairs.values() for pair in found for node in pair if node != "0"})
    for path in folder.glob("*.raw"):
        path.unlink()

    # power-down state
    path = simulate(folder, "power_down", deck(header, netlist, "charter_lna power-down operating point",
                                                "power_down", 0, None, saved))
    plot = raw.load(path, ["v(rfin)", "i(vdd)", "v(en)"])
    sweep = rf.finite(np.real(plot["v(rfin)"]), f"v(rfin) of {path}")
    if sweep.size != 3:
        raise MeasureError(f"{path} holds {sweep.size} points of the probe's sweep, not 3")
    off_level = float(sweep[1])
    off_resistance = float(sweep[2] - sweep[0]) / (2 * PROBE)
    if not 1e3 < off_resistance < 1e9:
        raise MeasureError(f"RFIN's DC resistance with EN low reads {off_resistance:.4g} ohm")
    off_current = -float(np.real(plot["i(vdd)"])[1])
    if abs(float(np.real(plot["v(en)"])[1])) > 1e-3 or not abs(off_current) < POWER_DOWN_LIMIT:
        raise MeasureError(f"the operating point with EN low draws {off_current * 1e6:.4g} uA, "
                           f"so it is not the power-down state")

    runs, found, ran = {}, {}, []

    def search(dbm, start):
        def current_at(asked):
            def text(name, level):
                return deck(header, netlist, f"charter_lna with EN low, {dbm:+g} dBm at 868 MHz",
                            name, emf_of(dbm), level, saved)
            level, path = run_level(folder, f"antenna_{dbm:+g}dbm", text, asked, ran)
            runs[(dbm, level)] = path
            return level, board_current(path, WINDOW)
        level, _ = find_level(current_at, start, SEARCH_LEVEL / off_resistance)
        found[dbm] = level
        return runs[(dbm, level)]

    # full drive
    top = read_window(search(TOP_DBM, off_level), WINDOW, pairs)
    figures = [("rfin_off_v", off_level), ("rfin_off_kohm", off_resistance / 1e3), ("idd_off_ua", off_current * 1e6),
               ("rfin_shift_mv", 1e3 * (dict(top)["rfin_dc_v"] - off_level)),
               ("rfin_unsettled_mv", 1e-3 * abs(dict(top)["board_current_ua"]) * off_resistance), *top]

    # level sweep, each level from the nearest level's settled point
    def peaks_at(dbm):
        if dbm not in found:
            search(dbm, found[min(found, key=lambda other: abs(other - dbm))])
        return esd_peaks(runs[(dbm, found[dbm])], WINDOW)

    figures.append(("no_conduction_dbm", quiet_level(peaks_at)))
    figures.append(("search_runs", len(ran)))
    return figures


def main():
    environment = bench_environment("charter_lna.antenna")
    if environment is None:
        return 2
    folder, header, netlist = environment
    return report("charter_lna.antenna", lambda: measure(folder, header, netlist))


if __name__ == "__main__":
    sys.exit(main())
