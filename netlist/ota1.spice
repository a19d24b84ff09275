* ota1: first-integrator OTA, folded cascode with switched-capacitor CMFB
.subckt ota1 inp inn outp outn vcm p1 p2 rst vbn vbp vbcn vbcp vdd vss

* tail
XMT  tail vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=320 nf=40 ad=46.4 as=48.72 pd=331.6 ps=348.2

* input pair, large for 1/f noise
XM1  xn inp tail tail sky130_fd_pr__pfet_01v8_lvt L=2 W=240 nf=24 ad=34.8 as=37.7 pd=247 ps=267.5
XM2  xp inn tail tail sky130_fd_pr__pfet_01v8_lvt L=2 W=240 nf=24 ad=34.8 as=37.7 pd=247 ps=267.5

* folding sinks
* Long sinks keep their 1/f noise below the input pair's, because they carry its current too.
XM3  xn cmg vss vss sky130_fd_pr__nfet_01v8_lvt L=10 W=150 nf=10 ad=21.75 as=26.1 pd=152.9 ps=183.5
XM4  xp cmg vss vss sky130_fd_pr__nfet_01v8_lvt L=10 W=150 nf=10 ad=21.75 as=26.1 pd=152.9 ps=183.5

* sink gate line
* The bench breaks the CM loop at this resistor, since all common-mode loops pass through it.
XRg  cmc cmg vss sky130_fd_pr__res_high_po W=5 L=1

* NMOS cascodes
XM5  outn vbcn xn vss sky130_fd_pr__nfet_01v8_lvt L=2 W=80 nf=12 ad=11.6 as=13.53 pd=83.48 ps=97.39
XM6  outp vbcn xp vss sky130_fd_pr__nfet_01v8_lvt L=2 W=80 nf=12 ad=11.6 as=13.53 pd=83.48 ps=97.39

* PMOS current sources
XM7  yn vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=112 nf=14 ad=16.24 as=18.56 pd=116.1 ps=132.6
XM8  yp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=112 nf=14 ad=16.24 as=18.56 pd=116.1 ps=132.6

* PMOS cascodes
XM9  outn vbcp yn vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=144 nf=24 ad=20.88 as=22.62 pd=151 ps=163.5
XM10 outp vbcp yp vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=144 nf=24 ad=20.88 as=22.62 pd=151 ps=163.5

* CMFB sense capacitors
XCcp outp cmc sky130_fd_pr__cap_mim_m3_1 W=12.1 L=12.1
XCcn outn cmc sky130_fd_pr__cap_mim_m3_1 W=12.1 L=12.1

* CMFB refresh capacitors
XCrp rpt rpb sky130_fd_pr__cap_mim_m3_1 W=8.51 L=8.51
XCrn rnt rnb sky130_fd_pr__cap_mim_m3_1 W=8.51 L=8.51

* phase complements
XI1P p1b p1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XI1N p1b p1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XI2P p2b p2 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XI2N p2b p2 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* CMFB switches, refresh capacitors across the outputs in phase 1
* The switches at the outputs and at vcm are transmission gates because a lone lvt nfet does
* not pass 1.1 V at ss_1v62_m40.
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
.ends ota1
