import argparse
import csv
import math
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


def bound_of(low, high):
    return " ".join(text for text in (f"at least {low}" if low is not None else "",
                                      f"at most {high}" if high is not None else "") if text)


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
        lines.append(f"| {name} | {bound_of(low, high)} {unit} | " + " | ".join(cells) + " |")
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


def sweep_grid(rows, names, corners, parameter):
    """{row: {(corner, value): figure}} of a signoff sim --at sweep, and the swept values in rising order.

    Every row must have a figure at every corner and at every value that any row was run at."""
    where_pattern = re.compile(rf"^(\S+) {re.escape(parameter)}=(\S+)$")
    grid, swept = {}, set()
    for name in names:
        if name not in rows:
            raise MeasureError(f"the sweep holds no row {name}")
        grid[name] = {}
        for where, (figure, _) in rows[name].items():
            match = where_pattern.match(where)
            if not match or match[1] not in corners:
                raise MeasureError(f"{name} was run at '{where}', which is not a corner of {', '.join(corners)} "
                                   f"with {parameter} set")
            try:
                value = float(match[2])
            except ValueError:
                raise MeasureError(f"{name} was run at '{where}', whose {parameter} is not a number") from None
            if not math.isfinite(figure):
                raise MeasureError(f"{name} at '{where}' is {figure}")
            grid[name][(match[1], value)] = figure
            swept.add(value)
    swept = sorted(swept)
    for name in names:
        missing = [f"{corner} {parameter}={value:g}" for corner in corners for value in swept
                   if (corner, value) not in grid[name]]
        if missing:
            raise MeasureError(f"{name} has no figure at {', '.join(missing)}")
    return grid, swept


def holds(figure, limit):
    low, high = limit
    return (low is None or figure >= low) and (high is None or figure <= high)


def largest_holding(grid, swept, limits):
    """The largest swept value up to which every row holds at every corner, and the first miss as (value, row, corner).

    The value is None when the smallest one misses already, and the miss is None when none misses."""
    largest = None
    for value in swept:
        for name, figures in grid.items():
            for (corner, at), figure in figures.items():
                if at == value and not holds(figure, limits[name]):
                    return largest, (value, name, corner)
        largest = value
    return largest, None


def sweep_tables(grid, swept, corners, parameter, limits, units):
    """Markdown: a table of each row over the swept values and the corners, and the largest value that holds."""
    lines = []
    for name, figures in grid.items():
        lines += [f"{name}, {bound_of(*limits[name])} {units[name]}:", "",
                  f"| {parameter} | " + " | ".join(corners) + " |", "|---" * (len(corners) + 1) + "|"]
        for value in swept:
            cells = [f"{figures[(corner, value)]:.4g}" + ("" if holds(figures[(corner, value)], limits[name])
                                                          else " (missed)") for corner in corners]
            lines.append(f"| {value:g} | " + " | ".join(cells) + " |")
        lines.append("")

    largest, miss = largest_holding(grid, swept, limits)
    if largest is None:
        value, name, corner = miss
        lines.append(f"No swept value holds every row: {name} misses at {parameter} = {value:g} ({corner}).")
    elif miss is None:
        lines.append(f"Every row holds at every corner over the whole sweep, up to {parameter} = {largest:g}.")
    else:
        value, name, corner = miss
        lines.append(f"Every row holds at every corner up to {parameter} = {largest:g}. "
                     f"The next value, {value:g}, misses {name} at {corner}.")
    return "\n".join(lines)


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


def print_sweep(run, config, parameter, names):
    """The sweep's tables, after what every run simulated, which must be alike."""
    folders = sorted((Path(run) / "spec").glob("*/*/cells.spice"))
    if not folders:
        raise MeasureError(f"{run} holds no run folders")
    cells = {cells_of(path.parent) for path in folders}
    if len(cells) != 1:
        raise MeasureError(f"the runs of {run} simulated different cells: {'; '.join(sorted(cells))}")
    rows = load_values(Path(run) / "spec" / "values.csv")
    limits = limits_of(config)
    unlimited = [name for name in names if name not in limits]
    if unlimited:
        raise MeasureError(f"{config} gives no limit for {', '.join(unlimited)}")
    corners = [corner["name"] for corner in settings_of(config)["corner"]]
    grid, swept = sweep_grid(rows, names, corners, parameter)
    units = {name: next(iter(rows[name].values()))[1] for name in names}
    print(f"Cells: {cells.pop()}.\n")
    print(sweep_tables(grid, swept, corners, parameter, limits, units))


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
    sweep = commands.add_parser("sweep", help="some rows of a signoff sim --at sweep at every corner of a configuration")
    sweep.add_argument("run", help="the folder that signoff sim --out was given")
    sweep.add_argument("config", help="the configuration that holds the corners and the rows' limits")
    sweep.add_argument("parameter")
    sweep.add_argument("names", help="rows, separated by commas")
    arguments = parser.parse_args(argv)

    try:
        if arguments.command == "corners":
            rows = load_values(Path(arguments.run) / "spec" / "values.csv")
            print(f"Cells: {cells_of(Path(arguments.run) / 'spec' / arguments.example)}.\n")
            print(corner_table(rows, limits_of(arguments.config)))
        elif arguments.command == "sweep":
            print_sweep(arguments.run, arguments.config, arguments.parameter, arguments.names.split(","))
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
