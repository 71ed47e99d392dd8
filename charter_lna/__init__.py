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
