# jinreq

jinreq is a second-order, 4-bit, switched-capacitor delta-sigma modulator IP in SKY130
(sky130_fd_pr) for the auscultation channel of a wearable digital stethoscope. It converts a
20 kHz band at a 1.28 MHz clock (OSR 32) and is designed for 74 dB SNDR from 1.62 to 1.98 V
and -40 to 85 C. Its feedback DAC is a segmented cap_mim_m3_1 array, a coarse bank of four
4-unit elements and a fine bank of seven units, each with its own rotate-by-code (DWA)
selection, behind a first-order noise-shaped requantizer (ReQ) that moves the coarse/fine
gain mismatch out of band. The fine code is signed and one bit wider than its share of the
code. The DC offset that this adds, the 2^N_F term of "Dynamic Element Matching Techniques
for Delta-Sigma ADCs with Large Internal Quantizers" (2004), section 5.2, is removed by the
fourth coarse element. Five analog blocks are hand-written SPICE on transistors; the ReQ and
DWA logic is SystemVerilog, run inside ngspice through d_cosim and Verilator.

```
             +------------- int1 ------------+      +---- int2 ----+
 vinp/vinn --| bootsw -> Cs (15 Cu) --+      |      |  Cs2, Cff    |      +- flash ----------------+
             |                        +-> OTA1 +-I1->|  -> OTA2 ----+-O2-->| 15 comparators, each  |
             | DAC: 4 x 4Cu + 7 x Cu -+  Ci1 |  |   |  Ci2         |      | samples O2 on 2 caps, |
             +-----^-------------------------+  +-->| (Cff crossed)|      | then a 2-input        |
                   | bottom plates                  +--------------+      | StrongARM; ladders A/B|
             +-----+------+       sel[10:0]      +--------------------------+   +--------+--------------+
             | dac        |<---------------------| jinreq_logic (d_cosim)   |<-----------+ therm[14:0]
             | 11 x       |                      | ones count -> ReQ ->     |
             | dac_switch |                      | coarse DWA (4), fine DWA |---> y[3:0]
             +------------+                      | (7), registered on lclk  |
  clk, rst_n -> clkgen (p1, p1d, p2, p2d and complements, latch, lclk, rst)   ibias -> bias
```

The loop is I1[n+1] = I1[n] + (x - y), O2[n+1] = O2[n] + 0.75 I1[n] + 1.5 (I1[n+1] - I1[n])
and y = Q(O2/0.75), so NTF = (1 - z^-1)^2. Each comparator samples O2 on its own two
capacitors in phase 2 and steps their bottom plates onto its ladder taps in phase 1, so O2 is
disconnected when the latch fires, 80 ns after p1d. While rst_n is low the integrators and
their common-mode loops are held at their zero state and the logic clears its ReQ error and
DWA pointers; the code and the selects keep following the flash, so the DAC never leaves
-15..+15 units. rst_n must stay low until 3 us after the supply reaches 90 %.

| port | direction | function |
|---|---|---|
| vinp, vinn | in | differential input, common mode 0.8 V, full scale 0.8 V differential |
| vrefp, vrefn | in | references, 1.2 and 0.4 V |
| vcm, vcmi | in | 0.8 V common mode, 0.35 V OTA input common mode |
| ibias | in | 10 uA bias current, pushed in from vdd |
| clk | in | 1.28 MHz clock, phase 1 while high |
| rst_n | in | reset, active low |
| y3..y0 | out | quantizer code Y, 0..15; the DAC value is 2Y - 15 units |
| vdd, vss | supply | 1.62 to 1.98 V |

## The model

The real-number model (`model/jinreq_model.sv`) is the loop's equations around the product's
own logic, rtl/jinreq_logic, the same source that the transistor runs use through d_cosim.
Each cycle the flash compares O2 with its fifteen thresholds and the logic registers the code
and the selects; in phase 2 each integrator takes its charge with its OTA's gain at that
output level, is left short of its step by the residue of its phase-2 loop, and clips where
the OTA's gain runs out.

