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

The model bench (`benches/model.py`) first simulates every block it reads at the corner that
signoff gives: ota1 and ota2 (gain against output swing, phase-2 crossover, white noise
density, noise bandwidth and noise gain, 1/f noise in band) and clkgen (the latch delay) with
nominal devices, and, at the mismatch sample that signoff gives, the flash (its fifteen
thresholds, searched with that latch) and the extracted array (every element, Cs and Ci1, with
the sample's coarse/fine and Cs/Ci1 ratio errors printed). In-band noise is an estimate: kT/C of Cs and the
DAC in both phases, OTA1's white noise sampled over the phase-2 loop's bandwidth, and its 1/f
noise, added at the input as a seeded Gaussian sequence. SNDR is taken on a -3 dBFS tone at
bin 13 of 16,384 codes (1.016 kHz) after 512 cycles, with a Hann window, over bins 2 to 256
(20 kHz), the tone taking three bins. The segmentation loss compares the segmented DAC with a
15-unit single-bank DWA DAC, each unit drawn with 1 % mismatch from the same 64 fixed seeds of
the sample and the noise off, as the mean of the 64 differences, with its standard error
printed beside it (seg_loss_se_db). The dc bench runs the model on its own input, with the
block figures it measures after its transistor run, and compares the code means (agree_pct).

## Results

All figures below come from `bash .ci/run` (that is `make test`) on a clean clone of commit
e5f1d5f with a read-only copy of shared/ beside it and an empty HOME, on 2026-12-21. Its
wall time was 4,965 s on 8 cores, shared all the while with the two long tone runs below; its
CPU time was 390.7 minutes. dac_array ended in **SIGNOFF PASS**. jinreq passed all 34 items of
its table, every row met at every corner, but its fault check failed: the comments-only style
pass had changed the context lines of fault_circuit_2's patch, which then no longer applied,
so the verdict was SIGNOFF FAIL. Commit 7b20189 carries the patch regenerated against the
same netlist. `signoff run signoff/jinreq.toml --only faults` on a clean clone of 7b20189
applied it, and sw_settle failed at all three corners (500,015 ppm FS against 100), as
model_thermal did under fault_circuit_1 (82.33 dB against 82.5 at typical); that run was
stopped while it re-ran the clean table for its baseline, so it printed no verdict line. In
the CI run the other faults were caught: the fine DWA pointer advanced by F
(logic_mismatches) and a fine unit drawn 0.47 % large (array_ratio). No second whole CI run
was made after 7b20189. signoff/pending holds no open item.

Model rows come from the real-number model on the block simulations of the same run (schematic
blocks, extracted array; the in-band thermal and 1/f noise are estimates); the dc, power,
loop_code_err, startup and model_agree rows come from the whole modulator on transistors with
the extracted array; array_ratio from the extracted array; the rest from schematic blocks. A row
with mismatch samples shows its worst sample.

| row | limit | tt_1v80_27 | ss_1v62_m40 | ff_1v98_85 | source |
|---|---|---|---|---|---|
| sndr | at least 74 dB | 78.4 (worst of 3) | 79.31 (worst of 3) | 77.18 (worst of 3) | model, on this run's block simulations |
| seg_loss | at most 2 dB | 1.38 (worst of 3) | 0.76 (worst of 3) | 1.07 (worst of 3) | model, on this run's block simulations |
| dc_mean_typ | at most 0.5 %FS | 0 |  |  | whole modulator on transistors, extracted array |
| dc_mean | at most 0.5 %FS | 0 | 0.0694 | 0.0694 | whole modulator on transistors, extracted array |
| ota1_gain | at least 60 dB | 68.5085 | 67.2177 | 68.8907 | schematic |
| ota1_pm | at least 55 deg | 70.7842 | 68.1898 | 71.8954 | schematic |
| ota2_pm | at least 55 deg | 68.9997 | 65.4797 | 71.2251 | schematic |
| quant_thr | at most 0.4 step | 0.216059 |  |  | schematic |
| power | at most 0.8 mW | 0.6093 |  |  | whole modulator on transistors, extracted array |
| model_agree | at most 0.25 %FS | 0 | 0.0694 | 0.0694 | model against the transistors of the same run |
| startup | at most 20 us | 15.3641 | 15.3641 | 15.3641 | whole modulator on transistors, extracted array |
| logic_mismatches | at most 0 count | 0 |  |  | RTL |
| logic_cycles | at least 65536 cycles | 73727 |  |  | RTL |
| logic_reset | at most 0 count | 0 |  |  | RTL |
| flow_setup | at least 0 ns | 8.096 |  |  | routed netlist |
| flow_hold | at least 0 ns | 0.308 |  |  | routed netlist |
| flow_violations | at most 0 count | 0 |  |  | routed netlist |
| sndr_typ_stretch (stretch) | at least 80 dB | 78.4 (worst of 3) |  |  | model, on this run's block simulations |
| seg_loss_stretch (stretch) | at most 1 dB | 1.38 (worst of 3) | 0.76 (worst of 3) | 1.07 (worst of 3) | model, on this run's block simulations |
| sw_settle | at most 100 ppm FS | 0.5 | 2.5 | 2.875 | schematic |
| boot_stress | at most 1 x vdd | 1 | 1 | 1 | schematic |
| ota1_sat | at least 50 mV | 70.6629 | 58.499 | 78.9836 | schematic |
| ota2_sat | at least 50 mV | 68.5854 | 56.729 | 73.8188 | schematic |
| ota2_gain_hi | at least 50 dB | 60.9181 | 61.8825 | 56.4135 | schematic |
| ota2_gain_lo | at least 50 dB | 60.9138 | 61.8794 | 56.3897 | schematic |
| o2_settle | at most 80 uV | 20.9 | 7.2 | 52.5 | schematic |
| loop_code_err | at most 0.25 step | 0 | 0.006 | 0.004 | whole modulator on transistors, extracted array |
| comp_decision | at most 20 ns | 2.13612 | 3.63819 | 1.64073 | schematic |
| comp_reset | at most 40 uV | 0.024425 | 0.00297345 | 0.713211 | schematic |
| clk_nonoverlap_12 | at least 5 and at most 15 ns | 9.756 | 12.287 | 7.869 | schematic |
| clk_nonoverlap_21 | at least 5 and at most 15 ns | 9.782 | 12.281 | 7.872 | schematic |
| clk_early_1 | at least 2 and at most 5 ns | 3.496 | 4.447 | 2.814 | schematic |
| clk_early_2 | at least 2 and at most 5 ns | 3.507 | 4.462 | 2.797 | schematic |
| clk_sel_margin | at least 50 ns | 229.437 | 181.619 | 256.687 | schematic |
| clk_logic_window | at least 30 ns | 45.044 | 63.978 | 35.564 | schematic |
| model_thermal | at least 82.5 dB | 83.02 |  |  | model, on this run's block simulations |
| array_ratio | at most 0.25 % | 0.00311651 | 0.00273882 | 0.00357343 | extracted array |

Printed beside the rows by the same run: the dc runs' code means 0.250000 / 0.250694 /
0.250694 at tt / ss / ff and the model's 0.250000 / 0.250000 / 0.250000 on the same input;
the model's SNDR with nominal devices at typical 78.67 dB, its segmentation loss 0.29 dB
there; the noise estimate at typical 24.0 uV of kT/C and 32.0 uV of OTA1's sampled white
noise in band. The error budget (`make budget`) and the datasheet (doc/datasheet.md) hold the
rest. The worst corner of the sndr row is ff_1v98_85 (77.18 dB), where the thermal term is
81.8 dB; the stretch rows miss (sndr at typical 78.4 to 78.9 dB against 80, segmentation loss
up to 1.38 dB against 1), as the table shows.

Bench times in that run (one thread a simulation, eight cores shared with the tone runs): dc
3,659 to 3,796 s a corner, which started 14 minutes in, after the first eight model runs;
model 512 to 980 s a run; startup 740 to 799 s; quant 248 to 529 s a sample; ota2 292 to
429 s; ota1 77 to 129 s; flow 267 s; logic 32 s. The targets of 20 minutes a dc corner and
90 s a quant sample are missed.

Runs outside CI, each with `signoff sim` (schematic blocks, extracted array):
- `make crossed` (doc/crossed-corners.md, tree of 634bed2): every row holds at the nine
  crossed corners; the flash's nominal 3 x RMS threshold error there is 0.073 to 0.175 step.
- `make overload` (tree of 634bed2, before the time-step aid): after 32 cycles at 1.2 FS the
  32-cycle code means are back within 1 % FS of +1/4 FS after 14 cycles at typical and 16 at
  ss_1v62_m40.
- `make tone` (-3 dBFS at 3.75 kHz, bin 3 of a 1,024-code Hann-windowed record after 64
  cycles; SNDR over bins 2 to 16, each harmonic beside the noise floor of the bins around it),
  on the tree of 90b5314, the transistor run of the whole modulator, and beside it the model
  on the same input and record with its noise off (tone1024 figures of the CI model run at
  typical with nominal devices, e5f1d5f, whose netlists differ from 90b5314 only by 0.1 pF of
  estimated wire on O1):

  | run | SNDR | HD3 (floor) | HD5 (floor) | O1 / O2 peak, differential |
  |---|---|---|---|---|
  | transistors, tt_1v80_27 | 82.98 dB | -96.4 dBc (-98.0) | -83.5 dBc (-81.6) | 0.108 / 0.531 V |
  | model, tt_1v80_27 | 84.36 dB | -95.4 dBc (-89.8) | -88.9 dBc (-84.4) | |
  | transistors, ss_1v62_m40 | 83.84 dB | -94.3 dBc (-92.6) | -85.8 dBc (-87.9) | 0.106 / 0.530 V |

  At typical the model's SNDR is 1.4 dB above the transistors', inside the 3 dB that the
  comparison allows; neither run has a harmonic 10 dB above its floor, so there is no
  harmonic to compare. At both corners HD3 and HD5 lie below -80 dBc, within about 2 dB of
  their bins' floors. A 1,024-code record with 15 in-band bins is a coarse SNDR estimate.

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
working), `make -j6 dc-check` (the dc bench against its own deck at tight tolerances at every
corner, about two and a half hours), `make times` (each bench's minutes in the last
`make test`), `make cosim`, `make clean`.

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
- `sweeps/`: configurations outside CI (crossed corners, long runs), the budget and datasheet
  writers, the dc bench's check against its tight run (`dc_check.py`) and the bench times of
  a sign-off run (`bench_times.py`).
- `tests/`: tests of the project's own measurements; `tests/cases/` the project's test inputs;
  `tests/faults/` the planted faults.
- `doc/`: `datasheet.md` and its plots (written by `make datasheet`), `design-notes.md` (each
  design failure with its cause and fix), `design_review.rst` (the review table),
  `crossed-corners.md` (written by `make crossed`), `dac_array.png`.
