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
LEVELS_DBM = (10, 6, 3, 0, -3, -6, -10)  # searched from the top down
CONDUCTION = 1e-6  # a forward peak above this counts as conduction
POWER_DOWN_LIMIT = 50e-6  # the running IP draws milliamps
CODES = "mode=1 dm=16 dp=16"

# RF runs: whole periods to settle the fast nodes, then whole periods read.
# At a 2 ps bound the trapezoidal rule stopped with a too small time step at
# tt, so the read run is bounded at 5 ps, 230 points a period.
SEARCH_SETTLE, SEARCH_WINDOW, SEARCH_STEP = 4, 3, 10e-12
READ_SETTLE, READ_WINDOW, READ_STEP = 8, 16, 5e-12
GRID = 512  # points a period for the window's averages

# RFIN's DC level under drive, where the board current's average vanishes
SEARCH_RUNS = 20
SEARCH_SPAN = 0.1  # first step away from the starting level
SEARCH_BRACKET = 5e-3
SEARCH_CURRENT = 0.2e-6  # RFIN then moves by under 0.05 mV/us on 4.7 nF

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

def deck(header, netlist, title, name, emf, hold, settle, window, step, saved):
    """EN low from the start, the transmitter on the antenna node and, for the operating point, RFIN held at hold."""
    source = [f"vtx tx 0 dc 0 sin(0 {emf:.6g} {FREQUENCY:.6g})",
              f"rtx tx ant {SOURCE_OHMS:g}",
              f"xboard ant rfin board_cap cboard={LARGEST_BOARD_CAP}"]
    extra = []
    if hold is not None:
        extra = ["* RFIN held for the operating point, so the board capacitor holds its running charge; released at 1 ps",
                 f"vhold hold 0 dc {hold:.6g}",
                 "shold rfin hold release 0 hold_switch",
                 "vrelease release 0 pwl(0 1 1p 0)",
                 ".model hold_switch sw vt=0.5 vh=0.1 ron=1 roff=1e12"]
    lines = fixture(title, header, transistor_body(netlist), CODES, source, extra=extra)
    lines.append("alter @ven[dc] = 0")
    if window:
        stop = (settle + window) * PERIOD
        nodes = " ".join(sorted({"tx", "ant", "rfin", *saved}))
        lines += [f"save i(vdd) {nodes} " + " ".join(f"{probe}[id] {probe}[capcur]" for probe in ESD.values()),
                  f"tran {step:.6g} {stop:.9g} 0 {step:.6g}",
                  *(f"let esd_{side} = {probe}[id] - {probe}[capcur]" for side, probe in ESD.items()),
                  f"write {name}.raw i(vdd) esd_up esd_down {nodes}"]
    else:
        lines += ["save rfin vdd i(vdd) en", "op", f"write {name}.raw rfin i(vdd) en"]
    return "\n".join(lines + [".endc", ".end"]) + "\n"


# FIGURES

def trace(plot, name, path):
    """A vector of the plot; ground reads zero, and a current may be named NAME or i(NAME)."""
    if name == "0":
        return np.zeros(len(plot["time"]))
    key = name if name in plot or f"i({name})" not in plot else f"i({name})"
    return rf.finite(np.real(plot[key]), f"{name} of {path}")


def window_of(time, window, path):
    """Sample times and a uniform grid of the record's last whole periods."""
    time = rf.finite(np.real(time), f"the time of {path}")
    if time.size < 2 or np.any(np.diff(time) <= 0):
        raise MeasureError(f"the time of {path} is not strictly increasing")
    start = time[-1] - window * PERIOD
    if start < time[0] - 1e-15:
        raise MeasureError(f"{path} spans {(time[-1] - time[0]) * 1e9:.4g} ns, short of {window} periods")
    grid = start + PERIOD * np.arange(window * GRID) / GRID
    return time, start, grid


def board_current(path, window):
    """Average current from the board capacitor into RFIN over the last periods, in A."""
    plot = raw.load(path, ["time", "v(tx)", "v(ant)"])
    time, _, grid = window_of(plot["time"], window, path)
    current = (trace(plot, "v(tx)", path) - trace(plot, "v(ant)", path)) / SOURCE_OHMS
    return float(np.mean(np.interp(grid, time, current)))


def esd_peaks(path, window):
    """Peak forward current of each ESD diode over the last periods, in A."""
    plot = raw.load(path, ["time"])
    time, start, _ = window_of(plot["time"], window, path)
    inside = time >= start
    return {side: float(trace(plot, f"esd_{side}", path)[inside].max()) for side in ESD}


