#!/usr/bin/env python3
"""dc bench (command): the whole modulator on transistors with the logic through d_cosim,
256 clock cycles at a DC input of +1/4 full scale.

Prints
  mean_err_pct  100 |mean((2Y - 15)/15) over the last 192 codes - 0.25|  (% of full scale)
  power_mw      mean power of every supply and reference source (vdd, which also feeds the
                10 uA bias source, VREFP, VREFN, VCM, VCMI), each |mean(V I)|, over the
                same 192 cycles
  code_mean     the code mean m itself, and cycles, the codes compared
  loop_mv_per_code  O2 per code at the loop's own decisions (see loop_threshold)
The model's half of the bench (agree_pct) is not built yet.
Runs in $SIGNOFF_DIR with $SIGNOFF_HEADER (models, corner) and $SIGNOFF_NETLIST (leaf cells);
exits non-zero when the simulation fails.
"""
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
T = 781.25e-9
CYCLES, KEPT = 256, 192          # the row's run; `--cycles N` shortens a working run only
XIN = 0.25
SOURCES = ["vvdd", "vrefp", "vrefn", "vcm", "vcmi"]


def inline(path):
    """A level's text with $ROOT filled in (ngspice does not expand it)."""
    return re.sub(r"\$ROOT\b|\$\{ROOT\}", str(ROOT), Path(path).read_text())


def deck(folder):
    t0 = T / 4                      # first rising clock edge: phase 1 of cycle 0
    stop = t0 + CYCLES * T
    first = t0 + (CYCLES - KEPT) * T
    meas = "\n".join(f"let pw_{s} = v({n})*i({s})\nmeas tran p_{s} avg pw_{s} from={first} to={stop}"
                     for s, n in zip(SOURCES, ["vdd", "vrefp_s", "vrefn_s", "vcm_s", "vcmi_s"]))
    return f"""* dc bench: jinreq at +1/4 FS DC, {CYCLES} cycles
.include {os.environ['SIGNOFF_HEADER']}
.include {os.environ['SIGNOFF_NETLIST']}
{''.join(inline(ROOT / 'netlist' / f'{level}.spice') + chr(10) for level in ('int1', 'int2', 'flash', 'dac', 'jinreq'))}
.param xin={XIN} trst=1.5u
Vvdd vdd 0 {{vdd}}
* a defined start near the operating point (the summing nodes and CMFB control nodes only
* hold charge, so the operating point alone leaves them anywhere); power-up itself is the
* startup bench's
.ic v(xdut.o1p)=0.8 v(xdut.o1n)=0.8 v(xdut.o2p)=0.8 v(xdut.o2n)=0.8
.ic v(xdut.xi1.sump)=0.35 v(xdut.xi1.sumn)=0.35 v(xdut.xi2.s2p)=0.35 v(xdut.xi2.s2n)=0.35
.ic v(xdut.xi1.xota.cmc)=0.65 v(xdut.xi2.xota.cmc)=0.65
{inline(ROOT / 'benches' / 'jinreq_tb.inc')}
* KLU (no .noise here), reltol 2e-3 and chgtol 1e-13 keep the 256 cycles near the 20 minutes a corner
* that the architecture allows on one thread; see the design notes for the check of reltol
.options klu reltol=2e-3 chgtol=1e-13
.control
set num_threads=1
save v(y0) v(y1) v(y2) v(y3) v(xdut.o2p) v(xdut.o2n) v(vdd) v(vrefp_s) v(vrefn_s) v(vcm_s) v(vcmi_s) {' '.join(f'i({s})' for s in SOURCES)}
tran 2n {stop} 0 20n
{meas}
wrdata {folder}/y.txt v(y0) v(y1) v(y2) v(y3)
wrdata {folder}/o2.txt v(xdut.o2p)-v(xdut.o2n)
.endc
.end
"""


def loop_threshold(o2, codes):
    """O2 per code from the loop's own decisions.

    o2[n] is O2 (differential, V) just before decision n, codes[n] the code it gave.
    Each boundary k-1 | k seen in the run is placed midway between the highest O2 that
    gave k-1 and the lowest that gave k; the designed boundary is (k - 8) x 80 mV, so
    O2 per code is that place over (k - 8). Returns the figure of the boundary farthest
    from zero (the largest lever on a gain error) and the overlap of its two codes.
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


def main():
    global CYCLES, KEPT
    if "--cycles" in sys.argv:
        CYCLES = int(sys.argv[sys.argv.index("--cycles") + 1])
        KEPT = CYCLES * 3 // 4
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    (folder / "dc.sp").write_text(deck(folder))
    done = subprocess.run(["ngspice", "-b", str(folder / "dc.sp")], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / "dc.log").write_text(log)
    bad = [line for line in log.splitlines() if re.match(r"\s*(Error|error:|Fatal)", line) or "Timestep too small" in line]
    if done.returncode != 0 or bad or not (folder / "y.txt").exists():
        print(f"Error: the transistor run failed: {(bad or ['exit code %d' % done.returncode])[0]}")
        return 1
    data = np.loadtxt(folder / "y.txt")
    time, bits = data[:, 0], data[:, 1::2]
    t0 = T / 4
    at = t0 + np.arange(CYCLES) * T + 0.75 * T      # middle of phase 2, selects and Y settled
    y = sum((np.interp(at, time, bits[:, k]) > vdd / 2).astype(int) << k for k in range(4))
    codes = y[CYCLES - KEPT:]
    m = float(np.mean((2 * codes - 15) / 15))
    wave = np.loadtxt(folder / "o2.txt")
    before = t0 + np.arange(CYCLES) * T - 2e-9        # O2 held, 2 ns before the latch edge
    o2 = np.interp(before, wave[:, 0], wave[:, 1])
    boundary, per_code, overlap = loop_threshold(o2[CYCLES - KEPT:], codes)
    (folder / "codes.txt").write_text(" ".join(map(str, y)) + "\n")
    power = 0.0
    for s in SOURCES:
        found = re.search(rf"^p_{s}\s*=\s*(\S+)", log, re.M | re.I)
        if not found:
            print(f"Error: no power figure for source {s}")
            return 1
        power += abs(float(found.group(1)))
    print(f"cycles = {KEPT}")
    print(f"code_mean = {m:.6f}")
    print(f"mean_err_pct = {100 * abs(m - XIN):.4f}")
    print(f"power_mw = {power * 1e3:.4f}")
    print(f"loop_boundary = {boundary}")
    print(f"loop_mv_per_code = {per_code * 1e3:.2f}")
    print(f"loop_overlap_mv = {overlap * 1e3:.2f}")
    hist = np.bincount(codes, minlength=16)
    print("codes: " + " ".join(f"{k}:{n}" for k, n in enumerate(hist) if n))
    return 0


if __name__ == "__main__":
    sys.exit(main())
