"""Tests of the overload bench's recovery count."""
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
from overload import WINDOW, recovery  # noqa: E402

# codes 9 and 10 with a mean of +1/4 FS over each 16
QUARTER = [9, 10, 9, 9, 10, 9, 10, 9, 9, 10, 9, 10, 9, 9, 10, 9]


def record(bad_cycles, after=96):
    return [15] * bad_cycles + (QUARTER * 8)[:after]


def test_pattern_holds_the_target():
    assert np.mean((2 * np.array(QUARTER) - 15) / 15) == pytest.approx(0.25)


def test_immediate_recovery_is_zero():
    assert recovery(record(0), 0, 0.25) == 0


@pytest.mark.parametrize("bad", [1, 5, 12])
def test_cycles_of_wrong_codes_are_counted(bad):
    assert recovery(record(bad), 0, 0.25) == bad


def test_start_is_honoured():
    codes = [0] * 10 + record(3)
    assert recovery(codes, 10, 0.25) == 3


def test_a_late_excursion_counts():
    codes = record(0, 112)
    codes[50] = 15
    assert recovery(codes, 0, 0.25) == 51


@pytest.mark.parametrize("codes, start", [
    (QUARTER[:WINDOW - 1], 0),
    (record(0), 70),
    ([15] * 40, 0),
])
def test_short_or_never_settling_record_fails(codes, start):
    with pytest.raises(ValueError):
        recovery(codes, start, 0.25)
