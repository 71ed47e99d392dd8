import subprocess

import numpy as np
import pytest

from charter_lna import MeasureError, fit, model, raw, rf

PARAMETERS = ("gain_hi=-12 f0_hi=2e9 q_hi=0.5 c3_hi=-150 rin_hi=50 cin_hi=1p idd_hi=9m "
              "gain_lo=-8 f0_lo=2.5e9 q_lo=0.4 c3_lo=-100 rin_lo=60 cin_lo=0.5p idd_lo=5m idd_off=20n vout_dc=0.4 vin_dc=0")


def run_model(folder, mode, analyses, amplitude=0.0, enable=1, parameters=PARAMETERS, source="vs2 vs rfin"):
    if not model.OSDI.is_file():
        pytest.fail(f"{model.OSDI} is missing; make test builds it with make model")
    deck = "\n".join([
        "charter_lna model alone",
        f".model fitted charter_lna_model {parameters}",
        "vdd vdd 0 1.8",
        f"vmode mode 0 {1.8 * mode}",
        f"ven en 0 {1.8 * enable}",
        f"vs vs 0 dc 0 ac 1 sin(0 {amplitude} 868meg)",
        f"{source} dc 0 sin(0 {amplitude} 869meg)",
        "nlna vdd 0 rfin out en mode fitted",
        ".control", f"pre_osdi {model.OSDI}", *analyses, ".endc", ".end"])
    (folder / "model.sp").write_text(deck + "\n")
    result = subprocess.run(["ngspice", "-b", "model.sp"], cwd=folder, capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    return result.stdout


@pytest.mark.parametrize("mode", [1, 0])
def test_en_low_powers_down_whatever_mode(tmp_path, mode):
    output = run_model(tmp_path, mode, ["op", "let idd = -i(vdd)", 'echo "idd = $&idd"',
                                        "ac dec 20 1meg 10g", "write ac.raw v(rfin) v(out)"], enable=0)
    idd = float(output.split("idd = ")[1].split()[0])
    assert idd == pytest.approx(20e-9, rel=1e-3)
    plot = raw.load(tmp_path / "ac.raw", ["frequency", "v(rfin)", "v(out)"])
    assert np.max(np.abs(plot["v(out)"] / plot["v(rfin)"])) < 1e-6


@pytest.mark.parametrize("mode, gain, f0, q, rin, current", [(1, -12, 2e9, 0.5, 50, 9e-3),
                                                             (0, -8, 2.5e9, 0.4, 60, 5e-3)])
def test_small_signal_follows_the_parameters(tmp_path, mode, gain, f0, q, rin, current):
    run_model(tmp_path, mode, ["op", "let idd = -i(vdd)", 'echo "idd = $&idd"',
                               "ac dec 20 1meg 10g", "write ac.raw v(rfin) v(out) i(vs2)"])
    plot = raw.load(tmp_path / "ac.raw", ["frequency", "v(rfin)", "v(out)", "i(vs2)"])
    frequency = np.real(plot["frequency"])
    response = plot["v(out)"] / plot["v(rfin)"]
    assert np.real(response[0]) == pytest.approx(gain, rel=1e-3)
    # a pole pair's gain at f0 is q times its low-frequency gain
    at_f0 = np.interp(np.log(f0), np.log(frequency), np.abs(response))
    assert at_f0 == pytest.approx(abs(gain) * q, rel=0.02)
    # the source sits across RFIN, so its current is the input's
    assert (1 / np.real(plot["i(vs2)"] / plot["v(rfin)"]))[0] == pytest.approx(rin, rel=1e-3)


def test_rfin_sits_at_its_bias_level(tmp_path):
    # behind the board capacitor RFIN takes the model's own level, and the gain stays the same
    output = run_model(tmp_path, 1, ["op", "let level = v(rfin)", 'echo "vrfin = $&level"', "ac dec 20 1meg 10g",
                                     "write ac.raw v(rfin) v(out)"],
                       parameters=PARAMETERS.replace("vin_dc=0", "vin_dc=0.81"),
                       source="rsource vs board 50\ncboard board rfin 1n\nvs2 spare 0")
    assert float(output.split("vrfin = ")[1].split()[0]) == pytest.approx(0.81, abs=1e-6)
    plot = raw.load(tmp_path / "ac.raw", ["frequency", "v(rfin)", "v(out)"])
    assert np.real(plot["v(out)"] / plot["v(rfin)"])[0] == pytest.approx(-12, rel=1e-3)


def test_two_tone_intercept_matches_the_cubic_term(tmp_path):
    amplitude, c3 = 10e-3, -150
    window = 1e-6
    run_model(tmp_path, 1, [f"tran 18p {window + 20.1e-9} 20e-9 18p", "linearize v(rfin) v(out)",
                            "write tran.raw v(rfin) v(out)"], amplitude)
    plot = raw.load(tmp_path / "tran.raw", ["time", "v(out)"])
    time = np.real(plot["time"])
    fundamental = rf.tone(time, plot["v(out)"], 868e6, window, "the model's output")
    im3 = rf.tone(time, plot["v(out)"], 867e6, window, "the model's output")
    level_db = 20 * np.log10(amplitude)
    intercept_db = fit.intercept_dbm(level_db, 20 * np.log10(fundamental), 20 * np.log10(im3))
    # the cubic law's own fundamental and IM3 at this amplitude: g (A + 9/4 c3 A^3) and 3/4 g |c3| A^3
    exact = amplitude * np.sqrt((1 + 2.25 * c3 * amplitude ** 2) / (0.75 * abs(c3) * amplitude ** 2))
    assert intercept_db == pytest.approx(20 * np.log10(exact), abs=0.03)


def test_bench_refuses_missing_runs(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        model.small_signal_figures(tmp_path, "hi", {"op_vout_hi": 0.3, "op_idd_hi": 9e-3})
    (tmp_path / "transistors_channel_hi.raw").write_text("garbled\n")
    with pytest.raises(MeasureError, match="not an ngspice raw file"):
        model.channel_gain_db(tmp_path, "transistors", "hi")


def test_bench_needs_signoff_environment(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert model.main([]) == 2
    assert "SIGNOFF_DIR" in capsys.readouterr().err
