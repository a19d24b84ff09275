"""Tests of the startup bench's judge."""
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import modulator as mod  # noqa: E402
from startup import read_log, settling, startup_deck  # noqa: E402

# a +1/4 FS pattern: codes 9 and 10 with a mean of (2Y - 15)/15 = 1/4 over every 16
QUARTER = [9, 10, 9, 9, 10, 9, 10, 9, 9, 10, 9, 10, 9, 9, 10, 9]
CYCLES = 40
VCM = 0.8


def start(n):
    return mod.T0 + n * mod.T


# reset lifts inside cycle 7, 3 us after the supply's 90 %, as on the bench
RELEASE = start(7) + 136e-9
T90 = RELEASE - 3e-6


def record(cm_bad=(), code_bad=()):
    cm = np.full((CYCLES, 2), VCM)
    for n in cm_bad:
        cm[n, 1] = VCM + 0.06
    codes = np.array((QUARTER * 3)[:CYCLES])
    for n in code_bad:
        codes[n] = 15
    return cm, codes


def judge(cm, codes, target=0.25):
    return settling(cm, codes, T90, RELEASE, target, VCM)


def test_clean_record_settles_with_the_first_cycle_after_release():
    figures = judge(*record())
    assert figures["reset_hold_us"] == pytest.approx(3.0)
    assert figures["code_settle_after_release_us"] == pytest.approx(1e6 * (start(8) - RELEASE))
    assert figures["cm_settle_after_release_us"] == pytest.approx(1e6 * (start(8) - RELEASE))
    assert figures["cm_settle_us"] == pytest.approx(1e6 * (start(0) - T90))
    assert figures["settle_us"] == pytest.approx(1e6 * (start(8) - T90))


def test_codes_decided_in_reset_are_not_judged():
    # wrong codes before the release change nothing
    assert judge(*record(code_bad=range(8))) == judge(*record())


@pytest.mark.parametrize("bad", [20, 21, 22])
def test_wrong_code_after_release_moves_the_code_figure_by_a_cycle(bad):
    figures = judge(*record(code_bad=[bad]))
    assert figures["settle_us"] == pytest.approx(1e6 * (start(bad + 1) - T90))


@pytest.mark.parametrize("cm_bad, code_bad, settled", [([36], [9], 37), ([25], [12], 26), ([9], [22], 23)])
def test_settle_takes_the_later_condition(cm_bad, code_bad, settled):
    figures = judge(*record(cm_bad=cm_bad, code_bad=code_bad))
    assert figures["settle_us"] == pytest.approx(1e6 * (start(settled) - T90))


def test_common_mode_after_release_counts_from_its_last_failure():
    figures = judge(*record(cm_bad=[12]))
    assert figures["cm_settle_after_release_us"] == pytest.approx(1e6 * (start(13) - RELEASE))
    assert figures["cm_settle_us"] == pytest.approx(1e6 * (start(13) - T90))
    assert figures["settle_us"] == pytest.approx(1e6 * (start(13) - T90))


def test_common_mode_low_side_fails_too():
    cm, codes = record()
    cm[14, 0] = VCM - 0.06
    assert judge(cm, codes)["cm_settle_after_release_us"] == pytest.approx(1e6 * (start(15) - RELEASE))


def test_opposite_input_never_settles():
    with pytest.raises(ValueError):
        judge(*record(), target=-0.25)


@pytest.mark.parametrize("change", ["nan", "code16", "short", "late_failure", "release_first"])
def test_garbled_or_unsettled_record_fails(change):
    cm, codes = record()
    t90 = T90
    if change == "nan":
        cm[3, 0] = np.nan
    elif change == "code16":
        codes[5] = 16
    elif change == "short":
        cm, codes = cm[:20], codes[:20]
    elif change == "late_failure":
        cm[-1, 0] = VCM + 0.2
    else:
        t90 = RELEASE + 1e-6
    with pytest.raises(ValueError):
        settling(cm, codes, t90, RELEASE, 0.25, VCM)


LOG = """cycle 0: common modes 0.8 0.8, code 9
cycle 1: common modes 0.800021 0.799876, code 10
judge: t90 2.8E-06 release 5.80012E-06 target 0.25 vcm 0.8
"""


def test_log_is_read():
    cm, codes, t90, release, target, vcm = read_log(LOG)
    assert cm.shape == (2, 2) and cm[1, 1] == pytest.approx(0.799876)
    assert list(codes) == [9, 10]
    assert (t90, release, target, vcm) == pytest.approx((2.8e-6, 5.80012e-6, 0.25, 0.8))


@pytest.mark.parametrize("log", [
    "",
    LOG.replace("judge:", "judged:"),
    LOG + LOG.splitlines()[2] + "\n",
    LOG.replace("cycle 1:", "cycle 2:"),
])
def test_missing_or_garbled_log_fails(log):
    with pytest.raises(ValueError):
        read_log(log)


def test_deck_takes_the_dc_benchs_tolerances_and_aid(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    text = startup_deck(98e-9)
    options, step_control = mod.TOLERANCES
    assert text.count(options) == 1 and text.count(step_control) == 1
    assert text.index(options) < text.index(".control") < text.index(step_control)
    assert text.count("Vbk") == 4 and ".include netlist/" not in text
