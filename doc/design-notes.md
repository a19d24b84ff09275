# jinreq design notes

Each design failure met on the way, with its cause and fix. Every figure here is a schematic
figure from a working `signoff sim` run of the bench that the note names (the block's own
bench, or the whole modulator), at typical unless a corner is named, unless it says extracted;
these runs were made while designing and are not kept. Figures said to come from CI are from
`bash .ci/run` on a clean clone of the commit named there.

## Whole modulator and integrators (int1, int2, dac, dac_switch, bootsw, jinreq)

- **DAC polarity first wired the wrong way.** The first dac_switch put a selected element's
  p-side plate on VREFN. A bottom plate that rises by dV moves its side's integrator output
  by -dV Cu/Ci1, so that choice added y instead of subtracting it. Fix: a selected element
  puts botp on VREFP and botn on VREFN.
- **One `bot` port cannot serve a differential element.** The architecture lists dac_switch
  with one bottom-plate port; a differential element switches its two plates in opposite
  senses from one select, and a pfet cannot pass VREFN (0.4 V), so the two sides cannot be
  two copies with the references swapped. Fix: dac_switch has `botp botn` (one element's
  switches for both sides and their driver); every other port is the architecture's.
- **The operating point leaves the summing nodes and CMFB control nodes anywhere.** They only
  hold charge; in the first whole-modulator run both OTAs started with their outputs at the
  rail and needed about 12 cycles to come back. Fix for the dc bench: `.ic` of the
  integrator outputs (0.8 V), summing nodes (0.35 V) and CMFB control nodes (0.65 V), a
  defined start; power-up from a ramp is the startup bench's job.
- **The 256-cycle run was too slow for CI.** With ngspice's default tolerances and a 5 ns
  step limit the first runs took 7 to 15 s a cycle (about 40 minutes a corner against the
  architecture's 20). Cause: about 730 BSIM4 devices (435 in the 15 comparators) and some
  600 time points a cycle, 450 of them in the bursts after each phase edge. Fix: KLU,
  reltol 2e-3 and chgtol 1e-13 in the dc deck only, 20 ns step limit. Checked against a run
  at the default tolerances with a 5 ns step limit over the first 15 cycles (overload after
  reset, the hardest case): the integrator outputs at the end of each phase 2 agreed within
  0.7 mV of 1.6 V until the first code differed at a threshold (scratch run, typical
  corner). chgtol 1e-12 was also tried and rejected: the outputs differed by 57 mV by the
  third cycle.
- **The first whole `signoff run` timed the dc bench out** at its 25-minute allowance: with
  every bench of the run sharing the eight cores, each corner's 256 cycles took over 30
  minutes. Fix for now: the dc bench may take 60 minutes; the run itself is over the
  architecture's 20 minutes a corner and stays listed (DR-10 in the review table). A later
  CI run on the same kind of machine timed out at ff after 60 minutes, where an earlier one
  had taken 37 to 40 (the startup bench, the same modulator, slowed alike with the old and
  the new comparator); the allowance went to 90 minutes, and the next run took 56 to 59.
  With the breakpoints about every latch edge (below) the CI run of 03de2d4 took 65 to 69
  minutes with long runs sharing the cores; the allowance is now 120 minutes.
- **The startup bench's 90 % point was never found**: `{0.9*vdd}` inside `.control` is not a
  parameter expression there. Fix: the 90 % level is taken from the supply's final value.
- **Power-up leaves both OTAs' outputs at the rail for about ten cycles** (startup bench,
  typical): the CMFB control node starts at 0 V, the folding sinks are off, and the SC CMFB
  moves the control node only by a share of the error each cycle. The common modes come within
  50 mV 15.4 us after the supply reaches 90 % (limit 20 us); kept, with this margin noted.
- **ngspice control blocks read `>` and `<` as redirections.** `if a > b` wrote stray files.
  Fix: `gt` and `lt` in every deck.

## OTAs and bias (ota1, ota2, bias; benches ota1, ota2)

- **Outputs rail when the CMFB control node is held at its settled value.** The gain from the
  control node to the output common mode is about 66 dB, so the 0.1 mV that a transient
  resolves moves the outputs by 0.2 V. Fix: hold the control node through 1e6 H to a bench
  source that copies the CM loop's steady DC relation (control - vbn = output CM - vcm + d),
  d taken from the settled transient.
- **The transient aborted (timestep too small) with 1e12 H hold inductors.** Fix: 1e6 H, still
  open at AC and in the transient.
- **Tian's method at the output pins cannot see the CM loop**, because the sense capacitors
  sit at the pins inside the OTA. Fix: a 150 ohm gate-line resistor in the OTA, through which
  every CM loop passes; the bench injects its Norton equivalent across it.
- **Single lvt nfets did not pass 1.1 V at ss_1v62_m40** in the CMFB (CM error 137 mV with the
  outputs at 0.8 -+ 0.3 V). Fix: lvt transmission gates with locally inverted phases
  (error now 9.6 mV).
- **Gain first 60-62 dB**: lvt PMOS cascodes at L = 0.5 um have an intrinsic gain near 22 and
  the input pair at L = 1 um loaded the fold node. Fix: L = 1 um cascodes, L = 2 um input pair
  (65-68 dB).
- **1/f first 5.7 uV rms in band**, almost all from the folding sinks, which carry the input
  current too. Fix: lvt NMOS sinks (about 4x less in-band 1/f than nfet_01v8), 102/10 um
  (3.5 uV).
- **PMOS current sources at the edge of saturation.** Fix: half the current density (Vov near
  0.18 V), vbcp diode retuned.
- **Bench scripting**: scalars of one ngspice plot vanish after the next analysis, and a
  warning about a vector missing from the current plot voids the run. Fix: scalars carried as
  `set` variables, checks done in the same plot, no `par()` in `meas`, no duplicate names.

## Flash quantizer (comparator, ladder, flash; bench quant)

