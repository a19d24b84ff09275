"""Tests of the dc bench's per-cycle reads and of the check of its tolerances against a tight run."""
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "sweeps"))
import dc  # noqa: E402
import dc_check  # noqa: E402
import modulator as mod  # noqa: E402

LEVELS = 0.08 * (np.arange(1, 16) - 8.0)


def table(codes, o1=None, o2=None):
    n = len(codes)
    o1 = np.zeros(n) if o1 is None else np.asarray(o1, dtype=float)
    o2 = np.zeros(n) if o2 is None else np.asarray(o2, dtype=float)
    decided = np.concatenate([[0.0], o2[:-1]])
    return np.column_stack([np.arange(n), codes, decided, o1, o2, o1, o2])


def run(codes, o1=None, o2=None, err=0.0, mean=0.25):
    return table(codes, o1, o2), {"loop_code_err_step": err, "code_mean_corrected": mean}


def test_phase_ends_read_each_phase():
    # a ramp of 1 V a cycle read 2 ns before CLK's fall and before its next rise
    time = np.linspace(0, mod.T0 + 4 * mod.T, 4001)
    p1, p2 = dc.phase_ends(np.column_stack([time, time / mod.T]), 4)
    assert p1 == pytest.approx((mod.T0 + np.arange(4) * mod.T + mod.T / 2 - 2e-9) / mod.T)
    assert p2 - p1 == pytest.approx(np.full(4, 0.5))


def test_phase_ends_refuse_a_short_wave():
    time = np.linspace(0, mod.T0 + 2 * mod.T, 100)
    with pytest.raises(ValueError):
        dc.phase_ends(np.column_stack([time, time]), 4)


def test_corrected_mean_adds_back_i1():
    # 192 codes of 11 (7/15 FS) while I1 fell by 0.2 FS of a 0.8 V full scale, k_in 1
    codes = np.full(192, 11)
    corrected = dc.corrected_mean(codes, 0.1, 0.1 - 0.2 * 0.8, 1.0)
    assert corrected == pytest.approx(7 / 15 - 0.2 / 192)
    # twice the integrator gain halves the correction
    assert dc.corrected_mean(codes, 0.1, 0.1 - 0.2 * 0.8, 2.0) == pytest.approx(7 / 15 - 0.1 / 192)


@pytest.mark.parametrize("bad", [(np.array([], dtype=int), 0.0, 0.0, 1.0), (np.full(4, 8), np.nan, 0.0, 1.0),
                                 (np.full(4, 8), 0.0, 0.0, 0.0)])
def test_corrected_mean_refuses_garbled_input(bad):
    with pytest.raises(ValueError):
        dc.corrected_mean(*bad)


def test_equal_runs_pass():
    codes = [8, 9, 10, 9, 8]
    result = dc_check.compare(run(codes), run(codes), LEVELS)
    assert all(result["verdicts"].values()) and result["first_difference"] is None


def test_drift_over_a_millivolt_fails_but_not_after_the_difference():
    codes = [8, 9, 10, 9, 8, 8]
    drift = [0, 0.2e-3, 0.5e-3, 1.5e-3, 3e-3, 5e-3]
    late = dc_check.compare(run(codes, o2=drift), run(codes), LEVELS)
    assert not late["verdicts"]["O1 and O2 track"] and late["track_mv"] == pytest.approx(5.0)
    # codes first differ in cycle 3, decided on O2 of cycle 2, 1 mV from threshold 10
    o2 = [0, 0, 0.1610, 0, 0, 0]
    tight = run(codes, o2=o2)
    moved = run([8, 9, 10, 10, 8, 8], o2=np.array(o2) + np.array(drift))
    result = dc_check.compare(moved, tight, LEVELS)
    assert result["first_difference"] == 3
    assert result["track_mv"] == pytest.approx(1.5)
    assert result["near_mv"] == pytest.approx(1.0)
    assert not result["verdicts"]["O1 and O2 track"] and result["verdicts"]["first difference near a threshold"]


@pytest.mark.parametrize("swap", [False, True])
def test_difference_far_from_a_threshold_fails_in_either_order(swap):
    tight = run([8, 9, 10, 9], o2=[0, 0.1, 0.120, 0])
    other = run([8, 9, 10, 10], o2=[0, 0.1, 0.120, 0])
    first, second = (other, tight) if not swap else (tight, other)
    result = dc_check.compare(first, second, LEVELS)
    assert result["near_mv"] == pytest.approx(40.0)
    assert not result["verdicts"]["first difference near a threshold"]


def test_codes_two_apart_fail():
    result = dc_check.compare(run([8, 9, 11]), run([8, 9, 9]), LEVELS)
    assert not result["verdicts"]["first difference near a threshold"]


def test_decision_and_mean_limits():
    codes = [8, 9]
    result = dc_check.compare(run(codes, err=0.05, mean=0.2501), run(codes, err=0.02, mean=0.2500), LEVELS)
    assert result["decision_diff_step"] == pytest.approx(0.03)
    assert not result["verdicts"]["worst decision"]
    assert result["mean_diff_pct"] == pytest.approx(0.01)
    assert result["verdicts"]["corrected mean"]
    result = dc_check.compare(run(codes, mean=0.2502), run(codes, mean=0.2500), LEVELS)
    assert not result["verdicts"]["corrected mean"]


def test_garbled_runs_fail(tmp_path):
    good = tmp_path / "good"
    good.mkdir()
    np.savetxt(good / "cycles.txt", table([8, 9, 10]))
    (good / "command.log").write_text("loop_code_err_step = 0.004\ncode_mean_corrected = 0.250100\n")
    assert dc_check.read_run(good)[1]["loop_code_err_step"] == 0.004
    bad = tmp_path / "bad"
    bad.mkdir()
    np.savetxt(bad / "cycles.txt", table([8, 9, 10])[:, :6])
    (bad / "command.log").write_text("loop_code_err_step = 0.004\ncode_mean_corrected = 0.250100\n")
    with pytest.raises(ValueError):
        dc_check.read_run(bad)
    (good / "command.log").write_text("loop_code_err_step = 0.004\n")
    with pytest.raises(ValueError):
        dc_check.read_run(good)
    with pytest.raises(ValueError):
        dc_check.compare(run([8, 9]), run([8, 9, 10]), LEVELS)
    assert dc_check.main([str(tmp_path / "missing"), str(good)]) == 1


def test_thresholds_need_all_fifteen(tmp_path):
    lines = "".join(f"thr{k}_mv = {80 * (k - 8)}\n" for k in range(1, 16))
    (tmp_path / "block_quant.log").write_text(lines)
    assert dc_check.thresholds(tmp_path) == pytest.approx(LEVELS)
    (tmp_path / "block_quant.log").write_text(lines.replace("thr7_mv", "thr7"))
    with pytest.raises(ValueError):
        dc_check.thresholds(tmp_path)


def test_difference_in_the_first_decision_reads_the_starting_o2():
    # both runs start O2 at 0 V, on threshold 8; the codes differ from cycle 0
    result = dc_check.compare(run([8, 9]), run([7, 9]), LEVELS)
    assert result["first_difference"] == 0 and result["near_mv"] == pytest.approx(0.0)
    assert result["verdicts"]["first difference near a threshold"]
