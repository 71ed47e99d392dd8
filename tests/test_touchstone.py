import numpy as np
import skrf

from charter_lna import touchstone


def network():
    frequency = skrf.Frequency.from_f([300e6, 868e6, 960e6], unit="hz")
    s = np.zeros((3, 2, 2), dtype=complex)
    s[:, 0, 0] = [0.2, 0.25j, -0.3]
    s[:, 1, 0] = [8.0, 7.5 - 1j, 7.0]
    s[:, 0, 1] = 0.01
    s[:, 1, 1] = 0.4
    return skrf.Network(frequency=frequency, s=s, z0=50)


def test_header_names_the_run_and_keeps_the_data(tmp_path):
    network().write_touchstone(filename="sp", dir=str(tmp_path))
    destination = tmp_path / "charter_lna_lo_ss_hot.s2p"
    assert touchstone.main([str(tmp_path / "sp.s2p"), str(destination), "--mode", "lo", "--corner", "ss_hot"]) == 0

    text = destination.read_text()
    assert "low power (MODE = 0), corner ss_hot" in text
    assert "extracted layout" in text and "mixer" in text
    read = skrf.Network(str(destination))
    assert np.allclose(read.s, network().s)


def test_file_without_option_line_fails(tmp_path, capsys):
    (tmp_path / "sp.s2p").write_text("! only a comment\n")
    assert touchstone.main([str(tmp_path / "sp.s2p"), str(tmp_path / "out.s2p"), "--mode", "hi", "--corner", "tt"]) == 1
    assert "no option line" in capsys.readouterr().err
    assert not (tmp_path / "out.s2p").exists()


def test_missing_file_fails(tmp_path, capsys):
    assert touchstone.main([str(tmp_path / "none.s2p"), str(tmp_path / "out.s2p"), "--mode", "hi", "--corner", "tt"]) == 1
    assert capsys.readouterr().err
