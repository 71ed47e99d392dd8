import argparse
import sys
from pathlib import Path

import numpy as np

from . import MeasureError, fit, records, run_bench
from .deck import simulate, transistor_body
from .model import MODES, compression, deck, one_tone

# Available power of the tone. The 1 dB steps around the compression point
# keep the interpolation between two levels below 0.1 dB.
LEVELS_DBM = [-40, -30, *range(-26, -7)]

# Input P1dB in high mode of the first version (the design review's D1 and the
# window's goals), from a transient on its extraction with a noiseless source
FIRST_VERSION_DBM = {"tt": -19.3, "ss_hot": -20.4, "ss_cold": -21.9}
WINDOW_GAIN_DB = 2.0

# This bench's own figures, high and low mode, on the design before the window
# was widened (commit cdbc73f, the antenna port in, OX near 0.35 V at tt)
BEFORE_DBM = {"tt": (-19.97, -20.07), "ss_hot": (-21.42, -21.49), "ss_cold": (-22.15, -22.31),
              "ff_cold": (-18.18, -18.40), "ff_hot": (-20.52, -20.36)}


def sweep(view):
    lines = []
    for mode_name in MODES:
        for index, dbm in enumerate(LEVELS_DBM):
            lines += one_tone(view, mode_name, index, dbm)
    return lines


def figures_of(folder):
    figures = {}
    levels = np.array(LEVELS_DBM, float)
    for mode_name in MODES:
        amplitude_in, amplitude_out = compression(folder, "transistors", mode_name, len(LEVELS_DBM))
        gain_db = 20 * np.log10(amplitude_out / amplitude_in)
        figures[f"gain_{mode_name}_db"] = float(gain_db[0])
        figures[f"p1db_{mode_name}_dbm"] = fit.compression_point(
            levels, gain_db, f"the one-tone sweep, {mode_name} mode")
    return figures


def measure(folder, header, netlist):
    simulate(folder, "compression", deck("charter_lna transistors, one-tone compression in both modes",
                                          header, transistor_body(netlist), sweep("transistors")))
    return figures_of(folder)


# RECORD

def record(runs):
    head = ["# Compression", "",
            "Written by `make compression` from the compression command bench (charter_lna/compression.py), run as",
            "`signoff sim signoff/charter_lna.toml compression --corner CORNER --samples 0`, so lna_core and bias_cgm",
            "are their capacitance-only extractions with the pad's ESD fixture at RFIN and the mixer at OUT.",
            "", "One tone at 868 MHz drives RFIN from a noiseless 50 ohm source through the board's 1 nF, at "
            f"{LEVELS_DBM[0]} and {LEVELS_DBM[1]} dBm and then in 1 dB steps from {LEVELS_DBM[2]} to {LEVELS_DBM[-1]} dBm. "
            "Each level is a transient of 16 periods from the bias point, and the tone is read at RFIN and OUT over "
            "the last six. Input P1dB is the available power at which the gain first falls 1 dB below its value "
            f"at {LEVELS_DBM[0]} dBm, interpolated between the two levels either side.",
            "", "The first version's figures are those of the design review (D1) and the window's goals, from a "
            "transient with a noiseless source on the first version's extraction, and the goal is at least "
            f"{WINDOW_GAIN_DB:g} dB above them. The columns marked before are this bench's own figures on the "
            "design before the window was widened (commit cdbc73f, with the antenna port), run once and kept "
            "in charter_lna/compression.py.", ""]
    rows = ["| Corner | Gain, high (dB) | P1dB, high (dBm) | Before, high (dBm) | First version, high (dBm) "
            "| Over the first version (dB) | Gain, low (dB) | P1dB, low (dBm) | Before, low (dBm) |",
            "|---|---:|---:|---:|---:|---:|---:|---:|---:|"]
    for corner, folder in runs:
        values = records.figures_of(Path(folder), "command.log")
        missing = [name for name in ("gain_hi_db", "p1db_hi_dbm", "gain_lo_db", "p1db_lo_dbm") if name not in values]
        if missing:
            raise MeasureError(f"{folder} gives no {', '.join(missing)}")
        first = FIRST_VERSION_DBM.get(corner)
        gained = "" if first is None else f"{values['p1db_hi_dbm'] - first:+.1f}"
        before_hi, before_lo = (f"{value:.1f}" for value in BEFORE_DBM[corner]) if corner in BEFORE_DBM else ("", "")
        rows.append(f"| {corner} | {values['gain_hi_db']:.2f} | {values['p1db_hi_dbm']:.1f} | {before_hi} | "
                    f"{'' if first is None else f'{first:.1f}'} | {gained} | {values['gain_lo_db']:.2f} | "
                    f"{values['p1db_lo_dbm']:.1f} | {before_lo} |")
    return "\n".join(head + rows) + "\n"


# COMMAND

def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="charter_lna.compression",
        description="Input P1dB in both modes from a one-tone transient sweep on the transistors. Runs as a "
                    "signoff command bench, or writes the record from finished runs with --record.")
    parser.add_argument("--record", nargs="+", metavar="CORNER=FOLDER",
                        help="the run folders of the bench, one a corner, for doc/compression.md")
    arguments = parser.parse_args(argv)
    if arguments.record:
        try:
            print(record([run.split("=", 1) for run in arguments.record]), end="")
        except (MeasureError, OSError, ValueError) as error:
            print(f"charter_lna.compression: {error}", file=sys.stderr)
            return 1
        return 0

    return run_bench("charter_lna.compression", measure)


if __name__ == "__main__":
    sys.exit(main())
