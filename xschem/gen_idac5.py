#!/usr/bin/env python3
from pathlib import Path

# UNIT ARRAY
# Core of the common-centroid array, one letter per unit: R reference diode,
# A always on, 4 to 0 the bit groups, X dummy. Every group except bit 0 is
# point-symmetric about the centre, and the bit-0 unit pairs with the dummy.
CORE = [
    "4A3AA3A4",
    "A4A44A4A",
    "A32RR24A",
    "3A1RR0A4",
    "4AXRR1A3",
    "A42RR23A",
    "A4A44A4A",
    "4A3AA3A4",
]
SIZE = len(CORE) + 2  # core plus the dummy ring

GROUPS = {  # letter: instance prefix, drain net, units
    "R": ("MREF", "IREF", 8),
    "A": ("MON", "drain_on", 24),
    "4": ("MB4", "drain4", 16),
    "3": ("MB3", "drain3", 8),
    "2": ("MB2", "drain2", 4),
    "1": ("MB1", "drain1", 2),
    "0": ("MB0", "drain0", 1),
    "X": ("MDUM", "VSS", 1),
}

UNIT_W = 2
UNIT_L = 8

# SWITCHES
# One 4/0.15 device per unit, repeated with mult rather than nf. The kit bins
# an nf device by its total width but evaluates it at the finger width, which
# leaves pclm negative at ss for some widths and stops the simulation.
SWITCHES = [  # name, gate, source net, copies
    ("MSON", "VDD", "drain_on", 24),
    ("MS4", "D4", "drain4", 16),
    ("MS3", "D3", "drain3", 8),
    ("MS2", "D2", "drain2", 4),
    ("MS1", "D1", "drain1", 2),
    ("MS0", "D0", "drain0", 1),
]
SWITCH_W = 4
SWITCH_L = 0.15

PINS = [  # order of the subcircuit ports
    ("iopin", "VDD"),
    ("iopin", "VSS"),
    ("iopin", "IREF"),
    ("iopin", "IOUT"),
    ("ipin", "D4"),
    ("ipin", "D3"),
    ("ipin", "D2"),
    ("ipin", "D1"),
    ("ipin", "D0"),
]

# DRAWING
PITCH_X = 280
PITCH_Y = 200
SWITCH_PITCH = 440
STUB = 40  # wire from a device pin to its label, clear of the symbol's own text


def number(value):
    return f"{value:.4g}"


def junctions(width):
    """Single-finger drain and source, sized as the kit's nfet symbol does."""
    area = number(width * 0.29)
    perimeter = number(2 * (width + 0.29))
    resistance = number(0.29 / width)
    return {"ad": area, "as": area, "pd": perimeter, "ps": perimeter,
            "nrd": resistance, "nrs": resistance}


class Schematic:
    def __init__(self):
        self.lines = [
            "v {xschem version=3.4.5 file_version=1.2}",
            "G {}",
            "K {}",
            "V {}",
            "S {}",
            "E {}",
        ]
        self.labels = 0

    def text(self, body, x, y, size=0.3):
        self.lines.append(f"T {{{body}}} {x} {y} 0 0 {size} {size} {{}}")

    def label(self, net, x, y, flip):
        self.labels += 1
        self.lines.append(
            f"C {{devices/lab_pin.sym}} {x} {y} 0 {flip} "
            f"{{name=l{self.labels} sig_type=std_logic lab={net}}}")

    def stub(self, net, x, y, to_x, to_y, flip):
        self.lines.append(f"N {x} {y} {to_x} {to_y} {{lab={net}}}")
        self.label(net, to_x, to_y, flip)

    def nfet(self, name, x, y, drain, gate, source, width, length, copies=1):
        attributes = {"name": name, "W": number(width), "L": number(length),
                      "nf": 1, "mult": copies}
        attributes.update(junctions(width))
        attributes.update({"sa": 0, "sb": 0, "sd": 0, "model": "nfet_01v8",
                           "spiceprefix": "X"})
        fields = " ".join(f"{key}={value}" for key, value in attributes.items())
        self.lines.append(f"C {{sky130_fd_pr/nfet_01v8.sym}} {x} {y} 0 0 {{{fields}}}")
        self.stub(drain, x + 20, y - 30, x + 20, y - 30 - STUB, 1)
        self.label(gate, x - 20, y, 0)
        self.stub(source, x + 20, y + 30, x + 20, y + 30 + STUB, 1)
        self.stub("VSS", x + 20, y, x + 20 + 3 * STUB, y, 1)

    def pin(self, kind, net, x, y):
        self.lines.append(f"C {{devices/{kind}.sym}} {x} {y} 0 0 {{name=p{net} lab={net}}}")


