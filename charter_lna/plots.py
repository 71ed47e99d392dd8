import io
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.lines import Line2D
import numpy as np
from PIL import Image

from . import MeasureError, raw, records, rf

CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold", "ff_hot"]
COLOURS = {"tt": "tab:blue", "ss_hot": "tab:orange", "ss_cold": "tab:green", "ff_cold": "tab:red", "ff_hot": "tab:purple"}
MODES = {"hi": ("high mode", "-"), "lo": ("low mode", "--")}
SPAN = (100e6, 3e9)
SHORT = 0.95  # a sweep may stop this far below SPAN's top, as the noise benches' decade grid does
BAND = (300e6, 960e6)
CONFIG = "signoff/charter_lna.toml"
SOURCE = f"Extracted layouts (lna_core and bias_cgm from Magic). Run: signoff run {CONFIG}, plotted by make datasheet."


# TRACES

def traces(run, bench, name, vectors, measure):
    """(corner, mode, frequency, values) of one bench in both modes at every corner, over SPAN."""
    for mode in MODES:
        for corner in CORNERS:
            path = Path(run) / "spec" / f"{bench}_{mode}" / corner / name
            if not path.exists():
                raise MeasureError(f"{path} is missing; run signoff first")
            plot = raw.load(path, ["frequency", *vectors])
            frequency = rf.sweep(plot["frequency"], path)
            rf.cover(frequency, SPAN[0], SHORT * SPAN[1], path)
            # one point beyond each end of SPAN, so that the curves reach the frame
            first = max(np.searchsorted(frequency, SPAN[0], side="right") - 1, 0)
            last = np.searchsorted(frequency, SPAN[1], side="left") + 1
            keep = slice(first, last)
            values = rf.finite(measure(plot), f"{', '.join(vectors)} of {path}")
            yield corner, mode, frequency[keep], values[keep]


def gain_db(plot):
    return rf.db20(plot["v(out)"] / plot["v(rfin)"])


def noise_figure_db(plot):
    return rf.noise_figure_db(plot["inoise_spectrum"])


def s11_db(plot):
    return rf.db20(plot["s_1_1"])


# FIGURE

def draw(out, title, ylabel, curves, limits):
    fig, axis = plt.subplots(figsize=(7, 4.2), dpi=100)
    axis.set_title(f"{title}, extracted layouts, every corner", fontsize=10)
    axis.set_xlabel("frequency (MHz)")
    axis.set_ylabel(ylabel)
    axis.axvspan(BAND[0] / 1e6, BAND[1] / 1e6, color="0.92", zorder=0)
    axis.text(np.sqrt(BAND[0] * BAND[1]) / 1e6, 0.02, "300 to 960 MHz", transform=axis.get_xaxis_transform(),
              ha="center", fontsize=7, color="0.4")

    for corner, mode, frequency, values in curves:
        axis.semilogx(frequency / 1e6, values, color=COLOURS[corner], linestyle=MODES[mode][1], linewidth=1.2)
    top = min(frequency[-1] for _, _, frequency, _ in curves)
    if top < SPAN[1] * (1 - 1e-9):
        axis.text(0.99, 0.02, f"the sweep ends at {top / 1e6:.0f} MHz", transform=axis.transAxes,
                  ha="right", fontsize=7, color="0.4")
    for low, high, value, label in limits:
        if low == high:
            axis.plot([low / 1e6], [value], color="black", marker="v", markersize=5)
            axis.annotate(label, (low / 1e6, value), xytext=(4, 2), textcoords="offset points", fontsize=7)
        else:
            axis.plot([low / 1e6, high / 1e6], [value, value], color="black", linewidth=1.2, linestyle=":")
            axis.annotate(label, (low / 1e6, value), xytext=(2, 3), textcoords="offset points", fontsize=7)

    axis.set_xlim(SPAN[0] / 1e6, SPAN[1] / 1e6)
    axis.set_xticks([100, 300, 960, 3000])
    axis.set_xticklabels(["100", "300", "960", "3000"])
    axis.grid(True, which="both", linewidth=0.3)
    handles = [Line2D([], [], color=COLOURS[corner], label=corner) for corner in CORNERS]
    handles += [Line2D([], [], color="0.3", linestyle=style, label=label) for label, style in MODES.values()]
    handles.append(Line2D([], [], color="black", linestyle=":", linewidth=1.2, label="limit"))
    axis.legend(handles=handles, fontsize=7, ncol=2, loc="best")
    fig.text(0.01, 0.01, SOURCE, fontsize=6.5, color="0.35")
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    save(fig, out)


def save(fig, out):
    # a 64-colour palette keeps each plot to a few tens of kB in the repository
    buffer = io.BytesIO()
    fig.savefig(buffer, format="png")
    plt.close(fig)
    buffer.seek(0)
    Image.open(buffer).convert("RGB").quantize(colors=64).save(out, optimize=True)


def bound(limits, row):
    low, high = limits[row]
    value = low if low is not None else high
    if value is None:
        raise MeasureError(f"the row {row} of {CONFIG} has no limit")
    return value


def band_limits(limits, rows):
    """One line across the band for each bound of the rows, rows with the same bound sharing it."""
    lines = {}
    for row in rows:
        lines.setdefault(bound(limits, row), []).append(row)
    return [(*BAND, value, ", ".join(names)) for value, names in lines.items()]


def write_all(run, out, limits):
    out = Path(out)
    curves = list(traces(run, "ac", "ac.raw", ["v(rfin)", "v(out)"], gain_db))
    draw(out / "gain.png", "Gain from RFIN into the mixer", "gain (dB)", curves,
         band_limits(limits, ["gain_hi", "gain_lo"]))

    curves = list(traces(run, "noise", "noise.raw", ["inoise_spectrum"], noise_figure_db))
    draw(out / "noise_figure.png", "Noise figure", "noise figure (dB)", curves,
         band_limits(limits, ["nf_hi"]) + [(868e6, 868e6, bound(limits, "nf_lo"), "nf_lo at 868 MHz")])

    curves = list(traces(run, "sp", "sp.raw", ["s_1_1"], s11_db))
    draw(out / "s11.png", "Input match S11", "S11 (dB)", curves,
         band_limits(limits, ["s11_hi", "s11_lo"]))


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print("usage: python3 -m charter_lna.plots SIGNOFF_RUN_FOLDER OUT_FOLDER", file=sys.stderr)
        return 2
    try:
        write_all(Path(argv[0]), Path(argv[1]), records.limits_of(CONFIG))
    except MeasureError as error:
        print(f"charter_lna.plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