The model bench (`benches/model.py`) first simulates, at the corner and mismatch sample that
signoff gives, every block it reads: ota1 and ota2 (gain against output swing, phase-2
crossover, white noise density, noise bandwidth and noise gain, 1/f noise in band), clkgen
(the latch delay), the flash (its fifteen thresholds, searched with that latch) and the
extracted array (every element, Cs and Ci1). In-band noise is an estimate: kT/C of Cs and the
DAC in both phases, OTA1's white noise sampled over the phase-2 loop's bandwidth, and its 1/f
noise, added at the input as a seeded Gaussian sequence. SNDR is taken on a -3 dBFS tone at
bin 13 of 16,384 codes (1.016 kHz) after 512 cycles, with a Hann window, over bins 2 to 256
(20 kHz), the tone taking three bins. The segmentation loss compares the segmented DAC with a
15-unit single-bank DWA DAC, each unit drawn with 1 % mismatch from the same eight fixed seeds
of the sample and the noise off, as the difference of the mean SNDRs. The dc bench runs the
model on its own input, with the block figures it measures beside its transistor run, and
compares the code means (agree_pct).

## Results

All figures below come from `bash .ci/run` (that is `make test`) on a clean clone of commit
03de2d4 with a read-only copy of shared/ beside it and an empty HOME, on 2026-12-21. Its
verdicts were **SIGNOFF PASS** for dac_array and **SIGNOFF OPEN** for jinreq (every failure
on the pending list). Its wall time was 4,167 s on 8 cores, while two long tone runs and,
for its last half hour, two working runs of 64 cycles shared them. Its CPU time was 296.8
minutes, over the 200 that a two-core machine can spend inside CI's 120: the dc bench alone
took 65 to 69 minutes a corner. This is the first CI run whose transistor runs of the whole
modulator resolve every decision (design notes, "The flash's decisions in the modulator deck
were numerical"); the runs before it carry partly numerical decisions. The dc and startup runs simulate the
**extracted** array with every other block as **schematic** (transistors, the kit's
capacitors and resistors, junction areas and estimated wire loads); the array row is
extracted; every other row is schematic. The model does not exist yet.

| row | figure | limit | tt_1v80_27 | ss_1v62_m40 | ff_1v98_85 | source |
|---|---|---|---|---|---|---|
| dc_mean_typ | dc.mean_err_pct | <= 0.5 %FS | **0.000** | | | whole modulator, extracted array |
| dc_mean | dc.mean_err_pct | <= 0.5 %FS | 0.000 | 0.069 | 0.069 | whole modulator, extracted array |
| power | dc.power_mw | <= 0.8 mW at typical | **0.609** | (0.518) | (0.729) | whole modulator; ss and ff printed, not judged |
| ota1_gain | ota1.dc_gain_db | >= 60 dB | 68.51 | 67.22 | 68.89 | schematic |
| ota1_pm | ota1.pm_worst_deg | >= 55 deg | 70.8 | 68.2 | 71.9 | schematic |
| ota2_pm | ota2.pm_worst_deg | >= 55 deg | 69.0 | 65.5 | 71.2 | schematic |
| quant_thr | quant.thr_3rms_steps, mean of 10 samples | <= 0.4 step | **0.218** | | | schematic, fixed-seed mismatch |
| startup | startup.settle_us | <= 20 us | 13.80 | 13.80 | 13.80 | whole modulator, extracted array |
| array_ratio | array.ratio_err_pct | <= 0.25 % | 0.0031 | 0.0027 | 0.0036 | extracted (signoff/dac_array.toml) |
| sndr, seg_loss, model_agree | model.*, dc.agree_pct | 74 dB, 2 dB, 0.25 %FS | not built | | | model, pending |
| logic_*, flow_* | logic.*, flow.* | see the limits | not built | | | RTL, routed netlist, pending |
| sw_settle (project) | sw.in_use_worst_err_ppm | <= 100 ppm FS | 0.5 | 2.5 | 2.875 | schematic |
| boot_stress (project) | sw.boot_stress_ratio | <= 1 x vdd | 1.0 | 1.0 | 1.0 | schematic |
| ota1_sat, ota2_sat (project) | ota*.sat_worst_mv | >= 50 mV | 70.7 / 68.6 | 58.5 / 56.7 | 79.0 / 74.5 | schematic |
| ota2_gain_hi / _lo (project) | ota2.gain_hi_db, gain_lo_db | >= 50 dB | 60.94 / 60.94 | 61.88 / 61.88 | 56.48 / 56.45 | schematic |
| o2_settle (project) | ota2.o2_settle_uv | <= 80 uV | 20.7 | 7.1 | 52.5 | schematic |
| loop_code_err (project) | dc.loop_code_err_step | <= 0.25 step | 0.001 | 0.008 | 0.011 | whole modulator, extracted array |
| comp_decision (project) | comp.tdec_ns | <= 20 ns | 2.14 | 3.64 | 1.64 | schematic |
| comp_reset (project) | comp.reset_residual_uv | <= 40 uV | 0.024 | 0.003 | 0.71 | schematic |
| clk_nonoverlap_12 / _21 (project) | clkgen.nonoverlap_*_ns | 5-15 ns | 9.76 / 9.78 | 12.29 / 12.28 | 7.87 / 7.87 | schematic |
| clk_early_1 / _2 (project) | clkgen.early_*_ns | 2-5 ns | 3.49 / 3.51 | 4.45 / 4.46 | 2.81 / 2.80 | schematic |
| clk_sel_margin (project) | clkgen.sel_margin_ns | >= 50 ns | 159.4 | 111.6 | 186.7 | schematic |

Printed beside the rows by the same run: the dc runs' code means 0.250000 / 0.250694 /
0.250694 and O2 per code at the loop's own decisions 80.03 / 80.32 / 80.87 mV (designed 80)
at tt / ss / ff; codes 8 to 11 at each corner. The planted faults were each caught: the
bootstrapped switch's pull-down on vss (sw_settle) and a fine unit drawn 0.47 % large (array_ratio, which LVS passes).

Bench times in that run (one thread each, eight cores shared): dc 3,911 / 4,020 / 4,112 s
at tt / ss / ff, startup 798-839 s, quant 207-413 s a sample, ota1 and ota2 15-39 s,
clkgen 39-41 s, sw 6-7 s, comp 1 s. The dc and startup times include a half-cycle timing
run of 58 to 90 s. The targets of 20 minutes a dc corner and 90 s a
quant sample are missed; on a quieter machine a quant sample takes 70-130 s.

Runs outside CI, each with `signoff sim` (schematic blocks, extracted array); `make crossed`
and `make overload` ran on the tree of 634bed2, the comparator of today's tree, and
`make overload` and `make tone` before the time-step aid, so their transistor decisions were
partly numerical; both wait to be made again (a pair of tone runs on 03de2d4 was started
beside the CI run above and had not finished when this was written):
- `make crossed` (doc/crossed-corners.md): every row holds at the nine crossed corners. The
  flash's nominal 3 x RMS threshold error there is 0.073 to 0.175 step; it was 0.535 at
  fs_1v62_m40 before the comparator's top-plate reset switches were widened (design notes).
- `make overload`: after 32 cycles at 1.2 FS the 32-cycle code means are back within 1 % FS
  of +1/4 FS after 14 cycles at typical and 16 at ss_1v62_m40.
- `make tone` (-3 dBFS at 3.75 kHz, bin 3 of a 1,024-code Hann-windowed record after 64
  cycles; SNDR over bins 2 to 16, each harmonic beside the noise floor of the bins around it):

  | corner | SNDR | HD3 (floor) | HD5 (floor) | O1 / O2 peak, differential |
  |---|---|---|---|---|
  | tt_1v80_27 | 78.2 dB | -86.7 dBc (-87.3) | -80.4 dBc (-79.6) | 0.235 / 0.649 V |
  | ss_1v62_m40 | 81.3 dB | -91.5 dBc (-94.2) | -82.3 dBc (-82.1) | 0.228 / 0.650 V |

  Both harmonics sit at their bins' floors; the first landing gave HD3 -54 dBc and HD5
  -56 dBc. A 1,024-code record with 15 in-band bins is a coarse SNDR estimate; the model
  will give the row's figure. These runs were made on the tree of 8d0ddf7, before the
  comparator's top-plate reset switches were widened, and not made again: a second pair,
  started after the repair, was stopped unfinished after about two hours a corner; its
  1,088 cycles would take about four hours on this machine today, where the dc bench's 256
  take about one.

## Set-up and commands

A fresh machine of this project's kind (Debian with ngspice 45, Verilator, Icarus Verilog,
Yosys, OpenROAD with its flow scripts under `FLOW_HOME`, Magic, Netgen, KLayout, the sky130A
kit under `PDK_ROOT`, and the `signoff` command) needs two commands:

    make typ     # the main job: the whole modulator on transistors at typical, +1/4 FS DC,
                 # 256 cycles, logic through d_cosim, extracted array, then the model on the
                 # same input; prints mean_err_pct, power_mw and agree_pct
    make test    # what CI runs (.ci/run): build from source (the d_cosim library, the drawn
                 # array), the tests of the project's own measurements, then `signoff run` on
                 # every configuration in signoff/

