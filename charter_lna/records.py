import argparse
import csv
import re
import sys
import tomllib
from pathlib import Path

from . import MeasureError

FIGURE_LINE = re.compile(r"^([a-z0-9_]+) = (\S+)$")


# SIGN-OFF VALUES

def load_values(path):
    """Rows of a signoff values.csv as {row: {where: (value, unit)}}, in file order."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise MeasureError(f"{path} can't be read: {error}") from error
    reader = csv.DictReader(text.splitlines())
    columns = ["row", "where", "value", "unit", "netlist"]
    if reader.fieldnames != columns:
        raise MeasureError(f"{path} does not start with the header '{','.join(columns)}'")

    rows = {}
    for number, record in enumerate(reader, start=2):
        try:
            value = float(record["value"])
        except (TypeError, ValueError) as error:
            raise MeasureError(f"line {number} of {path} has no numeric value: {record}") from error
        rows.setdefault(record["row"], {})[record["where"]] = (value, record["unit"])
    if not rows:
        raise MeasureError(f"{path} holds no values")
    return rows


def corner_table(rows, limits):
    """Markdown table of each row at every place it was run, with its limit and a mark where it misses."""
    places = []
    for values in rows.values():
        places += [where for where in values if where not in places]
    lines = ["| Row | Limit | " + " | ".join(places) + " |", "|---" * (len(places) + 2) + "|"]
    for name, values in rows.items():
        low, high = limits.get(name, (None, None))
        cells = []
        for where in places:
            if where not in values:
                cells.append("not run")
                continue
            value = values[where][0]
            missed = (low is not None and value < low) or (high is not None and value > high)
            cells.append(f"{value:.4g}" + (" (missed)" if missed else ""))
        unit = next(iter(values.values()))[1]
        bound = " ".join(text for text in (f"at least {low}" if low is not None else "",
                                           f"at most {high}" if high is not None else "") if text)
        lines.append(f"| {name} | {bound} {unit} | " + " | ".join(cells) + " |")
    return "\n".join(lines)


def settings_of(config):
    """The corner and spec lists of a configuration and of the files it includes, paths taken from the project's root."""
    try:
        settings = tomllib.loads(Path(config).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise MeasureError(f"{config} can't be read: {error}") from error
    included = settings.get("include", [])
    merged = {"corner": [], "spec": []}
    for path in [included] if isinstance(included, str) else included:
        for key, values in settings_of(path).items():
            merged[key] += values
    for key in merged:
        merged[key] += settings.get(key, [])
    return merged


def limits_of(config):
    """(min, max) of each [[spec]] row of a configuration."""
    return {spec["name"]: (spec.get("min"), spec.get("max")) for spec in settings_of(config)["spec"]}


# RUN FOLDERS

def cells_of(folder):
    """What each block of one run simulated, from the header of the cells that signoff wrote for it."""
    path = Path(folder) / "cells.spice"
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise MeasureError(f"{path} can't be read: {error}") from error
    cells = []
    for line, following in zip(lines, lines[1:]):
        name, _, how = line[2:].partition(", ")
        if line.startswith("* ") and following.lower().startswith(f".subckt {name.lower()} "):
            cells.append(f"{name} {how}" if how else f"{name} from its schematic")
    if not cells:
        raise MeasureError(f"{path} names no cells")
    return ", ".join(cells)


def figures_of(folder, log="post.log"):
    """The "name = value" figures that one run's post script (or command) printed."""
    path = Path(folder) / log
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise MeasureError(f"{path} can't be read: {error}") from error
    figures = {}
    for line in lines:
        match = FIGURE_LINE.match(line.strip())
        if match:
            figures[match[1]] = float(match[2])
    if not figures:
        raise MeasureError(f"{path} holds no figures")
    return figures


def code_sweep(run, bench, corner, parameter, codes, names):
    """Figures of one bench swept over a code, one run folder a code, as signoff sim --at leaves them."""
    table = []
    for code in codes:
        folder = Path(run) / "spec" / bench / f"{corner}_{parameter}_{float(code)}"
        figures = figures_of(folder)
        missing = [name for name in names if name not in figures]
        if missing:
            raise MeasureError(f"{folder} has no {', '.join(missing)}")
        table.append([code] + [figures[name] for name in names])
    return table


def compare(runs, log):
    """Markdown table of the figures of several runs of one bench, a column each."""
    columns = [(label, figures_of(folder, log)) for label, folder in runs]
    names = list(columns[0][1])
    for label, figures in columns[1:]:
        if list(figures) != names:
            raise MeasureError(f"the run {label} printed other figures than {columns[0][0]}")
    lines = ["| Figure | " + " | ".join(label for label, _ in columns) + " |", "|---" * (len(columns) + 1) + "|"]
    for name in names:
        lines.append(f"| {name} | " + " | ".join(f"{figures[name]:.4g}" for _, figures in columns) + " |")
    return "\n".join(lines)


# COMMAND

def main(argv=None):
    parser = argparse.ArgumentParser(prog="charter_lna.records",
                                     description="Write the markdown tables of a recorded sweep.")
    commands = parser.add_subparsers(dest="command", required=True)
    corners = commands.add_parser("corners", help="every row at every corner of one signoff run")
    corners.add_argument("run", help="the run folder, such as build/signoff/crossings")
    corners.add_argument("config", help="the configuration that holds the rows' limits")
    corners.add_argument("example", help="one run folder below the run, whose cells every bench shares")
    codes = commands.add_parser("codes", help="one bench's figures over a code at some corners")
    codes.add_argument("bench")
    codes.add_argument("parameter")
    codes.add_argument("first", type=int)
    codes.add_argument("last", type=int)
    codes.add_argument("names", help="figures, separated by commas")
    codes.add_argument("runs", nargs="+", help="CORNER=FOLDER for each corner")
    runs = commands.add_parser("compare", help="the figures of several runs of one bench, side by side")
    runs.add_argument("log", help="the file that holds the figures in each run folder, such as command.log")
    runs.add_argument("runs", nargs="+", help="LABEL=FOLDER for each run")
    runs.add_argument("--cells", action="store_true", help="say first what the runs simulated, from the first run's cells")
    arguments = parser.parse_args(argv)

    try:
        if arguments.command == "corners":
            rows = load_values(Path(arguments.run) / "spec" / "values.csv")
            print(f"Cells: {cells_of(Path(arguments.run) / 'spec' / arguments.example)}.\n")
            print(corner_table(rows, limits_of(arguments.config)))
        elif arguments.command == "compare":
            runs = [run.partition("=")[::2] for run in arguments.runs]
            if arguments.cells:
                print(f"Cells: {cells_of(runs[0][1])}.\n")
            print(compare(runs, arguments.log))
        else:
            names = arguments.names.split(",")
            for run in arguments.runs:
                corner, _, folder = run.partition("=")
                table = code_sweep(folder, arguments.bench, corner, arguments.parameter,
                                   range(arguments.first, arguments.last + 1), names)
                first = Path(folder) / "spec" / arguments.bench / f"{corner}_{arguments.parameter}_{float(arguments.first)}"
                print(f"\n{corner} ({cells_of(first)}):\n")
                print(f"| {arguments.parameter.upper()} | " + " | ".join(names) + " |")
                print("|---" * (len(names) + 1) + "|")
                for code, *values in table:
                    print(f"| {code} | " + " | ".join(f"{value:.4g}" for value in values) + " |")
    except MeasureError as error:
        print(f"{parser.prog}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
