import argparse
import re
import sys
from pathlib import Path

import numpy as np

from . import MeasureError, fit, raw, rf, run_bench
from .deck import ROOT, fixture, ngspice, transistor_body

OSDI = ROOT / "build" / "model" / "charter_lna.osdi"
CHANNEL = 868e6
SPACING = 1e6
MODES = {"hi": 1, "lo": 0}

# Available power of the one tone, for the compression sweep of both views,
# in 1 dB steps where the p1db_hi row reads the transistors' compression
COMPRESSION_DBM = [-40, -31, -25, -22, -19, -18, -17, -16, -13, -10, -7]

# Each tone of the model's two-tone run for the intercept, 10 dB below P1dB
TWO_TONE_DBM = -30

# Transient grid: 64 points a period of 868 MHz, and the tone read over the
# last 6 of 16 periods. The bias nodes are not waited for, so the sweep reads
# the compression of the signal path at the bias point.
STEP = 1 / CHANNEL / 64
SETTLE = 10 / CHANNEL
WINDOW = 6 / CHANNEL

# Two tones 1 MHz apart repeat every 1 us, which holds whole periods of both
# tones and of the IM3 products at 867 and 870 MHz. At 32 points a period the
# adaptive time step alone leaves spurs near -60 dBc, so the step is halved.
TWO_TONE_STEP = 1 / CHANNEL / 64
TWO_TONE_SETTLE = 20e-9
TWO_TONE_WINDOW = 1 / SPACING

FIGURE = re.compile(r"^([a-z0-9_]+) = (-?[0-9][0-9.e+-]*)$")


# DECKS

def preamble(title, header, body):
    source = [f"vs vs 0 dc 0 ac 1 sin(0 {{emf}} {CHANNEL:.6g})",
              f"vs2 vs vs1 dc 0 sin(0 {{emf2}} {CHANNEL + SPACING:.6g})",
              "xsource vs1 rfin source50",
              "* the pad alone, so that its admittance can be taken from the input's; its",
              "* own supply keeps its diodes' current out of i(vdd)",
              "vpadref padref 0 dc 0 ac 1",
              "vpadsupply padsupply 0 {vdd}",
              "xpadref padref padsupply 0 pad"]
    return fixture(title, header, body, "mode=1 dm=16 dp=16 emf=1m emf2=0", source)


def small_signal(view, mode_name):
    mode = MODES[mode_name]
    return [f"alterparam mode={mode}", "alterparam emf=1m", "alterparam emf2=0", "reset",
            "op",
            "let vout = v(out)", "let idd = -i(vdd)", "let vrfin = v(rfin)",
            f'echo "op_vout_{mode_name} = $&vout"', f'echo "op_idd_{mode_name} = $&idd"',
            f'echo "op_vrfin_{mode_name} = $&vrfin"',
            "* the pad reference at RFIN's DC level, so its diodes' capacitance is RFIN's",
            "alter @vpadref[dc] = $&vrfin",
            "ac dec 40 100meg 3g",
            f"write {view}_ac_{mode_name}.raw v(vs1) v(rfin) v(out) i(vpadref)",
            f"ac lin 1 {CHANNEL:.6g} {CHANNEL:.6g}",
            f"write {view}_channel_{mode_name}.raw v(rfin) v(out)"]


def one_tone(view, mode_name, index, dbm):
    return [f"alterparam mode={MODES[mode_name]}", f"alterparam emf={fit.emf_of(dbm):.6g}", "alterparam emf2=0",
            "reset",
            f"tran {STEP:.6g} {SETTLE + WINDOW + 4 * STEP:.6g} {SETTLE:.6g} {STEP:.6g}",
            "linearize v(rfin) v(out)",
            f"write {view}_tone_{mode_name}_{index}.raw v(rfin) v(out)"]


def two_tone_name(view, mode_name, dbm):
    return f"{view}_two_tone_{mode_name}_{dbm:+g}"


def two_tone(view, mode_name, dbm):
    emf = f"{fit.emf_of(dbm):.6g}"
    return [f"alterparam mode={MODES[mode_name]}", f"alterparam emf={emf}", f"alterparam emf2={emf}", "reset",
            f"tran {TWO_TONE_STEP:.6g} {TWO_TONE_SETTLE + TWO_TONE_WINDOW + 4 * TWO_TONE_STEP:.6g} "
            f"{TWO_TONE_SETTLE:.6g} "
            f"{TWO_TONE_STEP:.6g}",
            "linearize v(rfin) v(out)",
            f"write {two_tone_name(view, mode_name, dbm)}.raw v(rfin) v(out)"]


