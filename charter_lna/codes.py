import sys
from pathlib import Path

import numpy as np

from . import MeasureError

COLUMNS = ["mode", "pin", "code", "i1", "ibottom", "itop", "ipar", "out", "idd"]
MODES = {1: "high", 0: "low"}
PINS = {0: "DM", 1: "DP"}
NOMINAL = 16


# TABLE

def load(path):
    """Read the codes bench's table: both pins through 32 codes, in both modes."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise MeasureError(f"{path} can't be read: {error}") from error
    if not lines or lines[0].split() != COLUMNS:
        raise MeasureError(f"{path} does not start with the header '{' '.join(COLUMNS)}'")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(COLUMNS):
            raise MeasureError(f"line {number} of {path} has {len(fields)} fields, not {len(COLUMNS)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise MeasureError(f"line {number} of {path} is not numeric: {line!r}") from error
    table = np.array(rows).reshape(-1, len(COLUMNS))
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path} holds a value that is not finite")

    sweeps = {}
    for mode in MODES:
        for pin in PINS:
            rows = table[(table[:, 0] == mode) & (table[:, 1] == pin)]
            if rows[:, 2].tolist() != list(range(32)):
                raise MeasureError(
                    f"{path} does not hold codes 0 to 31 in order for {PINS[pin]} in {MODES[mode]} mode")
            sweeps[mode, pin] = {name: rows[:, i] for i, name in enumerate(COLUMNS)}
    if len(table) != 4 * 32:
        raise MeasureError(f"{path} has {len(table)} rows, not 128")
    return sweeps


# FIGURES

def figures(path):
    return summarize(load(path), path)


def summarize(sweeps, path):
    dm = [sweeps[mode, 0]["i1"] for mode in MODES]
    dp = [sweeps[mode, 1]["itop"] for mode in MODES]
    every = {name: np.concatenate([sweep[name] for sweep in sweeps.values()]) for name in COLUMNS}
    if np.any(dm[0] <= 0) or np.any(dm[1] <= 0) or np.any(every["ibottom"] <= 0):
        raise MeasureError(f"{path} holds a matching-stage or M_bottom current that is not positive")

    def step_pct(current):
        return np.max(np.abs(np.diff(current))) / current[NOMINAL] * 100

    return [
        ("dm_step_max_pct", max(step_pct(i1) for i1 in dm)),
        ("dm_down_pct", min((1 - i1[0] / i1[NOMINAL]) * 100 for i1 in dm)),
        ("dm_up_pct", min((i1[31] / i1[NOMINAL] - 1) * 100 for i1 in dm)),
        ("dm_monotonic", float(all(np.all(np.diff(i1) > 0) for i1 in dm))),
        ("dp_step_max_pct", max(step_pct(itop) for itop in dp)),
        ("dp_up_pct", min((itop[0] / itop[NOMINAL] - 1) * 100 for itop in dp)),
        ("dp_down_pct", min((1 - itop[31] / itop[NOMINAL]) * 100 for itop in dp)),
        ("dp_monotonic", float(all(np.all(np.diff(itop) < 0) for itop in dp))),
        ("itop_min_ma", every["itop"].min() * 1000),
        ("ipar_over_ibottom_max", np.max(every["ipar"] / every["ibottom"])),
        ("out_min_v", every["out"].min()),
        ("out_max_v", every["out"].max()),
    ]


# REPORT

def report(runs):
    """Markdown tables of I_top and OUT's DC level against each code, one per corner."""
    lines = []
    for corner, path in runs:
        sweeps = load(path)
        lines += [f"### {corner}", "",
                  "| Code | DM, high: I_top (mA) | DM, high: OUT (V) | DP, high: I_top (mA) | DP, high: OUT (V) "
                  "| DM, low: I_top (mA) | DP, low: I_top (mA) |",
                  "|---|---|---|---|---|---|---|"]
        for code in range(32):
            lines.append("| {} | {:.3f} | {:.3f} | {:.3f} | {:.3f} | {:.3f} | {:.3f} |".format(
                code, sweeps[1, 0]["itop"][code] * 1000, sweeps[1, 0]["out"][code],
                sweeps[1, 1]["itop"][code] * 1000, sweeps[1, 1]["out"][code],
                sweeps[0, 0]["itop"][code] * 1000, sweeps[0, 1]["itop"][code] * 1000))
        dead = [f"{PINS[pin]} {code} in {MODES[mode]} mode" for (mode, pin), sweep in sweeps.items()
                for code in range(32) if sweep["itop"][code] <= 0 or sweep["ipar"][code] >= sweep["ibottom"][code]]
        lines += ["", "Codes that starve M_top (I_top at or below zero, or I_par at or above I_bottom): "
                  + (", ".join(dead) if dead else "none") + ".", ""]
        for name, value in summarize(sweeps, path):
            lines.append(f"- {name} = {value:.4g}")
        lines.append("")
    return "\n".join(lines)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) < 2 or len(argv) % 2:
        print("usage: python3 -m charter_lna.codes CORNER TABLE [CORNER TABLE ...]", file=sys.stderr)
        return 2
    try:
        print(report(list(zip(argv[::2], argv[1::2]))))
    except MeasureError as error:
        print(f"charter_lna.codes: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