def read_window(path, window, pairs):
    """The figures of the last periods of an RF run, as (name, value) in volts, amperes and watts."""
    plot = raw.load(path, ["time", "v(tx)", "v(ant)", "v(rfin)", "i(vdd)"])
    time, start, grid = window_of(plot["time"], window, path)
    inside = time >= start

    def mean(values):
        return float(np.mean(np.interp(grid, time, values)))

    rfin = trace(plot, "v(rfin)", path)
    antenna = trace(plot, "v(ant)", path)
    current = (trace(plot, "v(tx)", path) - antenna) / SOURCE_OHMS
    half = grid[len(grid) // 2]
    figures = [("rfin_dc_v", mean(rfin)),
               ("rfin_min_v", float(rfin[inside].min())),
               ("rfin_max_v", float(rfin[inside].max())),
               ("rfin_drift_mv", 1e3 * (float(np.mean(np.interp(grid[grid >= half], time, rfin)))
                                        - float(np.mean(np.interp(grid[grid < half], time, rfin)))))]
    for side in ESD:
        values = trace(plot, f"esd_{side}", path)
        figures += [(f"esd_{side}_peak_ua", 1e6 * float(values[inside].max())),
                    (f"esd_{side}_average_ua", 1e6 * mean(values))]
    figures += [("board_current_ua", 1e6 * mean(current)),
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


def find_level(current_at, start, span=SEARCH_SPAN, runs=SEARCH_RUNS):
    """RFIN's DC level at which the board capacitor's average current vanishes, and that current.

    The current into RFIN rises with the level, so the search steps away from start until the
    sign changes, then closes the bracket by the Illinois form of false position."""
    level, current = start, current_at(start)
    count = 1
    other, other_current = None, None
    while abs(current) > SEARCH_CURRENT:
        if count >= runs:
            raise MeasureError(f"RFIN's DC level was not found in {runs} runs; the board current was "
                               f"{current * 1e6:.4g} uA at {level:.4g} V")
        if other is None or (other_current > 0) == (current > 0):
            # no bracket yet: step on, twice as far each time
            other, other_current = level, current
            level += -span if current > 0 else span
            span *= 2
            current = current_at(level)
        else:
            if abs(level - other) <= SEARCH_BRACKET:
                break
            guess = (other * current - level * other_current) / (current - other_current)
            guess_current = current_at(guess)
            if (guess_current > 0) == (current > 0):
                other_current /= 2
            else:
                other, other_current = level, current
            level, current = guess, guess_current
        count += 1
    return level, current


def quiet_level(peaks_at, levels=LEVELS_DBM):
    """The highest level, searched from the top down, at which no ESD diode's forward peak exceeds CONDUCTION."""
    for dbm in sorted(levels, reverse=True):
        if max(peaks_at(dbm).values()) <= CONDUCTION:
            return dbm
    raise MeasureError(f"an ESD diode conducts at every level down to {min(levels):g} dBm")


# COMMAND

def simulate(folder, name, text):
    checked_ngspice(folder, name, text, FAILURE)
    return folder / f"{name}.raw"


def measure(folder, header, netlist):
    pairs = oxide_pairs(Path(netlist).read_text())
    saved = sorted({node for found in pairs.values() for pair in found for node in pair if node != "0"})
    for path in folder.glob("*.raw"):
        path.unlink()

    # power-down state
    path = simulate(folder, "power_down", deck(header, netlist, "charter_lna power-down operating point",
                                                "power_down", 0, None, 0, 0, 0, saved))
    plot = raw.load(path, ["v(rfin)", "i(vdd)", "v(en)"])
    off_level = float(np.real(plot["v(rfin)"])[0])
    off_current = -float(np.real(plot["i(vdd)"])[0])
    if abs(float(np.real(plot["v(en)"])[0])) > 1e-3 or not abs(off_current) < POWER_DOWN_LIMIT:
        raise MeasureError(f"the operating point with EN low draws {off_current * 1e6:.4g} uA, "
                           f"so it is not the power-down state")

    runs = {}

    def search(dbm, start):
        def current_at(level):
            name = f"search_{dbm:+g}dbm_{len(runs)}"
            path = simulate(folder, name, deck(header, netlist, f"charter_lna with EN low, {dbm:+g} dBm at 868 MHz",
                                               name, emf_of(dbm), level, SEARCH_SETTLE, SEARCH_WINDOW,
                                               SEARCH_STEP, []))
            current = board_current(path, SEARCH_WINDOW)
            runs[(dbm, level)] = (path, current)
            return current
        return find_level(current_at, start)

    # full drive
    level, _ = search(TOP_DBM, off_level)
    name = "antenna"
    path = simulate(folder, name, deck(header, netlist, f"charter_lna with EN low, {TOP_DBM:+g} dBm at 868 MHz",
                                       name, emf_of(TOP_DBM), level, READ_SETTLE, READ_WINDOW, READ_STEP, saved))
    figures = [("rfin_off_v", off_level), ("idd_off_ua", off_current * 1e6), ("rfin_hold_v", level),
               *read_window(path, READ_WINDOW, pairs)]
    top_peaks = esd_peaks(path, READ_WINDOW)

    # level sweep
    starts = [level]

    def peaks_at(dbm):
        if dbm == TOP_DBM:
            return top_peaks
        found, _ = search(dbm, starts[-1])
        starts.append(found)
        return esd_peaks(runs[(dbm, found)][0], SEARCH_WINDOW)

    figures.append(("no_conduction_dbm", quiet_level(peaks_at)))
    figures.append(("search_runs", len(runs)))
    return figures


def main():
    environment = bench_environment("charter_lna.antenna")
    if environment is None:
        return 2
    folder, header, netlist = environment
    return report("charter_lna.antenna", lambda: measure(folder, header, netlist))


if __name__ == "__main__":
    sys.exit(main())
