import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from charter_lna import raw

ROOT = Path(__file__).parents[1]
FILES = {"ac": "ac.raw", "noise": "noise.raw", "sp": "sp.raw", "function": "function.raw"}
FIGURES = {
    "ac": ["gain_min_db", "gain_868_db", "f3db_low_mhz", "f3db_high_mhz"],
    "noise": ["nf_max_db", "nf_868_db", "nf_300_db", "nf_960_db"],
    "sp": ["s11_max_db", "s21_868_db", "k_min", "delta_max"],
    "function": ["gain_db"],
}


def vectors(bench):
    frequency = np.logspace(6, 11, 51)
    if bench == "ac":
        x = 1j * frequency / 1e7
        return "AC Analysis", {"frequency": frequency + 0j, "v(rfin)": np.ones(51, complex),
                               "v(out)": 5 * x / (1 + x) / (1 + 1j * frequency / 5e9)}
    if bench == "noise":
        return "Noise Spectral Density Curves", {"frequency": frequency, "inoise_spectrum": np.full(51, 1e-9)}
    if bench == "sp":
        return "SP Analysis", {"frequency": frequency + 0j, "s_1_1": np.full(51, 0.2 + 0j), "s_1_2": np.full(51, 0.01 + 0j),
                               "s_2_1": np.full(51, 4 + 0j), "s_2_2": np.full(51, 0.3j)}
    time = np.linspace(0, 40e-9, 4001)
    tone = np.sin(2 * np.pi * 868e6 * time)
    return "Transient Analysis", {"time": time, "v(rfin)": tone, "v(out)": 6 * tone}


def write_valid(folder, bench, binary=True, drop=None):
    plotname, columns = vectors(bench)
    columns.pop(drop, None)
    raw.write(folder / FILES[bench], plotname, columns, binary=binary)
    return folder / FILES[bench]


@pytest.mark.parametrize("bench", FILES)
def test_valid_file_passes(tmp_path, measure, bench):
    write_valid(tmp_path, bench)
    code, figures, error = measure(bench, tmp_path)
    assert code == 0, error
    assert list(figures) == FIGURES[bench]


@pytest.mark.parametrize("bench", FILES)
def test_missing_file_fails(tmp_path, measure, bench):
    code, _, error = measure(bench, tmp_path)
    assert code != 0
    assert "no such file" in error


@pytest.mark.parametrize("content", [b"", b"\n\n"])
@pytest.mark.parametrize("bench", FILES)
def test_empty_file_fails(tmp_path, measure, bench, content):
    (tmp_path / FILES[bench]).write_bytes(content)
    code, _, error = measure(bench, tmp_path)
    assert code != 0
    assert "empty" in error


def garble(path, how):
    data = path.read_bytes()
    if how == "noise":
        return np.random.default_rng(3).bytes(4000)
    if how == "text":
        return b"Error: no such vector v(out)\nsimulation interrupted\n"
    if how == "truncated":
        return data[: len(data) * 2 // 3]
    if how == "header only":
        return data[: data.index(b"Binary:")]
    if how == "bad number":
        return data.replace(b"e+", b"x+", 1)
    return data.replace(b"No. Points:", b"No. Pints:")


@pytest.mark.parametrize("how", ["noise", "text", "truncated", "header only", "bad number", "bad header"])
@pytest.mark.parametrize("bench", FILES)
def test_garbled_file_fails(tmp_path, measure, bench, how):
    path = write_valid(tmp_path, bench, binary=how != "bad number")
    path.write_bytes(garble(path, how))
    code, _, error = measure(bench, tmp_path)
    assert code != 0
    assert f"{FILES[bench]}: " in error


@pytest.mark.parametrize("bench, vector", [(bench, name) for bench in FILES for name in vectors(bench)[1]])
def test_missing_vector_fails(tmp_path, measure, bench, vector):
    write_valid(tmp_path, bench, drop=vector)
    code, _, error = measure(bench, tmp_path)
    assert code != 0
    assert f"lacks vector {vector}" in error


@pytest.mark.parametrize("bench", FILES)
def test_nan_fails(tmp_path, measure, bench):
    plotname, columns = vectors(bench)
    name = list(columns)[-1]
    columns[name] = columns[name].copy()
    columns[name][len(columns[name]) // 2] = np.nan
    raw.write(tmp_path / FILES[bench], plotname, columns)
    code, _, error = measure(bench, tmp_path)
    assert code != 0
    assert "not finite" in error


def command(bench, folder=None, *arguments):
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    if folder is not None:
        environment["SIGNOFF_DIR"] = str(folder)
    return subprocess.run([sys.executable, "-m", "charter_lna.post", bench, *arguments],
                          cwd=ROOT, env=environment, capture_output=True, text=True, timeout=60)


def test_command_line(tmp_path, parse):
    write_valid(tmp_path, "noise")
    result = command("noise", tmp_path)
    assert result.returncode == 0, result.stderr
    assert result.stderr == ""
    assert list(parse(result.stdout)) == FIGURES["noise"]
    assert result.stdout.splitlines()[0] == "nf_max_db = 3.51949"

    elsewhere = tmp_path / "elsewhere"
    elsewhere.mkdir()
    assert command("noise", elsewhere, "--dir", str(tmp_path)).stdout == result.stdout


def test_command_line_failure(tmp_path):
    result = command("sp", tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "sp.raw: no such file" in result.stderr

    result = command("sp")
    assert result.returncode != 0
    assert "SIGNOFF_DIR" in result.stderr
