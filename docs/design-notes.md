# jinreq design notes

Each design failure met on the way, with its cause and fix. Figures are schematic figures
from `signoff sim` runs at the corner named, unless a note says otherwise.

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
