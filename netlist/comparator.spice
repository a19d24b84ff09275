* comparator: sampled, reference-subtracted StrongARM with an SR latch
.subckt comparator inp inn refp refn vcm p1d p1db p2 p2d p2db clk q qb vdd vss

* sampling capacitors, top plates on the input gates
XCL gl bl sky130_fd_pr__cap_mim_m3_1 W=7 L=7
XCR gr br sky130_fd_pr__cap_mim_m3_1 W=7 L=7

* top plates to VCM on the early phase
* W = 1 clears the last decision's level by the end of phase 2, because a slow nfet with its
* source at VCM sits at its threshold at -40 C and 1.62 V.
XRL gl p2 vcm vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRR gr p2 vcm vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* bottom plates on the signal in phase 2
XSLN bl p2d inp vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSLP bl p2db inp vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=6 ad=1.74 as=1.74 pd=12.58 ps=12.58
XSRN br p2d inn vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSRP br p2db inn vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=6 ad=1.74 as=1.74 pd=12.58 ps=12.58

* bottom plates on the references in phase 1
* The pfet is sized for the same on-resistance at 0.52 and 1.08 V, the mirror levels of the
* two bottom plates about VCM, because the input pair's kick at the latch edge flows here.
XTLN bl p1d refp vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTLP bl p1db refp vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=12 ad=3.48 as=3.48 pd=24.58 ps=24.58
XTRN br p1d refn vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTRP br p1db refn vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=12 ad=3.48 as=3.48 pd=24.58 ps=24.58

* input pair
* gl falls as inp rises, so gl drives the right drain and gr the left.
XM1 dl gr cs vss sky130_fd_pr__nfet_01v8 L=1 W=6 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
XM2 dr gl cs vss sky130_fd_pr__nfet_01v8 L=1 W=6 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
XMT cs clk vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* regenerative latch
XMNL ol or dl vss sky130_fd_pr__nfet_01v8 L=0.6 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNR or ol dr vss sky130_fd_pr__nfet_01v8 L=0.6 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPL ol or vdd vdd sky130_fd_pr__pfet_01v8 L=0.3 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPR or ol vdd vdd sky130_fd_pr__pfet_01v8 L=0.3 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* precharge
XRPL ol clk vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.24 as=0.24 pd=2.26 ps=2.26
XRPR or clk vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.24 as=0.24 pd=2.26 ps=2.26
XRDL dl clk vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.24 as=0.24 pd=2.26 ps=2.26
XRDR dr clk vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.24 as=0.24 pd=2.26 ps=2.26

* output inverters
* Both start each decision from the same state, which keeps the SR latch's load independent
* of the last decision and avoids hysteresis.
XILP nl ol vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
XILN nl ol vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 ad=0.24 as=0.24 pd=2.26 ps=2.26
XIRP nr or vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
XIRN nr or vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 ad=0.24 as=0.24 pd=2.26 ps=2.26

* NOR SR latch, skewed towards q = 0 at power-up
XS1 x1 nr vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS2 sq sqb x1 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS3 sq nr vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS4 sq sqb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 ad=0.24 as=0.24 pd=2.26 ps=2.26
XS5 x2 nl vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.5 ad=0.44 as=0.44 pd=3.58 ps=3.58
XS6 sqb sq x2 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.5 ad=0.44 as=0.44 pd=3.58 ps=3.58
XS7 sqb nl vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS8 sqb sq vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42

* output buffers
XBQP q sqb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBQN q sqb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBBP qb sq vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBBN qb sq vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* estimated wire loads
Cw_gl gl vss 2f
Cw_gr gr vss 2f
Cw_bl bl vss 5f
Cw_br br vss 5f
Cw_ol ol vss 1f
Cw_or or vss 1f
Cw_dl dl vss 1f
Cw_dr dr vss 1f
.ends comparator
