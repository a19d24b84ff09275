# jinreq

jinreq is a second-order, 4-bit, switched-capacitor delta-sigma modulator IP in SKY130
(sky130_fd_pr) for the auscultation channel of a wearable digital stethoscope: a 20 kHz band
at a 1.28 MHz clock (OSR 32), aiming at 74 dB SNDR from 1.62 to 1.98 V and -40 to 85 C. Its
feedback DAC is a segmented cap_mim_m3_1 array, a coarse bank of four 4-unit elements and a
fine bank of seven units, each with its own rotate-by-code (DWA) element selection, behind a
first-order noise-shaped requantizer (ReQ) that moves the coarse/fine gain mismatch out of
band. The fine code is signed and one bit wider than its share of the code; the DC offset
that this adds (the 2^N_F term of "Dynamic Element Matching Techniques for Delta-Sigma ADCs
with Large Internal Quantizers", 2004, section 5.2) is removed by the fourth coarse element.
Five analog blocks are hand-written SPICE on transistors; the ReQ and DWA logic is
SystemVerilog, run inside ngspice through d_cosim and Verilator.

```
             +------------- int1 ------------+      +---- int2 ----+
 vinp/vinn --| bootsw -> Cs (15 Cu) --+      |      |  Cs2, Cff    |      +- flash -------------+
             |                        +-> OTA1 +-I1->|  -> OTA2 ----+-O2-->| 15 StrongARM + SR    |
             | DAC: 4 x 4Cu + 7 x Cu -+  Ci1 |  |   |  Ci2         |      | on a 20-segment      |
             +-----^-------------------------+  +-->| (Cff crossed)|      | res_high_po ladder   |
                   | bottom plates                  +--------------+      +---------+-----------+
             +-----+------+       sel[10:0]      +--------------------------+        | therm[14:0]
             | dac        |<---------------------| jinreq_logic (d_cosim)   |<-------+
             | 11 x       |                      | ones count -> ReQ ->     |
             | dac_switch |                      | coarse DWA (4), fine DWA |---> y[3:0]
             +------------+                      | (7), registered on lclk  |
  clk -> clkgen (p1, p1d, p2, p2d and complements, latch, lclk)   ibias -> bias (both OTAs)
```

The loop (architecture, "Loop"): I1[n+1] = I1[n] + (x - y), O2[n+1] = O2[n] + 0.75 I1[n] +
1.5 (I1[n+1] - I1[n]), y = Q(O2/0.75): NTF = (1 - z^-1)^2. Top ports: vinp vinn vrefp vrefn
vcm vcmi ibias clk rst_n y3 y2 y1 y0 vdd vss.

## Results

All figures below come from one run: `bash .ci/run` (that is `make test`, which ends in
`signoff run signoff/jinreq.toml`) on a clean clone of commit 1d4f049, with an empty HOME, on
2026-12-20; its verdict was **SIGNOFF OPEN** (every failure on the pending list) and its wall
time 2,339 s on 8 cores. Every figure is from the **schematic** (transistors and the kit's
capacitors and resistors, with junction areas and estimated wire loads); nothing is extracted
yet and the model does not exist yet. "CI" in the last column means that run.

| row | figure | limit | tt_1v80_27 | ss_1v62_m40 | ff_1v98_85 | source | run |
|---|---|---|---|---|---|---|---|
| dc_mean_typ | dc.mean_err_pct | <= 0.5 %FS | **0.069** | | | schematic (whole modulator, 256 cycles, logic by d_cosim) | CI |
| dc_mean | dc.mean_err_pct | <= 0.5 %FS, every corner | 0.069 | 0.000 | 0.000 | schematic | CI |
| power | dc.power_mw | <= 0.8 mW at typical | **0.486** | (0.416) | (0.576) | schematic; ss and ff printed by the same runs, not judged | CI |
| ota1_gain | ota1.dc_gain_db | >= 60 dB | 66.96 | 67.51 | 65.33 | schematic | CI |
| ota1_pm | ota1.pm_worst_deg | >= 55 deg | 78.5 | 79.4 | 77.8 | schematic | CI |
| ota2_pm | ota2.pm_worst_deg | >= 55 deg | 80.9 | 80.9 | 80.5 | schematic | CI |
| quant_thr | quant.thr_3rms_steps, mean of 10 samples | <= 0.4 step | **0.418, unmet** (samples 0.328-0.663) | | | schematic, fixed-seed mismatch | CI |
| startup | startup.settle_us | <= 20 us | 15.36 | 16.14 | 14.58 | schematic (whole modulator, supply ramp) | CI |
| sndr, seg_loss, model_agree | model.*, dc.agree_pct | 74 dB, 2 dB, 0.25 %FS | not built | | | model | pending |
| logic_*, flow_* | logic.*, flow.* | see the limits | not built | | | RTL, routed netlist | pending |
| sw_settle (project) | sw.in_use_worst_err_ppm | <= 100 ppm FS | 0.5 | 2.5 | 1.25 | schematic | CI |
| comp_decision (project) | sw.comp_tdec_ns | <= 20 ns | 1.41 | 2.17 | 1.02 | schematic | CI |
| clk_nonoverlap_12 / _21 (project) | clkgen.nonoverlap_*_ns | 5-15 ns | 9.76 / 9.76 | 12.29 / 12.28 | 7.90 / 7.88 | schematic | CI |
| clk_early_1 / _2 (project) | clkgen.early_*_ns | 2-5 ns | 3.47 / 3.45 | 4.41 / 4.41 | 2.77 / 2.76 | schematic | CI |
| clk_sel_margin (project) | clkgen.sel_margin_ns | >= 50 ns | 239.8 | 218.2 | 250.4 | schematic | CI |

The dc runs' code means: 0.250694 at typical (codes 9 and 10, 119 and 73 times), 0.250000 at
ss_1v62_m40 and ff_1v98_85 (120 and 72). Figures printed beside the rows by the same CI run
(schematic): OTA1 GBW 25.3 / 29.2 / 23.1 MHz, supply current 138 / 132 / 143 uA, output
common mode within 2.7 / 8.5 / 9.2 mV of VCM, in-band (20 Hz-20 kHz) input-referred 1/f
noise 3.5 / 3.1 / 3.8 uV rms and thermal 2.0 / 1.6 / 2.3 uV rms (estimates from .noise), at
tt / ss / ff; OTA2 DC gain 65.8 / 66.3 / 64.1 dB, GBW 48.9 / 58.6 / 45.6 MHz, 69 / 66 / 72 uA;
the ladder's measured segment 39.96-40.04 mV over the ten samples.

Bench times in that CI run (one thread each, eight cores shared by all benches): dc 1,823 /
2,310 / 2,071 s at tt / ss / ff (alone on an idle machine, typical took 24 minutes), startup
342 / 385 / 345 s, quant 141-176 s a sample, ota1 and ota2 14-26 s, clkgen 32-36 s, sw 8-10 s.
The architecture's targets of 20 minutes a dc corner and 90 s a quant sample (design review
DR-10) are both missed; see docs/review.md.

