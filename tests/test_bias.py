import pytest

from charter_lna import MeasureError, bias

N = "sky130_fd_pr__nfet_01v8"
NL = "sky130_fd_pr__nfet_01v8_lvt"
P = "sky130_fd_pr__pfet_01v8"
PL = "sky130_fd_pr__pfet_01v8_lvt"
CORE_PORTS = "VDD VSS RFIN OUT EN MODE DM4 DM3 DM2 DM1 DM0 DP4 DP3 DP2 DP1 DP0 IREF"
TOP_PORTS = "VDD VSS RFIN OUT EN MODE DM4 DM3 DM2 DM1 DM0 DP4 DP3 DP2 DP1 DP0"
EVERY = tuple(bias.BRANCHES)

# The bias reference's output mirror and its neighbours on pgate, as netlisted
BIAS_CGM = f"""
.subckt bias_cgm VDD VSS IOUT EN
XMP2 pgate pgate VDD VDD {P} L=4 W=10 nf=1 mult=8
+ m=8
XMP3 IOUT pgate VDD VDD {P} L=4 W=10 nf=1 mult=16
+ m=16
XMPU pgate EN VDD VDD {P} L=0.15 W=1 nf=1 mult=1 m=1
.ends
"""

# The amplifier's branches at the schematic's widths, one level below the core
SCHEMATIC = f"""
.subckt lna_core {CORE_PORTS}
xamp VDD VSS RFIN OUT VGP lna_amp
.ends
.subckt lna_amp VDD VSS RFIN OUT VGP
XMPL B VGP VDD VDD {PL} L=0.5 W=102 nf=17 mult=1 m=1
XMPA PA VGP VDD VDD {PL} L=0.5 W=120 nf=20 mult=1 m=1
XMPB PB VGP VDD VDD {PL} L=0.5 W=120 nf=20 mult=1 m=1
XM1 D1 RFIN VSS VSS {N} L=0.18 W=139.2 nf=20 mult=1 m=1
XMBA OX RFIN VSS VSS {N} L=0.18 W=285.6 nf=40
+ mult=1 m=1
XMBB DBB RFIN VSS VSS {N} L=0.18 W=285.6 nf=40 mult=1 m=1
XMTA VDD G OX OX {NL} L=0.15 W=12 nf=2 mult=1 m=1
XMTB DTB G OX OX {NL} L=0.15 W=12 nf=2 mult=1 m=1
XRO OUT OX VSS sky130_fd_pr__res_high_po W=5.73 L=1.6 mult=8 m=8
.ends
""" + BIAS_CGM


def fingers(prefix="", m1_fingers=20, swap=False, mirror_fingers=16, iref="IREF"):
    """Devices one a finger, as Magic writes them, with resistance-extraction pieces on some nets."""
    lines = []
    for finger in range(m1_fingers):
        drain, source = ((f"VSS__t1", f"{prefix}xamp_d1__a_1t2") if swap and finger % 2
                         else (f"{prefix}xamp_d1__a_1t2", "VSS__t1"))
        lines.append(f"X{finger} {drain} RFIN__t3 {source} VSS {N} w=6.96 l=0.18")
    for finger in range(80):
        drain = f"{prefix}xamp_ox" if finger < 40 else f"{prefix}xamp_dbb"
        lines.append(f"X{100 + finger} VSS RFIN {drain} VSS {N} w=7.14 l=0.18")
    for finger, drain in enumerate(["VDD", "VDD", f"{prefix}xamp_dtb", f"{prefix}xamp_dtb"]):
        lines.append(f"X{200 + finger} {drain} {prefix}xamp_g {prefix}xamp_ox {prefix}xamp_ox {NL} w=6 l=0.15")
    lines.append(f"X300 OUT {prefix}xamp_ox VSS sky130_fd_pr__res_high_po_5p73 l=1.6")
    for finger in range(17):
        lines.append(f"X{600 + finger} {prefix}xamp_b {prefix}vgp VDD VDD {PL} w=6 l=0.5")
    for finger in range(40):
        drain = f"{prefix}xamp_pa" if finger < 20 else f"{prefix}xamp_pb"
        lines.append(f"X{700 + finger} VDD {prefix}vgp {drain} VDD {PL} w=6 l=0.5")
    if prefix:
        for finger in range(mirror_fingers):
            lines.append(f"X{400 + finger} {iref} xbias_pgate VDD VDD {P} w=10 l=4")
        lines.append(f"X500 xbias_pgate xbias_pgate VDD VDD {P} w=10 l=4")
    return lines


