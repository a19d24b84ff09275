"""Tests of the tone bench's spectrum figures."""
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
from spectrum import tone_figures  # noqa: E402

N, BIN, BAND = 1024, 3, 16
n = np.arange(N)


def tone(amplitude, k=BIN, phase=0.3):
    return amplitude * np.sin(2 * np.pi * k * n / N + phase)


def test_amplitude_of_a_minus_3_dbfs_tone():
    assert tone_figures(tone(10 ** (-3 / 20)), BIN, BAND)["amplitude_dbfs"] == pytest.approx(-3, abs=0.05)


def test_harmonics_known_and_apart():
    y = tone(0.7) + tone(0.7 * 10 ** (-60 / 20), 3 * BIN) + tone(0.7 * 10 ** (-75 / 20), 5 * BIN)
    figures = tone_figures(y, BIN, BAND)
    assert figures["hd3_dbc"] == pytest.approx(-60, abs=0.2)
    assert figures["hd5_dbc"] == pytest.approx(-75, abs=0.2)


def test_swapped_harmonics_are_told_apart():
    y = tone(0.7) + tone(0.7 * 10 ** (-75 / 20), 3 * BIN) + tone(0.7 * 10 ** (-60 / 20), 5 * BIN)
    figures = tone_figures(y, BIN, BAND)
    assert figures["hd3_dbc"] == pytest.approx(-75, abs=0.2)
    assert figures["hd5_dbc"] == pytest.approx(-60, abs=0.2)


def test_sndr_of_white_noise_of_known_power():
    rng = np.random.default_rng(7)
    sigma = 1e-3
    y = tone(0.7) + rng.normal(0, sigma, N)
    # a wide band (bins 2..400 less the three of the tone) so that the estimate is tight
    expected = 10 * np.log10((0.7 ** 2 / 2) / (sigma ** 2 * 396 / (N / 2)))
    assert tone_figures(y, BIN, 400)["sndr_db"] == pytest.approx(expected, abs=0.5)


def test_harmonic_below_the_floor_reads_near_the_floor():
    rng = np.random.default_rng(3)
    figures = tone_figures(tone(0.7) + rng.normal(0, 1e-3, N), BIN, BAND)
    assert abs(figures["hd3_dbc"] - figures["hd3_floor_dbc"]) < 8


@pytest.mark.parametrize("record, tone_bin", [
    (np.zeros(10), BIN),
    (np.full(N, np.nan), BIN),
    (np.zeros((2, N)), BIN),
    (tone(0.7), 1),
    (tone(0.7), 120),
])
def test_garbled_record_or_bin_fails(record, tone_bin):
    with pytest.raises(ValueError):
        tone_figures(record, tone_bin, BAND)
