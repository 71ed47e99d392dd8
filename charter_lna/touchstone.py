import argparse
import sys
from pathlib import Path

MODES = {"hi": "high performance (MODE = 1)", "lo": "low power (MODE = 0)"}


def header(mode, corner):
    """Comment lines that say which run a Touchstone file comes from."""
    return [
        f"! charter_lna S-parameters, {MODES[mode]}, corner {corner}, EN = 1, DM = DP = 16",
        "! View: lna_core and bias_cgm from their extracted layouts, joined by the SPICE top level",
        "! (signoff/charter_lna.toml)",
        "! Port 1: RFIN through the 1 nF board capacitor, with the pad fixture at RFIN",
        "! Port 2: OUT through a 1 nF DC block, with the passive-mixer fixture (one switch on) also at OUT,",
        "! so S21 is the gain into 50 ohm beside that fixture, not the gain into the mixer",
    ]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="charter_lna.touchstone",
                                     description="Copy a Touchstone file with a header naming its run.")
    parser.add_argument("source", type=Path)
    parser.add_argument("destination", type=Path)
    parser.add_argument("--mode", choices=MODES, required=True)
    parser.add_argument("--corner", required=True)
    arguments = parser.parse_args(argv)

    try:
        text = arguments.source.read_text()
    except OSError as error:
        print(f"{parser.prog}: {error}", file=sys.stderr)
        return 1
    if not any(line.startswith("#") for line in text.splitlines()):
        print(f"{parser.prog}: {arguments.source} has no option line, so it is no Touchstone file", file=sys.stderr)
        return 1

    arguments.destination.write_text("\n".join(header(arguments.mode, arguments.corner)) + "\n" + text)
    print(f"Touchstone: {arguments.destination}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
