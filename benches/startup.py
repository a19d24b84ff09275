#!/usr/bin/env python3
"""startup bench: the deck benches/startup.sp, with breakpoints about every latch edge.

Finds the latch edge at this corner as the dc bench does, runs the deck and judges what it
prints once a cycle. settle_us runs from the supply reaching 90 % to the first cycle from
which on both output common modes stay within 50 mV of VCM and every 16-cycle window of
codes that starts there or later has a mean within 1 % FS of the input; the window slides a
cycle at a time, so the figure resolves a cycle. cm_settle_us is the common modes' own time.
Exits non-zero when the simulation fails or the loop never settles.
"""
import os
import re
import sys
from pathlib import Path

import numpy as np

import modulator as mod

# the latch timing run's surroundings: the dc bench's input, supply on from the start
TIMING_INPUTS = mod.dc_input(0.25)

CM_WINDOW = 0.05
WINDOW = 16
# One code more or less in 16 cycles moves the window's mean by 0.83 % FS.
TOLERANCE = 0.01

NUMBER = r"([-+0-9.eE]+)"
CYCLE = re.compile(rf"cycle (\d+): common modes {NUMBER} {NUMBER}, code {NUMBER}")
JUDGE = re.compile(rf"judge: t90 {NUMBER} release {NUMBER} target {NUMBER} vcm {NUMBER}")


def startup_deck(edge):
    """benches/startup.sp with the kit and cells of this run, its .includes inlined."""
    lines = (mod.ROOT / "benches" / "startup.sp").read_text().splitlines()

    def include(match):
        return mod.inline(mod.ROOT / match.group(1))

    body = re.sub(r"^\.include\s+(\S+)\s*$", include, "\n".join(lines[1:]), flags=re.M)
    head = (f"* {lines[0]}\n.include {os.environ['SIGNOFF_HEADER']}\n"
            f".include {os.environ['SIGNOFF_NETLIST']}\n")
    options, step_control = mod.TOLERANCES
    body = body.replace("\n.control\n", f"\n{mod.breakpoints(edge)}{options}\n.control\n", 1)
    return head + body.replace("\nset num_threads=1\n", f"\nset num_threads=1\n{step_control}\n", 1)


def read_log(log):
    """The deck's per-cycle common modes and codes, and its judge line, from its log."""
    rows = [match.groups() for match in CYCLE.finditer(log)]
    judged = JUDGE.findall(log)
    if not rows or len(judged) != 1:
        raise ValueError("the deck's log has no cycle lines or no single judge line")
    index = [int(row[0]) for row in rows]
    if index != list(range(len(rows))):
        raise ValueError("the deck's cycle lines are not cycles 0, 1, 2, ... in order")
    cm = np.array([[float(row[1]), float(row[2])] for row in rows])
    codes = np.array([float(row[3]) for row in rows])
    t90, release, target, vcm = (float(value) for value in judged[0])
    return cm, codes, t90, release, target, vcm


def settling(cm, codes, t90, release, target, vcm):
    """Start-up figures in us from the per-cycle reads of one run.

    Cycle n starts at T0 + n T. Row n of cm holds both common modes at the end of the phase 2
    before it, codes[n] the code decided in its phase 1. The common modes are met from the
    start of the cycle after their last failure, the codes from the first cycle of the first
    window after which no window fails. Code windows count only when their first code is
    decided in a cycle that starts after reset lifts; the codes of earlier cycles follow the
    flash while the integrators are held, so they say nothing of the loop.
    """
    cm = np.asarray(cm, dtype=float)
    codes = np.asarray(codes, dtype=float)
    cycles = codes.size
    if (cm.shape != (cycles, 2) or not np.all(np.isfinite(cm)) or not np.all(np.isfinite(codes))
            or not np.all((codes >= 0) & (codes <= 15) & (codes == np.round(codes)))
            or not all(np.isfinite([t90, release, target, vcm]))):
        raise ValueError("garbled start-up record")
    if not 0 < t90 < release:
        raise ValueError("the reset lifts before the supply reaches 90 %")

    start = mod.T0 + mod.T * np.arange(cycles + 1)
    free = int(np.searchsorted(start, release, side="right"))
    if free + WINDOW > cycles:
        raise ValueError("the record holds no full code window after the reset lifts")

    cm_bad = np.any(np.abs(cm - vcm) > CM_WINDOW, axis=1)
    y = (2 * codes - 15) / 15
    means = np.convolve(y, np.ones(WINDOW) / WINDOW, mode="valid")    # means[k]: codes k..k+15
    code_bad = np.abs(means - target) > TOLERANCE
    code_bad[:free] = True

    def met(bad):
        if bad[-1]:
            raise ValueError("the loop had not settled by the end of the run")
        failures = np.nonzero(bad)[0]
        return start[failures[-1] + 1] if failures.size else start[0]

    t_cm, t_code = met(cm_bad), met(code_bad)
    return {
        "settle_us": 1e6 * (max(t_cm, t_code) - t90),
        "cm_settle_us": 1e6 * (t_cm - t90),
        "reset_hold_us": 1e6 * (release - t90),
        # read once a cycle, so common modes held all through the release count from the
        # first cycle that starts after it
        "cm_settle_after_release_us": 1e6 * (max(t_cm, start[free]) - release),
        "code_settle_after_release_us": 1e6 * (t_code - release),
    }


def main():
    folder = Path(mod.setting("SIGNOFF_DIR"))
    try:
        edge = mod.latch_edge(folder, TIMING_INPUTS)
        log = mod.run(folder, "startup", startup_deck(edge))
    except RuntimeError as failure:
        print(f"Error: the transistor run failed: {failure}")
        return 1
    try:
        cm, codes, *rest = read_log(log)
        figures = settling(cm, codes, *rest)
    except ValueError as failure:
        print(f"Error: {failure}")
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    print("codes: " + " ".join(str(int(code)) for code in codes))
    return 0


if __name__ == "__main__":
    sys.exit(main())
