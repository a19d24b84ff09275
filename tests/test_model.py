"""Tests of the real-number model and of the model bench's own measurements."""
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import blocks  # noqa: E402
import model  # noqa: E402
from spectrum import power_spectrum, tone_figures  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


@pytest.fixture(scope="module")
def binary(tmp_path_factory):
    return model.build(tmp_path_factory.mktemp("model"))


def test_ideal_loop_sqnr_at_minus_3_dbfs(binary, tmp_path):
    # the designed loop, NTF (1 - z^-1)^2 with 16 levels: 84.6 dB in 20 kHz at OSR 32
    figures = model.tone(binary, tmp_path, "ideal", blocks.ideal_params(), -3)
    assert figures["amplitude_dbfs"] == pytest.approx(-3, abs=0.05)
    assert figures["sndr_db"] == pytest.approx(84.6, abs=1.0)


def test_in_band_noise_rises_40_db_a_decade(binary, tmp_path):
    # second-order shaping: the noise between bins 64 and 256 against that between 16 and 64
    cycles = 65536
    codes = model.run(binary, tmp_path, "slope", blocks.ideal_params(), cycles + 512, 0.3, 7 / cycles)
    power = power_spectrum((2 * codes[512:] - 15) / 15)
    low, high = power[16:64].sum(), power[64:256].sum()
    # integral of f^4 over each band: (4^5 - 1) / 1 apart, 30.1 dB; first order would give 18.1
    assert 10 * math.log10(high / low) == pytest.approx(30.1, abs=3)


def test_dc_input_keeps_its_sign(binary, tmp_path):
    for level in (0.25, -0.25):
        codes = model.run(binary, tmp_path, "dc", blocks.ideal_params(), 256, dc=level)[64:]
        assert np.mean((2 * codes - 15) / 15) == pytest.approx(level, abs=0.003)


def test_unknown_parameter_fails(binary, tmp_path):
    with pytest.raises(RuntimeError):
        model.run(binary, tmp_path, "bad", {**blocks.ideal_params(), "gian1_0": 60}, 16)


def test_garbled_parameter_file_fails(binary, tmp_path):
    bad = tmp_path / "garbled.params"
    bad.write_text((CASES / "model_garbled.params").read_text())
    done = __import__("subprocess").run([str(binary), f"+params={bad}", f"+out={tmp_path / 'y'}", "+cycles=8"],
                                        capture_output=True, text=True)
    assert done.returncode != 0


def test_figures_read_and_refuse():
    found = blocks.figures("gbw_mhz = 41.5\nnoise: none\nsweep0_vod_v = -1.2e+00\n")
    assert found == {"gbw_mhz": 41.5, "sweep0_vod_v": -1.2}
    with pytest.raises(ValueError):
        blocks.figures("dc_gain_db = nan\n")
    with pytest.raises(RuntimeError):
        blocks.need(found, ["dc_gain_db"], "ota1")


@pytest.mark.parametrize("order", [1, -1])
def test_gain_table_sorted_by_output(order):
    points = [(-0.8, 40.0), (-0.4, 58.0), (0.0, 62.0), (0.4, 57.0), (0.8, 38.0)][::order]
    found = {}
    for k, (vod, gain) in enumerate(points):
        found[f"sweep{k}_vod_v"], found[f"sweep{k}_gain_db"] = vod, gain
    table = blocks.gain_table(found, "ota1")
    assert [out for out, _ in table] == pytest.approx([-1.0, -0.5, 0.0, 0.5, 1.0])
    assert table[0][1] == 40.0 and table[-1][1] == 38.0


def test_short_gain_table_fails():
    with pytest.raises(RuntimeError):
        blocks.gain_table({"sweep0_vod_v": 0.0, "sweep0_gain_db": 60.0}, "ota2")


def test_parameters_from_block_figures():
    runs = {name: blocks.figures((CASES / f"model_{name}.log").read_text())
            for name in ("ota1", "ota2", "clkgen", "array", "quant")}
    params, noise = blocks.parameters(runs, 27)
    assert params["k_in"] == pytest.approx(1.0, abs=1e-3)
    assert params["coarse0"] == pytest.approx(4 / 15, rel=1e-3)
    assert params["threshold1"] == pytest.approx(-0.7 - 0.01, abs=1e-6)
    assert params["threshold15"] == pytest.approx(0.7, abs=1e-6)
    # kT/C of 2.25 pF and 3.45 pF at 300 K: 4kT(Cs + Cdac)/Cs^2
    assert noise["ktc_v2"] == pytest.approx(4 * 1.380649e-23 * 300.15 * 5.7e-12 / 2.25e-12 ** 2, rel=2e-3)


def test_missing_block_figure_fails():
    runs = {name: blocks.figures((CASES / f"model_{name}.log").read_text())
            for name in ("ota1", "ota2", "clkgen", "array", "quant")}
    del runs["quant"]["thr7_mv"]
    with pytest.raises(RuntimeError):
        blocks.parameters(runs, 27)


