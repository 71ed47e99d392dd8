import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from . import MeasureError, fit, model, plots
from .deck import transistor_body

SWEEP_DBM = [-45, -40, -35, -30, -25, -20, -15, -10]


def model_sweep(fit_folder, folder):
    card = (fit_folder / "charter_lna_fit.lib").read_text().splitlines()
    analyses = []
    for dbm in SWEEP_DBM:
        analyses += model.two_tone("model", "hi", dbm)
    model.simulate(folder, "model_two_tone", model.deck("charter_lna model, two tones in high mode",
                                                        fit_folder / "header.spice", card, analyses, osdi=True))
    return [(dbm, *model.two_tone_result(folder, model.two_tone_name("model", "hi", dbm), dbm)) for dbm in SWEEP_DBM]


def transistor_point(fit_folder, folder, dbm):
    analyses = model.two_tone("transistors", "hi", dbm)
    model.simulate(folder, "transistors_two_tone",
                   model.deck("charter_lna transistors, two tones in high mode", fit_folder / "header.spice",
                              transistor_body(fit_folder / "cells.spice"), analyses))
    return model.two_tone_result(folder, model.two_tone_name("transistors", "hi", dbm), dbm)


# RECORD

def table(sweep, transistors, dbm, fit_folder):
    head = ["# Two-tone intermodulation", "",
            f"Written by `make iip3` (charter_lna/iip3.py) from the model fitted by the model bench in {fit_folder}, "
            "on the extracted lna_core and bias_cgm at tt. Two equal tones at 868 and 869 MHz drive RFIN through 50 ohm and the board's "
            "1 nF, in high mode, and OUT carries the mixer. IIP3 is read from each level by the slopes of 1 and 3.",
            ""]
    lines = ["| each tone (dBm) | fundamental at OUT (dBV) | IM3 at OUT (dBV) | IIP3 (dBm) |",
             "|---:|---:|---:|---:|"]
    for level, intercept, fundamental, im3 in sweep:
        lines.append(f"| {level:g} | {fundamental:.2f} | {im3:.2f} | {intercept:.2f} |")
    text = [*head, "## Model", "", *lines]
    if transistors:
        intercept, fundamental, im3 = transistors
        model_row = next(row for row in sweep if row[0] == dbm)
        text += ["", "## Extracted transistors", "",
                 "| each tone (dBm) | fundamental at OUT (dBV) | IM3 at OUT (dBV) | IIP3 (dBm) |",
                 "|---:|---:|---:|---:|",
                 f"| {dbm:g} | {fundamental:.2f} | {im3:.2f} | {intercept:.2f} |", "",
                 f"At {dbm:g} dBm a tone, the model's IM3 is {model_row[3] - im3:+.2f} dB from the transistors', "
                 f"and its fundamental {model_row[2] - fundamental:+.2f} dB."]
    return text


def plot(sweep, transistors, dbm, path):
    level = np.array([row[0] for row in sweep], float)
    fundamental = np.array([row[2] for row in sweep])
    im3 = np.array([row[3] for row in sweep])
    intercept = sweep[0][1]

    figure, axis = plt.subplots(figsize=(7, 4.2), dpi=100)
    axis.plot(level, fundamental, "o-", color="tab:blue", label="fundamental, model")
    axis.plot(level, im3, "s-", color="tab:red", label="IM3, model")
    reach = np.array([level[0], intercept + 5])
    axis.plot(reach, fundamental[0] + (reach - level[0]), ":", color="tab:blue")
    axis.plot(reach, im3[0] + 3 * (reach - level[0]), ":", color="tab:red")
    if transistors:
        axis.plot([dbm], [transistors[1]], "D", color="black", label="fundamental, extracted transistors")
        axis.plot([dbm], [transistors[2]], "x", color="black", markersize=9, label="IM3, extracted transistors")
    axis.axvline(intercept, color="gray", linewidth=0.8)
    axis.annotate(f"IIP3 {intercept:.1f} dBm, from {level[0]:g} dBm", (intercept, fundamental[0] + intercept - level[0]), xytext=(-120, 6),
                  textcoords="offset points", fontsize=8, color="gray")
    axis.set_xlabel("each tone, available from 50 ohm (dBm)")
    axis.set_ylabel("tone at OUT (dBV)")
    axis.set_title("Two tones at 868 and 869 MHz, high mode, typical corner", fontsize=10)
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=8)
    figure.text(0.01, 0.01, "Model fitted to the extracted layouts at tt. Run: make iip3.", fontsize=6.5, color="0.35")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    plots.save(figure, path)


