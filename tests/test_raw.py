import numpy as np
import pytest

from charter_lna import MeasureError, raw

FREQUENCY = np.logspace(6, 9, 7)


@pytest.mark.parametrize("binary", [True, False])
@pytest.mark.parametrize("kind", [float, complex])
def test_round_trip(tmp_path, binary, kind):
    values = np.linspace(-1, 1, FREQUENCY.size).astype(kind) * (1 - 2j if kind is complex else 1)
    raw.write(tmp_path / "x.raw", "AC Analysis", {"frequency": FREQUENCY, "v(out)": values}, binary=binary)
    [plot] = raw.read(tmp_path / "x.raw")
    assert plot.name == "AC Analysis"
    assert np.array_equal(plot["frequency"].real, FREQUENCY)
    assert np.array_equal(plot["v(out)"], values)


def test_ngspice_binary_and_ascii_agree(ngspice):
    folder = ngspice("bandpass_ac.cir")
    [binary] = raw.read(folder / "ac.raw")
    [ascii] = raw.read(folder / "ac_ascii.raw")
    assert list(binary.vectors) == ["frequency", "v(rfin)", "v(out)"]
    assert binary["frequency"].size == 251
    for name in binary.vectors:
        assert np.allclose(binary[name], ascii[name], rtol=1e-14, atol=0)


def test_node_name_finds_its_voltage(tmp_path):
    raw.write(tmp_path / "x.raw", "AC Analysis", {"frequency": FREQUENCY, "v(rfin)": FREQUENCY * 2})
    [plot] = raw.read(tmp_path / "x.raw")
    assert np.array_equal(plot["rfin"], plot["V(RFIN)"])
    assert "out" not in plot


def test_plot_is_chosen_by_its_vectors(tmp_path):
    raw.write(tmp_path / "a.raw", "Operating Point", {"v(out)": np.array([0.9])})
    raw.write(tmp_path / "b.raw", "AC Analysis", {"frequency": FREQUENCY, "v(out)": FREQUENCY}, binary=False)
    both = tmp_path / "both.raw"
    both.write_bytes((tmp_path / "a.raw").read_bytes() + (tmp_path / "b.raw").read_bytes())

    plot = raw.load(both, ["frequency", "v(out)"])
    assert plot.name == "AC Analysis"
    with pytest.raises(MeasureError, match="2 plots"):
        raw.load(both, ["v(out)"])