def model_card(parameters):
    words = " ".join(f"{name}={value:.6g}" for name, value in parameters.items())
    return [f".model charter_lna_fit charter_lna_model {words}",
            ".subckt charter_lna VDD VSS RFIN OUT EN MODE DM4 DM3 DM2 DM1 DM0 DP4 DP3 DP2 DP1 DP0",
            "nmodel VDD VSS RFIN OUT EN MODE charter_lna_fit",
            ".ends charter_lna"]


def deck(title, header, body, analyses, osdi=False):
    lines = preamble(title, header, body)
    if osdi:
        lines.insert(lines.index(".control") + 1, f"pre_osdi {OSDI}")
    return "\n".join(lines + analyses + [".endc", ".end"]) + "\n"


def characterisation(view):
    """The small-signal runs and the one-tone sweep, in both modes."""
    lines = []
    for mode_name in MODES:
        lines += small_signal(view, mode_name)
    for mode_name in MODES:
        for index, dbm in enumerate(COMPRESSION_DBM):
            lines += one_tone(view, mode_name, index, dbm)
    return lines


# RUNS

def simulate(folder, name, deck):
    result = ngspice(folder, name, deck)
    if result.returncode or re.search(r"^\s*error", result.stdout + result.stderr, re.IGNORECASE | re.MULTILINE):
        raise MeasureError(f"ngspice failed on {name}.sp; see {folder / (name + '.log')}")
    echoed = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            echoed[match[1]] = float(match[2])
    return echoed


def small_signal_figures(folder, mode_name, echoed):
    path = folder / f"transistors_ac_{mode_name}.raw"
    plot = raw.load(path, ["frequency", "v(vs1)", "v(rfin)", "v(out)", "i(vpadref)"])
    frequency = np.real(plot["frequency"])
    gain, f0, q = fit.pole_pair(frequency, plot["v(out)"] / plot["v(rfin)"], f"the gain in {path}")

    # The source is 50 ohm and the board's 1 nF, so the current into RFIN is
    # known from the voltages across it; the pad's own admittance comes off
    impedance = 50 + 1 / (2j * np.pi * frequency * 1e-9)
    admittance = (plot["v(vs1)"] - plot["v(rfin)"]) / impedance / plot["v(rfin)"] + plot["i(vpadref)"]
    rin, cin = fit.input_parallel(frequency, admittance, CHANNEL, f"the input admittance in {path}")

    try:
        vout, idd, vrfin = (echoed[f"op_{name}_{mode_name}"] for name in ("vout", "idd", "vrfin"))
    except KeyError as error:
        raise MeasureError(f"ngspice printed no {error.args[0]}") from None
    return {"gain": gain, "f0": f0, "q": q, "rin": rin, "cin": max(cin, 0.0), "idd": idd, "vout": vout, "vrfin": vrfin}


def channel_gain_db(folder, view, mode_name):
    path = folder / f"{view}_channel_{mode_name}.raw"
    plot = raw.load(path, ["v(rfin)", "v(out)"])
    return float(rf.finite(rf.db20(plot["v(out)"] / plot["v(rfin)"]), f"the gain in {path}")[0])


def tone_amplitudes(folder, name, frequencies, window):
    path = folder / f"{name}.raw"
    plot = raw.load(path, ["time", "v(rfin)", "v(out)"])
    time = np.real(plot["time"])
    return [[rf.tone(time, plot[node], frequency, window, f"{node} in {path}") for frequency in frequencies]
            for node in ("v(rfin)", "v(out)")]


def compression(folder, view, mode_name, count=len(COMPRESSION_DBM)):
    amplitude_in, amplitude_out = [], []
    for index in range(count):
        (vin,), (vout,) = tone_amplitudes(folder, f"{view}_tone_{mode_name}_{index}", [CHANNEL], WINDOW)
        amplitude_in.append(vin)
        amplitude_out.append(vout)
    return np.array(amplitude_in), np.array(amplitude_out)


def two_tone_result(folder, name, dbm):
    """Input intercept, the mean of the two tones at OUT and the larger IM3 product at OUT, both in dBV."""
    frequencies = [CHANNEL, CHANNEL + SPACING, CHANNEL - SPACING, CHANNEL + 2 * SPACING]
    _, (f1, f2, low, high) = tone_amplitudes(folder, name, frequencies, TWO_TONE_WINDOW)
    fundamental = 20 * np.log10((f1 + f2) / 2)
    im3 = 20 * np.log10(max(low, high))
    return fit.intercept_dbm(dbm, fundamental, im3), fundamental, im3


