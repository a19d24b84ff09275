* clkgen: non-overlapping two-phase clocks with early and late phases, comparator and logic clocks

* ---- gates (one finger each: ad = as = 0.29 W, pd = ps = 2 (W + 0.29)) --------

* inverter, standard Vt; default 0.42/1 is the unit gate (pfet ~2.4x for equal edges)
.subckt clkgen_inv a y vdd vss wn=0.42 wp=1 lgn=0.15 lgp=0.15
XMN y a vss vss sky130_fd_pr__nfet_01v8 L={lgn} W={wn} nf=1 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMP y a vdd vdd sky130_fd_pr__pfet_01v8 L={lgp} W={wp} nf=1 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends clkgen_inv

* inverter, low Vt, to read a slow RC ramp.  At ss_1v62_m40 a standard-Vt pair is
* barely on at mid-rail (Vtn + |Vtp| ~ VDD) and added 1.5 ns of its own, spread
* over the corners; low-Vt devices switch sharply near VDD/2 everywhere.  The pfet
* is L = 0.5 (not the 0.35 minimum): at ff_1v98_85 it cut the leakage from 8 to 3 uA.
.subckt clkgen_invl a y vdd vss wn=0.84 wp=3
XMN y a vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W={wn} nf=1 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMP y a vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.5 W={wp} nf=1 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends clkgen_invl

* NOR2, y = !(a | b): series pfets twice the inverter's width
.subckt clkgen_nor2 a b y vdd vss wn=0.42 wp=2
XMNA y a vss vss sky130_fd_pr__nfet_01v8 L=0.15 W={wn} nf=1 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMNB y b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W={wn} nf=1 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMPA m a vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W={wp} nf=1 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XMPB y b m vdd sky130_fd_pr__pfet_01v8 L=0.15 W={wp} nf=1 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends clkgen_nor2

* NAND2, y = !(a & b): series nfets twice the inverter's width
.subckt clkgen_nand2 a b y vdd vss wn=0.84 wp=1
XMNA y a m vss sky130_fd_pr__nfet_01v8 L=0.15 W={wn} nf=1 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMNB m b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W={wn} nf=1 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMPA y a vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W={wp} nf=1 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XMPB y b vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W={wp} nf=1 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends clkgen_nand2

* RC delay, non-inverting: two sections of res_high_po into a MIM capacitor, each
* read by a low-Vt inverter.  Gate delays spread 2.5x from ff_1v98_85 to
* ss_1v62_m40, more than the 2-5 ns early window allows; poly resistance and MIM
* capacitance move together by less (RC 1.6x, the poly's positive TC working
* against the corner), so the delay is set by RC.  One section carries a rising
* and the other a falling ramp, so a shift of the reading inverter's threshold
* lengthens one and shortens the other.  The drivers (2/5) stay well under the
* resistor (R ~ 8-25 kOhm), so their corner spread adds little.  cs >= 10 um keeps
* the MIM edge term (dw) small against its area term.
.subckt clkgen_dly a y vdd vss rl=8 cs=10 wn2=2 wp2=7 wn3=0.84 wp3=3
XI1 a m1 vdd vss clkgen_inv wn=2 wp=5
XR1 m1 r1 vss sky130_fd_pr__res_high_po_0p35 l={rl} mult=1
XC1 r1 vss sky130_fd_pr__cap_mim_m3_1 W={cs} L={cs} MF=1
XI2 r1 m2 vdd vss clkgen_invl wn={wn2} wp={wp2}
XR2 m2 r2 vss sky130_fd_pr__res_high_po_0p35 l={rl} mult=1
XC2 r2 vss sky130_fd_pr__cap_mim_m3_1 W={cs} L={cs} MF=1
XI3 r2 m3 vdd vss clkgen_invl wn={wn3} wp={wp3}
XI4 m3 y vdd vss clkgen_inv wn=0.84 wp=2
.ends clkgen_dly

* output driver, non-inverting: 0.5 pF with edges <= 2 ns at ss_1v62_m40
* (1.1 ns reached); fan-out ~4 from the 0.84/2 pre-driver to the 3.5/8 output
.subckt clkgen_drv a y vdd vss
XI1 a m vdd vss clkgen_inv wn=0.84 wp=2
XI2 m y vdd vss clkgen_inv wn=3.5 wp=8
Cw_out y vss 10f $ estimated wire load
.ends clkgen_drv

* ---- the generator ------------------------------------------------------------
.subckt clkgen clk rst_n p1 p1d p1b p1db p2 p2d p2b p2db latch lclk rst vdd vss

