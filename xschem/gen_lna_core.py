#!/usr/bin/env python3
from pathlib import Path

from schematic_writer import emit_hier, symbol

HERE = Path(__file__).parent
X = str(HERE) + "/"
ports = [("io", "VDD"), ("io", "VSS"), ("in", "RFIN"), ("out", "OUT"), ("in", "MODE"),
         ("in", "DM4"), ("in", "DM3"), ("in", "DM2"), ("in", "DM1"), ("in", "DM0"),
         ("in", "DP4"), ("in", "DP3"), ("in", "DP2"), ("in", "DP1"), ("in", "DP0"), ("io", "IREF")]
common = dict(VDD="VDD", VSS="VSS")
instances = [
    ("idac5.sym", X + "idac5.sym", "xdm", 0, 0,
     dict(common, IREF="IREF", IOUT="NDM", D4="DM4", D3="DM3", D2="DM2", D1="DM1", D0="DM0"),
     "DM: sets M1's current through the x17 load mirror"),
    ("idac5.sym", X + "idac5.sym", "xdp", 0, 400,
     dict(common, IREF="IREFDP", IOUT="NDP", D4="DP4", D3="DP3", D2="DP2", D1="DP1", D0="DP0"),
     "DP: trims the M_par share, fed from DM so the ratio holds at every DM code"),
    ("core_mirrors.sym", X + "core_mirrors.sym", "xmir", 500, 200,
     dict(common, NDM="NDM", NDP="NDP", IREFDP="IREFDP", VCAS="VCAS", VGT="VGT", VGP="VGP",
          VGPD="VGPD", MODE="MODE", MODEB="MODEB"),
     "diodes, gate filters and replicas"),
    ("lna_amp.sym", X + "lna_amp.sym", "xamp", 1000, 200,
     dict(common, RFIN="RFIN", OUT="OUT", VCAS="VCAS", VGT="VGT", VGP="VGP", VGPD="VGPD",
          MODE="MODE", MODEB="MODEB"),
     "noise-cancelling amplifier"),
]
(HERE / "lna_core.sch").write_text(emit_hier(ports, instances, [("Written by gen_lna_core.py: edit the script and run it again rather than this file", -500, -500)]))
sym = symbol([(n, d) for d, n in ports])
(HERE / "lna_core.sym").write_text(sym)
