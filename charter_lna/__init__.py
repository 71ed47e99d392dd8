import os
import sys
from pathlib import Path


class MeasureError(Exception):
    """A raw file or a figure that can't be read or computed."""


def bench_environment(program):
    """The run folder, header and netlist that signoff gives a command bench, or None with the reason printed."""
    try:
        return Path(os.environ["SIGNOFF_DIR"]), os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    except KeyError as error:
        print(f"{program}: {error.args[0]} is not set; run it as a signoff command bench", file=sys.stderr)
        return None


def run_bench(program, measure):
    """Run measure(folder, header, netlist) as a signoff command bench and print its figures, or fail with the reason."""
    environment = bench_environment(program)
    if environment is None:
        return 2
    try:
        figures = measure(*environment)
    except (MeasureError, OSError) as error:
        print(f"{program}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0
