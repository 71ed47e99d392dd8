import re
import sys
from pathlib import Path

from . import MeasureError, bench_environment
from .deck import TOP, fixture, ngspice, transistor_body

DUT_PATH = "xdut"  # charter_lna in dut.spice

# Flat net names below charter_lna: flatten() prefixes each instance's nets
# (xcore_xamp_d1), as Magic names them in an extraction of the core or of the
# whole macro. The bias line takes the name of whichever side the extraction
# labels, or the top level's own.
IREF = {"iref", "xbias_iout", "xcore_iref"}

# Branches by model, gate net and the nets on either side of the channel, the
# drain's first. Each carries the total width that the schematic gives it.
BRANCHES = {
    "i1": [("sky130_fd_pr__nfet_01v8", {"rfin"}, {"xcore_xamp_d1"}, {"vss"})],
    "ibottom": [("sky130_fd_pr__nfet_01v8", {"rfin"}, {"xcore_xamp_ox"}, {"vss"}),
                ("sky130_fd_pr__nfet_01v8", {"rfin"}, {"xcore_xamp_dbb"}, {"vss"})],
    "itop": [("sky130_fd_pr__nfet_01v8_lvt", {"xcore_xamp_g"}, {"vdd"}, {"xcore_xamp_ox"}),
             ("sky130_fd_pr__nfet_01v8_lvt", {"xcore_xamp_g"}, {"xcore_xamp_dtb"}, {"xcore_xamp_ox"})],
    "ibias": [("sky130_fd_pr__pfet_01v8", {"xbias_pgate"}, IREF, {"vdd"})],
    "impl": [("sky130_fd_pr__pfet_01v8_lvt", {"xcore_vgp"}, {"xcore_xamp_b"}, {"vdd"})],
    "ipar": [("sky130_fd_pr__pfet_01v8_lvt", {"xcore_vgp"}, {"xcore_xamp_pa"}, {"vdd"}),
             ("sky130_fd_pr__pfet_01v8_lvt", {"xcore_vgp"}, {"xcore_xamp_pb"}, {"vdd"})],
}
WIDTHS = {"i1": 139.2, "ibottom": 571.2, "itop": 24.0, "ibias": 160.0, "impl": 102.0, "ipar": 240.0}
AMPLIFIER = ("i1", "ibottom", "itop", "impl", "ipar")

# Width ratios at the bias point in each mode. Low mode opens MBB's drain
# switch and lifts MPB's cascode gate, so only MBA and MPA carry current.
RATIOS = {
    "ibottom_over_i1": {"hi": WIDTHS["ibottom"] / WIDTHS["i1"], "lo": WIDTHS["ibottom"] / 2 / WIDTHS["i1"]},
    "ipar_over_impl": {"hi": WIDTHS["ipar"] / WIDTHS["impl"], "lo": WIDTHS["ipar"] / 2 / WIDTHS["impl"]},
}

# Bias point and the code sweep's end codes: name, mode, DM, DP
CASES = [
    ("hi", 1, 16, 16),
    ("lo", 0, 16, 16),
    ("dp0", 1, 16, 0),
    ("dp31", 1, 16, 31),
    ("dm0", 1, 0, 16),
    ("dm31", 1, 31, 16),
]


# NETLIST

def read_subcircuits(text):
    """Subcircuits of a SPICE netlist as {name: (ports, [(instance, nodes, model, parameters)])}.

    A subcircuit defined twice keeps its first definition, as in ngspice."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.startswith("*"):
            lines.append(line)

    subcircuits = {}
    current = None
    for line in lines:
        fields = line.split()
        keyword = fields[0].lower()
        if keyword == ".subckt":
            name = fields[1].lower()
            current = ([port.lower() for port in fields[2:] if "=" not in port], [])
            subcircuits.setdefault(name, current)
        elif keyword == ".ends":
            current = None
        elif current and keyword.startswith("x"):
            words = [field for field in fields[1:] if "=" not in field]
            parameters = dict(field.lower().split("=", 1) for field in fields[1:] if "=" in field)
            current[1].append((keyword, [node.lower() for node in words[:-1]], words[-1].lower(), parameters))
    return subcircuits


def base(net):
    """A net's name without the suffix of the pieces that a resistance extraction makes (NET__piece)."""
    return net.split("__", 1)[0]


def flatten(subcircuits, name, path, nets, prefix=""):
    """Every device below a subcircuit, with its instance path and flat net names.

    A resistance extraction's pieces of a net are taken as the net itself."""
    for instance, nodes, model, parameters in subcircuits[name][1]:
        mapped = [nets.get(base(node), prefix + base(node)) for node in nodes]
        if model not in subcircuits:
            yield f"{path}.{instance}", model, mapped, parameters
            continue
        ports = subcircuits[model][0]
        if len(ports) != len(mapped):
            raise MeasureError(f"{instance} of {name} has {len(mapped)} nodes, but {model} has {len(ports)} ports")
        yield from flatten(subcircuits, model, f"{path}.{instance}", dict(zip(ports, mapped)), f"{prefix}{instance}_")


