#!/usr/bin/env python3
from pathlib import Path

from schematic_writer import emit, symbol

HERE = Path(__file__).parent
NOTE = ["Written by gen_amplifier.py: edit the script and run it again rather than this file"]

amp_ports = [("io", "VDD"), ("io", "VSS"), ("in", "RFIN"), ("out", "OUT"), ("in", "VCAS"), ("in", "VGT"),
             ("in", "VGP"), ("in", "VGPD"), ("in", "MODE"), ("in", "MODEB")]
N = "nfet_01v8"
NL = "nfet_01v8_lvt"
P = "pfet_01v8"
PL = "pfet_01v8_lvt"

# AMPLIFIER
amp = [
    (N, "M1", dict(D="D1", G="RFIN", S="VSS", B="VSS"), (139.2, 0.18, 20),
     "M1: gm1 20 mS at 1.75 mA (gm/Id 12), so Rin is near 1/gm1 = 50 ohm. L 0.18 with M_bottom, see MBA"),
    (N, "M1C", dict(D="B", G="VCAS", S="D1", B="VSS"), (60, 0.15, 10),
     "cascode: holds M1 drain at the replica level, so M1 and M_bottom see one Vds"),
    (PL, "MPL", dict(S="VDD", G="VGP", D="B", B="VDD"), (102, 0.5, 17),
     "M1 load: 17 units of the DM diode; its noise enters at B and cancels with M1's"),
    ("res_high_po", "RF", dict(P="B", M="RFIN", B="VSS"), (1.41, 1.9),
     "Rf about 715 ohm with its heads: 2Rf/Rs near 29 unloaded, cancelling ratio 1 + Rf/Rs = 15"),
    (N, "MBA", dict(D="OX", G="RFIN", S="VSS", B="VSS"), (285.6, 0.18, 40),
     "M_bottom, fixed half: 2.05 x M1 at M1's Vgs and Vds. L 0.18 rather than 0.15 halves its gds at OX, "
     "which held the gain near 14 dB at ff, 1.62 V, 85 C"),
    (N, "MBB", dict(D="DBB", G="RFIN", S="VSS", B="VSS"), (285.6, 0.18, 40),
     "M_bottom, switched half: off in low mode"),
    (N, "SWB", dict(D="OX", G="MODE", S="DBB", B="VSS"), (200, 0.15, 20),
     "mode switch in the drain: 4 ohm, 15 mV at 3.8 mA"),
    (NL, "MTA", dict(D="VDD", G="G", S="OX", B="OX"), (12, 0.15, 2),
     "M_top, fixed half: lvt with body on source (deep n-well), sized for the cancelling ratio"),
    (NL, "MTB", dict(D="DTB", G="G", S="OX", B="OX"), (12, 0.15, 2),
     "M_top, switched half"),
    (P, "SWT", dict(S="VDD", G="MODEB", D="DTB", B="VDD"), (20, 0.15, 4),
     "mode switch in M_top drain: its drop only moves a saturated drain"),
    (PL, "MPA", dict(S="VDD", G="VGP", D="PA", B="VDD"), (120, 0.5, 20),
     "M_par, fixed part and half: 20 units of the DM diode, 2.0 mA"),
    (PL, "MPCA", dict(S="PA", G="VSS", D="OX", B="VDD"), (120, 0.35, 8),
     "M_par cascode, gate at VSS: holds M_par's drain near node B's level, so M_par and the M1 load keep one ratio over corners"),
    (PL, "MPB", dict(S="VDD", G="VGP", D="PB", B="VDD"), (120, 0.5, 20),
     "M_par, fixed part, switched half"),
    (PL, "MPCB", dict(S="PB", G="MODEB", D="OX", B="VDD"), (120, 0.35, 8),
     "cascode and mode switch in one: gate at VSS in high mode, at VDD in low mode"),
    (PL, "MDA", dict(S="VDD", G="VGPD", D="PD", B="VDD"), (60, 0.5, 10),
     "M_par, DP part, fixed half: 10 units of the DP diode, so one DP step moves I_top 3 to 4% "
     "and DP spans about +50% and -40%"),
    (PL, "MDCA", dict(S="PD", G="VSS", D="OX", B="VDD"), (75, 0.35, 5),
     "DP part cascode, gate at VSS"),
    (PL, "MDB", dict(S="VDD", G="VGPD", D="DB", B="VDD"), (60, 0.5, 10),
     "M_par, DP part, switched half"),
    (PL, "MDCB", dict(S="DB", G="MODEB", D="OX", B="VDD"), (75, 0.35, 5),
     "DP part cascode and mode switch"),
    ("cap_mim_m3_1", "CB", dict(c0="B", c1="G"), (30, 30),
     "Cb 1.8 pF: with Rb, high-pass corner near 4 MHz"),
    ("res_high_po", "RB", dict(P="G", M="VGT", B="VSS"), (0.35, 20),
     "Rb about 21 kohm from the M_top gate-bias replica"),
    ("res_high_po", "RO", dict(P="OX", M="OUT", B="VSS"), (5.73, 1.6, 8),
     "20 ohm in series with the output: damps OUT's capacitance above the band, so Rollett K stays above 1 to 10 GHz"),
]
(HERE / "lna_amp.sch").write_text(emit(NOTE, amp_ports, amp))
sym = symbol([(n, d) for d, n in amp_ports])
(HERE / "lna_amp.sym").write_text(sym)

