import argparse
import os
import sys
from pathlib import Path

import numpy as np

from . import MeasureError, codes as code_sweep, raw, rf, settling as settling_time

BAND = (300e6, 960e6)
CHANNEL = 868e6
LO = 840e6
WINDOW = 30 / LO  # 30 LO periods and 31 channel periods, so the tones fall on exact bins
STABILITY_SWEEP = (10e6, 10e9)
Z0 = 50.0


# BENCHES

def ac(folder):
    path = folder / "ac.raw"
    plot = raw.load(path, ["frequency", "v(rfin)", "v(out)"])
    frequency = rf.sweep(plot["frequency"], path)
    rfin = rf.finite(plot["v(rfin)"], f"v(rfin) of {path}")
    out = rf.finite(plot["v(out)"], f"v(out) of {path}")
    if np.any(rfin == 0):
        raise MeasureError(f"v(rfin) of {path} is zero, so the gain is undefined")

    gain = rf.db20(out / rfin)
    what = f"the gain in {path}"
    low, high = rf.edges_3db(frequency, gain, what)
    return [
        ("gain_min_db", rf.band(frequency, gain, *BAND, what).min()),
        ("gain_868_db", rf.value_at(frequency, gain, CHANNEL, what)),
        ("f3db_low_mhz", low / 1e6),
        ("f3db_high_mhz", high / 1e6),
    ]


def noise(folder):
    path = folder / "noise.raw"
    plot = raw.load(path, ["frequency", "inoise_spectrum"])
    frequency = rf.sweep(plot["frequency"], path)
    inoise = rf.finite(plot["inoise_spectrum"], f"inoise_spectrum of {path}")

    figure = rf.noise_figure_db(inoise, Z0)
    what = f"the noise figure in {path}"
    return [
        ("nf_max_db", rf.band(frequency, figure, *BAND, what).max()),
        ("nf_868_db", rf.value_at(frequency, figure, CHANNEL, what)),
        ("nf_300_db", rf.value_at(frequency, figure, BAND[0], what)),
        ("nf_960_db", rf.value_at(frequency, figure, BAND[1], what)),
    ]


def sp(folder):
    path = folder / "sp.raw"
    names = ["s_1_1", "s_1_2", "s_2_1", "s_2_2"]
    plot = raw.load(path, ["frequency", *names])
    frequency = rf.sweep(plot["frequency"], path)
    s11, s12, s21, s22 = (rf.finite(plot[name], f"{name} of {path}") for name in names)
    rf.cover(frequency, *STABILITY_SWEEP, path)

    # exchanged ports would judge the output match as S11, so they are refused
    forward, reverse = (np.interp(np.log(CHANNEL), np.log(frequency), np.abs(s)) for s in (s21, s12))
    if reverse > forward:
        raise MeasureError(
            f"|S12| ({rf.db20(reverse):.2f} dB) exceeds |S21| ({rf.db20(forward):.2f} dB) at 868 MHz in {path}, "
            "so its ports are swapped (port 1 must be RFIN and port 2 OUT)")

    network = rf.two_port(frequency, s11, s12, s21, s22, Z0)
    k, delta = rf.rollett(network)
    if np.any(np.isnan(k)) or np.all(np.isinf(k)):
        raise MeasureError(f"Rollett K of {path} is undefined, because S12 or S21 is zero")

    figures = [
        ("s11_max_db", rf.band(frequency, rf.db20(s11), *BAND, f"S11 in {path}").max()),
        ("s21_868_db", rf.value_at(frequency, rf.db20(s21), CHANNEL, f"S21 in {path}")),
        ("k_min", k.min()),
        ("delta_max", delta.max()),
    ]
    network.write_touchstone(filename="sp", dir=str(folder))
    return figures


def window_gain(path):
    """Gain from RFIN to OUT at 868 MHz over the record's last window."""
    plot = raw.load(path, ["time", "v(rfin)", "v(out)"])
    rfin = rf.tone(plot["time"], plot["v(rfin)"], CHANNEL, WINDOW, f"v(rfin) of {path}")
    out = rf.tone(plot["time"], plot["v(out)"], CHANNEL, WINDOW, f"v(out) of {path}")
    if rfin == 0:
        raise MeasureError(f"v(rfin) of {path} holds no 868 MHz tone")
    return float(rf.db20(out / rfin))


def function(folder):
    return [("gain_db", window_gain(folder / "function.raw"))]


def codes(folder):
    return code_sweep.figures(folder / "codes.txt")


def settling(folder):
    return settling_time.figures(folder / "settling.raw")


BENCHES = {"ac": ac, "noise": noise, "sp": sp, "function": function, "codes": codes, "settling": settling}


# COMMAND

def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="charter_lna.post",
        description="Print the figures of one charter-lna bench from the raw file its deck wrote.")
    parser.add_argument("bench", choices=BENCHES)
    parser.add_argument("--dir", help="run folder holding the raw file (default: $SIGNOFF_DIR)")
    arguments = parser.parse_args(argv)

    folder = arguments.dir or os.environ.get("SIGNOFF_DIR")
    if not folder:
        print(f"{parser.prog} {arguments.bench}: SIGNOFF_DIR is not set and no --dir was given", file=sys.stderr)
        return 2

    return report(f"{parser.prog} {arguments.bench}", lambda: BENCHES[arguments.bench](Path(folder)))


def report(program, measure):
    """Print the figures that measure() returns as "name = value", or its error; returns the exit code."""
    try:
        figures = measure()
        for name, value in figures:
            rf.finite(value, name)
    except (MeasureError, OSError) as error:
        print(f"{program}: {error}", file=sys.stderr)
        return 1

    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
