"""Tests of the error budget's table."""
import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "sweeps"))
import budget  # noqa: E402


def test_terms_add_as_powers():
    run = {name: 140.0 for _, name, _ in budget.TERMS}
    run.update({"budget_quantization_db": 80.0, "budget_thermal_db": 80.0})
    assert budget.power_sum_db(run) == pytest.approx(80 - 10 * math.log10(2), abs=1e-3)


def test_total_is_not_a_term():
    run = {name: 140.0 for _, name, _ in budget.TERMS}
    run["budget_total_db"] = 60.0
    assert budget.power_sum_db(run) > 130
