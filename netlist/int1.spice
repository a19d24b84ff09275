* int1: first integrator
.subckt int1 vinp vinn o1p o1n cpp0 cpp1 cpp2 cpp3 fpp0 fpp1 fpp2 fpp3 fpp4 fpp5 fpp6
+ cpn0 cpn1 cpn2 cpn3 fpn0 fpn1 fpn2 fpn3 fpn4 fpn5 fpn6
+ vcm vcmi p1 p1d p1b p1db p2 p2d p2b p2db rst vbn vbp vbcn vbcp vdd vss

* DAC units, Cs and Ci1 in one array
XARR cpp0 cpp1 cpp2 cpp3 fpp0 fpp1 fpp2 fpp3 fpp4 fpp5 fpp6 csbp topp sump o1p
+ cpn0 cpn1 cpn2 cpn3 fpn0 fpn1 fpn2 fpn3 fpn4 fpn5 fpn6 csbn topn sumn o1n vss dac_array

* input sampling on the late phase 1
XSINP vinp csbp p1d p1db vdd vss bootsw
XSINN vinn csbn p1d p1db vdd vss bootsw

* Cs bottom plates to VCM in phase 2
XSCMP csbp p2d vcm vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 nf=2 ad=0.58 as=0.87 pd=5.16 ps=7.74
XSCMN csbn p2d vcm vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 nf=2 ad=0.58 as=0.87 pd=5.16 ps=7.74

* top plates to VCMI in phase 1
XSTVP topp p1 vcmi vss sky130_fd_pr__nfet_01v8 L=0.15 W=8 nf=4 ad=1.16 as=1.74 pd=10.32 ps=15.48
XSTVN topn p1 vcmi vss sky130_fd_pr__nfet_01v8 L=0.15 W=8 nf=4 ad=1.16 as=1.74 pd=10.32 ps=15.48

* top plates onto the summing nodes in phase 2
XSTSP topp p2 sump vss sky130_fd_pr__nfet_01v8 L=0.15 W=8 nf=4 ad=1.16 as=1.74 pd=10.32 ps=15.48
XSTSN topn p2 sumn vss sky130_fd_pr__nfet_01v8 L=0.15 W=8 nf=4 ad=1.16 as=1.74 pd=10.32 ps=15.48

* summing nodes to VCMI in reset
XPSP sump rst vcmi vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPSN sumn rst vcmi vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* OTA, its inverting input on the summing node that Ci1 ties to o1p
XOTA sumn sump o1p o1n vcm p1 p2 rst vbn vbp vbcn vbcp vdd vss ota1
.ends int1
