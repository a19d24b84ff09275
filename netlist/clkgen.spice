* clkgen: non-overlapping two-phase clocks, comparator and logic clocks

* gate cells

* inverter, standard Vt
.subckt clkgen_inv a y vdd vss wn=0.42 wp=1 lgn=0.15 lgp=0.15
XMN y a vss vss sky130_fd_pr__nfet_01v8 L={lgn} W={wn} nf=1 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMP y a vdd vdd sky130_fd_pr__pfet_01v8 L={lgp} W={wp} nf=1 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends clkgen_inv

* inverter, low Vt, to read a slow RC ramp
* At ss_1v62_m40 a standard-Vt pair is barely on at mid-rail and adds a delay of its own,
* while low-Vt devices switch sharply near vdd/2 at all corners. The pfet is longer than the
* minimum to cut its leakage at ff_1v98_85.
.subckt clkgen_invl a y vdd vss wn=0.84 wp=3
XMN y a vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W={wn} nf=1 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMP y a vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.5 W={wp} nf=1 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends clkgen_invl

* NOR2
.subckt clkgen_nor2 a b y vdd vss wn=0.42 wp=2
XMNA y a vss vss sky130_fd_pr__nfet_01v8 L=0.15 W={wn} nf=1 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMNB y b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W={wn} nf=1 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMPA m a vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W={wp} nf=1 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XMPB y b m vdd sky130_fd_pr__pfet_01v8 L=0.15 W={wp} nf=1 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends clkgen_nor2

* NAND2
.subckt clkgen_nand2 a b y vdd vss wn=0.84 wp=1
XMNA y a m vss sky130_fd_pr__nfet_01v8 L=0.15 W={wn} nf=1 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMNB m b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W={wn} nf=1 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMPA y a vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W={wp} nf=1 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XMPB y b vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W={wp} nf=1 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends clkgen_nand2

* RC delay, non-inverting
* The delay is set by poly and MIM, because gate delays spread too far over the corners for
* the early window and RC moves less. One section ramps up and the other down, so a shift in
* the reader's threshold lengthens one and shortens the other. cs stays at 10 um or more to
* keep the MIM edge term small against its area term.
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

* output driver, non-inverting
.subckt clkgen_drv a y vdd vss
XI1 a m vdd vss clkgen_inv wn=0.84 wp=2
XI2 m y vdd vss clkgen_inv wn=3.5 wp=8
Cw_out y vss 10f $ estimated wire load
.ends clkgen_drv

* generator
.subckt clkgen clk rst_n p1 p1d p1b p1db p2 p2d p2b p2db latch lclk rst vdd vss

* input buffer
XIN0 clk ckb vdd vss clkgen_inv wn=0.84 wp=2
XIN1 ckb ck vdd vss clkgen_inv wn=0.84 wp=2

* cross-coupled NORs
* The loop takes a defined state from the first CLK level.
XNOR1 ckb fb2 n1a vdd vss clkgen_nor2
XNOR2 ck fb1 n2a vdd vss clkgen_nor2

* phase 1
XA1 n1a n1b vdd vss clkgen_inv
XB1 n1b n1c vdd vss clkgen_inv wn=0.84 wp=2
* early delay, p1 to p1d
XE1 n1c n1e vdd vss clkgen_dly rl=8 cs=10
* comparator clock, p1d AND delayed p1d
* The comparators' bottom plates step onto the ladder taps at p1d, and the taps must recover
* before the decision. This delay uses the ladder's poly and MIM to track that recovery over
* the corners, with small readers to limit crowbar current on the slow ramps.
XL1 n1e n1l vdd vss clkgen_dly rl=42 cs=24 wn2=0.42 wp2=1.5 wn3=0.42 wp3=1.5
XG1 n1l n1e n1f vdd vss clkgen_nand2
XH1 n1f n1g vdd vss clkgen_inv wn=0.84 wp=2
* complements from the same taps
XC1 n1c n1cb vdd vss clkgen_inv wn=0.84 wp=2
XD1 n1e n1eb vdd vss clkgen_inv wn=0.84 wp=2
XO1 n1c p1 vdd vss clkgen_drv
XO2 n1cb p1b vdd vss clkgen_drv
XO3 n1e p1d vdd vss clkgen_drv
XO4 n1eb p1db vdd vss clkgen_drv
XO5 n1g latch vdd vss clkgen_drv
* non-overlap delay
* The feedback is taken from the p1d pin so that phase 2 waits for p1d itself.
XF1 p1d fb1 vdd vss clkgen_dly rl=26 cs=10
Cw_n1c n1c vss 5f $ estimated wire load
Cw_n1e n1e vss 5f $ estimated wire load
Cw_fb1 fb1 vss 10f $ estimated wire load

* phase 2, without a comparator clock
XA2 n2a n2b vdd vss clkgen_inv
XB2 n2b n2c vdd vss clkgen_inv wn=0.84 wp=2
XE2 n2c n2e vdd vss clkgen_dly rl=8 cs=10
* dummy load matching XL1 and XG1, for equal early delays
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

* logic clock, latch AND delayed latch
* A long nfet discharging a MIM capacitor sets the delay. Its current falls with temperature
* as its threshold does, which keeps the spread of the delay over the corners small.
XMS1 ns n1g vss vss sky130_fd_pr__nfet_01v8 L=7 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMS2 ns n1g vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCS ns vss sky130_fd_pr__cap_mim_m3_1 W=12 L=12 MF=1
* long-L reader, to limit crowbar current on the slow ramp
XS1 ns nsb vdd vss clkgen_inv wn=0.42 wp=1 lgn=1 lgp=1
XS2 nsb n1g lkn vdd vss clkgen_nand2
XS3 lkn lk vdd vss clkgen_inv wn=0.84 wp=2
XO10 lk lclk vdd vss clkgen_drv
Cw_n1g n1g vss 5f $ estimated wire load
Cw_n1l n1l vss 5f $ estimated wire load

* reset for the OTA presets
XRST rst_n rst vdd vss clkgen_inv
Cw_rst rst vss 20f $ estimated wire load
.ends clkgen
