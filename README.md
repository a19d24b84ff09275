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

netlist/jinreq.spice names the logic library as $ROOT/build/cosim/jinreq_cosim.so (built by
`make cosim`). A deck that includes it must replace $ROOT with the checkout's path, because
ngspice does not expand it.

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

`bash .ci/run` (that is `make test`) on a clean clone of commit c9533a4, with a read-only copy
of shared/ beside it and an empty HOME, on 2026-12-22, exited 0. dac_array ended in **SIGNOFF
PASS**. jinreq ended in **SIGNOFF OPEN**, so it is not signed off: 33 of the 34 items of its
table passed, every gating row met at every corner but model_thermal, and two of its three planted
faults were caught. Both open items stand in signoff/pending: model_thermal, missed at
80.01 dB against 82.5, and the planted fault fault_circuit_1, which is aimed at that row and
so can catch nothing while the row is missed. The wall time was 3,071 s on 8 cores, and the
CPU time 257.7 minutes, against the 200 that a two-core machine needs to finish inside CI's
120 minutes, so that target is missed (design notes, "Fourth round"). Each bench's minutes in
that run (`make times`, faults and builds not counted): dc 120.0 over three corners (the
longest 40.1), model 59.2 over ten runs, quant 45.8 over ten samples, startup 17.4, flow 3.4,
clkgen 2.5, ota2 2.3, ota1 1.1, the rest under a minute. The dc target of 35 minutes a corner
and the threshold search's 90 s a sample are missed.

Figures of that run, worst over corners and samples (model rows from the real-number model
on this run's block simulations, the thermal and 1/f noise estimates; dc, power,
loop_code_err and startup from the whole modulator on transistors with the extracted array;
the rest schematic):

| row | limit | worst | where |
|---|---|---|---|
| sndr | at least 74 dB | 77.39 dB (best 79.78) | ff_1v98_85 sample 2 |
| seg_loss | at most 2 dB | 0.64 dB (least 0.28), each a mean of 64 draws | tt_1v80_27 sample 2 |
| dc_mean | at most 0.5 %FS | 0.0694 | ff_1v98_85 |
| power | at most 0.8 mW | 0.6088 | tt_1v80_27 |
| model_agree | at most 0.25 %FS | 0.0694 | ff_1v98_85 |
| quant_thr | at most 0.4 step | 0.216 | tt_1v80_27, mean of 10 samples |
| startup | at most 20 us | 8.33 (least 4.43) | ff_1v98_85 |
| loop_code_err | at most 0.25 step | 0.008 | ff_1v98_85 |
| model_thermal | at least 82.5 dB | 80.01, **missed** (signoff/pending) | tt_1v80_27 |
| sndr_typ_stretch (stretch) | at least 80 dB | 78.05, missed | tt_1v80_27 sample 3 |
| seg_loss_stretch (stretch) | at most 1 dB | 0.64, met | tt_1v80_27 sample 2 |

The other rows are as in the table of build/signoff/jinreq/spec/table.md, each met at every
corner; `make datasheet` writes them all with their sources. Every term of the error budget
(`make budget`) is the tone's mean-square power, A^2/2, over that impairment's in-band power,
the sndr row's scale. At typical the thermal term is 80.0 dB: kT/C 24.01 uV and OTA1's
sampled white noise 32.02 uV in band. The 1/f term is 91.3 dB. At ss_1v62_m40 the thermal
term is 81.5 to 81.6 dB and at ff_1v98_85 78.8 dB. Added as powers, the six terms lie within
0.54 dB of the model's total in each of the ten model runs. OTA1's share is still referred to
the input by the noise gain times Ci1/Cs, which reads it high (R27, open). model_thermal waits
for the noise redesign.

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