def test_unit_draws_repeat_and_differ():
    first, single = blocks.unit_draw(7)
    again, _ = blocks.unit_draw(7)
    other, _ = blocks.unit_draw(8)
    assert first == again and first != other
    assert sum(first.values()) == pytest.approx(23 / 15, rel=0.01)
    assert sum(single.values()) == pytest.approx(1.0, rel=0.01)


def test_budget_term_floor():
    assert model.term_db(1.0, 1e-8) == pytest.approx(80.0)
    assert model.term_db(1.0, 0.0) == model.FLOOR_DB
    assert model.term_db(1.0, -1e-9) == model.FLOOR_DB


def test_amplitude_setting(monkeypatch):
    monkeypatch.setenv("MODEL_AMPLITUDE", "-6dBFS")
    assert model.amplitude_dbfs() == -6
    monkeypatch.setenv("MODEL_AMPLITUDE", "loud")
    with pytest.raises(ValueError):
        model.amplitude_dbfs()


def test_coherent_record_sndr_known():
    # a full-scale-normalised tone plus white noise of known power
    n, k = 16384, 13
    rng = np.random.default_rng(3)
    amplitude, sigma = 10 ** (-3 / 20), 1e-3
    y = amplitude * np.sin(2 * np.pi * k * np.arange(n) / n) + sigma * rng.standard_normal(n)
    figures = tone_figures(y, k, 256)
    expected = 10 * math.log10(amplitude ** 2 / 2 / (sigma ** 2 * 255 / (n / 2)))
    assert figures["sndr_db"] == pytest.approx(expected, abs=0.5)


def test_nominal_header_turns_mismatch_off(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", str(CASES / "model_header_sample.spice"))
    text = blocks.nominal_header(tmp_path).read_text()
    assert ".param MC_MM_SWITCH=0" in text and "MC_MM_SWITCH=1" not in text
    assert ".param MC_PR_SWITCH=0" in text and ".param vdd=1.8" in text


def test_header_without_mismatch_switch_fails(tmp_path, monkeypatch):
    bad = tmp_path / "header.spice"
    bad.write_text("* nokit\n.param vdd=1.8\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(bad))
    with pytest.raises(RuntimeError):
        blocks.nominal_header(tmp_path)


def test_ratio_errors_of_a_drawn_array():
    params = {**blocks.ideal_params(), "k_in": 1.002}
    params.update({f"coarse{k}": 1.01 * 4 / 15 for k in range(4)})
    errors = blocks.ratio_errors(params)
    assert errors["coarse_fine_err_pct"] == pytest.approx(1.0)
    assert errors["cs_ci_err_pct"] == pytest.approx(0.2)
    params.update({f"fine{k}": 1.01 / 15 for k in range(7)})
    assert blocks.ratio_errors(params)["coarse_fine_err_pct"] == pytest.approx(0.0, abs=1e-9)


def test_mean_and_standard_error_of_draws():
    mean, error = model.mean_and_error([1.0, 2.0, 3.0, 4.0])
    assert mean == 2.5
    assert error == pytest.approx(math.sqrt(5 / 3) / 2)
    for bad in ([1.0], [1.0, float("nan")]):
        with pytest.raises(ValueError):
            model.mean_and_error(bad)


def white_records(sigma, count=20, n=model.RECORD, k=model.TONE_BIN):
    """Seeded records of a -3 dBFS coherent tone plus white noise of standard deviation sigma, and that noise alone."""
    rng = np.random.default_rng(5)
    tone = 10 ** (-3 / 20) * np.sin(2 * np.pi * k * np.arange(n) / n + 0.4)
    noises = [sigma * rng.standard_normal(n) for _ in range(count)]
    return [tone + noise for noise in noises], noises


def test_budget_noise_term_reads_as_the_spectrum():
    # white noise of known sigma: the budget's analytic term against what tone_figures reads in band
    sigma = 1e-4
    records, _ = white_records(sigma)
    figures = [tone_figures(y, model.TONE_BIN, model.BAND_BIN) for y in records]
    read = -10 * math.log10(np.mean([10 ** (-f["sndr_db"] / 10) for f in figures]))
    term = model.term_db(model.signal_power(figures[0]), model.noise_power((sigma * model.mod.FS) ** 2))
    assert term == pytest.approx(read, abs=0.2)


def test_budget_simulated_terms_share_the_scale():
    # the in-band power of a simulated term is the variance's in-band share, as the analytic terms are
    sigma = 1e-4
    _, noises = white_records(sigma)
    share = np.mean([model.in_band(noise) for noise in noises]) / (sigma ** 2 / blocks.OSR)
    assert 10 * math.log10(share) == pytest.approx(0, abs=0.2)