# MIRRORS AND REPLICAS
mir_ports = [("io", "VDD"), ("io", "VSS"), ("io", "NDM"), ("io", "NDP"), ("out", "IREFDP"), ("out", "VCAS"),
             ("out", "VGT"), ("out", "VGP"), ("out", "VGPD"), ("in", "MODE"), ("out", "MODEB")]
mir = [
    (PL, "MDM", dict(S="VDD", G="NDM", D="NDM", B="VDD"), (6, 0.5, 1),
     "DM diode: one 6 um unit carries the DM DAC's 100 uA"),
    ("res_high_po", "RGP", dict(P="NDM", M="VGP", B="VSS"), (0.35, 180),
     "gate filter, about 190 kohm"),
    ("cap_mim_m3_1", "CGP", dict(c0="VGP", c1="VDD"), (30, 30),
     "1.8 pF to VDD: corner near 450 kHz, so the x17 to x42 mirrors add no RF noise"),
    (PL, "MDP", dict(S="VDD", G="NDP", D="NDP", B="VDD"), (6, 0.5, 1),
     "DP diode: one unit carries the DP DAC's 100 uA"),
    ("res_high_po", "RGD", dict(P="NDP", M="VGPD", B="VSS"), (0.35, 180),
     "gate filter, about 190 kohm"),
    ("cap_mim_m3_1", "CGD", dict(c0="VGPD", c1="VDD"), (30, 30),
     "1.8 pF to VDD, corner near 450 kHz"),
    (PL, "MRD", dict(S="VDD", G="VGP", D="IREFDP", B="VDD"), (1.2, 0.5, 1),
     "DP reference: one fifth of the DM current, so DP scales with DM"),
    (PL, "MSC", dict(S="VDD", G="VGP", D="VCAS", B="VDD"), (3, 0.5, 1),
     "50 uA into the cascode replica"),
    (PL, "MST", dict(S="VDD", G="VGP", D="VGT", B="VDD"), (3, 0.5, 1),
     "50 uA into the M_top replica"),
    (N, "MCR", dict(D="VCAS", G="VCAS", S="S", B="VSS"), (1.76, 0.15, 1),
     "cascode replica at M1C's current density"),
    (NL, "MTR", dict(D="VGT", G="VGT", S="S", B="S"), (3.0, 0.15, 1),
     "M_top replica: width set so OUT sits at M1's drain level at tt"),
    ("res_high_po", "RS", dict(P="S", M="VSS", B="VSS"), (1.41, 15.5),
     "about 4 kohm: 100 uA puts the replicas' sources at 0.35 V, M1's drain level"),
    ("cap_mim_m3_1", "CCAS", dict(c0="VCAS", c1="VSS"), (20, 20),
     "0.8 pF, holds the cascode gate at RF ground"),
    ("cap_mim_m3_1", "CGT", dict(c0="VGT", c1="VSS"), (20, 20),
     "0.8 pF, filters the replica's noise before Rb"),
    (P, "MIP", dict(S="VDD", G="MODE", D="MODEB", B="VDD"), (2, 0.15, 1), "mode inverter"),
    (N, "MIN", dict(D="MODEB", G="MODE", S="VSS", B="VSS"), (1, 0.15, 1), "mode inverter"),
]
(HERE / "core_mirrors.sch").write_text(emit(NOTE, mir_ports, mir))
sym = symbol([(n, d) for d, n in mir_ports])
(HERE / "core_mirrors.sym").write_text(sym)