After `make test`: `make budget` prints the error budget at each corner from that run's model
runs, and `make datasheet` writes doc/datasheet.md and its plots from that run's table.
`make model-sndr CORNER=ss_1v62_m40 AMP=-3dBFS` runs the model bench at one corner with
nominal devices and prints its SNDR. Other targets: `make -j3 corners` (the dc bench at every
corner), `make extract`, `make dac-gds`, `make flow`, `make crossed`, `make -j2 tone`,
`make -j2 overload`, `make bench B=ota1 CORNER=ss_1v62_m40` (one bench at one corner, while
working), `make cosim`, `make clean`.

**Required tool: `signoff`.** The project's sign-off is the machine's `signoff` command; the
project does not wrap or re-implement its checks. Only its last line decides: **only SIGNOFF
PASS is signed off.** SIGNOFF OPEN means that everything that failed stands on the list of
open items, `signoff/pending`, which `make test` prints; each row there says what is unmet and
why. `signoff/jinreq.limits.toml` and `signoff/dac_array.limits.toml` are exact copies of the
locked limits; `signoff/jinreq.toml` adds the cells, benches, the project's own rows and the
planted faults, and `signoff/dac_array.toml` (kind analog) adds the drawn array, its bench and
its planted layout fault.

## Layout of the tree

