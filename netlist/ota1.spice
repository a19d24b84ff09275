* ota1: first-integrator OTA of jinreq.
* PMOS-input folded cascode, fully differential, with a switched-capacitor common-mode
* loop (Castello): sense caps Cc from each output to the control node cmc, which drives the
* NMOS folding sinks; refresh caps Cr charged to (vcm - vbn) in phase 2 and put across
* output/cmc in phase 1. In balance cmc = vbn and the output common mode equals vcm.
* Inputs sit at VCMI = 0.35 V, outputs at VCM = 0.8 V. outp rises when inp rises above inn.
* Currents (typical, 10 uA into the bias cell): tail 80 uA, each output branch 28 uA,
* each folding sink 68 uA; 136 uA from vdd (0.245 mW at 1.8 V).
* Junctions: shared-diffusion strips 0.29 um wide (ad = 0.29 W/nf x drain strips).
.subckt ota1 inp inn outp outn vcm p1 p2 rst vbn vbp vbcn vbcp vdd vss

* tail: 80 uA, 2 um of W per uA at L = 2 um as the bias diode (Vov near 0.18 V); long L for ro
XMT  tail vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=160 nf=20 ad=23.2 as=25.52 pd=165.8 ps=182.4

* input pair: lvt PMOS in weak inversion at VCMI = 0.35 V, body on the tail (own well);
* 240 x 2 um each for 1/f noise (about 1.2 uV rms in band each at 27 C) and for ro (the
* fold node's resistance)
XM1  xn inp tail tail sky130_fd_pr__pfet_01v8_lvt L=2 W=240 nf=24 ad=34.8 as=37.7 pd=247 ps=267.5
XM2  xp inn tail tail sky130_fd_pr__pfet_01v8_lvt L=2 W=240 nf=24 ad=34.8 as=37.7 pd=247 ps=267.5

* folding sinks, driven by the CMFB node: 68 uA each at Vov near 0.2 V (6.8x the bias diode);
* they carry the input current too, so their 1/f dominates unless large: lvt NMOS has about
* 4x less in-band 1/f than nfet_01v8, and 102 x 10 um brings the pair near 2.7 uV rms
* (input-referred, 20 Hz-20 kHz, 27 C)
XM3  xn cmg vss vss sky130_fd_pr__nfet_01v8_lvt L=10 W=102 nf=6 ad=14.79 as=19.72 pd=103.7 ps=138.3
XM4  xp cmg vss vss sky130_fd_pr__nfet_01v8_lvt L=10 W=102 nf=6 ad=14.79 as=19.72 pd=103.7 ps=138.3

* sink gate line, about 150 Ohm (5 x 1 um of high_po): its pole with the 9 pF of sink gates
* lies near 120 MHz, far above the CM crossover; every common-mode loop passes through it,
* so the loop bench breaks the CM loop here
XRg  cmc cmg vss sky130_fd_pr__res_high_po W=5 L=1

* NMOS cascodes: 28 uA, Vov near 0.1 V; L = 1 um for gain (the fold-node pole still leaves
* 78 deg of DM margin in phase 1)
XM5  outn vbcn xn vss sky130_fd_pr__nfet_01v8_lvt L=1 W=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
XM6  outp vbcn xp vss sky130_fd_pr__nfet_01v8_lvt L=1 W=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74

* PMOS current sources: 28 uA each, same density as the tail and the bias diode; Vov near
* 0.18 V leaves room for the cascode at 1.62 V with the output at 1.1 V
XM7  yn vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=56 nf=8 ad=8.12 as=10.15 pd=58.32 ps=72.9
XM8  yp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=56 nf=8 ad=8.12 as=10.15 pd=58.32 ps=72.9

* PMOS cascodes: Vov near 0.12 V so that the output reaches 1.1 V at 1.62 V supply; L = 1 um
* because lvt PMOS at 0.5 um gives an intrinsic gain near 20 only
XM9  outn vbcp yn vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=48 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9
XM10 outp vbcp yp vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=48 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9

* CMFB sense caps, 0.3 pF each (12.1 x 12.1 um): they load each output by 0.3 pF in DM;
* about 0.06 of the output CM reaches cmc past the 9 pF of sink gates, which puts the CM
* crossover at 1-4 MHz with about 85 deg of margin
XCcp outp cmc sky130_fd_pr__cap_mim_m3_1 W=12.1 L=12.1
XCcn outn cmc sky130_fd_pr__cap_mim_m3_1 W=12.1 L=12.1

* CMFB refresh caps, 0.15 pF each (8.51 x 8.51 um): half of Cc, about 1/3 of the error
* removed each cycle
XCrp rpt rpb sky130_fd_pr__cap_mim_m3_1 W=8.51 L=8.51
XCrn rnt rnb sky130_fd_pr__cap_mim_m3_1 W=8.51 L=8.51

* CMFB switches. p1, p2 come without complements; a single lvt NMOS with its gate at 1.62 V
* (ss, -40 C) does not pass an output at 1.1 V (the CM error reached 137 mV), so every switch
* that meets an output or vcm is an lvt transmission gate, its PMOS driven by a local
* inverter; the switches at cmc and vbn (near 0.65 V) stay single lvt NMOS.
* Phase 1 puts Cr across output/cmc (OTA1 holds in phase 1), phase 2 recharges Cr
* between vcm and vbn.
XI1P p1b p1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XI1N p1b p1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XI2P p2b p2 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XI2N p2b p2 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS1  outp p1  rpt vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS1P outp p1b rpt vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XS3  outn p1  rnt vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS3P outn p1b rnt vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XS5  rpt  p2  vcm vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS5P rpt  p2b vcm vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XS7  rnt  p2  vcm vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS7P rnt  p2b vcm vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XS2  rpb  p1  cmc vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS4  rnb  p1  cmc vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS6  rpb  p2  vbn vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS8  rnb  p2  vbn vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* start-up preset of the CMFB node while reset is asserted
XPR  cmc  rst  vbn  vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* estimated wire loads
Cw_tail tail vss 10f   $ estimated wire load
Cw_xp   xp   vss 10f   $ estimated wire load
Cw_xn   xn   vss 10f   $ estimated wire load
Cw_cmc  cmc  vss 10f   $ estimated wire load
Cw_outp outp vss 20f   $ estimated wire load
Cw_outn outn vss 20f   $ estimated wire load
.ends ota1
