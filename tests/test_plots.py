import numpy as np
import pytest
from PIL import Image

from charter_lna import MeasureError, plots, raw

LIMITS = {"gain_hi": (14.0, None), "gain_lo": (14.0, None), "nf_hi": (None, 4.0), "nf_lo": (None, 6.0),
          "s11_hi": (None, -8.0), "s11_lo": (None, -8.0)}


def write_run(root, low=10e6):
    frequency = np.logspace(np.log10(low), 10, 121)
    pole = 1 + 1j * frequency / 2e9
    benches = {
        "ac": ("ac.raw", {"frequency": frequency + 0j, "v(rfin)": np.ones(121, complex), "v(out)": 10 / pole}),
        "noise": ("noise.raw", {"frequency": frequency, "inoise_spectrum": np.full(121, 1.2e-9)}),
        "sp": ("sp.raw", {"frequency": frequency + 0j, "s_1_1": 0.2 * pole}),
    }
    for bench, (name, vectors) in benches.items():
        for mode in plots.MODES:
            for corner in plots.CORNERS:
                folder = root / "spec" / f"{bench}_{mode}" / corner
                folder.mkdir(parents=True, exist_ok=True)
                raw.write(folder / name, "AC Analysis", vectors)


def test_three_small_plots(tmp_path):
    write_run(tmp_path)
    plots.write_all(tmp_path, tmp_path, LIMITS)
    for name in ("gain.png", "noise_figure.png", "s11.png"):
        path = tmp_path / name
        assert Image.open(path).size[0] == 700
        assert path.stat().st_size < 60_000


def test_missing_or_short_run_fails(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        plots.write_all(tmp_path, tmp_path, LIMITS)
    write_run(tmp_path, low=200e6)
    with pytest.raises(MeasureError, match="does not reach"):
        plots.write_all(tmp_path, tmp_path, LIMITS)