- `netlist/`: one block a file, hand-written SPICE. Leaf cells (listed in signoff): ota1, ota2,
  bias, comparator, ladder, dac_array, dac_switch, bootsw, clkgen. Levels .included by the
  decks: int1, int2, flash, dac, jinreq (top).
- `layout/dac_array.py`: the klayout.db script that draws the unit array (`make dac-gds`).
- `rtl/`: synthesisable SystemVerilog, one module a file: therm2bin, req, dwa, jinreq_logic,
  and jinreq_cosim (the d_cosim wrapper); `rtl/cosim.mk` builds it with ngspice's vlnggen.
- `model/`: the real-number SystemVerilog model of the loop around rtl/jinreq_logic
  (`jinreq_model.sv`) and its driver (`model_run.sv`), built by Verilator in each run.
- `flow/`: the logic's stock OpenROAD flow on sky130_fd_sc_hd (`flow.py`, its configuration,
  constraints and timing script).
- `benches/`: plain ngspice decks (ota1, ota2, quant, comp, sw, clkgen, startup, array), the
  command benches dc, tone and overload on one shared modulator deck (`benches/modulator.py`),
  the model bench (`model.py`, with the block runs and the model's parameters in
  `blocks.py`), the logic bench (`logic.py` with its Verilator and Icarus testbenches), and
  their measurements (`spectrum.py`, the recovery count in `overload.py`). Each run of the
  whole modulator first finds the latch edge in half a cycle at fine steps and then puts
  breakpoints about it into every cycle, so that the time step resolves each decision.
- `sweeps/`: configurations outside CI (crossed corners, long runs) and the budget and
  datasheet writers.
- `tests/`: tests of the project's own measurements; `tests/cases/` the project's test inputs;
  `tests/faults/` the planted faults.
- `doc/`: `datasheet.md` and its plots (written by `make datasheet`), `design-notes.md` (each
  design failure with its cause and fix), `design_review.rst` (the review table),
  `crossed-corners.md` (written by `make crossed`), `dac_array.png`.
