import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from . import MeasureError, raw, rf

CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold", "ff_hot"]
BAND = (300, 960)


def corners(run, bench, name):
    for corner in CORNERS:
        path = Path(run) / "spec" / bench / corner / name
        if not path.exists():
            raise MeasureError(f"{path} is missing; run signoff first")
        yield corner, path


def figure(title, ylabel, limit=None):
    fig, axis = plt.subplots(figsize=(6, 3.6), dpi=100)
    axis.set_title(title, fontsize=10)
    axis.set_xlabel("frequency (MHz)")
    axis.set_ylabel(ylabel)
    axis.axvspan(*BAND, color="0.92")
    if limit is not None:
        axis.axhline(limit, color="red", linewidth=0.8, linestyle="--")
    axis.grid(True, which="both", linewidth=0.3)
    return fig, axis


def save(fig, axis, path):
    axis.legend(fontsize=8)
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)


def gain(run, out):
    fig, axis = figure("Gain from RFIN into the mixer, high mode (extracted core)", "gain (dB)", 14.0)
    for corner, path in corners(run, "ac_hi", "ac.raw"):
        plot = raw.load(path, ["frequency", "v(rfin)", "v(out)"])
        frequency = np.real(plot["frequency"]) / 1e6
        keep = (frequency >= 10) & (frequency <= 5000)
        axis.semilogx(frequency[keep], rf.db20(plot["v(out)"] / plot["v(rfin)"])[keep], label=corner)
    save(fig, axis, out / "gain.png")


def noise(run, out):
    fig, axis = figure("Noise figure, high mode (extracted core)", "noise figure (dB)", 4.0)
    for corner, path in corners(run, "noise_hi", "noise.raw"):
        plot = raw.load(path, ["frequency", "inoise_spectrum"])
        frequency = np.real(plot["frequency"]) / 1e6
        keep = (frequency >= 200) & (frequency <= 2000)
        axis.semilogx(frequency[keep], rf.noise_figure_db(plot["inoise_spectrum"])[keep], label=corner)
    save(fig, axis, out / "noise_figure.png")


def match(run, out):
    fig, axis = figure("Input match, high mode (extracted core)", "S11 (dB)", -8.0)
    for corner, path in corners(run, "sp_hi", "sp.raw"):
        plot = raw.load(path, ["frequency", "s_1_1"])
        frequency = np.real(plot["frequency"]) / 1e6
        keep = frequency <= 5000
        axis.semilogx(frequency[keep], rf.db20(plot["s_1_1"])[keep], label=corner)
    save(fig, axis, out / "s11.png")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print("usage: python3 -m charter_lna.plots SIGNOFF_RUN_FOLDER OUT_FOLDER", file=sys.stderr)
        return 2
    run, out = Path(argv[0]), Path(argv[1])
    try:
        for plot in (gain, noise, match):
            plot(run, out)
    except MeasureError as error:
        print(f"charter_lna.plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
