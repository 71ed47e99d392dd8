import argparse
import hashlib
import json
import sys
from pathlib import Path

from . import MeasureError, records

BEGIN = "<!-- rows: written by make datasheet from the last sign-off run -->"
END = "<!-- end of rows -->"
SECTION = "## Figures at every corner"
PLOTS = [("Gain into the mixer", "gain.png"), ("Noise figure", "noise_figure.png"), ("Input match", "s11.png"),
         ("Compression at 868 MHz", "compression.png"), ("Two-tone intermodulation", "im3.png"),
         ("Layout of the macro charter_lna", "layout.png")]


# SIGN-OFF RUNS

def report_of(run):
    """The report.json of one signoff run, with the keys that the table needs."""
    path = Path(run) / "report.json"
    try:
        report = json.loads(path.read_text())
    except FileNotFoundError:
        raise MeasureError(f"{path} is missing; run make signoff first") from None
    except (OSError, json.JSONDecodeError) as error:
        raise MeasureError(f"{path} can't be read: {error}") from error
    if not isinstance(report, dict):
        raise MeasureError(f"{path} does not hold a report")
    missing = [key for key in ("version", "name", "verdict", "inputs") if key not in report]
    if missing:
        raise MeasureError(f"{path} lacks {', '.join(missing)}")
    return report


def changed_inputs(report, root="."):
    """Inputs of a run whose files have changed or gone since, from the hashes that the report holds."""
    changed = []
    for name, digest in report["inputs"].items():
        path = Path(root) / name
        try:
            current = hashlib.sha256(path.read_bytes()).hexdigest()
        except OSError:
            current = None
        if current != digest:
            changed.append(name)
    return changed


def source_of(figure, run):
    """Whether a figure comes from the model, extracted layouts or schematics alone, from the cells its bench ran."""
    if figure.startswith("model."):
        return "model"
    bench = figure.partition(".")[0]
    folders = sorted(path for path in (Path(run) / "spec" / bench).glob("*") if (path / "cells.spice").exists())
    if not folders:
        return None
    cells = records.cells_of(folders[0]).split(", ")
    return "extracted" if any(" extracted" in cell for cell in cells) else "schematic"


# TABLE

def worst(values, low, high):
    if high is not None and low is None:
        return max(values)
    if low is not None and high is None:
        return min(values)
    raise MeasureError("a row judged over mismatch samples needs exactly one of min and max")


def cell(spec, corner, values):
    """One corner's figure of a row, the worst sample where it was run over mismatch."""
    found = [(where, value) for where, value in values.items()
             if where == corner or where.startswith(f"{corner} sample ")]
    if not found:
        return "not run", False
    low, high = spec.get("min"), spec.get("max")
    if spec.get("statistic"):
        raise MeasureError(f"row {spec['name']}: a statistic over samples is not read by this table")
    figures = [value for _, (value, _) in found]
    value = figures[0] if len(found) == 1 else worst(figures, low, high)
    unit = found[0][1][1]
    missed = (low is not None and value < low) or (high is not None and value > high)
    text = f"{value:.4g} {unit}".strip()
    if len(found) > 1:
        text += f", worst of {len(found)} samples"
    return text + (" (missed)" if missed else ""), True


def limit_text(spec):
    unit = spec.get("unit", "")
    parts = []
    if spec.get("min") is not None:
        parts.append(f"at least {spec['min']:g} {unit}".strip())
    if spec.get("max") is not None:
        parts.append(f"at most {spec['max']:g} {unit}".strip())
    return ", ".join(parts)