# FIT AND COMPARE

def fit_parameters(folder, echoed):
    parameters, figures = {}, {}
    for mode_name in MODES:
        small = small_signal_figures(folder, mode_name, echoed)
        amplitude_in, amplitude_out = compression(folder, "transistors", mode_name)
        _, c3 = fit.cubic(amplitude_in, amplitude_out, f"the one-tone sweep, {mode_name} mode")
        gain_db = 20 * np.log10(amplitude_out / amplitude_in)
        figures[f"transistor_gain_{mode_name}_db"] = channel_gain_db(folder, "transistors", mode_name)
        figures[f"transistor_p1db_{mode_name}_dbm"] = fit.compression_point(
            np.array(COMPRESSION_DBM, float), gain_db, f"the transistors' one-tone sweep, {mode_name} mode")
        if mode_name == "hi":
            parameters["vout_dc"] = small["vout"]
            parameters["vin_dc"] = small["vrfin"]
        parameters.update({f"gain_{mode_name}": small["gain"], f"f0_{mode_name}": small["f0"],
                           f"q_{mode_name}": small["q"], f"c3_{mode_name}": c3,
                           f"rin_{mode_name}": small["rin"], f"cin_{mode_name}": small["cin"],
                           f"idd_{mode_name}": small["idd"]})
    return parameters, figures


def model_figures(folder):
    figures = {}
    for mode_name in MODES:
        figures[f"model_gain_{mode_name}_db"] = channel_gain_db(folder, "model", mode_name)
        amplitude_in, amplitude_out = compression(folder, "model", mode_name)
        figures[f"p1db_{mode_name}_dbm"] = fit.compression_point(
            np.array(COMPRESSION_DBM, float), 20 * np.log10(amplitude_out / amplitude_in),
            f"the model's one-tone sweep, {mode_name} mode")
    figures["iip3_dbm"] = two_tone_result(folder, two_tone_name("model", "hi", TWO_TONE_DBM), TWO_TONE_DBM)[0]
    figures["iip3_lo_dbm"] = two_tone_result(folder, two_tone_name("model", "lo", TWO_TONE_DBM), TWO_TONE_DBM)[0]
    return figures


def parameter_figures(parameters):
    figures = {}
    for mode_name in MODES:
        figures[f"fit_gain_{mode_name}"] = parameters[f"gain_{mode_name}"]
        figures[f"fit_f0_{mode_name}_mhz"] = parameters[f"f0_{mode_name}"] / 1e6
        figures[f"fit_q_{mode_name}"] = parameters[f"q_{mode_name}"]
        figures[f"fit_c3_{mode_name}_per_v2"] = parameters[f"c3_{mode_name}"]
        figures[f"fit_rin_{mode_name}_ohm"] = parameters[f"rin_{mode_name}"]
        figures[f"fit_cin_{mode_name}_ff"] = parameters[f"cin_{mode_name}"] * 1e15
        figures[f"fit_idd_{mode_name}_ma"] = parameters[f"idd_{mode_name}"] * 1e3
    figures["fit_vout_dc_v"] = parameters["vout_dc"]
    figures["fit_vin_dc_v"] = parameters["vin_dc"]
    return figures


def run(folder, header, netlist):
    if not OSDI.is_file():
        raise MeasureError(f"{OSDI} is missing; build it with make model")
    echoed = simulate(folder, "transistors", deck("charter_lna transistors for the model's fit", header,
                                                  transistor_body(netlist), characterisation("transistors")))
    parameters, figures = fit_parameters(folder, echoed)
    (folder / "charter_lna_fit.lib").write_text("\n".join(model_card(parameters)) + "\n")

    analyses = characterisation("model") + two_tone("model", "hi", TWO_TONE_DBM) + two_tone("model", "lo", TWO_TONE_DBM)
    simulate(folder, "model", deck("charter_lna behavioural model in the transistors' fixtures", header,
                                   model_card(parameters), analyses, osdi=True))
    figures.update(model_figures(folder))
    figures["gain_error_db"] = max(abs(figures[f"model_gain_{mode_name}_db"] - figures[f"transistor_gain_{mode_name}_db"])
                                   for mode_name in MODES)
    figures.update(parameter_figures(parameters))
    return figures


# COMMAND

def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="charter_lna.model",
        description="Fit the behavioural model to the transistors at one corner, run it in the same fixtures "
                    "and print its figures. Runs as a signoff command bench.")
    parser.parse_args(argv)
    return run_bench("charter_lna.model", run)


if __name__ == "__main__":
    sys.exit(main())
