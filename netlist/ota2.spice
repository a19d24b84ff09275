* ota2: second-integrator OTA of jinreq, ota1 scaled to half current.
* PMOS-input folded cascode, fully differential, with a switched-capacitor common-mode
* loop (Castello): sense caps Cc from each output to the control node cmc, which drives the
* NMOS folding sinks; refresh caps Cr charged to (vcm - vbn) in phase 1 and put across
* output/cmc in phase 2, so that no CMFB charge moves O2 in phase 1, when it is held and the
* comparators latch. In balance cmc = vbn and the output common mode equals vcm.
* Inputs sit at VCMI = 0.35 V, outputs at VCM = 0.8 V. outp rises when inp rises above inn.
* It takes the same bias voltages as ota1 (same current densities, half the widths).
* Currents (typical, 10 uA into the bias cell): tail 40 uA, each output branch 14 uA,
* each folding sink 34 uA; 68 uA from vdd (0.122 mW at 1.8 V).
* Its noise is shaped by the first integrator, so its input pair is small (low input C).
* Junctions: shared-diffusion strips 0.29 um wide (ad = 0.29 W/nf x drain strips).
.subckt ota2 inp inn outp outn vcm p1 p2 rst vbn vbp vbcn vbcp vdd vss

* tail: 40 uA, 2 um of W per uA at L = 2 um as the bias diode (Vov near 0.18 V)
XMT  tail vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=80 nf=10 ad=11.6 as=13.92 pd=82.9 ps=99.48

* input pair: lvt PMOS in weak inversion at VCMI = 0.35 V, body on the tail (own well);
* 96 x 1 um keeps the input C near 0.1 pF against the 0.5 pF of Ci2
XM1  xn inp tail tail sky130_fd_pr__pfet_01v8_lvt L=1 W=96 nf=12 ad=13.92 as=16.24 pd=99.48 ps=116.1
XM2  xp inn tail tail sky130_fd_pr__pfet_01v8_lvt L=1 W=96 nf=12 ad=13.92 as=16.24 pd=99.48 ps=116.1

* folding sinks, driven by the CMFB node: 34 uA each (3.4x the bias diode, L = 10 um as it)
XM3  xn cmg vss vss sky130_fd_pr__nfet_01v8_lvt L=10 W=51 nf=3 ad=9.86 as=9.86 pd=69.16 ps=69.16
XM4  xp cmg vss vss sky130_fd_pr__nfet_01v8_lvt L=10 W=51 nf=3 ad=9.86 as=9.86 pd=69.16 ps=69.16

* sink gate line, about 150 Ohm (5 x 1 um of high_po): its pole with the 4.6 pF of sink gates
* lies near 230 MHz; every common-mode loop passes through it, so the loop bench breaks the
* CM loop here
XRg  cmc cmg vss sky130_fd_pr__res_high_po W=5 L=1

* NMOS cascodes: 14 uA, Vov near 0.1 V (same density as ota1's)
XM5  outn vbcn xn vss sky130_fd_pr__nfet_01v8_lvt L=1 W=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XM6  outp vbcn xp vss sky130_fd_pr__nfet_01v8_lvt L=1 W=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16

* PMOS current sources: 14 uA each, same density as the tail and the bias diode
XM7  yn vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=28 nf=4 ad=4.06 as=6.09 pd=29.16 ps=43.74
XM8  yp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=28 nf=4 ad=4.06 as=6.09 pd=29.16 ps=43.74

* PMOS cascodes: Vov near 0.12 V so that the output reaches 1.15 V at 1.62 V supply
XM9  outn vbcp yn vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=24 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
XM10 outp vbcp yp vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=24 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74

* CMFB sense caps, 0.15 pF each (8.51 x 8.51 um): 0.15 pF of DM load on each output
XCcp outp cmc sky130_fd_pr__cap_mim_m3_1 W=8.51 L=8.51
XCcn outn cmc sky130_fd_pr__cap_mim_m3_1 W=8.51 L=8.51

* CMFB refresh caps, 75 fF each (5.97 x 5.97 um): half of Cc, 1/3 of the error each cycle
XCrp rpt rpb sky130_fd_pr__cap_mim_m3_1 W=5.97 L=5.97
XCrn rnt rnb sky130_fd_pr__cap_mim_m3_1 W=5.97 L=5.97

* CMFB switches as in ota1: lvt transmission gates (local inverters make the PMOS phases)
* where they meet an output or vcm, single lvt NMOS at cmc and vbn.
* Phase 2 puts Cr across output/cmc, phase 1 recharges Cr between vcm and vbn.
XI1P p1b p1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XI1N p1b p1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XI2P p2b p2 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XI2N p2b p2 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS1  outp p2  rpt vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS1P outp p2b rpt vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XS3  outn p2  rnt vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS3P outn p2b rnt vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XS5  rpt  p1  vcm vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS5P rpt  p1b vcm vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XS7  rnt  p1  vcm vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS7P rnt  p1b vcm vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XS2  rpb  p2  cmc vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS4  rnb  p2  cmc vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS6  rpb  p1  vbn vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS8  rnb  p1  vbn vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* start-up preset of the CMFB node while reset is asserted
XPR  cmc  rst  vbn  vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* estimated wire loads
Cw_tail tail vss 10f   $ estimated wire load
Cw_xp   xp   vss 10f   $ estimated wire load
Cw_xn   xn   vss 10f   $ estimated wire load
Cw_cmc  cmc  vss 10f   $ estimated wire load
Cw_outp outp vss 20f   $ estimated wire load
Cw_outn outn vss 20f   $ estimated wire load
.ends ota2
