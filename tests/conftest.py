import re
import shutil
import subprocess
from pathlib import Path

import pytest

from charter_lna import post

CASES = Path(__file__).parent / "cases"
FIGURE_LINE = re.compile(r"^([a-z0-9_]+) = (\S+)$")


def parse_figures(text):
    figures = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        assert match, f"not a figure line: {line!r}"
        figures[match[1]] = float(match[2])
    return figures


@pytest.fixture
def parse():
    return parse_figures


@pytest.fixture
def ngspice(tmp_path):
    def run(deck):
        shutil.copy(CASES / deck, tmp_path / deck)
        result = subprocess.run(
            ["ngspice", "-b", deck], cwd=tmp_path, capture_output=True, text=True, timeout=60)
        assert result.returncode == 0, result.stdout + result.stderr
        return tmp_path
    return run


@pytest.fixture
def measure(capsys):
    """Run the post command in-process and return its exit code, figures and error text."""
    def run(bench, folder):
        code = post.main([bench, "--dir", str(folder)])
        output = capsys.readouterr()
        figures = parse_figures(output.out)
        if code:
            assert not figures, "a failing run printed figures"
            assert output.err.strip(), "a failing run gave no reason"
        return code, figures, output.err
    return run
