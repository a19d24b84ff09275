jinreq design review table
==========================

Every finding of the reviews held on jinreq, with its failing case, its severity, the fix
or the reason for none, and the test or run that covers it today. DR-1 to DR-10 come from
the review of the plan before any circuit existed ("Design review of the jinreq plan").
R1 to R9 come from the review of the first landing, R10 to R17 from the review of the
revised flash, bootstrapped switch, OTA bias and reset plan that repaired them, R18
from the crossed corners, R19 from reading the dc run's waveforms, R20 to R25 from the
review of the second landing, R26 to R32 from the review of the third landing ("Review
of the third landing"), and R33 from an issue on the documents; R27 and R31 are open and
land with the noise redesign. Figures are schematic unless marked extracted. "CI" means
the row is judged by ``make test`` on every landing; the runs named otherwise are recorded
in the README's results.

Severity: blocking (a locked row or the loop's function fails), major (a budget of the
architecture fails, or a row fails at a corner or crossing), minor (margin or method).

.. list-table::
   :header-rows: 1
   :widths: 6 18 26 8 22 20

   * - id
     - finding
     - failing case
     - severity
     - fix
     - test or run
   * - DR-1
     - Phase margin measured in the easy phase
     - In phase 1 OTA1's feedback factor rises from 0.27 to about 0.88 and its crossover
       about 5x, so 60 deg in phase 2 becomes about 32 deg.
     - blocking
     - Margins taken in both phases' networks with the CMFB capacitors in hold.
     - ota1 and ota2 benches print DM and CM margins in each phase; rows ota1_pm and
       ota2_pm take the worst (CI, every corner). Today 68.2 and 65.5 deg at the worst corner.
   * - DR-2
     - Ladder span misstated
     - Taps spread over 16/15 g Vr put every threshold 8/7 too wide and the end thresholds
       a full step off.
     - blocking
     - Ladders of 20 equal segments of Vr/20; comparator k on taps k and 16 - k.
     - quant bench prints every threshold against its ideal (CI). Today at most 0.05 step nominal at typical (signoff sim quant --samples 0 on f87fbea).
   * - DR-3
     - "Ladder step" has two readings, a factor 2 apart
     - A 26 mV 3-sigma error passes one reading and fails the other.
     - major
     - The step is one segment (40 mV), the smaller reading.
     - quant bench measures the segment (seg_mv) and divides by it (CI).
   * - DR-4
     - Input capacitor outside the drawn array
     - A 1 % shift of the DAC units against a schematic Cs moves the DC code mean by
       0.25 % FS.
     - major
     - Cs and Ci1 are units of the drawn common-centroid array.
     - dac_array drawn and extracted; array row (array_ratio, CI) prints Cs/(15 Cu); dc
       and startup simulate the extracted array (CI). Today 0.0036 % at worst, Cs/(15 Cu) = 0.999996.
   * - DR-5
     - Mid-supply switches off at ss_1v62_m40
     - A standard-Vt transmission gate is off between about 0.75 and 1.0 V.
     - blocking
     - Bootstrapped input switches, lvt switches elsewhere.
     - sw bench settles every switch type at 0.4, 0.8, 0.9 and 1.2 V; row sw_settle (CI,
       every corner). Today 2.9 ppm at worst.
   * - DR-6
     - OTA and comparator input common mode of 0.8 V does not fit 1.62 V
     - A PMOS pair at 0.8 V is off at 1.62 V.
     - blocking
     - OTA inputs at VCMI = 0.35 V on lvt PMOS pairs; comparator gates reset to VCM behind
       sampling capacitors.
     - OTA benches print saturation margins (rows ota1_sat, ota2_sat); comp bench's
       decision time (row comp_decision), CI, every corner. Today 58.5 and 56.7 mV, 3.64 ns at worst.
   * - DR-7
     - No operating point with the CMFB in hold
     - In hold the CMFB node sees only capacitors, so at DC the output common mode runs to
       a rail.
     - major
     - CMFB settled in a clocked transient and held for DC only.
     - OTA benches print the output common mode and fail beyond 50 mV (CI). Today within 12 mV.
   * - DR-8
     - Stable input range stated only in band
     - STF reaches 3 at fs/2: about -11 dBFS is the largest stable input there.
     - major
     - Datasheet states the range against frequency; overload and recovery shown.
     - ``make overload`` (transistors, typical and ss_1v62_m40). The model's sweep of the
       stable range comes with the model. Today back in range 14 cycles after the overload at typical, 16 at ss_1v62_m40.
   * - DR-9
     - Budget left out 1/f noise
     - OTA1's flicker noise, raised 2.5 times to the input, was about 69 uV in band.
     - major
     - Large lvt input and folding devices.
     - ota1 bench prints in-band 1/f and thermal noise from .noise, an estimate (CI). Today 3.1 to 4.1 uV rms at OTA1's input.
   * - DR-10
     - CI time did not close
     - The dc netlist is about 900 devices; a ramped threshold bench took minutes a sample.
     - major
     - Fast comparator clock with short passes; relaxed transient tolerances in the dc
       bench; CPU time printed by CI.
     - CI prints its wall time and the CPU time of its simulations; the wall time must stay
       under 90 minutes on 8 cores. CI run of e5f1d5f: 4,965 s and 390.7 minutes, with two
       long tone runs sharing the cores; the dc bench took 61 to 63 minutes a corner and
       started 14 minutes in, behind the first model runs, and a quant sample 248 to 529 s
       against 90. xtrtol 3 and 7 were rejected (design notes). The 20-minute dc corner and
       the 90 s quant sample are still missed.
   * - R1
     - Kickback compresses the flash inside the loop (with R1b, the tone shows it)
     - dc deck, 16 cycles: O2 of +600 / +832 / -661 / -854 mV gave codes 10 / 13 / 5 / 3
       against 15 / 15 / 0 / 0, about 170 mV a code against 80; a -3 dBFS tone gave HD3
       -54 dBc at typical and ss_1v62_m40.
     - blocking
     - Each comparator samples O2 on its own capacitors in phase 2 and subtracts the
       reference on them in phase 1, so O2 is disconnected when the latch fires.
     - dc bench prints loop_mv_per_code from its own waveforms (CI); ``make tone`` at
       typical and ss_1v62_m40. Today 79.6 / 80.3 / 80.3 mV a code at tt / ss / ff against 80
       (CI run of e5f1d5f); the tone on the tree of 90b5314 gave HD3 -96.4 / -94.3 dBc and
       HD5 -83.5 / -85.8 dBc at tt / ss, each within about 2 dB of its bins' floor.
   * - R2
     - The quant bench cannot see R1
     - Each comparator had its own 1 kohm / 0.25 pF source; on one shared node the same
       ramps gave -174 / +150 mV of kick.
     - major
     - The bench drives all 15 comparators from OTA2 in its int2 network.
     - quant bench (CI, 10 samples at typical). It resolves each threshold to +-0.02 step, not the 0.01 step of the architecture's bench plan, to keep the CPU time near 90 s a sample; that adds about 0.012 step rms.
   * - R3
     - Comparator offset budget cannot close
     - At the end comparators each high-level input device counted 2 mV a mV because its
       partner was nearly off: quant_thr 0.418 step against 0.4.
     - blocking
     - Two-input StrongARM whose gates both sit at VCM at the threshold (change of
       topology), budget from the kit's own draws.
     - quant_thr, third attempt (CI). Today 0.218 step, met.
   * - R4
     - Reset drives the DAC to -23 units
     - All selects 0 in reset: I1 reaches +1.37 V and O2 the rail after one dump.
     - major
     - Reset clears the logic's state alone; the code and selects follow the flash.
     - jinreq_logic's own check over every cycle, reset cycles included;
       tests/cases/cosim_smoke.sp reads -15 units in reset (run by hand).
   * - R5
     - Bootstrapped switch gate-oxide overstress
     - ff_1v98_85, input 1.2 V: the boost pfet's gate at 0 V under a source at the boosted
       node, 2.98 V across the oxide.
     - major
     - The standard arrangement: no device holds more than vdd between gate, source and
       drain.
     - sw bench prints every device's settled and peak voltages; row boot_stress (CI, every
       corner). Today exactly vdd settled; the peaks are open (design notes).
   * - R6
     - No OTA headroom at 1.62 V and 85 C
     - ota2's PMOS cascode -67 mV into saturation at ff/1.62 V/85 C; OTA1 53 dB and OTA2
       51 dB at the swing ends.
     - major
     - Cascode bias from diodes at the stacks' own device types and densities; lower
       source and sink densities.
     - OTA benches print the gain at each swing end and the worst margin; rows ota1_sat,
       ota2_sat, ota2_gain_hi, ota2_gain_lo (CI); ``make crossed``. Today 58.5 / 56.7 mV and 56.5 dB at worst, every OTA row met at the nine crossings.
   * - R7
     - Start-up leans on the SC CMFB and is judged on common mode alone
     - ss_1v62_m40: outputs at vdd from 3.3 to 11.9 us, codes wrong until 19.7 us.
     - major
     - Full analog reset (outputs to VCM, CMFB nodes to vbn, summing nodes to VCMI) and a
       power-on reset held 3 us past the supply's 90 % point.
     - startup bench judges the common modes and a 16-cycle code mean (row startup, CI). Today 13.8 us at each corner (CI run of 03de2d4; 16.1 at ss and ff before R19).
   * - R8
     - Generated views where the field writes by hand
     - dac_array.spice and the 764-line quant deck came from Python writers.
     - minor
     - Both written by hand; the generators are gone.
     - LVS of the drawn array against netlist/dac_array.spice (CI). Today a match.
   * - R9
     - Review table not where the specification puts it
     - docs/review.md had no failing case or severity.
     - minor
     - This table.
     - Reading.
   * - R10
     - Comparators that share a ladder tap kick each other's reference
     - At comparator 1's threshold comparator 15's gates sit at 1.19 and 0.41 V and kick
       t15 and t1 unequally: 14.9 mV (0.37 step) of threshold shift.
     - blocking
     - Two ladders, so that each tap feeds one comparator input.
     - quant bench with all 15 comparators on the ladders (CI); ``make crossed``.
   * - R11
     - The taps do not settle between p1d and the latch
     - With 1 kohm segments, 10 ns after p1d the systematic error was 0.51 step
       (3 x RMS).
     - major
     - The latch fires about 80 ns after p1d, from an RC delay of the ladder's own
       materials.
     - quant bench (CI); clkgen bench prints the latch delay and the select margin (CI).
   * - R12
     - The load on O2 in phase 2 is about twice the plan's figure
     - 15 sampling capacitors a side load O2 directly: about 1.6 to 2.3 pF.
     - major
     - OTA2 resized for that load.
     - ota2 bench loads it so and prints o2_settle_uv (row o2_settle, CI). Today 52.5 uV at worst.
   * - R13
     - The quant bench's clock is too fast for O2 to settle, and its CPU time was not
       budgeted
     - At 20 MHz about 22 % of O2 was still missing at the sample; about 15 minutes a
       sample estimated.
     - major
     - Thresholds read as the O2 that each comparator sampled; passes budgeted.
     - quant bench time recorded (README).
   * - R14
     - Attenuation nearer 0.53 than 0.7
     - W=6 L=2 at 100 fF.
     - minor
     - Budget with the simulated attenuation.
     - quant_thr (CI). Today a = 0.88.
   * - R15
     - A W/5 cascode-bias diode cannot give 50 mV of margin
     - pfet stack at 1.62 V: 0-16 mV at ff/85 C.
     - blocking
     - Diodes at the stacks' own densities (see R6).
     - rows ota1_sat and ota2_sat (CI); ``make crossed``.
   * - R16
     - The start-up aid leaves the CMFB capacitors charged wrongly
     - Holding only the CMFB node lets the output common mode run to a rail in reset, and
       the CMFB then recovers over about 26 cycles.
     - major
     - Full analog reset (see R7).
     - row startup (CI).
   * - R17
     - The bootstrapped-switch row held to exactly vdd, which is also the steady stress
     - The boost pfet's Vds in the open phase is vdd less 0.3 mV; the pull-down peaked at
       1.96 V at ff with W = 1 um.
     - minor
     - The row holds the settled values to vdd; the transient peak is printed; the
       pull-down is lvt W = 4.
     - row boot_stress and boot_peak_ratio (CI).
   * - R18
     - The comparator's top plates keep the last decision at a slow nfet, -40 C and 1.62 V
     - fs_1v62_m40 (``make crossed``): nominal 3 x RMS threshold error 0.535 step; the
       W=0.42 reset nfet sits below its threshold with its source at VCM, and the top
       plates were still 5 mV apart at the end of phase 2.
     - major
     - Reset nfets W=1.
     - row comp_reset (CI, the comp bench from O2's far end); ``make crossed``. Today
       0.71 uV at worst (ff_1v98_85), 1.6 uV at the crossings.
   * - R19
     - The flash's decisions in the modulator deck were numerical
     - dc run at typical in the CI run of 6f8f9c9: 52 of 256 codes outside their code's
       window, up to 1.2 steps (176 mV gave code 8); 0.81 step at ss_1v62_m40. One step of 3
       to 5 ns crossed the latch edge and the regeneration, and the trapezoidal rule rang
       through it; comparator 9 decided both ways on the same -19 mV. O2 per code read one
       boundary and missed it.
     - major
     - The command benches find the latch edge in a half-cycle timing run and put
       breakpoints from 4 ns before it to 4.2 ns after it into every cycle, by sources that
       load nothing.
     - row loop_code_err (CI, every corner): the dc bench's worst decision, the distance of
       O2 outside its code's window. Today 0.001 / 0.008 / 0.011 step at tt / ss / ff (CI
       run of 03de2d4); working runs of 64 cycles gave the codes of a run at tight
       tolerances.
   * - R20
     - The model would miss most of OTA1's sampled thermal noise
     - The ota1 bench integrated 2.1 uV of thermal noise over the band at typical, while the
       integrator samples 14.7 nV/rtHz over a 5.7 MHz loop: about 20 uV at the input, so the
       SNDR would read about 1 dB high, across the stretch line.
     - major
     - The OTA benches print the white density, the phase-2 loop's noise bandwidth and its
       noise gain; the model adds the sampled noise beside kT/C, each an estimate.
     - model bench at every corner and sample (CI, rows sndr and model_thermal); make budget.
       In the CI run of e5f1d5f: kT/C 24.0 / 19.8 / 28.1 uV and OTA1 32.0 / 27.0 / 36.4 uV
       in band at tt / ss / ff.
   * - R21
     - Thresholds known at typical timing only
     - The quant deck fixes the latch 80 ns after p1d; clkgen gives 107 ns at ss_1v62_m40 and
       64 ns at ff_1v98_85, where the nominal 3 x RMS error rose from 0.074 to 0.132 step.
     - major
     - The model bench runs clkgen at its corner and searches the thresholds with that latch.
     - model bench (CI, every corner and sample), which prints the latch it used: 80.4 /
       106.8 / 63.8 ns after p1d at tt / ss / ff in the CI run of e5f1d5f.
   * - R22
     - OTA1's phase-2 bench carried a load the product doesn't
     - Cs2 hung on O1 in the phase-2 network; int2 connects it in phase 1 only, so the
       phase-2 crossover read about 15 % low.
     - minor
     - Each network carries its own phase's load; ota2's networks likewise carry the flash's
       measured load, and its lighter margin case is named so.
     - ota1 and ota2 benches (CI). At typical the phase-2 crossover is 6.4 MHz; ota1_pm is
       unchanged because its worst case is phase 1.
   * - R23
     - The start-up figure was the bench's floor
     - 13.80 us at every corner: windows before cycle 15 always failed, and the first passing
       window held two codes decided in reset.
     - minor
     - Codes judged only on windows that begin after reset lifts; the common modes' and the
       codes' settling after release and the reset hold printed apart.
     - row startup (CI, every corner). The figure is now 15.36 us at every corner (CI run of
       e5f1d5f), the floor of one 16-cycle window after release, because the codes are right
       from the first window.
   * - R24
     - The select-timing row checked a path that does not exist
     - clk_sel_margin budgeted 100 ns of logic after lclk, but the logic decodes the flash
       before lclk; its real window, 47 / 68 / 37 ns less the decision, was unchecked.
     - major
     - The clkgen bench prints the logic's window from a comparator on its own latch; row
       clk_logic_window holds it at 30 ns, the flow's input delay; clk_sel_margin leaves
       10 ns for the registers (the flow's output delay) and 20 ns for the drivers.
     - rows clk_logic_window, clk_sel_margin, flow_setup and flow_hold (CI). In the CI run
       of e5f1d5f: window 45.0 / 64.0 / 35.6 ns at tt / ss / ff, setup slack 8.10 ns and
       hold slack 0.31 ns at the worst of slow and fast, no route violation.
   * - R25
     - The main job ended in an error on a fresh clone
     - make typ printed its rows met, then failed, because the dc bench printed no
       agree_pct.
     - blocking
     - The dc bench's model half runs the model on the same input with the block figures it
       measures at that corner, and prints agree_pct.
     - row model_agree (CI, every corner); make typ. In the CI run of e5f1d5f: 0.000 /
       0.069 / 0.069 % FS at tt / ss / ff.
   * - R26
     - The budget's thermal and 1/f terms read 3.0 dB high
     - At typical, kT/C 24.0 uV and OTA1 32.0 uV in band make 40.0 uV against a 0.4 V rms
       tone, 80.0 dB, yet budget_thermal_db printed 83.02: the term divided the tone's peak
       power (A^2) by a variance, where the spectrum compares a variance with A^2/2.
     - major
     - Every budget term is mean square. model_thermal now misses (80.01 dB, listed open);
       its planted fault catches nothing until the redesign.
     - tests of seeded white records through the terms; make budget's power sum; row
       model_thermal (CI, typical).
   * - R27
     - OTA1's sampled noise is referred to the input through Ci1 and the summing node too
     - The model multiplies OTA1's sampled noise by the noise gain times Ci1/Cs, 3.61 at
       typical; the top plates leave the summing node holding (Cs + Cdac + Cp,top) v_n at
       the end of phase 2, about 2.53 of Cs. An ideal-element integrator moves 2.533 mV a
       cycle for 1 mV at the OTA's input, not 3.603. The OTA term reads 3.1 dB high.
     - major
     - Open, with R26 and the noise redesign: the referral derived from the top plates'
       charge, and int1 on transistors run with +1 mV and -1 mV at OTA1's input and the same
       DAC selects.
     - none yet.
   * - R28
     - The segmentation loss was a noisy mean of eight draws
     - Sample 3 at typical read 1.38 dB from eight draws and 0.57 +- 0.12 dB from 64 of the
       same sequence; one draw's loss spreads about 1 dB.
     - minor
     - 64 draws, the row's figure their mean, the standard error printed beside it.
     - row seg_loss (CI, every corner and sample), seg_loss_se_db beside it. At typical, working run: 0.41 / 0.59 / 0.64 +- 0.13 dB for
       nominal devices and samples 1 and 2.
   * - R29
     - Each sample's array was the nominal one
     - The array block ran with the kit's mismatch off, while cap_mim_m3_1 draws its area
       in a sample and the sndr row names that sample's element values.
     - minor
     - The array block runs on the sample's header; the model bench prints the sample's
       coarse/fine and Cs/Ci1 ratio errors.
     - model bench (CI, every corner and sample). At typical, working run: coarse/fine -0.019 % and Cs/Ci1
       -0.027 % in sample 1.
   * - R30
     - The start-up figure was still the bench's floor
     - 15.36 us at every corner: the first 16-cycle window after the release always passed,
       and the figure took its end.
     - minor
     - The figure takes the first cycle of the first window from which every later window
       passes, so it resolves a cycle; the common modes' own settling time is printed
       beside it.
     - row startup (CI, every corner), cm_settle_us beside it. Working runs: 5.99 / 4.43 / 8.33 us at tt / ss / ff.
   * - R31
     - OTA1's sampled noise is a large share of the thermal budget
     - With R27 corrected the OTA term (22.5 uV) equals kT/C (24.0 uV) at typical, against
       the budget's half; the folding sinks and PMOS sources carry gm near the pair's.
     - major
     - Open, with the noise redesign: the ota1 bench prints each device group's share of
       the sampled noise, and the model prints its OTA term over kT/C at every corner.
     - none yet.
   * - R32
     - CI could not finish on two cores
     - The review's CI on eight cores: 4,676 s and 372.3 CPU-minutes; the dc bench 54 to 59
       minutes a corner with the model's block runs beside it; on two cores the dc corners
       alone take about 115 minutes.
     - major
     - The dc bench runs its block runs after the transistor run, one ngspice at a time;
       every run of the whole modulator takes xtrtol 3, judged against the deck at tight
       tolerances at every corner (the tracking limit of O1 and O2 is missed at typical,
       as it is by the old setting); the startup deck takes the same tolerances; the OTA
       benches reach their operating points by Newton from nodesets. The threshold search
       is unchanged after two attempts.
     - .ci/run prints CPU and wall time and the core count; make times; make dc-check.
       CI of dd716bf: 3,107 s and 251.4 CPU-minutes on 8 cores, so the 200-minute target
       is still missed; dc up to 39.1 minutes a corner.
   * - R33
     - The top netlist's logic library path is not usable as shipped
     - A deck that includes netlist/jinreq.spice loads $ROOT/build/cosim/jinreq_cosim.so
       literally: ngspice does not expand $ROOT, so d_cosim fails to load.
     - minor
     - The README says to replace $ROOT with the checkout's path.
     - none: a document change.
