import numpy as np
import pytest
import skrf

from charter_lna import raw

FREQUENCY = np.logspace(7, 10, 61)
NAMES = ("s_1_1", "s_1_2", "s_2_1", "s_2_2")


def write_sp(folder, s11, s12, s21, s22, frequency=FREQUENCY):
    size = frequency.size
    vectors = {"frequency": frequency + 0j}
    for name, value in zip(NAMES, (s11, s12, s21, s22)):
        vectors[name] = np.broadcast_to(np.asarray(value, dtype=complex), (size,)).copy()
    raw.write(folder / "sp.raw", "SP Analysis", vectors)


def textbook_k(s11, s12, s21, s22):
    delta = s11 * s22 - s12 * s21
    return (1 - abs(s11) ** 2 - abs(s22) ** 2 + abs(delta) ** 2) / (2 * abs(s12 * s21)), abs(delta)


def test_amplifier_deck(ngspice, measure):
    folder = ngspice("amp_sp.cir")
    code, figures, error = measure("sp", folder)
    assert code == 0, error
    assert figures["s11_max_db"] == pytest.approx(-9.54, abs=0.01)

    # Y parameters of amp_sp.cir, turned into S parameters for 50 ohm
    y11, y12, y21, y22 = np.array([1 / 100, 1e-6, 0.1, 1 / 200]) * 50
    denominator = (1 + y11) * (1 + y22) - y12 * y21
    s11 = ((1 - y11) * (1 + y22) + y12 * y21) / denominator
    s12 = -2 * y12 / denominator
    s21 = -2 * y21 / denominator
    s22 = ((1 + y11) * (1 - y22) + y12 * y21) / denominator
    k, delta = textbook_k(s11, s12, s21, s22)
    assert figures["s11_max_db"] == pytest.approx(20 * np.log10(abs(s11)), abs=1e-4)
    assert figures["s21_868_db"] == pytest.approx(20 * np.log10(abs(s21)), abs=1e-4)
    assert figures["k_min"] == pytest.approx(k, rel=1e-4)
    assert figures["delta_max"] == pytest.approx(delta, rel=1e-4)

    touchstone = skrf.Network(str(folder / "sp.s2p"))
    assert touchstone.z0[0, 0] == 50
    assert touchstone.s[0, 0, 0] == pytest.approx(s11, rel=1e-6)
    assert touchstone.s[0, 1, 0] == pytest.approx(s21, rel=1e-6)
    assert touchstone.s[0, 0, 1] == pytest.approx(s12, rel=1e-6)


def test_swapped_ports_fail(ngspice, measure):
    folder = ngspice("amp_swapped_sp.cir")
    code, _, error = measure("sp", folder)
    assert code != 0
    assert "swapped" in error
    assert not (folder / "sp.s2p").exists()


@pytest.mark.parametrize("slope", [2.0, -2.0])
def test_largest_s11_at_either_edge(tmp_path, measure, slope):
    s11_db = -12 + slope * np.log10(FREQUENCY / 868e6)
    write_sp(tmp_path, 10 ** (s11_db / 20) * np.exp(1j), 0.01, 5.0, 0.2)
    code, figures, error = measure("sp", tmp_path)
    assert code == 0, error
    worst = 960e6 if slope > 0 else 300e6
    assert figures["s11_max_db"] == pytest.approx(-12 + slope * np.log10(worst / 868e6), abs=1e-4)


@pytest.mark.parametrize("rising", [True, False])
def test_least_k_and_largest_delta(tmp_path, measure, rising):
    s12 = np.linspace(0.01, 0.05, FREQUENCY.size)
    if not rising:
        s12 = s12[::-1]
    write_sp(tmp_path, 0.1, s12, 4.0, 0.2j)
    code, figures, error = measure("sp", tmp_path)
    assert code == 0, error
    k, delta = textbook_k(0.1, 0.05, 4.0, 0.2j)
    assert figures["k_min"] == pytest.approx(k, rel=1e-5)
    assert figures["delta_max"] == pytest.approx(delta, rel=1e-5)


@pytest.mark.parametrize("order", [(0.03, 0.05), (0.05, 0.03)])
def test_least_k_inside_sweep(tmp_path, measure, order):
    s11 = np.full(FREQUENCY.size, 0.1 + 0j)
    s12 = np.full(FREQUENCY.size, 0.01 + 0j)
    s12[10], s12[50] = order
    write_sp(tmp_path, s11, s12, 4.0, 0.3j)
    code, figures, error = measure("sp", tmp_path)
    assert code == 0, error
    k, delta = textbook_k(0.1, 0.05, 4.0, 0.3j)
    assert figures["k_min"] == pytest.approx(k, rel=1e-5)
    assert figures["delta_max"] == pytest.approx(delta, rel=1e-5)


def test_short_sweep_fails(tmp_path, measure):
    write_sp(tmp_path, 0.1, 0.01, 4.0, 0.1, frequency=np.logspace(7, 9.3, 47))
    code, _, error = measure("sp", tmp_path)
    assert code != 0
    assert "does not reach" in error