def rows_table(runs):
    """Markdown table of every configuration's [[spec]] rows at every corner."""
    corners = []
    for _, settings, _, _, _ in runs:
        corners += [corner["name"] for corner in settings["corner"] if corner["name"] not in corners]
    lines = ["| Row | Source | Configuration | Limit | " + " | ".join(corners) + " |",
             "|---" * (len(corners) + 4) + "|"]
    for config, settings, run, values, _ in runs:
        for spec in settings["spec"]:
            own = spec.get("corners", [corner["name"] for corner in settings["corner"]])
            row_values = values.get(spec["name"], {})
            known = set(own) | {where.partition(" sample ")[0] for where in row_values}
            unknown = known - set(corners)
            if unknown:
                raise MeasureError(f"row {spec['name']} of {config} was run at {', '.join(sorted(unknown))}, "
                                   "which is none of the configurations' corners")
            cells = []
            ran = False
            for corner in corners:
                if corner not in own:
                    cells.append("")
                    continue
                text, found = cell(spec, corner, row_values)
                cells.append(text)
                ran = ran or found
            source = source_of(spec["figure"], run) if ran or spec["figure"].startswith("model.") else None
            if ran and source is None:
                raise MeasureError(f"row {spec['name']} has figures in {run}, but its bench left no cells.spice")
            name = spec["name"] + (" (stretch)" if spec.get("stretch") else "")
            lines.append(f"| {name} | {source or 'not run'} | {Path(config).name} | {limit_text(spec)} | "
                         + " | ".join(cells) + " |")
    return "\n".join(lines)


def run_lines(runs):
    lines = []
    for config, _, run, _, report in runs:
        text = f"- {Path(config).name}: `signoff run {config}` into {run}, signoff {report['version']}, verdict {report['verdict']}"
        layouts = [f"{name} sha256 {digest[:12]}" for name, digest in report["inputs"].items() if name.endswith(".gds")]
        lines.append(text + (f", layout {', '.join(layouts)}" if layouts else ""))
    return lines


def section(runs):
    return "\n".join([
        "Written by `make datasheet` from the last `signoff run` of each configuration listed below the table. "
        "The source column says what the row's bench simulated:",
        "- extracted: the drawn cells that the bench holds (lna_core and bias_cgm, or the macro charter_lna), "
        "each from its layout's extraction",
        "- schematic: every cell from its schematic",
        "- model: the behavioural model",
        "",
        "An empty cell is a corner that the row does not cover. A figure that the run did not produce reads not run.",
        "",
        rows_table(runs),
        "",
        "The runs:",
        *run_lines(runs),
        "",
        "The first three curves come from the same run of signoff/charter_lna.toml, extracted layouts, both modes "
        "(solid high, dashed low), at every corner. The compression curves are the one-tone sweeps of that "
        "run's model bench at tt, on the model and on the extracted transistors. The IM3 curves are the model's "
        "two-tone sweep from `make iip3` ([iip3.md](iip3.md)), which `make datasheet` runs first. The settling "
        "times after power-up and after each MODE and EN edge, on the extracted layouts at every corner, are in "
        "[settling.md](settling.md) from the same target.",
        "",
        *[line for title, name in PLOTS for line in (f"![{title}]({name})", "")],
    ])


def load_runs(configs, root="build/signoff"):
    runs = []
    for config in configs:
        run = Path(root) / Path(config).stem
        report = report_of(run)
        changed = changed_inputs(report)
        if changed:
            raise MeasureError(f"{', '.join(changed)} changed after the run in {run}; run make signoff again")
        values = records.load_values(run / "spec" / "values.csv")
        runs.append((config, records.settings_of(config), run, values, report))
    return runs


# DOCUMENT

def splice(text, body):
    """The document with body between the markers, a section of its own appended if the markers are absent."""
    count = text.count(BEGIN), text.count(END)
    if count == (0, 0):
        text = text.rstrip("\n") + f"\n\n{SECTION}\n\n{BEGIN}\n{END}\n"
    elif count != (1, 1) or text.index(BEGIN) > text.index(END):
        raise MeasureError(f"the document must hold the line '{BEGIN}' once, followed by '{END}' once")
    head, _, rest = text.partition(BEGIN)
    _, _, tail = rest.partition(END)
    return f"{head}{BEGIN}\n{body.strip()}\n{END}{tail}"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="charter_lna.datasheet",
                                     description="Write every row at every corner into the datasheet.")
    parser.add_argument("document", help="the datasheet, such as doc/datasheet.md")
    parser.add_argument("configs", nargs="+", help="the configurations whose last runs are read")
    arguments = parser.parse_args(argv)
    try:
        body = section(load_runs(arguments.configs))
        path = Path(arguments.document)
        path.write_text(splice(path.read_text(), body))
    except (MeasureError, OSError) as error:
        print(f"{parser.prog}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