- **A NAND SR latch wired straight to the StrongARM outputs gave +-6 mV of hysteresis**: its gate
  capacitance depends on the last decision. Fix: an inverter on each StrongARM output, then a
  NOR latch.
- **ngspice's default reltol of 1e-3 moved decisions by several mV**, which looked like
  hysteresis. Fix: reltol 1e-4 in the quant deck.
- **Kickback made a threshold gain error of 1-5 %**: when the tail turns on, each input gate
  gives up charge in proportion to its own voltage, and the signal and reference gates cancel
  only with equal source impedances. Fix (partial): a replica RC (about 1 kohm, 0.15 pF) on the
  reference inputs and 1 pF on each ladder tap; nominal errors at most 0.13 segment at all
  three corners. Tried: bare tap with 0.5 pF (0.19 segment), 0.25 pF replica with 0.5 pF taps
  (0.33), 0.25 pF replica with 2 pF taps (0.21), kept 0.15 pF with 1 pF (0.13).
- **Comparators k and 16-k share both taps and kick each other's references**, so coarse and
  fine ramps disagreed. Fix: the bench ramps comparators 1..8 while 9..15 sit below their
  thresholds, then the other half, the states each has in the flash.
- **The first quant bench took 5.5 minutes a sample.** Fix: a coarse pass, then a fine pass
  (0.01 segment a clock) across each threshold; still about 110 s a sample (target 90).
- **quant_thr, attempt 1: 0.490 segment** (mean of 10 fixed-seed samples at typical, limit
  0.4): the comparator's random offset came out near 5.6 mV sigma against the 4.5 mV budget
  (the input devices alone give 3.4 mV; the W=1 L=0.3 latch devices and the kickback mismatch
  add the rest).
- **quant_thr, attempt 2: 0.418 segment** (mean of 10, range 0.328-0.663; nominal 3 x RMS at
  typical / ss / ff 0.197 / 0.154 / 0.222). A sensitivity run (10 mV of Vt on each device in
  turn, comparator 1) showed: the two input devices whose gates sit at the high level move the
  threshold 2.0 mV per mV, their low-level partners only 0.06-0.09 (nearly off at 0.52 V), the
  latch nfets 0.33, everything else under 0.06. Tried: inputs W=5 L=1.2 with the latch nfets
  W=2 L=0.6 (nominal 3 x RMS rose from 0.254 to 0.383: larger gates take more kick); the replica
  capacitor swept 0.06/0.10/0.25 pF with those inputs (0.71/0.43/0.86: the end comparators want
  a larger capacitor and the middle ones a smaller one). Kept: the latch nfets alone at W=2
  L=0.6 (2.9 mV of offset down to about 1.4 mV). The input pairs (2 sqrt 2 x 1.68 = 4.75 mV
  at the end comparators) are now the wall: a larger input area needs larger tap capacitors or
  an isolating resistance on all four inputs so that both sides see the same network. In
  sample 1 comparator 3 is off by 0.57 segment (about 5 sigma) in both attempts; not yet
  explained.
