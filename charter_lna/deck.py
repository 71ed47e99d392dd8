import re
import subprocess
from pathlib import Path

from . import MeasureError

ROOT = Path(__file__).resolve().parent.parent
TOP = ROOT / "netlist" / "charter_lna.spice"

STATIC_LO = ["vlo1 lo1 0 {vdd}", "vlo2 lo2 0 0", "vlo3 lo3 0 0", "vlo4 lo4 0 0"]
LO_PERIOD = "1.190476n"  # 840 MHz, as in benches/function.sp

# The datasheet's largest board capacitor. With 10 nF the input's own time
# constant, the capacitor against the source and RFIN's 50 to 80 ohm, keeps
# the wake-up above 5 us (doc/failure_wakeup_board_capacitor.md).
LARGEST_BOARD_CAP = "4.7n"

# ngspice in batch mode exits with 0 after most failures, so its log is read
FAILURE = re.compile(r"(?im)^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted")


def defines_top(text):
    """Whether a netlist holds charter_lna itself, as the drawn macro's extraction does."""
    return re.search(r"(?im)^\.subckt\s+charter_lna\s", text) is not None


def transistor_body(netlist):
    """The cells that signoff gives a command bench, and the SPICE top level above them unless they hold it."""
    body = [f".include {netlist}"]
    if not defines_top(Path(netlist).read_text()):
        body.append(f".include {TOP}")
    return body


def running_lo(start):
    """The four 25% LO phases from 50 ohm with 30 ps edges, from the time parameter start on."""
    lines = [f".param tlo={LO_PERIOD}"]
    for phase in range(4):
        delay = f"{start}+{phase}*tlo/4" if phase else start
        lines += [f"vlo{phase + 1} lo{phase + 1}s 0 pulse(0 {{vdd}} {{{delay}}} 30p 30p {{tlo/4-30p}} {{tlo}})",
                  f"rlo{phase + 1} lo{phase + 1}s lo{phase + 1} 50"]
    return lines


def fixture(title, header, body, parameters, source, supply="vdd vdd 0 {vdd}", lo=STATIC_LO, extra=()):
    """A deck up to its control block: charter_lna in the benches' fixtures, with the LO held still unless lo says."""
    return [title, f".include {header}", *body,
            f".include {ROOT}/benches/fixtures.spice",
            f".param {parameters}",
            f".include {ROOT}/benches/dut.spice",
            supply, *source, *lo, *extra,
            ".control", "set num_threads=1"]


def ngspice(folder, name, text):
    """ngspice on one deck in folder, its output kept in NAME.log."""
    (folder / f"{name}.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    return result


def simulate(folder, name, text, failure=FAILURE):
    """ngspice on one deck in folder, failing on a non-zero exit or on a failure that its log shows."""
    result = ngspice(folder, name, text)
    if result.returncode or failure.search(result.stdout + result.stderr):
        raise MeasureError(f"ngspice failed on {name}.sp; see {folder / (name + '.log')}")
    return result
