import pytest

from charter_lna import MeasureError, bias

N = "sky130_fd_pr__nfet_01v8"
NL = "sky130_fd_pr__nfet_01v8_lvt"

# The amplifier's branches at the schematic's widths, one level below the core
SCHEMATIC = f"""
.subckt lna_core VDD VSS RFIN OUT
xamp VDD VSS RFIN OUT lna_amp
.ends
.subckt lna_amp VDD VSS RFIN OUT
XM1 D1 RFIN VSS VSS {N} L=0.18 W=139.2 nf=20 mult=1 m=1
XMBA OX RFIN VSS VSS {N} L=0.18 W=285.6 nf=40
+ mult=1 m=1
XMBB DBB RFIN VSS VSS {N} L=0.18 W=285.6 nf=40 mult=1 m=1
XMTA VDD G OX OX {NL} L=0.15 W=12 nf=2 mult=1 m=1
XMTB DTB G OX OX {NL} L=0.15 W=12 nf=2 mult=1 m=1
XRO OUT OX VSS sky130_fd_pr__res_high_po W=5.73 L=1.6 mult=8 m=8
.ends
"""


def extracted(m1_fingers=20, swap=False):
    """A flat core as Magic writes it, one device a finger, with resistance-extraction pieces on some nets."""
    lines = [".subckt lna_core VDD VSS RFIN OUT"]
    for finger in range(m1_fingers):
        drain, source = ("VSS__t1", "xamp_d1__a_1t2") if swap and finger % 2 else ("xamp_d1__a_1t2", "VSS__t1")
        lines.append(f"X{finger} {drain} RFIN__t3 {source} VSS {N} w=6.96 l=0.18")
    for finger in range(80):
        drain = "xamp_ox" if finger < 40 else "xamp_dbb"
        lines.append(f"X{100 + finger} VSS RFIN {drain} VSS {N} w=7.14 l=0.18")
    for finger, drain in enumerate(["VDD", "VDD", "xamp_dtb", "xamp_dtb"]):
        lines.append(f"X{200 + finger} {drain} xamp_g xamp_ox xamp_ox {NL} w=6 l=0.15")
    lines.append("X300 OUT xamp_ox VSS sky130_fd_pr__res_high_po_5p73 l=1.6")
    return "\n".join(lines + [".ends"]) + "\n"


def test_schematic_branches_by_hierarchy():
    probes = bias.branches(SCHEMATIC)
    assert probes["i1"] == [f"@m.xdut.xcore.xamp.xm1.m{N}[id]"]
    assert probes["ibottom"] == [f"@m.xdut.xcore.xamp.xmba.m{N}[id]", f"@m.xdut.xcore.xamp.xmbb.m{N}[id]"]
    assert probes["itop"] == [f"@m.xdut.xcore.xamp.xmta.m{NL}[id]", f"@m.xdut.xcore.xamp.xmtb.m{NL}[id]"]


@pytest.mark.parametrize("swap", [False, True])
def test_extracted_branches_in_either_orientation(swap):
    probes = bias.branches(extracted(swap=swap))
    assert len(probes["i1"]) == 20 and len(probes["ibottom"]) == 80 and len(probes["itop"]) == 4
    assert probes["itop"][0] == f"@m.xdut.xcore.x200.m{NL}[id]"


def test_missing_finger_fails():
    with pytest.raises(MeasureError, match="i1"):
        bias.branches(extracted(m1_fingers=19))


def test_netlist_without_core_fails():
    with pytest.raises(MeasureError):
        bias.branches(SCHEMATIC.replace("lna_core", "other_core"))
