import re

PINS = {
    "nfet": {"D": (20, -30), "G": (-20, 0), "S": (20, 30), "B": (20, 0)},
    "pfet": {"S": (20, -30), "G": (-20, 0), "D": (20, 30), "B": (20, 0)},
    "res": {"P": (0, -30), "M": (0, 30), "B": (-20, 0)},
    "mim": {"c0": (0, -30), "c1": (0, 30)},
}
SYM = {
    "nfet_01v8": ("sky130_fd_pr/nfet_01v8.sym", "nfet"),
    "nfet_01v8_lvt": ("sky130_fd_pr/nfet_01v8_lvt.sym", "nfet"),
    "pfet_01v8": ("sky130_fd_pr/pfet_01v8.sym", "pfet"),
    "pfet_01v8_lvt": ("sky130_fd_pr/pfet_01v8_lvt.sym", "pfet"),
    "res_high_po": ("sky130_fd_pr/res_high_po.sym", "res"),
    "cap_mim_m3_1": ("sky130_fd_pr/cap_mim_m3_1.sym", "mim"),
}


def fet_attrs(name, model, w, l, nf):
    # drain and source areas of an nf-finger device with 0.29 um diffusion ends
    wf = w / nf
    nd = (nf + 1) // 2
    ns = (nf + 2) // 2
    ad = round(nd * wf * 0.29, 4)
    as_ = round(ns * wf * 0.29, 4)
    pd = round(2 * nd * (wf + 0.29), 4)
    ps = round(2 * ns * (wf + 0.29), 4)
    return (f"name={name} W={w} L={l} nf={nf} mult=1 ad={ad} as={as_} pd={pd} ps={ps} "
            f"nrd=0 nrs=0 sa=0 sb=0 sd=0 model={model} spiceprefix=X")


def emit(title_texts, ports, devices, columns=4, dx=520, dy=260):
    out = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
    n = 0
    for i, (kind, name) in enumerate(ports):
        sym = {"in": "devices/ipin.sym", "out": "devices/opin.sym", "io": "devices/iopin.sym"}[kind]
        out.append(f"C {{{sym}}} -300 {-400 + 20 * i} 0 0 {{name=p{i + 1} lab={name}}}")
    for i, text in enumerate(title_texts):
        out.append(f"T {{{text}}} -300 {-500 - 30 * i} 0 0 0.3 0.3 {{}}")
    for i, dev in enumerate(devices):
        model, name, nets, params, note = dev
        sym, kind = SYM[model]
        x = (i % columns) * dx
        y = (i // columns) * dy
        if kind in ("nfet", "pfet"):
            attrs = fet_attrs(name, model, *params)
        elif kind == "res":
            w, l, *mult = params
            attrs = f"name={name} W={w} L={l} model=res_high_po spiceprefix=X mult={mult[0] if mult else 1}"
        else:
            w, l = params
            attrs = f"name={name} model=cap_mim_m3_1 W={w} L={l} MF=1 spiceprefix=X"
        out.append(f"C {{{sym}}} {x} {y} 0 0 {{{attrs}}}")
        for pin, net in nets.items():
            px, py = PINS[kind][pin]
            n += 1
            flip = 1 if px >= 0 else 0
            out.append(f"C {{devices/lab_pin.sym}} {x + px} {y + py} 0 {flip} {{name=l{n} sig_type=std_logic lab={net}}}")
        out.append(f"T {{{note}}} {x + 60} {y - 40} 0 0 0.2 0.2 {{}}")
    return "\n".join(out) + "\n"


def symbol(pins, height_step=20):
    """pins: list of (name, dir) in port order; inputs on the left, the rest on the right."""
    left = [p for p in pins if p[1] == "in"]
    right = [p for p in pins if p[1] != "in"]
    rows = max(len(left), len(right))
    h = (rows + 1) * height_step
    out = ["v {xschem version=3.4.5 file_version=1.2}", "G {}",
           'K {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n}',
           "V {}", "S {}", "E {}",
           f"L 4 -80 {-h // 2} 80 {-h // 2} {{}}", f"L 4 80 {-h // 2} 80 {h // 2} {{}}",
           f"L 4 80 {h // 2} -80 {h // 2} {{}}", f"L 4 -80 {h // 2} -80 {-h // 2} {{}}"]
    pos = {}
    for i, (name, d) in enumerate(left):
        pos[name] = (-100, -h // 2 + (i + 1) * height_step, d, 0)
    for i, (name, d) in enumerate(right):
        pos[name] = (100, -h // 2 + (i + 1) * height_step, d, 1)
    for name, d in pins:
        x, y, d, side = pos[name]
        xd = {"in": "in", "out": "out", "io": "inout"}[d]
        out.append(f"B 5 {x - 2.5} {y - 2.5} {x + 2.5} {y + 2.5} {{name={name} dir={xd}}}")
        if side == 0:
            out.append(f"L 4 -100 {y} -80 {y} {{}}")
            out.append(f"T {{{name}}} -75 {y - 6} 0 0 0.15 0.15 {{}}")
        else:
            out.append(f"L 4 80 {y} 100 {y} {{}}")
            out.append(f"T {{{name}}} 75 {y - 6} 0 1 0.15 0.15 {{}}")
    out.append(f"T {{@symname}} -40 {-h // 2 - 30} 0 0 0.2 0.2 {{}}")
    out.append(f"T {{@name}} -40 {h // 2 + 5} 0 0 0.2 0.2 {{}}")
    return "\n".join(out) + "\n"


def sym_pins(path):
    pins = []
    for line in open(path):
        m = re.match(r"B 5 (\S+) (\S+) (\S+) (\S+) \{name=(\S+)", line)
        if m:
            x1, y1, x2, y2 = map(float, m.groups()[:4])
            pins.append((m.group(5), (x1 + x2) / 2, (y1 + y2) / 2))
    return pins


def emit_hier(ports, instances, texts=()):
    """instances: (symbol file name, symbol path, instance name, x, y, {pin: net}, note)"""
    out = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
    for i, (kind, name) in enumerate(ports):
        sym = {"in": "devices/ipin.sym", "out": "devices/opin.sym", "io": "devices/iopin.sym"}[kind]
        out.append(f"C {{{sym}}} -500 {-400 + 20 * i} 0 0 {{name=p{i + 1} lab={name}}}")
    n = 0
    for symname, sympath, name, x, y, nets, note in instances:
        out.append(f"C {{{symname}}} {x} {y} 0 0 {{name={name}}}")
        for pin, px, py in sym_pins(sympath):
            n += 1
            flip = 1 if px >= 0 else 0
            xx = int(x + px) if float(x + px).is_integer() else x + px
            yy = int(y + py) if float(y + py).is_integer() else y + py
            out.append(f"C {{devices/lab_pin.sym}} {xx} {yy} 0 {flip} {{name=l{n} sig_type=std_logic lab={nets[pin]}}}")
        out.append(f"T {{{note}}} {x - 80} {y - 160} 0 0 0.2 0.2 {{}}")
    for text, x, y in texts:
        out.append(f"T {{{text}}} {x} {y} 0 0 0.2 0.2 {{}}")
    return "\n".join(out) + "\n"
