#!/usr/bin/env python3
"""overload bench: recovery of the whole modulator from an input beyond full scale."""
import os
import sys
from pathlib import Path

import numpy as np

import modulator as mod

BEFORE, OVER, AFTER = 48, 32, 80
LEVEL, OVERLOAD = 0.25, 1.2
# Recovery is judged on a long mean, because a 16-cycle mean of this loop wanders now and then
# in steady state.
WINDOW, TOLERANCE = 32, 0.01


def recovery(codes, start, target):
    """Cycles from start until the codes follow the input again.

    The codes follow from cycle n on when every window of WINDOW codes that starts at n or
    later has a mean of (2Y - 15)/15 within TOLERANCE of target. Raises when they never do.
    """
    y = (2 * np.asarray(codes, dtype=float) - 15) / 15
    if y.ndim != 1 or not 0 <= start <= y.size - WINDOW or not np.all(np.isfinite(y)):
        raise ValueError("the record is too short for a window after the start, or garbled")
    means = np.convolve(y, np.ones(WINDOW) / WINDOW, mode="valid")      # means[n] starts at code n
    off = np.nonzero(np.abs(means[start:] - target) > TOLERANCE)[0]
    if off.size and off[-1] == means.size - start - 1:
        raise ValueError("the codes do not follow the input by the end of the record")
    return int(off[-1] + 1) if off.size else 0


def main():
    folder = Path(mod.setting("SIGNOFF_DIR"))
    vdd = float(mod.setting("SIGNOFF_VDD"))
    cycles = BEFORE + OVER + AFTER
    t_over, t_back = mod.T0 + BEFORE * mod.T - mod.T / 2, mod.T0 + (BEFORE + OVER) * mod.T - mod.T / 2
    half = mod.FS / 2
    steps = [(0, LEVEL), (t_over, LEVEL), (t_over + 1e-9, OVERLOAD), (t_back, OVERLOAD), (t_back + 1e-9, LEVEL)]
    pwl = lambda sign: " ".join(f"{t:.4e} {{vcm_v {'+-'[sign < 0]} {x * half}}}" for t, x in steps)
    inputs = f""".param trst=1.5u
Vinp vinp_s 0 pwl({pwl(1)})
Vinn vinn_s 0 pwl({pwl(-1)})"""
    saves = "v(y0) v(y1) v(y2) v(y3) v(xdut.o1p) v(xdut.o1n) v(xdut.o2p) v(xdut.o2n)"
    control = "\n".join([f"wrdata {folder}/y.txt v(y0) v(y1) v(y2) v(y3)",
                         f"wrdata {folder}/o1.txt v(xdut.o1p)-v(xdut.o1n)",
                         f"wrdata {folder}/o2.txt v(xdut.o2p)-v(xdut.o2n)"])
    try:
        mod.run_loop(folder, "overload", f"overload bench: jinreq, {OVERLOAD} FS for {OVER} cycles",
                     inputs, cycles, saves, control)
    except RuntimeError as failure:
        print(f"Error: the transistor run failed: {failure}")
        return 1

    y = mod.codes(folder / "y.txt", cycles, vdd)
    (folder / "codes.txt").write_text(" ".join(map(str, y)) + "\n")
    try:
        cycles_back = recovery(y, BEFORE + OVER, LEVEL)
    except ValueError as failure:
        print(f"Error: {failure}")
        return 1
    print(f"recover_cycles = {cycles_back}")
    print(f"settled_before = {recovery(y[:BEFORE], 0, LEVEL)}")
    during = mod.T0 + np.arange(BEFORE, BEFORE + OVER + 8) * mod.T - 2e-9
    for name in ("o1", "o2"):
        wave = np.loadtxt(folder / f"{name}.txt")
        print(f"{name}_peak_v = {np.max(np.abs(np.interp(during, wave[:, 0], wave[:, 1]))):.4f}")
    print("codes: " + " ".join(map(str, y)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
