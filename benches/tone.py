#!/usr/bin/env python3
"""tone bench: a coherent tone through the whole modulator on transistors."""
import os
import sys
from pathlib import Path

import numpy as np

import modulator as mod
from spectrum import tone_figures

SETTLE, RECORD = 64, 1024
TONE_BIN, BAND_BIN = 3, 16          # 3.75 kHz tone, band edge at 20 kHz
AMPLITUDE_DBFS = -3
NODES = {"o1": ("xdut.o1p", "xdut.o1n"), "o2": ("xdut.o2p", "xdut.o2n"),
         "sum1": ("xdut.xi1.sump", "xdut.xi1.sumn"), "ref": ("vrefp", "vrefn")}


def main():
    folder = Path(mod.setting("SIGNOFF_DIR"))
    vdd = float(mod.setting("SIGNOFF_VDD"))
    cycles = SETTLE + RECORD
    frequency = TONE_BIN / (RECORD * mod.T)
    peak = 10 ** (AMPLITUDE_DBFS / 20) * mod.FS / 2
    inputs = f""".param trst=1.5u
Vinp vinp_s 0 sin({{vcm_v}} {peak} {frequency})
Vinn vinn_s 0 sin({{vcm_v}} {-peak} {frequency})"""
    saves = "v(y0) v(y1) v(y2) v(y3) " + " ".join(f"v({p}) v({n})" for p, n in NODES.values())
    control = "\n".join([f"wrdata {folder}/y.txt v(y0) v(y1) v(y2) v(y3)"]
                        + [f"wrdata {folder}/{name}.txt v({p})-v({n})" for name, (p, n) in NODES.items()])
    try:
        mod.run_loop(folder, "tone", f"tone bench: jinreq, {AMPLITUDE_DBFS} dBFS at bin {TONE_BIN} of "
                     f"{RECORD}, {cycles} cycles", inputs, cycles, saves, control)
    except RuntimeError as failure:
        print(f"Error: the transistor run failed: {failure}")
        return 1

    y = mod.codes(folder / "y.txt", cycles, vdd)
    (folder / "codes.txt").write_text(" ".join(map(str, y)) + "\n")
    figures = tone_figures((2 * y[SETTLE:] - 15) / 15, TONE_BIN, BAND_BIN)
    for name, value in figures.items():
        print(f"{name} = {value:.2f}")
    before = mod.T0 + np.arange(SETTLE, cycles) * mod.T - 2e-9
    for name in ("o1", "o2"):
        wave = np.loadtxt(folder / f"{name}.txt")
        print(f"{name}_peak_v = {np.max(np.abs(np.interp(before, wave[:, 0], wave[:, 1]))):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
