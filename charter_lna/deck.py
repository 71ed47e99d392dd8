import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def transistor_body(netlist):
    """The cells that signoff gives a command bench, and the SPICE top level above them."""
    return [f".include {netlist}", f".include {ROOT}/netlist/charter_lna.spice"]


def fixture(title, header, body, parameters, source):
    """A deck up to its control block: charter_lna in the benches' fixtures, with the LO held still."""
    return [title, f".include {header}", *body,
            f".include {ROOT}/benches/fixtures.spice",
            f".param {parameters}",
            f".include {ROOT}/benches/dut.spice",
            "vdd vdd 0 {vdd}", *source,
            "vlo1 lo1 0 {vdd}", "vlo2 lo2 0 0", "vlo3 lo3 0 0", "vlo4 lo4 0 0",
            ".control", "set num_threads=1"]


def ngspice(folder, name, text):
    """ngspice on one deck in folder, its output kept in NAME.log."""
    (folder / f"{name}.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    return result
