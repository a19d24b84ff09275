"""Tests of the dc bench's own measurements of the flash in the loop."""
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
from dc import code_error, loop_threshold  # noqa: E402


def quantize(o2, step):
    return np.clip(np.floor(o2 / step + 8), 0, 15).astype(int)


def test_designed_flash_gives_80_mv():
    o2 = np.linspace(-0.3, 0.3, 601)
    k, per_code, overlap = loop_threshold(o2, quantize(o2, 0.08))
    assert per_code == pytest.approx(0.080, abs=1e-3)
    assert overlap == 0


def test_compressed_flash_reads_twice_the_step():
    o2 = np.linspace(-0.6, 0.6, 1201)
    assert loop_threshold(o2, quantize(o2, 0.17))[1] == pytest.approx(0.170, abs=2e-3)


def test_negative_boundary_keeps_its_sign():
    o2 = np.linspace(-0.35, -0.05, 301)
    k, per_code, _ = loop_threshold(o2, quantize(o2, 0.08))
    assert k < 8 and per_code == pytest.approx(0.080, abs=1e-3)


@pytest.mark.parametrize("flip", [False, True])
def test_farthest_boundary_wins_in_either_order(flip):
    # boundaries 4|5 (three codes below mid-scale) and 9|10 (two above)
    o2 = np.array([-0.25, -0.23, -0.17, -0.15, 0.12, 0.15, 0.17, 0.19])
    codes = np.array([4, 4, 5, 5, 9, 9, 10, 10])
    if flip:
        o2, codes = o2[::-1], codes[::-1]
    k, per_code, _ = loop_threshold(o2, codes)
    assert k == 5 and per_code == pytest.approx(-0.20 / -3)


def test_overlap_is_reported():
    k, _, overlap = loop_threshold([0.15, 0.17, 0.16, 0.18], [9, 9, 10, 10])
    assert k == 10 and overlap == pytest.approx(0.01)


@pytest.mark.parametrize("o2, codes", [
    ([], []),
    ([0.1, 0.2], [9]),
    ([0.1, np.nan], [9, 10]),
    ([-0.01, 0.01], [7, 8]),
    ([0.1, 0.1], [9, 9]),
])
def test_missing_or_garbled_input_fails(o2, codes):
    with pytest.raises(ValueError):
        loop_threshold(o2, codes)


def test_designed_flash_makes_no_decision_error():
    o2 = np.linspace(-0.7, 0.7, 1401)
    assert code_error(o2, quantize(o2, 0.08)) == 0


def test_decision_error_in_steps():
    # 176 mV gave code 8, 1.2 steps above its window
    assert code_error([0.176, 0.10], [8, 9]) == pytest.approx(1.2)
    assert code_error([-0.10, 0.10], [8, 9]) == pytest.approx(1.25)


@pytest.mark.parametrize("flip", [False, True])
def test_worst_decision_wins_in_either_order(flip):
    o2 = np.array([0.09, 0.05, 0.30])
    codes = np.array([8, 9, 10])            # 0.125 above code 8, 0.375 below 9, 0.75 above 10
    if flip:
        o2, codes = o2[::-1], codes[::-1]
    assert code_error(o2, codes) == pytest.approx(0.75)


def test_end_codes_are_open():
    assert code_error([0.9, -0.9], [15, 0]) == 0


def test_a_compressed_flash_shows():
    o2 = np.linspace(-0.6, 0.6, 1201)
    assert code_error(o2, quantize(o2, 0.17)) > 1


@pytest.mark.parametrize("o2, codes", [
    ([], []),
    ([0.1, 0.2], [9]),
    ([0.1, np.nan], [9, 10]),
    ([0.1], [16]),
    ([0.1], [-1]),
])
def test_missing_or_garbled_decisions_fail(o2, codes):
    with pytest.raises(ValueError):
        code_error(o2, codes)