## Set-up and commands

A fresh machine of this project's kind (Debian with ngspice 45, Verilator, the sky130A kit
under `PDK_ROOT`, and the `signoff` command) needs two commands:

    make typ     # the main job: the whole modulator on transistors at typical, +1/4 FS DC,
                 # 256 cycles, logic through d_cosim; prints mean_err_pct and power_mw
    make test    # what CI runs (.ci/run): build from source (the d_cosim library, the
                 # generated unit array), then `signoff run` on signoff/jinreq.toml

Other targets: `make -j3 corners` (the dc bench at every corner, side by side), `make bench B=ota1
CORNER=ss_1v62_m40` (one bench at one corner, while working), `make cosim`, `make clean`.

**Required tool: `signoff`.** The project's sign-off is the machine's `signoff` command; the
project does not wrap or re-implement its checks. Only its last line decides: **only SIGNOFF
PASS is signed off.** SIGNOFF OPEN means that everything that failed stands on the list of
open items, `signoff/pending`, which `make test` prints; each row there says what is unmet and
why. `signoff/jinreq.limits.toml` is an exact copy of the locked limits; the configuration
`signoff/jinreq.toml` adds cells, benches, the project's own rows (switch settling, comparator
decision time, clock phases) and one rebuilt check.

## Layout of the tree

- `netlist/`: one block a file, hand-written SPICE with the reasons for the sizes beside the
  devices. Leaf cells (listed in signoff): ota1, ota2, bias, comparator, ladder, dac_array
  (written by `tools/gen_dac_array.py`), dac_switch, bootsw, clkgen. Levels .included by the
  decks: int1, int2, flash, dac, jinreq (top).
- `rtl/`: synthesisable SystemVerilog, one module a file: therm2bin, req, dwa, jinreq_logic,
  and jinreq_cosim (the d_cosim wrapper, one input and one output vector); `rtl/cosim.mk`
  builds it with ngspice's vlnggen.
- `benches/`: plain ngspice decks (ota1, ota2, quant, sw, clkgen, startup) and the dc command
  bench (`benches/dc.py`); `benches/jinreq_tb.inc` is the modulator's bench surroundings.
- `tests/cases/cosim_smoke.sp`: a small deck that drives the d_cosim library alone.
- `docs/design-notes.md`: each design failure with its cause and fix; `docs/review.md`: the
  design review's findings DR-1..DR-10 with the run that shows each.

## Not built yet

The real-number model (and with it the rows sndr, seg_loss and model_agree), the logic's
self-checking bench, Icarus reset test and OpenROAD flow (rows logic_* and flow_*), the drawn
DAC array with its extraction, and the four planted faults. Each stands in `signoff/pending`.