* input: CLK (through the source's 50 ohm) squared up, complement and true
XIN0 clk ckb vdd vss clkgen_inv wn=0.84 wp=2
XIN1 ckb ck vdd vss clkgen_inv wn=0.84 wp=2

* cross-coupled NORs: phase 1 needs CLK high and phase 2's feedback low, and the
* other way round; the loop sets a defined state from the first CLK level
XNOR1 ckb fb2 n1a vdd vss clkgen_nor2
XNOR2 ck fb1 n2a vdd vss clkgen_nor2

* phase 1: n1c early tap (p1), n1e delayed tap (p1d), n1g comparator clock tap
XA1 n1a n1b vdd vss clkgen_inv
XB1 n1b n1c vdd vss clkgen_inv wn=0.84 wp=2
* early delay p1 -> p1d: 3.4 ns at tt (2.8 ff, 4.4 ss); rl = 8 um of 0.35 um poly
XE1 n1c n1e vdd vss clkgen_dly rl=8 cs=10
* comparator clock: latch = p1d AND p1d delayed
* The comparators' bottom plates step onto the ladder taps at p1d, and the taps need
* about 80 ns to recover before the decision. The delay is an RC of the ladder's own poly
* and MIM, so it tracks the taps' recovery over the corners. Small readers keep the
* crowbar current of the slow ramps down.
XL1 n1e n1l vdd vss clkgen_dly rl=42 cs=24 wn2=0.42 wp2=1.5 wn3=0.42 wp3=1.5
XG1 n1l n1e n1f vdd vss clkgen_nand2
XH1 n1f n1g vdd vss clkgen_inv wn=0.84 wp=2
* complements: one inverter from the same tap, then the same driver (skew < 0.3 ns)
XC1 n1c n1cb vdd vss clkgen_inv wn=0.84 wp=2
XD1 n1e n1eb vdd vss clkgen_inv wn=0.84 wp=2
XO1 n1c p1 vdd vss clkgen_drv
XO2 n1cb p1b vdd vss clkgen_drv
XO3 n1e p1d vdd vss clkgen_drv
XO4 n1eb p1db vdd vss clkgen_drv
XO5 n1g latch vdd vss clkgen_drv
* feedback taken from the p1d pin, so phase 2 waits for p1d itself; non-overlap
* delay 9.7 ns at tt (7.8 ff, 12.1 ss) with rl = 26 um
XF1 p1d fb1 vdd vss clkgen_dly rl=26 cs=10
Cw_n1c n1c vss 5f $ estimated wire load
Cw_n1e n1e vss 5f $ estimated wire load
Cw_fb1 fb1 vss 10f $ estimated wire load

* phase 2, the mirror of phase 1 (no comparator clock)
XA2 n2a n2b vdd vss clkgen_inv
XB2 n2b n2c vdd vss clkgen_inv wn=0.84 wp=2
XE2 n2c n2e vdd vss clkgen_dly rl=8 cs=10
* the load of XL1 and XG1 on n1e, for equal early delays in both phases
XG2 n2e n2f vdd vss clkgen_inv wn=2.84 wp=6
XC2 n2c n2cb vdd vss clkgen_inv wn=0.84 wp=2
XD2 n2e n2eb vdd vss clkgen_inv wn=0.84 wp=2
XO6 n2c p2 vdd vss clkgen_drv
XO7 n2cb p2b vdd vss clkgen_drv
XO8 n2e p2d vdd vss clkgen_drv
XO9 n2eb p2db vdd vss clkgen_drv
XF2 p2d fb2 vdd vss clkgen_dly rl=26 cs=10
Cw_n2c n2c vss 5f $ estimated wire load
Cw_n2e n2e vss 5f $ estimated wire load
Cw_fb2 fb2 vss 10f $ estimated wire load

* logic clock: latch's rise is delayed by a slow pull-down, a long nfet (7/0.42,
* ~5 uA) discharging a MIM capacitor (12 x 12 um, ~0.3 pF); a 2 um pfet restores
* the node in a few ns while latch is low.  Long-channel current falls with
* temperature as its threshold does, so the delay spreads only 1.8x over the
* corners: 47 ns at tt, 37 ns at ff, 68 ns at ss (selects settled 112 ns before
* phase 2 at ss with 100 ns of logic).  lclk = latch AND late, so it falls with latch.
XMS1 ns n1g vss vss sky130_fd_pr__nfet_01v8 L=7 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMS2 ns n1g vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCS ns vss sky130_fd_pr__cap_mim_m3_1 W=12 L=12 MF=1
* long-L reader (1/1 um): limits the crowbar current through the 50 ns ramp
XS1 ns nsb vdd vss clkgen_inv wn=0.42 wp=1 lgn=1 lgp=1
XS2 nsb n1g lkn vdd vss clkgen_nand2
XS3 lkn lk vdd vss clkgen_inv wn=0.84 wp=2
XO10 lk lclk vdd vss clkgen_drv
Cw_n1g n1g vss 5f $ estimated wire load
Cw_n1l n1l vss 5f $ estimated wire load

* reset for the OTAs' start-up presets
XRST rst_n rst vdd vss clkgen_inv
Cw_rst rst vss 20f $ estimated wire load
.ends clkgen
