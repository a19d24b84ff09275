#!/usr/bin/env python3
"""dc bench: 256 cycles of the whole modulator on transistors at +1/4 FS DC, logic by d_cosim, then the model.

Prints mean_err_pct (|mean of (2Y - 15)/15 over the last 192 codes - 1/4| in % FS), power_mw
(mean of |V I| of every supply and reference source over those cycles), the code mean, and
O2 per code at the loop's own decisions, and the worst decision: how far O2 lay outside the
window of the code it gave. Each cycle's code, the O2 it was decided on, and O1 and O2 at the
end of both phases go to cycles.txt. The model then runs the same input with the block figures that this run measures
at this corner, and agree_pct compares the two code means. `--tight` runs the transistor deck
at the tight tolerances that judge the bench's own. Exits non-zero when a simulation fails.
"""
import sys
from pathlib import Path

import numpy as np

import blocks
import model
import modulator as mod

CYCLES, KEPT = 256, 192          # the row's run; `--cycles N` shortens a working run only
XIN = 0.25
STEP = 0.08                      # O2 per code, differential
SOURCES = {"vvdd": "vdd", "vrefp": "vrefp_s", "vrefn": "vrefn_s", "vcm": "vcm_s", "vcmi": "vcmi_s"}
READ_BEFORE = 2e-9               # a phase's end: just before the CLK edge that ends it


def loop_threshold(o2, codes):
    """O2 per code from the loop's own decisions.

    o2[n] is O2 (differential, V) just before decision n, codes[n] the code it gave.
    Each boundary k-1 | k seen in the run is placed midway between the highest O2 that
    gave k-1 and the lowest that gave k; the designed boundary is (k - 8) x 80 mV, so
    O2 per code is that place over (k - 8). Returns the boundary farthest from mid-scale
    (the largest lever on a gain error), its O2 per code and the overlap of its two codes.
    """
    o2 = np.asarray(o2, dtype=float)
    codes = np.asarray(codes, dtype=int)
    if o2.shape != codes.shape or o2.size == 0 or not np.all(np.isfinite(o2)):
        raise ValueError("O2 and the codes must be finite and of equal length")
    best = None
    for k in range(1, 16):
        if k == 8 or not (np.any(codes == k - 1) and np.any(codes == k)):
            continue
        below, above = o2[codes == k - 1].max(), o2[codes == k].min()
        if best is None or abs(k - 8) > abs(best[0] - 8):
            best = (k, (below + above) / 2 / (k - 8), max(0.0, below - above))
    if best is None:
        raise ValueError("no code boundary away from mid-scale in the run")
    return best


def code_error(o2, codes):
    """The worst decision, in steps: the largest distance of O2 outside its code's window.

    Code k stands for O2 from (k - 8) x 80 mV to (k - 7) x 80 mV; codes 0 and 15 are open at
    their far ends. A flash that follows O2 gives its threshold error here, at most.
    """
    o2 = np.asarray(o2, dtype=float)
    codes = np.asarray(codes, dtype=int)
    if o2.shape != codes.shape or o2.size == 0 or not np.all(np.isfinite(o2)):
        raise ValueError("O2 and the codes must be finite and of equal length")
    if np.any((codes < 0) | (codes > 15)):
        raise ValueError("a code outside 0..15")
    x = o2 / STEP + 8
    below = np.where(codes > 0, codes - x, 0.0)
    above = np.where(codes < 15, x - (codes + 1), 0.0)
    return float(np.max(np.maximum(0.0, np.maximum(below, above))))


def phase_ends(wave, cycles):
    """O1 or O2 (time and value columns) at the end of phase 1 and of phase 2 of every cycle.

    Phase 1 of cycle n ends at CLK's fall, T0 + n T + T/2, and its phase 2 at the next rise.
    """
    wave = np.asarray(wave, dtype=float)
    ends = mod.T0 + np.arange(cycles) * mod.T - READ_BEFORE
    if wave.ndim != 2 or wave.shape[1] < 2 or wave[0, 0] > ends[0] + mod.T / 2 or wave[-1, 0] < ends[-1] + mod.T:
        raise ValueError("the waveform does not span the run")
    return np.interp(ends + mod.T / 2, wave[:, 0], wave[:, 1]), np.interp(ends + mod.T, wave[:, 0], wave[:, 1])


def corrected_mean(codes, o1_first, o1_last, k_in):
    """The code mean with I1's change over the window added back, in full-scale units.

    Code n acts on I1 in phase 2 of cycle n, I1 taking k_in (x - y) a cycle, so x equals the
    mean of y plus I1's change over the window's cycles divided by their number. o1_first is
    O1 at the end of the phase 2 before the window, o1_last at the end of its last.
    """
    codes = np.asarray(codes, dtype=int)
    if codes.size == 0 or not np.all(np.isfinite([o1_first, o1_last, k_in])) or k_in <= 0:
        raise ValueError("no codes, or O1 or k_in not a finite positive number")
    return float(np.mean((2 * codes - 15) / 15) + (o1_last - o1_first) / (mod.FS * k_in * codes.size))


