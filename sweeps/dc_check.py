#!/usr/bin/env python3
"""The dc bench's tolerances judged against a tight-tolerance run of the same deck.

usage: dc_check.py RUN TIGHT [RUN TIGHT ...], each a dc bench folder (spec/dc/CORNER) that
holds cycles.txt and command.log. Exits non-zero when any pair fails or cannot be read.
"""
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import modulator as mod  # noqa: E402
from blocks import figures  # noqa: E402

DECISION = 0.02        # step, between the two runs' worst decisions
TRACK = 1e-3           # V, O1 and O2 at each phase end up to the first code difference
NEAR = 2e-3            # V, O2 from a threshold where the codes first differ
MEAN = 1e-4            # full scale, 0.01 %FS between the corrected code means
COLUMNS = 7


def read_run(folder):
    """A dc run's per-cycle table and its printed figures."""
    folder = Path(folder)
    table = np.loadtxt(folder / "cycles.txt", ndmin=2)
    if table.shape[1] != COLUMNS or table.shape[0] < 2 or not np.all(np.isfinite(table)):
        raise ValueError(f"{folder}/cycles.txt is not a table of {COLUMNS} finite columns")
    if np.any(table[:, 0] != np.arange(table.shape[0])):
        raise ValueError(f"{folder}/cycles.txt does not count its cycles from 0")
    found = figures((folder / "command.log").read_text())
    for name in ("loop_code_err_step", "code_mean_corrected"):
        if name not in found:
            raise ValueError(f"{folder}/command.log has no {name}")
    return table, found


def thresholds(folder):
    """The flash's fifteen thresholds (differential O2, V) of the tight run's own block run."""
    found = figures((Path(folder) / "block_quant.log").read_text())
    missing = [k for k in range(1, 16) if f"thr{k}_mv" not in found]
    if missing:
        raise ValueError(f"{folder}/block_quant.log has no thr{missing[0]}_mv")
    return np.array([found[f"thr{k}_mv"] * 1e-3 for k in range(1, 16)])


def compare(run, tight, levels):
    """The four verdicts of one pair of runs, with the figures behind them.

    run, tight: (table, figures) as read_run gives. Rows of a table are cycles: code, the O2
    it was decided on (at the end of the phase 2 before it), then O1 and O2 at the end of
    phase 1 and of phase 2. Code n acts in phase 2 of cycle n, so the runs are compared up to
    phase 1 of the first cycle whose codes differ.
    """
    (a, fa), (b, fb) = run, tight
    if a.shape != b.shape:
        raise ValueError("the two runs have different lengths")
    codes_a, codes_b = a[:, 1].astype(int), b[:, 1].astype(int)
    differ = np.nonzero(codes_a != codes_b)[0]
    first = int(differ[0]) if differ.size else a.shape[0]
    phase1 = np.abs(a[:first + 1, 3:5] - b[:first + 1, 3:5])
    phase2 = np.abs(a[:first, 5:7] - b[:first, 5:7])
    track = float(max(phase1.max(initial=0.0), phase2.max(initial=0.0)))
    result = {
        "decision_diff_step": abs(fa["loop_code_err_step"] - fb["loop_code_err_step"]),
        "first_difference": first if differ.size else None,
        "track_mv": 1e3 * track,
        "mean_diff_pct": 100 * abs(fa["code_mean_corrected"] - fb["code_mean_corrected"]),
        "near_mv": None,
    }
    near = True
    if differ.size:
        low, high = sorted((codes_a[first], codes_b[first]))
        if high - low != 1:
            near = False
        else:
            result["near_mv"] = 1e3 * abs(b[first, 2] - levels[high - 1])
            near = result["near_mv"] <= 1e3 * NEAR
    result["verdicts"] = {
        "worst decision": result["decision_diff_step"] <= DECISION,
        "O1 and O2 track": track <= TRACK,
        "first difference near a threshold": near,
        "corrected mean": result["mean_diff_pct"] <= 100 * MEAN,
    }
    return result


def main(args):
    if len(args) < 2 or len(args) % 2:
        print("usage: dc_check.py RUN TIGHT [RUN TIGHT ...]")
        return 2
    failed = False
    for run, tight in zip(args[::2], args[1::2]):
        try:
            result = compare(read_run(run), read_run(tight), thresholds(tight))
        except (OSError, ValueError, RuntimeError) as failure:
            print(f"{run}: Error: {failure}")
            failed = True
            continue
        first = result["first_difference"]
        near = "" if result["near_mv"] is None else f", O2 {result['near_mv']:.2f} mV from its threshold"
        if first is not None and mod.T0 + (first + 0.5) * mod.T < mod.TRST:
            near += " (decided while reset held the integrators)"
        print(f"{run} against {tight}:")
        print(f"  worst decisions {result['decision_diff_step']:.3f} step apart; "
              f"codes {'equal' if first is None else f'first differ in cycle {first}'}{near}; "
              f"O1 and O2 within {result['track_mv']:.3f} mV up to there; "
              f"corrected means {result['mean_diff_pct']:.4f} %FS apart")
        for name, good in result["verdicts"].items():
            print(f"  {'pass' if good else 'FAIL'}: {name}")
            failed |= not good
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
