* int2: second integrator with feed-forward from I1
.subckt int2 o1p o1n o2p o2n vcm vcmi p1 p1d p1b p1db p2 p2d p2b p2db rst vbn vbp vbcn vbcp vdd vss

* Cs2
XCS2P t2p b2p sky130_fd_pr__cap_mim_m3_1 W=13.54 L=13.54 mult=1
XCS2N t2n b2n sky130_fd_pr__cap_mim_m3_1 W=13.54 L=13.54 mult=1

* Ci2
XCI2P s2p o2p sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66 mult=1
XCI2N s2n o2n sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66 mult=1

* Cff, crossed
* Each side takes the opposite side of I1 to make O2 move the same way as I1. Wired the other
* way, the loop's poles leave the unit circle.
XCFP s2p o1n sky130_fd_pr__cap_mim_m3_1 W=19.21 L=19.21 mult=1
XCFN s2n o1p sky130_fd_pr__cap_mim_m3_1 W=19.21 L=19.21 mult=1

* Cs2 bottom plates sample I1 in the late phase 1
XSAPN o1p p1d b2p vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSAPP o1p p1db b2p vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSANN o1n p1d b2n vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSANP o1n p1db b2n vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Cs2 bottom plates to VCM in the late phase 2
XSCMP b2p p2d vcm vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSCMN b2n p2d vcm vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Cs2 top plates to VCMI in phase 1 and onto the summing nodes in phase 2
XSTVP t2p p1 vcmi vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSTVN t2n p1 vcmi vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSTSP t2p p2 s2p vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSTSN t2n p2 s2n vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* summing nodes to VCMI in reset
XPSP s2p rst vcmi vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPSN s2n rst vcmi vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* estimated wire loads, O1 from the first integrator, O2 along the flash
Cw_o1p o1p vss 100f
Cw_o1n o1n vss 100f
Cw_s2p s2p vss 30f
Cw_s2n s2n vss 30f
Cw_o2p o2p vss 100f
Cw_o2n o2n vss 100f

* OTA, its inverting input on the summing node that Ci2 ties to o2p
XOTA s2n s2p o2p o2n vcm p1 p2 rst vbn vbp vbcn vbcp vdd vss ota2
.ends int2