def extracted_core(**options):
    """A flat core as signoff's extraction writes it, beside the bias reference's schematic."""
    return "\n".join([f".subckt lna_core {CORE_PORTS}", *fingers(**options), ".ends"]) + "\n" + BIAS_CGM


def macro(**options):
    """The whole IP as one flat subcircuit, with the nets that Magic names through the hierarchy."""
    return "\n".join([f".subckt charter_lna {TOP_PORTS}", *fingers(prefix="xcore_", **options), ".ends"]) + "\n"


def test_schematic_branches_through_the_top_level():
    probes = bias.branches(SCHEMATIC)
    assert probes["i1"] == [f"@m.xdut.xcore.xamp.xm1.m{N}[id]"]
    assert probes["ibottom"] == [f"@m.xdut.xcore.xamp.xmba.m{N}[id]", f"@m.xdut.xcore.xamp.xmbb.m{N}[id]"]
    assert probes["itop"] == [f"@m.xdut.xcore.xamp.xmta.m{NL}[id]", f"@m.xdut.xcore.xamp.xmtb.m{NL}[id]"]
    assert "ibias" not in probes


def test_schematic_bias_output():
    probes = bias.branches(SCHEMATIC, wanted=EVERY)
    assert probes["ibias"] == [f"@m.xdut.xbias.xmp3.m{P}[id]"]


@pytest.mark.parametrize("swap", [False, True])
def test_extracted_core_in_either_orientation(swap):
    probes = bias.branches(extracted_core(swap=swap), wanted=EVERY)
    assert [len(probes[branch]) for branch in EVERY] == [20, 80, 4, 1, 17, 40]
    assert probes["i1"][1] == f"@m.xdut.xcore.x1.m{N}[id]"
    assert probes["itop"][0] == f"@m.xdut.xcore.x200.m{NL}[id]"


@pytest.mark.parametrize("iref", ["xbias_IOUT", "xcore_IREF", "IREF"])
def test_flat_macro(iref):
    probes = bias.branches(macro(iref=iref, swap=True), wanted=EVERY)
    assert [len(probes[branch]) for branch in EVERY] == [20, 80, 4, 16, 17, 40]
    assert probes["i1"][0] == f"@m.xdut.x0.m{N}[id]"
    assert probes["ibias"][0] == f"@m.xdut.x400.m{P}[id]"


def test_macro_needs_no_top_level():
    probes = bias.branches(macro(), top_text="", wanted=EVERY)
    assert len(probes["ibias"]) == 16


def test_missing_finger_fails():
    with pytest.raises(MeasureError, match="i1"):
        bias.branches(extracted_core(m1_fingers=19))
    with pytest.raises(MeasureError, match="ibias"):
        bias.branches(macro(mirror_fingers=15), wanted=EVERY)


def test_stray_finger_fails():
    with pytest.raises(MeasureError, match="ibias"):
        bias.branches(macro(mirror_fingers=17), wanted=EVERY)


def test_netlist_without_core_fails():
    with pytest.raises(MeasureError, match="i1"):
        bias.branches(SCHEMATIC.replace("lna_core", "other_core"))
    with pytest.raises(MeasureError, match="charter_lna"):
        bias.branches(SCHEMATIC, top_text="* no top level\n")


def test_ratio_errors_against_the_widths():
    lines = ["ibottom_over_i1_hi = 4.1444", "ibottom_over_i1_lo = 2.0517",
             "ipar_over_impl_hi = 2.3529", "ipar_over_impl_lo = 1.1529"]
    errors = bias.ratio_errors(lines)
    assert errors["ibottom_over_i1_error_pct_hi"] == pytest.approx(1.0, abs=0.01)
    assert errors["ibottom_over_i1_error_pct"] == pytest.approx(1.0, abs=0.01)
    assert errors["ipar_over_impl_error_pct_lo"] == pytest.approx(-2.0, abs=0.01)
    assert errors["ipar_over_impl_error_pct"] == pytest.approx(2.0, abs=0.01)
