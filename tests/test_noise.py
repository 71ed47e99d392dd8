import numpy as np
import pytest

from charter_lna import raw

KT0 = 1.380649e-23 * 290.0
FREQUENCY = np.logspace(8, 10, 41)  # 300 and 960 MHz fall between points


def inoise_for(nf_db):
    return np.sqrt((10 ** (nf_db / 10) - 1) * 4 * KT0 * 50.0)


def write_noise(folder, nf_db):
    vectors = {"frequency": FREQUENCY, "inoise_spectrum": inoise_for(nf_db), "onoise_spectrum": inoise_for(nf_db)}
    raw.write(folder / "noise.raw", "Noise Spectral Density Curves", vectors)


def test_matched_pad_reads_its_loss(ngspice, measure):
    folder = ngspice("pad_noise.cir")
    code, figures, error = measure("noise", folder)
    assert code == 0, error
    for name in ("nf_max_db", "nf_868_db", "nf_300_db", "nf_960_db"):
        assert figures[name] == pytest.approx(6.02, abs=0.05)


@pytest.mark.parametrize("slope", [1.0, -1.0])
def test_band_edges_are_interpolated(tmp_path, measure, slope):
    write_noise(tmp_path, 3.0 + slope * np.log10(FREQUENCY / 868e6))
    code, figures, error = measure("noise", tmp_path)
    assert code == 0, error

    at_300 = 3.0 + slope * np.log10(300 / 868)
    at_960 = 3.0 + slope * np.log10(960 / 868)
    assert figures["nf_868_db"] == pytest.approx(3.0, abs=1e-4)
    assert figures["nf_300_db"] == pytest.approx(at_300, abs=1e-4)
    assert figures["nf_960_db"] == pytest.approx(at_960, abs=1e-4)
    assert figures["nf_max_db"] == pytest.approx(max(at_300, at_960), abs=1e-4)


@pytest.mark.parametrize("order", [(2.0, 5.0), (5.0, 2.0)])
def test_worst_point_inside_band(tmp_path, measure, order):
    nf_db = np.full(FREQUENCY.size, 1.0)
    inside = np.flatnonzero((FREQUENCY > 300e6) & (FREQUENCY < 960e6))
    nf_db[inside[1]], nf_db[inside[-2]] = order
    nf_db[inside[-1] + 3] = 9.0  # out of band, must be ignored
    write_noise(tmp_path, nf_db)
    code, figures, error = measure("noise", tmp_path)
    assert code == 0, error
    assert figures["nf_max_db"] == pytest.approx(5.0, abs=1e-4)