def main():
    global CYCLES, KEPT
    if "--cycles" in sys.argv:
        CYCLES = int(sys.argv[sys.argv.index("--cycles") + 1])
        KEPT = CYCLES * 3 // 4
    tight = "--tight" in sys.argv
    folder = Path(mod.setting("SIGNOFF_DIR"))
    vdd = float(mod.setting("SIGNOFF_VDD"))
    first, stop = mod.T0 + (CYCLES - KEPT) * mod.T, mod.T0 + CYCLES * mod.T
    inputs = mod.dc_input(XIN)
    saves = " ".join(["v(y0) v(y1) v(y2) v(y3) v(xdut.o1p) v(xdut.o1n) v(xdut.o2p) v(xdut.o2n)"]
                     + [f"v({node}) i({source})" for source, node in SOURCES.items()])
    control = "\n".join([f"let pw_{s} = v({n})*i({s})\nmeas tran p_{s} avg pw_{s} from={first} to={stop}"
                         for s, n in SOURCES.items()]
                        + [f"wrdata {folder}/y.txt v(y0) v(y1) v(y2) v(y3)",
                           f"wrdata {folder}/o1.txt v(xdut.o1p)-v(xdut.o1n)",
                           f"wrdata {folder}/o2.txt v(xdut.o2p)-v(xdut.o2n)"])
    try:
        log = mod.run_loop(folder, "dc", f"dc bench: jinreq at +1/4 FS DC, {CYCLES} cycles",
                           inputs, CYCLES, saves, control, tight=tight)
    except RuntimeError as failure:
        print(f"Error: the transistor run failed: {failure}")
        return 1

    y = mod.codes(folder / "y.txt", CYCLES, vdd)
    codes = y[CYCLES - KEPT:]
    m = float(np.mean((2 * codes - 15) / 15))
    (folder / "codes.txt").write_text(" ".join(map(str, y)) + "\n")
    wave = np.loadtxt(folder / "o2.txt")
    before = mod.T0 + np.arange(CYCLES) * mod.T - READ_BEFORE  # O2 held, just before the latch edge
    o2 = np.interp(before, wave[:, 0], wave[:, 1])
    o1_p1, o1_p2 = phase_ends(np.loadtxt(folder / "o1.txt"), CYCLES)
    o2_p1, o2_p2 = phase_ends(wave, CYCLES)
    np.savetxt(folder / "cycles.txt", np.column_stack([np.arange(CYCLES), y, o2, o1_p1, o2_p1, o1_p2, o2_p2]),
               fmt=["%d", "%d"] + ["%.9f"] * 5,
               header="cycle code o2_decided o1_end_p1 o2_end_p1 o1_end_p2 o2_end_p2 (differential, V)")
    boundary, per_code, overlap = loop_threshold(o2[CYCLES - KEPT:], codes)

    power = 0.0
    for s in SOURCES:
        found = [line.split("=")[1] for line in log.splitlines() if line.strip().lower().startswith(f"p_{s} ")]
        if not found:
            print(f"Error: no power figure for source {s}")
            return 1
        power += abs(float(found[0].split()[0]))
    print(f"cycles = {KEPT}")
    print(f"code_mean = {m:.6f}")
    print(f"mean_err_pct = {100 * abs(m - XIN):.4f}")
    print(f"power_mw = {power * 1e3:.4f}")
    print(f"loop_boundary = {boundary}")
    print(f"loop_mv_per_code = {per_code * 1e3:.2f}")
    print(f"loop_overlap_mv = {overlap * 1e3:.2f}")
    print(f"loop_code_err_step = {code_error(o2[CYCLES - KEPT:], codes):.3f}")
    hist = np.bincount(codes, minlength=16)
    print("codes: " + " ".join(f"{k}:{n}" for k, n in enumerate(hist) if n))

    # the model on the same input, noise off, after the transistor run: one ngspice at a time
    try:
        binary = model.build(folder)
        params, _ = blocks.parameters(blocks.measure(folder), float(mod.setting("SIGNOFF_TEMP")))
        params["noise_rms"] = 0.0
        model_codes = model.run(binary, folder, "dc_model", params, CYCLES, dc=XIN)[CYCLES - KEPT:]
    except (RuntimeError, ValueError, OSError) as failure:
        print(f"Error: the model half failed: {failure}")
        return 1
    first = CYCLES - KEPT
    print(f"code_mean_corrected = {corrected_mean(codes, o1_p2[first - 1], o1_p2[-1], params['k_in']):.6f}")
    model_mean = float(np.mean((2 * model_codes - 15) / 15))
    print(f"model_code_mean = {model_mean:.6f}")
    print(f"agree_pct = {100 * abs(model_mean - m):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