- **The quant bench was rewritten with three search passes** (12, 1.6, then 0.4 mV a period,
  64 periods against 94) and each comparator's partner held at the input the flash gives it
  (the first cut held it 10-60 mV below its threshold, a kick unlike the flash's). Wall time
  did not fall (126 s against 131 s a sample, idle core): decisions near a threshold, where the
  latch regenerates slowly, set it. DR-10's 90 s a sample is open; next: a bisection of about
  nine steps, and idle comparators held far from their thresholds in the decision-time pass.

## Clock generator (clkgen)

- **Long-channel inverter and MIM delays spread 2.5x from ff to ss**, the whole 2-5 ns early
  window. Fix: poly resistor and MIM delays, which move together over the corners (1.6x).
- **The RC delays still spread 1.9x**: at ss_1v62_m40 Vtn + |Vtp| is near vdd, so standard-Vt
  inverters reading the slow ramp added 1.5 ns each. Fix: low-Vt readers (1.58x).
- **Low-Vt pfets at L = 0.35 um leaked 8 uA at ff_1v98_85.** Fix: L = 0.5 um (3.3 uA).
- **lclk delay first 20 ns at typical**, under the 40-60 ns target. Fix: a longer nfet; a long-L
  reader on the slow node also limits crowbar current.
- **Small MIM capacitors (5 um) spread more than expected** because the edge term moves with
  the corner. Fix: 10 um capacitors.
- **`ln` as a subcircuit parameter name is ngspice's log function** and broke the parse. Fix:
  renamed.

## Logic and d_cosim (rtl/)

- **vlnggen names its library after a `*.v` source**; with only `.sv` sources it wrote a
  hidden `.so`. Fix: rtl/cosim.mk renames the one library it finds.
- **The smoke deck's expected codes were one period off.** Fix: the expectation was moved.

## Second round: the flash in the loop, headroom, reset and the drawn array

These notes come from the repairs that followed the review of the first landing (R1 to R9 in
the review table) and from the review of the revised plan (R10 to R17).

### Bootstrapped switch (bootsw, bench sw)

- **The boost pfet's gate sat on clkb.** With the switch closed its source, drain and well
  rode the boosted node, so 2.98 V stood across its oxide at ff_1v98_85 with a 1.2 V input
  (2.72 V at ss_1v62_m40). Fix: the standard arrangement. The boost pfet's gate follows the
  bottom plate while closed (vin, through two nfets) and sits at vdd while open, and the gate
  pull-down discharges into clk, not vss, so that no device holds more than vdd between gate,
  source and drain. The settled worst is now exactly vdd at tt, ss and ff (row boot_stress).
- **The gate pull-down's turn-off peak.** It conducts only once clk has fallen a threshold
  below vdd, while the boosted gate still holds vin + 0.96 vdd, so its Vds peaks near
  vin + Vth. Vds peak at a 1.2 V input, standard nfet W=1/2/4/8: 1.993/1.932/1.904/1.827 V
  at ss_1v62_m40; lvt W=1/2/4/8: 1.911/1.821/1.783/1.756 V (1.643/-/1.449/1.407 V at
  ff_1v98_85). Kept: lvt W=4, which peaks 161 mV over vdd at ss_1v62_m40 (1.781 V, under the
  kit's 1.95 V) for about a nanosecond. It is printed (boot_peak_ratio) and not gated.
- **The main switch's Vgs overshoots at turn-on**, because the gate boosts before Cs follows
  a 0.4 V step: 1.715 V at ss_1v62_m40, 1.886 V at tt, 2.053 V at the crossing ss_1v98_m40,
  where it passes the kit's 1.95 V for about a nanosecond. Not repaired yet.
- **The stress row reads the designed nodes.** The bench takes each device's terminal
  voltages from the nets the netlist gives it, so a slip that rewires a gate within bootsw is
  not seen by boot_stress (a planted slip of the boost pfet's gate onto clkb passed it). The
  planted circuit fault is therefore a slip that sw_settle catches.

### OTAs and bias (ota1, ota2, bias, int1, int2; benches ota1, ota2)

- **No cascode headroom at 1.62 V and 85 C.** The narrow long cascode-gate diodes did not
  track the stacks (ota2's PMOS cascode -67 mV at ff_1v62_85), and the sink and PMOS source
  Vdsat were too large as well (0.237 and 0.232 V there). Fix: sink density from 0.67 to
  0.45 uA/um, PMOS source density halved, vbcp from an L = 2 PMOS diode at about nine times
  the cascodes' density, vbcn from a sink-type L = 10 diode at about three times the sinks'.
  A W/8 diode at the cascode length left the sinks -40 mV at ff_1v62_85; a minimum-width
  NMOS diode tracked process poorly (49 to 104 mV). Now the worst margin is 58.5 mV (OTA1)
  and 56.7 mV (OTA2) over tt, ss, ff and five crossings.
- **Gain fell to 63 dB** once sources and sinks sat about 70 mV above Vdsat, because their
  output conductance doubled. Fix: cascodes at L = 2 (the NMOS ones at L = 1.5 in ota2).
  PMOS sources at L = 4 gained only 0.25 dB and slowed the vbp line.
- **O2 settling into the new flash load** (about 2 pF a side in phase 2): 132 uV at typical
  with an L = 1 input pair, over 100 uV at 85 C; L = 0.35 was worse (244 uV). Fix: a W = 150
  L = 0.5 pair, a 44 uA tail and 12 uA branches: 21 uV at typical, 63 uV at ff_1v62_85.
- **The phase margin wrapped**: pm_cm_p1 read -270 deg at ff_1v62_m40, because the 1e6 H hold
  resonates with cmc near 40 Hz and the phase was unwrapped from 1 Hz. Fix: unwrap from 10 kHz.
- **DC sweeps for the swing ends stalled** in gmin stepping at ff_1v62_m40. Fix: Newton steps
  built from an operating point and a 1 Hz AC point.
- **An lvt nfet alone did not preset the outputs** (output common mode 1.1 V at 90 % supply,
  ss_1v62_m40). Fix: transmission gates.
- **Start-up lags the bias lines.** In reset the presets hold the outputs within 26 mV of VCM,
  but about 26 pF of sink gates hang on the vbn line through the cmc preset, charged by 10 uA
  through 20 kohm, so vbn is only 0.47 of its 0.65 V when the supply reaches 90 % at
  ss_1v62_m40. Released then, both output common modes sat at the rail from 4 to 9 us (two
  integrators with the bias cell, scratch run). The bench's bias current also came up before
  the supply, which no reference does; it now follows the supply.

### Whole modulator (benches dc, startup, overload)

- **Start-up with reset released at the 90 % point** failed at ss_1v62_m40: the codes stayed
  at 7 for eleven cycles while the bias lines came up, and no 16-cycle window was in range by
  31 us. Fix: reset held 3 us past the 90 % point, as a power-on reset would; settle_us is
  then 13.80 / 16.15 / 16.15 us at tt / ss / ff (startup bench, signoff sim), and 13.80 us at
  each corner since the time-step aid below (CI run of 03de2d4).
- **The startup bench's first judge read every cycle as bad**, because ngspice's
  `vector(n)` holds 0 .. n-1, not zeros. Fix: `vector(n)*0`.
- **This loop's codes are busier than the first landing's.** At +1/4 FS DC the dc run at
  typical gave codes 6 to 12 (8 to 11 nearly always) where the first landing gave 9 and 10
  alone. A loop model with ideal thresholds gives 9 and 10, and with thresholds 0.05 step off
  gives 8 to 11; this was read as the flash's small nominal errors, which the first landing's
  compressed flash hid. That reading was wrong: the decisions were partly numerical (the
  note on the flash's decisions below), and with the time-step aid the 64-cycle dc runs give
  codes 8 to 11 over their last 48 cycles (8 to 10 at ff_1v98_85), as the model with 0.05
  step errors does. A 16-cycle code
  mean wandered by two codes (1.7 % FS) now and then, so the overload bench judges recovery
  on 32-cycle means (one code is 0.42 % FS).
- **The tone after the flash repair** (make tone, -3 dBFS at bin 3 of 1,024 codes): SNDR
  78.2 / 81.3 dB, HD3 -86.7 / -91.5 dBc and HD5 -80.4 / -82.3 dBc at tt / ss_1v62_m40, each
  harmonic at the floor of its bins (-87.3 / -94.2 and -79.6 / -82.1 dBc). The first landing
  gave HD3 -54 and HD5 -56 dBc, so the distortion was the compressed flash; no second cause
  on the input path shows at this floor. (Tree of 8d0ddf7, before the comparator's
  top-plate reset repair and before the time-step aid below, so with partly numerical
  decisions; not repeated to its end since.)
- **Looser XSPICE time-step control was retried and rejected.** XSPICE forces trtol to 1;
  with `set xtrtol=7` in the dc deck the codes of the 256-cycle run departed from trtol 1's
  from the second cycle at typical and the third at ss_1v62_m40 (226 and 221 of 256 codes
  differ) and the mean error at typical rose to 0.35 % FS, in about 30 against 60 minutes
  with the cores shared. After the comparator's reset repair, `set xtrtol=3` at typical
  departed from the fourth cycle (224 of 256) with codes 6 to 13 against 8 to 11, in 29
  against 52 minutes. The dc deck keeps trtol 1 (working runs of the dc bench, eight runs
  sharing the cores).
- **The flash's decisions in the modulator deck were numerical.** Read against O2 just
  before the latch edge, 52 of the 256 codes of the dc run at typical in the CI run of
  6f8f9c9 lay outside their code's window, by up to 1.2 steps (176 mV gave code 8); 58 did
  at ss_1v62_m40 (0.81 step) and 18 at ff_1v98_85 (0.35 step). In a 16-cycle run at typical,
  comparator 9 held -19 mV at its gates before the latch edge in two cycles and decided 1 in
  one and 0 in the other. Cause: the latch edge comes from clkgen, with no breakpoint, and
  the step control let one 3 to 5 ns step cross the edge and the regeneration; the latch and
  the comparator outputs then rang from point to point (1.73, 1.86, 1.75 V), the trapezoidal
  rule's ringing, and the step was accepted. The dc bench's O2 per code read one boundary
  and missed it all.
  - Tried: tighter tolerances are right (reltol 1e-3 with the default chgtol: no decision
    off by 0.1 step in 64 cycles at each corner; chgtol 1e-15 alike over 11 cycles at
    typical), at 2.3 to 2.6 times the time. Gear integration, at 1.3 times, still erred
    (0.61 step at typical and 0.36 at ff_1v98_85 in 64 cycles). Copies of the latch and of
    each comparator's regenerating pair on 1 pF, to make the step control see them, did not
    help, and on 1 nF the time step collapsed. bypass=1 saved 36 % (16 cycles at typical) but
    moved O2 by up to 16 mV (with chgtol 1e-15, 11 cycles).
  - Fix: the command benches (dc, startup, tone, overload) first run half a cycle at 0.2 ns
    steps to find the latch edge at their corner (98.1 / 129.3 / 78.0 ns after CLK's rise
    at tt / ss / ff, the same every cycle to 0.25 ns; 129.1 to 129.2 ns in every cycle of a
    run at tight tolerances at ss), then put breakpoints about the edge into every cycle by
    pulse sources that load nothing. A first window, 1.2 ns before the edge to 4 ns after
    it, left two decisions 0.19 step off at ss_1v62_m40: a 5.8 ns step before the window
    moved clkgen's edge 1.2 ns early, out of it. The window now starts 4 ns before the edge
    (sixteen breakpoints, to 4.2 ns after it). In 64 cycles at each corner no decision is
    off by more than 0.009 step, and the codes are those of the run at tight tolerances
    (all 64 at typical; at ss and ff until cycles 30 and 57, where O2 sat within 4 and 7 mV
    of a threshold and the two runs' O2 had drifted that far apart, 0.1 mV a cycle). The
    64 cycles took 944 to 1,006 s with three runs sharing the cores. The dc bench now prints loop_code_err_step, the worst decision, held by the
    project row loop_code_err (at most 0.25 step). Working runs of the dc bench (64 cycles)
    from the tree of 03de2d4. Every run in this note is of the whole modulator on the
    extracted array, every other block schematic.
  - For run time, `set xtrtol=3` with the aid (working runs of 64 cycles, three or four
    runs sharing the cores): no decision off by more than 0.008 step at any corner, and the
    tight run's codes at typical, in 20 to 35 % less CPU time (under other loads); but O2
    drifted 10 mV from the tight run by cycle 11 at ss_1v62_m40, against 1 mV with trtol 1.
    Not adopted yet.
  - Every transistor run before this repair carries these decisions: the dc, startup, tone
    and overload figures of the CI run of 6f8f9c9 and earlier, the busier codes of the
    previous note, and the xtrtol retry (its codes departed from trtol 1's where both were
    partly numerical). The tone and overload runs below were not yet made again.
- **Overload.** 1.2 FS for 32 cycles drives both integrators to the rails (O1 1.62 V and O2
  1.76 V differential at typical); after the input returns to +1/4 FS the 32-cycle code means
  are in range again after 14 cycles at typical and 16 at ss_1v62_m40 (make overload, after
  the comparator's reset repair; 20 and 8 before it; both before the time-step aid, so with
  partly numerical decisions).

### Flash quantizer (comparator, ladder, flash, clkgen; benches quant, comp, clkgen)

- **quant_thr, attempt 3: 0.219 step** (mean of 10 fixed-seed samples at typical, samples
  0.144 to 0.309; limit 0.4; attempts 1 and 2 were 0.490 and 0.418). The change of topology:
  each comparator samples O2 on two 100 fF capacitors in phase 2 (top plates reset to VCM),
  and in phase 1 their bottom plates step onto the taps, so both gates sit at VCM at the
  threshold and both input devices conduct. The budget from the kit's draws over the 150
  comparators of the ten samples: sigma(dVt) 2.32 mV for the input pair (W=6 L=1) and
  5.49 mV for the latch nfets, sensitivities 1.133 and 0.078 mV a mV at the input, so a
  random sigma of 2.66 mV (0.067 step, 0.20 at 3 x RMS). The draws alone predict 0.193, the
  nominal systematic part is 0.095, and the two account for the measured 0.219 (predicted and
  measured errors of each comparator correlate at 0.73). Attenuation onto the gates 0.88.
- **A shared ladder tap moved the partner's threshold** (review case: 0.37 step at comparator
  1). Fix: two ladders, A for every refp and B for every refn, each of 20 segments of about
  1 kohm with 1 pF a tap (80 uA from VREFP at typical).
- **End thresholds compressed by up to 0.72 step** with a W=1/1 lvt transmission gate on p1d.
  The common-mode gate kick at the latch edge (about 160 mV) flowed through a gate whose
  resistance depends on level, about 1.2 kohm at 0.52 V and 7.9 kohm at 1.08 V. Fix: nfet
  W=2 with pfet W=12, equal resistance at both ends; worst error 0.15 step.
- **Thresholds expanded by up to 0.15 step** from the taps' recovery, 30 ns after p1d. Every
  bottom plate steps from O2 onto its tap at p1d. Fix: a smaller input pair (W=12 to W=6,
  less charge a step) and the latch 80 ns after p1d (nominal 3 x RMS 0.23 at 30 ns, 0.085 at
  80 ns); 0.25 pF taps made it worse (0.35). The delay is an RC of the ladder's own poly and
  MIM in clkgen, so it follows the taps over the corners: 80 / 107 / 64 ns at tt / ss / ff,
  leaving 160 / 112 / 187 ns of select margin.
- **Loose time steps moved the thresholds.** trtol 10 with chgtol 1e-13 moved them by up to
  0.19 step and was rejected; reltol 1e-3 with a 10 ns step limit agrees within 0.3 mV of
  reltol 1e-4.
- **ngspice crashes on `alter @m...[delvto]`**, so the sensitivities were taken with series
  gate sources.
- **The flash missed at the crossing fs_1v62_m40: the top plates kept the last decision.**
  `make crossed` gave a nominal 3 x RMS threshold error of 0.535 step there (0.065 to 0.181
  at the eight other crossings). Signed, the errors were about +0.17 step for the
  comparators the search reaches from below and -0.17 for those it reaches from above, plus
  0.018 step a step of level: a memory of the last cycle. The top plates were still 5 mV
  apart 1 ns before p2 fell, 145 ns into phase 2: the W=0.42 reset nfet, with its source at
  VCM (0.8 V, body at 0 V), has a threshold of 0.88 V at that corner against 0.82 V of gate
  drive, so it settles in weak inversion with a time constant of about 40 ns. Fix: W=1,
  which gives 0.136 step there (make crossed); a working run with W=2 gave the same within
  the search's 0.04 step, so what is left is not the reset. The comp bench now starts from
  O2's far end and holds the top plates' residual at the end of the next phase 2 (row
  comp_reset): the W=0.42 switch left 3.9 mV at ss_1v62_m40 and 123 mV at fs_1v62_m40, and
  its decisions at 4 mV then went wrong; W=1 leaves at most 1.6 uV at the nine crossings
  (make crossed) and 0.7 uV at the locked corners. The earlier suspects (the skewed SR
  latch, the taps' recovery, the search order) are cleared: the comparator's own decision
  sat within 1 mV of zero at its gates.
- **The quant bench's search.** One transient with OTA2 in its int2 network held in phase 1
  (its CMFB node held through 1e6 H as in the OTA benches, the summing nodes by a slow loop
  so that a sample's OTA offset cannot rail it); after each decision int2's inputs step to
  the next level and each threshold is bisected to 1.6 mV (0.04 step), reading O2 just before
  p2 falls, the real sampling instant. Skipping comparators already resolved changed O2's
  settling history by about 1 mV and missed targets, so the order stays fixed. CPU: 70 to
  130 s a sample, 118 s on average under load against 90 s.

### Drawn array (dac_array; bench array)

- **Narrow metal touching a plate.** The first drawing had 160 m3.3ab and 28 m4.5ab errors in
  KLayout's deck, which flags a narrow shape joined to metal wider than 3 um even on the same
  net. Fix: plates are reached only through vias in a 0.5 um tab, wide met4 touches only wide
  met4, and narrow grounded lanes reach the rail through met3.
- **The two summing nodes coupled through the lanes.** The first extraction had 146 fF between
  ciap and cian and a worst ratio error of 0.072 % (fpp5), from full-height met4 lanes side by
  side in every column. Fix: a lane runs only where it is used, and the p and n lanes and top
  buses are split by grounded ones: 1.5 fF, worst error 0.031 %.
- **Magic gives a lane's fringe to the outermost track only**, which made fpp5 +0.031 %; a
  met3 shield over the tracks did not change it. Fix: a grounded met1 guard track beside the
  last track: worst error 0.0031 % (extracted).
- **The top plates do not join in a tree of equal length.** Each unit's stub has the same
  shape and the lanes and buses are symmetric about the centre line, but path lengths differ
  by up to about 300 um with row and lane. Equal lengths would need serpentines, because with
  the sides mirrored each column holds units of both sides. The worst path is about 31 ohm,
  5 ps with one unit against the 340 ps of the top-plate switch, and the extracted ratios
  hold to 0.004 %, so it stays.

## Third round: the model, the logic's bench and flow

### Real-number model (model/, benches model and dc)

- **The band integral of OTA1's noise missed most of its thermal noise.** The ota1 bench
  integrated the input noise over 20 Hz to 20 kHz, 2.1 uV of thermal noise at typical, but
  the integrator samples the OTA's white noise over the whole bandwidth of the phase-2 loop.
  Fix: the OTA benches print the white density (14.8 nV/rtHz at 1 MHz), the phase-2 loop's
  equivalent noise bandwidth (11.6 MHz) and its noise gain (3.6), and the model adds the
  sampled noise, referred to the input, beside kT/C: 32 uV against 24 uV in band at typical,
  a thermal term of 83.0 dB and an SNDR of 78.6 dB (model bench, signoff sim at typical
  without samples). The band integral stays for the 1/f term (10.9 uV in band).
- **The 1/f line of the budget used the wrong gain.** The budget refers OTA1's 1/f noise to
  the input by (Cs + Cdac)/Cs = 2.5, which leaves out Ci1; the loop's noise gain over
  Cs/Ci1 is 3.6, which the ota1 bench now measures. At 3.0 uV from the bench that gives
  10.9 uV in band against the budget's 10 uV. The model uses the measured gain; the miss
  costs about 0.3 dB of SNDR at typical and is left as it is.
- **OTA1's phase-2 bench carried Cs2,** which int2 connects to O1 in phase 1 only. Without
  it the phase-2 crossover reads 6.4 MHz at typical against 5.7 MHz; the worst margin stays
  in phase 1, where Cs2 is, so ota1_pm did not move.
- **Budget terms by subtraction did not resolve.** The first budget took each impairment's
  in-band power as the difference between its run and the ideal loop's. Two 16,384-point
  runs of the same loop started differently spread by about 0.6 dB, more than the terms
  themselves. Fix: each term from its own error. The DAC's error is the DAC value less a
  straight line through the codes, the settling error is each cycle's step times the
  settling residue, and distortion is the harmonics' power over the ideal loop's in the same
  bins. A term below 140 dB of the signal prints as 140.
- **The loop shrugs off slips in the OTAs.** Looking for a planted fault that moves a model
  figure, OTA1's NMOS cascodes at minimum length dropped its gain to 55 dB and their gates on
  vbn to 44 dB, and OTA2's PMOS cascode gates on vbn left it unchanged (ota1 and ota2 benches,
  schematic). The whole model was not run on these slips. By the loop equations the
  integrators' leakage at 44 dB stays far below the noise transfer function's value at the
  band edge, and the sampled white noise of an OTA does not depend on its gm (the density
  rises as the bandwidth falls): with the vbn slip's bench figures the model's thermal term
  reads 83.3 dB against 83.0 dB (model parameters only, no tone run). Folding
  sinks at L = 1 and current sources at L = 0.5 moved the output common mode by 110 and
  137 mV, which voids the bench. The fault kept is a tail source at half its width: every
  ota1 row holds, the noise factor rises and the thermal term falls below its 82.5 dB.

- **The model's mismatch samples failed in the ota1 bench.** In the first CI run of the model,
  samples 2 and 3 stopped at every corner with "swing end 1 missed by 1021 mV": the kit's
  mismatch gives the OTA an input offset, and the swing-end search, which starts from zero
  input, left the outputs at a rail, where its slope is too flat to step back. The row asks
  for the corner's OTA figures and the sample's comparator offsets, so the fix is to run
  ota1, ota2, clkgen and the array with the kit's mismatch switched off in the header, and
  the flash with the sample's.

- **Model against the transistor tone run.** make tone on the tree of 90b5314 (every
  decision resolved) gave 82.98 dB at typical, HD3 -96.4 dBc and HD5 -83.5 dBc, each within
  2 dB of its bins' floor. The model on the same input and 1,024-code record with its noise
  off gave 84.36 dB (CI run of e5f1d5f), 1.4 dB higher. The runs before the time-step aid had
  given 78.2 dB, so part of that earlier gap was the numerical decisions. At ss_1v62_m40 the
  same transistor run gave 83.84 dB, HD3 -94.3 dBc and HD5 -85.8 dBc.

### Logic (benches logic and flow)

- **The logic's own DAC check fired in Icarus at power-up.** The selects registered at the
  first edge in reset come from the unknown state, and Icarus reads an unknown bit as 0, so
  the check computed -23 units. Fix: the check skips a cycle whose selects or code hold an
  unknown bit; the reset test still counts every unknown output.
- **The select-timing row checked 100 ns of logic after lclk**, but the logic decodes the
  flash before lclk and only its registers and their route act after it. Fix: the clkgen
  bench runs one comparator on its own latch and prints the logic's window, the decision to
  lclk (45.0 / 64.0 / 35.6 ns at tt / ss / ff), held by the row clk_logic_window at 30 ns,
  which the flow takes as the thermometer's input delay. clk_sel_margin now leaves 10 ns
  for the registers, which the flow takes as the selects' output delay, and 20 ns for the
  DAC drivers.

### Start-up (bench startup)

- **The start-up figure was the bench's own floor.** Code windows that began before reset
  lifted passed on codes decided in reset. Fix: a window counts only when its first code is
  decided after the release. The figure is again a floor of the method, 15.36 us at tt and
  ss_1v62_m40 (3 us of reset past the 90 % point, then one 16-cycle window), since the codes
  are right from the first window after release.
- **The common modes jump at reset release at typical**, to 0.893 and 0.902 V in the first
  cycle after it, and are back within 50 mV 3.0 us later; at ss_1v62_m40 they stay inside
  the window. Noted, not changed.

## Fourth round: sign-off time and the estimators

### Where the time goes

The review's CI of f25e477 (eight cores, eleven ngspice processes at its peak) took 372.3
CPU-minutes: the dc bench 171 over its three corners (the model's block runs ran beside each
transistor run), the model bench 101 over its ten runs, quant 44 over its ten samples, startup
37, ota2 13 (every operating point through gmin stepping), and about 6 for everything else.
In the block runs that the model and dc benches make, the threshold search and ota2 lead: a
model run at typical, sample 1, spent 22 s building the model, 66 s in ota1, 186 s in ota2,
65 s in clkgen, 1 s in the array, 270 s in the threshold search (89 decisions) and 11 s in
its 130 model runs (working run of this round, seven or more processes on the eight cores).

The dc deck at typical (working runs of 16 cycles with the sign-off header and `rusage all`,
the machine shared) takes 274 accepted and 68 rejected time points a cycle, 5.2 Newton
iterations a point, and 78 % of its time loading devices; parsing and expansion take 6 s.
The points sit at the clock's events, counted in ns after CLK's rise:

| span (ns) | points a cycle | events |
|---|---|---|
| 0 to 40 | 65 | phase 2 ends, phase 1 begins, the flash's bottom plates step |
| 80 to 125 | 82 | the sixteen breakpoints about the latch edge, the regeneration |
| 125 to 200 | 19 | lclk, the selects and the DAC drivers |
| 380 to 460 | 76 | phase 2 begins, both integrators take their charge |
| elsewhere | 32 | mostly the 20 ns step limit |

The XSPICE devices set trtol to 1 for the whole circuit, so the step control at the phase
edges runs seven times tighter than ngspice's default. The breakpoints about the latch edge
cost few Newton iterations, since their steps are short: with no aid the window takes 4
points instead of 78, but the iterations fall only 12 %.

### Threshold search (bench quant)

The search makes 60 decisions at typical with nominal devices and 78 to 89 in a mismatch
sample, each a 272 ns comparator cycle of about 157 accepted points at 3.9 iterations, and
about 100 of those points follow the fourteen breakpoints that the bench's phase sources set
each cycle. So a decision costs about 3 s, and a run 3 to 5 minutes against the 90 s target.
- Attempt 1, a guided search: each decision also read the active comparator's pair and latch
  differentials, and the next level went where those readings placed the threshold, to a
  0.8 mV bracket. It took 47 to 55 decisions and 15 to 35 % less time, every threshold within
  today's 1.6 mV bracket, but a comparator's decision depended on its previous levels by 0.3
  to 0.75 mV, which forced spacer decisions, and thr_3rms_steps moved by up to 0.027 step
  with the finer bracket. Not adopted: 180 lines of search heuristics for a quarter of the
  time, checked at two of the five runs.
- Attempt 2, phase sources without breakpoints: the six pulse sources became B-sources with
  tanh edges of the same 0.8 ns 10 to 90 % time. A decision then took 1.3 s, but with no
  breakpoint the time step walked over the edges at the 10 ns limit and O2 was read up to
  90 mV from its level (-0.470 V sampled for -0.560 V), so the search never closed (over
  120 decisions). Rejected.
The search stays as it was. The 90 s target is missed after these two attempts and the
earlier ones above (best figure 190 s at typical with nominal devices).

### Estimators

- **The segmentation loss read eight draws** (R28): 1.38 dB at typical in sample 3 of the
  CI run of e5f1d5f, where one draw's loss spreads about 1 dB. Fix: 64 draws, the row's
  figure their mean with the standard error printed beside it (seg_loss_se_db). A model run
  takes a tenth of a second, so the 128 tone runs add about 11 s. At typical: 0.41, 0.59
  and 0.64 dB, each +- 0.13 dB, for the nominal devices and samples 1 and 2 (working run of
  the model bench).
- **Each sample's array was the nominal one** (R29). The array block now runs on the
  sample's header, and the model bench prints the sample's coarse/fine and Cs/Ci1 ratio
  errors: -0.019 % and -0.027 % in sample 1 at typical, -0.0002 % and +0.021 % in sample 2.
- **The start-up figure was still the bench's floor** (R30), 15.36 us at every corner,
  because the first 16-cycle window after release always passed and the figure took its
  end. Fix: the figure takes the first cycle of the first window from which every later
  window passes, so it resolves a cycle, and the common modes' own time is printed beside
  it (cm_settle_us). At typical the figure is now 5.99 us, set by the common modes (3.0 us
  after the release); the codes follow 0.64 us after it.

### The dc bench

Each attempt below is a working run of the dc deck at typical over 16 cycles (the machine
shared), counted by `rusage all`:

| setting | points a cycle | rejected a cycle | iterations a cycle | O2 from the tight run after 16 cycles |
|---|---|---|---|---|
| today's (reltol 2e-3, chgtol 1e-13, trtol 1) | 274 | 68 | 1,784 | 0.36 mV |
| tmax 50 ns | 265 | 70 | 1,767 | 0.39 mV |
| abstol 1e-10 | 274 | 68 | 1,783 | not compared |
| xtrtol 2 (itl4 25 alike) | 217 | 40 | 1,331 | 0.43 mV |
| xtrtol 3 | 191 | 23 | 1,118 | 0.41 mV |
| xtrtol 3, a smooth LTE aid in place of the breakpoints | 120 | 27 | 980 | not compared |
| tight: reltol 1e-3, default chgtol, trtol 1 | 724 | 252 | 4,026 | |

The rejections are the step control's own, not Newton failures (itl4 changed nothing), and
the step limit and abstol hardly matter. The smooth aid, a capacitor driven by a periodic
bump about the latch edge, did not hold the step down: the window took 4 points, so the
decisions would be back to numerical. It was rejected. xtrtol 3 cuts the iterations by 37 %
and keeps the breakpoint aid; with `set xtrtol=3` XSPICE's trtol of 1 is raised to 3 for the
whole circuit, still tighter than ngspice's default of 7.

The dc bench was then judged against the deck at tight tolerances (reltol 1e-3, the default
chgtol, trtol 1) over the whole 256-cycle run at each corner (working runs, the tight ones
2.4 hours each with the machine shared; `make dc-check` makes the same runs):

| corner | worst decisions apart | first code difference | O1 and O2 up to it | corrected means apart |
|---|---|---|---|---|
| tt_1v80_27 | 0.000 step | cycle 77, O2 1.18 mV from threshold 10 | 5.65 mV (O1 0.24 mV) | 0.0003 %FS |
| ss_1v62_m40 | 0.010 step | cycle 1, in reset, O2 0.20 mV from threshold 8 | 0.094 mV | 0.0052 %FS |
| ff_1v98_85 | 0.000 step | cycle 1, in reset, O2 0.61 mV from threshold 8 | 0.014 mV | 0.0006 %FS |

The limits are 0.02 step, a first difference within 2 mV of a threshold, 1 mV, and 0.01
%FS. Three of the four hold at every corner; the tracking fails at typical. O2 drifts from
the tight run by about 0.04 mV a cycle while the codes are equal, growing with the cycle
count (0.48 mV at cycle 16, 3.6 mV at cycle 64), while O1 stays within 0.24 mV; so the drift
is int2's charge from cycle to cycle, which the loop absorbs through the codes (O1 stays
within 0.6 mV over the whole run, with 120 codes different). At ss and ff the first
difference is a decision taken in reset, where O2 sits on threshold 8, so the tracking
check covers nothing there. Today's setting does worse against the same tight run: over
80 cycles at typical, trtol 1 drifted 6.95 mV by cycle 64 (first difference at cycle 71)
against 3.6 mV for xtrtol 3; xtrtol 3 with the default chgtol tracked within 1.0 mV to cycle
64 (1.38 mV at cycle 76) but took 1,695 iterations a cycle, no faster than today's 1,784.
xtrtol 3 is adopted: it meets the decision, threshold and mean limits at every corner,
tracks the tight run better than the setting it replaces, and takes 37 % fewer iterations.
The tracking limit stays unmet at typical and is listed as a miss of `make dc-check`.

Each dc run now takes about 61 s for the latch timing run, 36 minutes for the transistor run
and 4 minutes for the block runs after it, 41 minutes in all with seven to nine processes on
the eight cores (working runs of the dc bench at the three corners, 2,466 to 2,493 s). On a
quiet core the transistor run is about 24 minutes (9.05 s a cycle with trtol 1, times 0.63).

The startup bench takes the same tolerances, and its step limit goes from 5 to 20 ns. At
typical its codes equal the old deck's in every cycle after the release (cycle 3, in reset,
differs), its common modes agree within 1.6 mV, its figures are equal, and it takes 6.3
against 10.9 CPU-minutes (working runs). At ss_1v62_m40 and ff_1v98_85 it takes 5.8 and
5.9 minutes; the old deck was not run there.

### OTA operating points (benches ota1, ota2)

Every DC solution of the ota2 bench fell back to gmin stepping (about 270 fallbacks a run,
most of them in the gain sweep), because from ngspice's default start Newton got lost in the
stiff common-mode loop that the B-source hold closes around each OTA (folding nodes at 2.7 V,
cmc at 1.9 V). Fix: nodesets put the outputs at VCM and the folding nodes at 0.25 V, the
open-loop copy's outputs start from an estimate driven by its own input (a source that
carries no current once the nodesets are released), and the DC analyses converge to reltol
1e-6, since at the default Newton stopped up to 0.2 mV off along the common-mode hold and the
swept gains moved by up to 0.2 dB with the start. No gmin note remains at the three corners,
every printed figure is within 0.01 dB, 0.01 deg, 0.1 mV or 1e-4 of the old one, and a run
takes 36 to 43 s against 153 to 212 s. The ota1 bench had the same fault (526 notes at
typical); the same fix leaves none at tt and ff and 6 at ss_1v62_m40, every figure within
the same tolerances, in 22 against 64 s at typical (working runs at the three corners).

### The sign-off's time after this round

CI on a clean clone of dd716bf (8 cores, SIGNOFF PASS for both configurations): 3,107 s wall
and 251.4 CPU-minutes against 372.3 before, still over the 200 that a two-core machine needs.
By `make times`: dc 114.4 minutes over three corners (up to 39.1 a corner against 35), model
67.1 over ten runs, quant 39.1 over ten samples, startup 16.4 (37 before), ota2 2.5 (13
before). What is left over the target is the threshold search (about 4 minutes in each of 23
runs, in the quant, model and dc benches) and the dc transistor run. Attempts at the CPU
target so far: the dc tolerances, the OTA operating points and the startup deck (this
round, adopted), and the two threshold searches above (rejected). The next lever is the
threshold search's cost a decision, the breakpoints of its phase sources.

## Fifth round: the budget's scale

- **The budget's thermal and 1/f terms read 3.01 dB high** (R26). The spectrum reads a sine
  of peak A as A^2 and white noise of variance s^2 as 2 s^2. The budget divided the tone's
  A^2 by the variance that .noise and kT/C give, for its two analytic terms, while its
  simulated terms (quantization, mismatch, settling, distortion) took both powers from the
  spectrum and were right. No test passed noise of known SNR through a term, and the sndr
  row, measured on the codes, never uses them. Fix: every term in mean square, the tone's
  A^2/2 over each impairment's in-band variance. Twenty seeded records of a -3 dBFS tone with
  white noise of 1e-4 FS read 89.18 dB in band by tone_figures, where the thermal term's
  formula gave 92.05 dB and now gives 89.04; the in-band power of the noise alone stood
  2.93 dB above its variance's share and now -0.08 dB (tests of the model bench).
  In the model bench at typical with nominal devices (working run, and the same in the CI
  run of c9533a4), model_thermal reads 80.01 dB against its 82.5 (83.02 before) and the 1/f
  term 91.30 dB (94.31); sndr, seg_loss and the simulated terms are unchanged, and no
  circuit changed. `make budget` now adds the six terms as powers beside the total: on the
  CI run of c9533a4 the sum lies 0.13 dB above to 0.54 dB below the total over the ten
  model runs (78.25 against 78.67 dB at typical, nominal devices, where the old scale gave
  80.2), within 0.5 dB but at ss_1v62_m40 sample 3. The row stands in signoff/pending until
  the noise redesign. The thermal terms quoted in the third round above are on the old
  scale.
- **The planted fault aimed at model_thermal can catch nothing while that row is missed.**
  OTA1's tail at half width takes the figure to 79.31 dB (fault check of the CI run of
  c9533a4), and under it no other model row crosses its limit (working runs of a faulted
  copy, nominal devices: sndr 77.49 / 79.43 / 76.85 dB at tt / ss / ff, seg_loss at most
  0.56 dB), nor does an ota1 row at the three corners; the dc and startup benches were not
  run under it. Each budget of the architecture that the slip moves
  is either missed without it (thermal total, OTA1's share, 1/f, total) or not crossed
  (settling, 140 to 137 dB against 92), so no new row could catch it either. The fault stays
  aimed at model_thermal and stands in signoff/pending until the redesign meets that row.
