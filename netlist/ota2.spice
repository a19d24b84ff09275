* ota2: second-integrator OTA, folded cascode with switched-capacitor CMFB
.subckt ota2 inp inn outp outn vcm p1 p2 rst vbn vbp vbcn vbcp vdd vss

* tail
XMT  tail vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=176 nf=22 ad=25.52 as=27.84 pd=182.4 ps=199

* input pair
* Short and wide for gm at a small gate capacitance, because O2 must settle into the flash's
* sampling capacitors within phase 2.
XM1  xn inp tail tail sky130_fd_pr__pfet_01v8_lvt L=0.5 W=150 nf=16 ad=21.75 as=24.47 pd=154.6 ps=174
XM2  xp inn tail tail sky130_fd_pr__pfet_01v8_lvt L=0.5 W=150 nf=16 ad=21.75 as=24.47 pd=154.6 ps=174

* folding sinks
XM3  xn cmg vss vss sky130_fd_pr__nfet_01v8_lvt L=10 W=75 nf=5 ad=13.05 as=13.05 pd=91.74 ps=91.74
XM4  xp cmg vss vss sky130_fd_pr__nfet_01v8_lvt L=10 W=75 nf=5 ad=13.05 as=13.05 pd=91.74 ps=91.74

* sink gate line
* The bench breaks the CM loop at this resistor, since all common-mode loops pass through it.
XRg  cmc cmg vss sky130_fd_pr__res_high_po W=5 L=1

* NMOS cascodes
XM5  outn vbcn xn vss sky130_fd_pr__nfet_01v8_lvt L=1.5 W=26 nf=4 ad=3.77 as=5.655 pd=27.16 ps=40.74
XM6  outp vbcn xp vss sky130_fd_pr__nfet_01v8_lvt L=1.5 W=26 nf=4 ad=3.77 as=5.655 pd=27.16 ps=40.74

* PMOS current sources
XM7  yn vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=48 nf=6 ad=6.96 as=9.28 pd=49.74 ps=66.32
XM8  yp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=48 nf=6 ad=6.96 as=9.28 pd=49.74 ps=66.32

* PMOS cascodes
XM9  outn vbcp yn vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=60 nf=10 ad=8.7 as=10.44 pd=62.9 ps=75.48
XM10 outp vbcp yp vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=60 nf=10 ad=8.7 as=10.44 pd=62.9 ps=75.48

* CMFB sense capacitors
XCcp outp cmc sky130_fd_pr__cap_mim_m3_1 W=8.51 L=8.51
XCcn outn cmc sky130_fd_pr__cap_mim_m3_1 W=8.51 L=8.51

* CMFB refresh capacitors
XCrp rpt rpb sky130_fd_pr__cap_mim_m3_1 W=5.97 L=5.97
XCrn rnt rnb sky130_fd_pr__cap_mim_m3_1 W=5.97 L=5.97

* phase complements
XI1P p1b p1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XI1N p1b p1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XI2P p2b p2 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XI2N p2b p2 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* CMFB switches, refresh capacitors across the outputs in phase 2
* O2 is held for the comparators in phase 1, so no CMFB charge may reach it then.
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

* reset presets
* The outputs are preset through transmission gates because a lone lvt nfet barely passes
* VCM while the supply comes up.
XI3P rstb rst vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XI3N rstb rst vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPR  cmc  rst  vbn vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPOP outp rst  vcm vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XPOQ outp rstb vcm vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XPON outn rst  vcm vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XPOR outn rstb vcm vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

* estimated wire loads
Cw_tail tail vss 10f
Cw_xp   xp   vss 10f
Cw_xn   xn   vss 10f
Cw_cmc  cmc  vss 10f
Cw_outp outp vss 20f
Cw_outn outn vss 20f
.ends ota2