def unit_map():
    """Letter of every position of the array with its dummy ring."""
    grid = [["X"] * SIZE for _ in range(SIZE)]
    for row, letters in enumerate(CORE):
        for column, letter in enumerate(letters):
            grid[row + 1][column + 1] = letter
    return grid


def check_map():
    core = len(CORE)
    for letter, (_, _, units) in GROUPS.items():
        count = sum(row.count(letter) for row in CORE)
        assert count == units, (letter, count, units)
    for row in range(core):
        for column in range(core):
            letter = CORE[row][column]
            mirror = CORE[core - 1 - row][core - 1 - column]
            assert letter == mirror or {letter, mirror} == {"0", "X"}, (row, column)


def build():
    check_map()
    grid = unit_map()
    sheet = Schematic()
    sheet.text("Written by gen_idac5.py: edit the script and run it again rather than this file",
               -1500, -1400, 0.4)

    # PINS
    for index, (kind, net) in enumerate(PINS):
        sheet.pin(kind, net, -1400, -1260 + 30 * index)

    # SWITCHES
    sheet.text(
        f"Drain-side switches, one W={number(SWITCH_W)} L={number(SWITCH_L)} device per unit of the group (mult), so every path\n"
        "runs at the same current density and the drop is a few mV at tt with IOUT at 0.9 V.\n"
        "MSON has its gate at VDD only so that the always-on path matches the switched ones.\n"
        "At 1.62 V the gate drive is below the body-affected threshold, so the switches run in\n"
        "weak inversion and drop up to 0.13 V at ss_cold (doc/failure_switch_drop.md), which\n"
        "costs headroom but leaves the units saturated.",
        0, -1400)
    for index, (name, gate, source, copies) in enumerate(SWITCHES):
        x = 80 + index * SWITCH_PITCH
        y = -1000
        sheet.nfet(name, x, y, "IOUT", gate, source, SWITCH_W, SWITCH_L, copies)
        units = f"{copies} unit" + ("s" if copies > 1 else "")
        sheet.text(f"{copies} x {number(SWITCH_W)}/{number(SWITCH_L)} for {units}", x - 60, y + 100, 0.25)

    # UNIT ARRAY
    for row in range(SIZE):
        for column in range(SIZE):
            letter = grid[row][column]
            prefix, drain, _ = GROUPS[letter]
            x = 80 + column * PITCH_X
            y = row * PITCH_Y
            name = f"{prefix}_{row}_{column}"
            if letter == "X":
                sheet.nfet(name, x, y, "VSS", "VSS", "VSS", UNIT_W, UNIT_L)
            else:
                sheet.nfet(name, x, y, drain, "IREF", "VSS", UNIT_W, UNIT_L)

    picture = "\n".join(" ".join(row) for row in grid)
    sheet.text(
        "Unit array as placed in layout, instances named PREFIX_row_column:\n"
        "R  MREF  reference diode, 8 units, drains on IREF\n"
        "A  MON   always on, 24 units on drain_on\n"
        "4  MB4   bit 4, 16 units on drain4\n"
        "3  MB3   bit 3, 8 units on drain3\n"
        "2  MB2   bit 2, 4 units on drain2\n"
        "1  MB1   bit 1, 2 units on drain1\n"
        "0  MB0   bit 0, 1 unit on drain0\n"
        "X  MDUM  dummy, every terminal at VSS\n\n" + picture,
        -1500, 0, 0.4)
    sheet.text(
        f"Unit W={number(UNIT_W)} L={number(UNIT_L)}, each its own instance so that each draws its own mismatch.\n"
        "The 16 um2 gate sets the mismatch: sigma of IOUT/IREF at code 16 is 0.23%\n"
        "over seeds 1 to 200 of benches/idac5_codes.sp at tt with MC_MM_SWITCH=1\n"
        "(schematic), against 0.5% allowed. The long channel lowers flicker noise\n"
        "and output conductance, and W/L = 1/4 keeps the saturation voltage at 2.5 uA\n"
        "well below the 0.6 V at which IOUT must still hold its current.",
        -1500, 1100, 0.4)


    return "\n".join(sheet.lines) + "\n"


if __name__ == "__main__":
    target = Path(__file__).with_name("idac5.sch")
    target.write_text(build())
