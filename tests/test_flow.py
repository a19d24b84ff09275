"""Tests of the flow script's readers: slack, route violations, power and cell count."""
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "flow"))
from flow import (FlowError, cell_count, corner_power_w, corner_slacks,  # noqa: E402
                  route_violations, worst)

CASES = Path(__file__).resolve().parent / "cases"


def case(name):
    return (CASES / name).read_text()


# slack

def test_slacks_of_a_timing_log():
    assert corner_slacks(case("flow_sta_fast.log")) == (32.126, 0.318)


def test_negative_slack_is_read_with_its_sign():
    assert corner_slacks("setup slack = -1.2500\nhold slack = -0.0400\n") == (-1.25, -0.04)


def test_unconstrained_design_fails():
    with pytest.raises(FlowError, match="warned"):
        corner_slacks(case("flow_sta_unconstrained.log"))


def test_infinite_slack_fails():
    with pytest.raises(FlowError, match="not a number"):
        corner_slacks("setup slack = INF\nhold slack = 0.3\n")


@pytest.mark.parametrize("text", ["setup slack = 1.0\n",
                                  "setup slack = 1.0\nsetup slack = 2.0\nhold slack = 0.3\n",
                                  ""])
def test_missing_or_doubled_slack_fails(text):
    with pytest.raises(FlowError):
        corner_slacks(text)


@pytest.mark.parametrize("slacks", [{"slow": -0.2, "fast": 0.3}, {"slow": 0.3, "fast": -0.2}])
def test_worst_is_the_negative_one_in_either_order(slacks):
    assert worst(slacks) == (-0.2, min(slacks, key=slacks.get))


@pytest.mark.parametrize("slacks", [{"slow": 23.0, "fast": 0.3}, {"slow": 0.3, "fast": 23.0}])
def test_worst_of_two_positive_in_either_order(slacks):
    assert worst(slacks)[0] == 0.3


def test_worst_of_nothing_fails():
    with pytest.raises(FlowError):
        worst({})


# route violations

def test_violations_of_a_route_report():
    assert route_violations(case("flow_route_drc.rpt"), case("flow_route.log")) == 8


def test_clean_route_has_an_empty_report():
    log = "[INFO DRT-0199]   Number of violations = 12.\n[INFO DRT-0199]   Number of violations = 0.\n"
    assert route_violations("", log) == 0


def test_report_and_log_that_disagree_fail():
    log = "[INFO DRT-0199]   Number of violations = 0.\n"
    with pytest.raises(FlowError, match="lists 8"):
        route_violations(case("flow_route_drc.rpt"), log)


def test_missing_report_fails():
    with pytest.raises(FlowError, match="no DRC report"):
        route_violations(None, case("flow_route.log"))


def test_garbled_report_fails():
    with pytest.raises(FlowError, match="no violation entry"):
        route_violations("type Short met1 (11.2, 28.66)\n", case("flow_route.log"))


def test_log_without_a_count_fails():
    with pytest.raises(FlowError, match="no violation count"):
        route_violations("", "[INFO DRT-0198] Complete detail routing.\n")


# power and cells

def test_power_of_each_corner_from_its_own_table():
    report = case("flow_finish.rpt")
    assert corner_power_w(report, "slow") == pytest.approx(7.35e-6)
    assert corner_power_w(report, "fast") == pytest.approx(1.09e-5)


def test_power_of_an_absent_corner_fails():
    with pytest.raises(FlowError, match="no table for corner typical"):
        corner_power_w(case("flow_finish.rpt"), "typical")


def test_report_without_power_fails():
    report = case("flow_finish.rpt")
    with pytest.raises(FlowError, match="no power section"):
        corner_power_w(report[:report.index("finish report_power")], "slow")


def test_cell_count():
    assert cell_count({"finish__design__instance__count__stdcell": 268}) == 268
    with pytest.raises(FlowError):
        cell_count({"finish__design__instance__count": 268})