def compression_plot(fit_folder, path):
    """The one-tone sweeps that the model bench ran on both views, both modes."""
    level = np.array(model.COMPRESSION_DBM, float)
    figure, axis = plt.subplots(figsize=(7, 4.2), dpi=100)
    styles = {"transistors": ("o", "extracted transistors"), "model": ("-", "model")}
    colours = {"hi": "tab:blue", "lo": "tab:orange"}
    for view, (style, label) in styles.items():
        for mode_name, colour in colours.items():
            amplitude_in, amplitude_out = model.compression(fit_folder, view, mode_name)
            axis.plot(level, 20 * np.log10(amplitude_out / amplitude_in), style, color=colour,
                      label=f"{label}, {'high' if mode_name == 'hi' else 'low'} mode")
    axis.set_xlabel("tone at 868 MHz, available from 50 ohm (dBm)")
    axis.set_ylabel("gain from RFIN to OUT (dB)")
    axis.set_title("Compression at 868 MHz, typical corner", fontsize=10)
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=8)
    figure.text(0.01, 0.01, "Model bench of the last signoff run of signoff/charter_lna.toml, plotted by make datasheet.",
                fontsize=6.5, color="0.35")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    plots.save(figure, path)


# COMMAND

def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="charter_lna.iip3",
        description="Sweep two tones through the fitted model and write the IM3 table and plot.")
    parser.add_argument("fit", type=Path, help="run folder of the model bench, holding charter_lna_fit.lib")
    parser.add_argument("folder", type=Path, nargs="?", help="folder for this sweep's decks and raw files")
    parser.add_argument("table", type=Path, nargs="?", help="markdown table to write")
    parser.add_argument("plot", type=Path, nargs="?", help="PNG to write")
    parser.add_argument("--transistors", type=float, metavar="DBM",
                        help="also run the extracted transistors at this level a tone")
    parser.add_argument("--compression", type=Path, metavar="PNG",
                        help="only plot the model bench's one-tone sweeps into this PNG")
    arguments = parser.parse_args(argv)
    if arguments.compression:
        try:
            compression_plot(arguments.fit, arguments.compression)
        except (MeasureError, OSError) as error:
            print(f"charter_lna.iip3: {error}", file=sys.stderr)
            return 1
        return 0
    if not (arguments.folder and arguments.table and arguments.plot):
        parser.error("the two-tone sweep needs a folder, a table and a plot")
    if arguments.transistors is not None and arguments.transistors not in SWEEP_DBM:
        parser.error(f"--transistors must be one of the sweep's levels, {SWEEP_DBM}")

    fit_folder = arguments.fit.resolve()
    arguments.folder.mkdir(parents=True, exist_ok=True)
    try:
        sweep = model_sweep(fit_folder, arguments.folder)
        transistors = None
        if arguments.transistors is not None:
            transistors = transistor_point(fit_folder, arguments.folder, arguments.transistors)
    except (MeasureError, OSError) as error:
        print(f"charter_lna.iip3: {error}", file=sys.stderr)
        return 1

    intercepts = [row[1] for row in sweep]
    print(f"iip3_dbm = {intercepts[0]:.6g}")
    arguments.table.write_text("\n".join(table(sweep, transistors, arguments.transistors, arguments.fit)) + "\n")
    plot(sweep, transistors, arguments.transistors, arguments.plot)
    return 0


if __name__ == "__main__":
    sys.exit(main())