def devices(netlist_text, top_text=None):
    """Every device of charter_lna, from a netlist that holds it or from its cells under the SPICE top level."""
    subcircuits = read_subcircuits(netlist_text)
    if "charter_lna" not in subcircuits:
        for name, body in read_subcircuits(TOP.read_text() if top_text is None else top_text).items():
            subcircuits.setdefault(name, body)
    if "charter_lna" not in subcircuits:
        raise MeasureError("neither the netlist nor the top level holds a subcircuit charter_lna")
    ports = subcircuits["charter_lna"][0]
    return list(flatten(subcircuits, "charter_lna", DUT_PATH, dict(zip(ports, ports))))


def branches(netlist_text, top_text=None, wanted=AMPLIFIER):
    """The ngspice current probes of each branch, checked against the schematic's total width.

    A branch must add up to that width, so a missed or a stray finger fails. An extraction
    may turn any finger round, which changes nothing, because ngspice gives a MOSFET's id as
    its channel current whichever terminal acts as the drain."""
    found_devices = devices(netlist_text, top_text)
    probes = {}
    for branch in wanted:
        found, width = [], 0.0
        for path, model, nodes, parameters in found_devices:
            if len(nodes) != 4:
                continue
            drain, gate, source, _ = nodes
            for rule_model, rule_gate, drain_side, source_side in BRANCHES[branch]:
                if model == rule_model and gate in rule_gate and (
                        drain in drain_side and source in source_side or drain in source_side and source in drain_side):
                    found.append(f"@m.{path}.m{model}[id]")
                    width += float(parameters.get("w", "nan")) * float(parameters.get("mult", parameters.get("m", "1")))
        expected = WIDTHS[branch]
        if not found or abs(width - expected) > 0.01 * expected:
            raise MeasureError(f"branch {branch}: found {len(found)} devices of {width:.4g} um in all, "
                               f"where the schematic has {expected:.4g} um")
        probes[branch] = found
    return probes


# DECK

def deck(header, netlist, probes):
    lines = fixture("charter_lna bias point and end codes, from the core's own devices", header,
                    transistor_body(netlist), "mode=1 dm=16 dp=16", ["vs vs 0 dc 0", "xsource vs rfin source50"])
    for case, mode, dm, dp in CASES:
        lines += [f"alterparam mode={mode}", f"alterparam dm={dm}", f"alterparam dp={dp}", "reset", "op"]
        for branch, names in probes.items():
            lines.append(f"let {branch} = " + " + ".join(f"abs({name})" for name in names))
        lines += ["let itop_ma = 1000*itop", "let ipar_share = (ibottom - itop)/ibottom",
                  "let ratio = ibottom/i1", "let par_ratio = ipar/impl",
                  f'echo "itop_ma_{case} = $&itop_ma"',
                  f'echo "ipar_over_ibottom_{case} = $&ipar_share"',
                  f'echo "ibottom_over_i1_{case} = $&ratio"',
                  f'echo "ipar_over_impl_{case} = $&par_ratio"']
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def ratio_errors(lines):
    """Each ratio's departure from its width ratio in percent, per mode, and the larger of the two."""
    values = {name: float(value) for name, value in (line.split(" = ") for line in lines)}
    errors = {}
    for ratio, widths in RATIOS.items():
        for mode_name, width_ratio in widths.items():
            errors[f"{ratio}_error_pct_{mode_name}"] = 100 * (values[f"{ratio}_{mode_name}"] / width_ratio - 1)
        errors[f"{ratio}_error_pct"] = max(abs(errors[f"{ratio}_error_pct_{mode_name}"]) for mode_name in widths)
    return errors


# COMMAND

def main():
    environment = bench_environment("charter_lna.bias")
    if environment is None:
        return 2
    folder, header, netlist = environment
    try:
        probes = branches(Path(netlist).read_text())
    except (MeasureError, OSError) as error:
        print(f"charter_lna.bias: {error}", file=sys.stderr)
        return 1

    result = ngspice(folder, "bias", deck(header, netlist, probes))
    figures = [line for line in result.stdout.splitlines() if re.match(r"^[a-z0-9_]+ = -?[0-9.]", line)]
    if result.returncode or len(figures) != 4 * len(CASES):
        print(f"charter_lna.bias: ngspice failed or printed {len(figures)} of {4 * len(CASES)} figures; "
              f"see {folder / 'bias.log'}", file=sys.stderr)
        return 1
    print("\n".join(figures))
    print("\n".join(f"{name} = {value:.6g}" for name, value in ratio_errors(figures).items()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
