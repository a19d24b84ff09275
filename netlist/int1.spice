* int1: the first integrator (a level above the leaf cells; decks .include it).
* I1[n+1] = I1[n] + k1 (x[n] - y[n]), k1 = Cs/Ci1 = 15 Cu/15 Cu = 1, delaying.
* Phase 1: Cs bottom plates sample the input through bootstrapped switches (late phase p1d,
* bottom-plate sampling: the top-plate switch to VCMI opens first, on the early phase p1);
* the DAC bottom plates are reset to VCM in dac_switch. Phase 2: Cs bottom plates go to VCM
* and the common top plate (Cs and the DAC) goes onto the summing node: the charge
* Cs (vin - VCM) - Cu sum(Vbot - VCM) lands on Ci1.
* The summing node whose Ci1 goes to outp (o1p) is the OTA's inn, so that the loop through
* Ci1 is negative feedback; the p-side Cs and DAC units sit on it.
.subckt int1 vinp vinn o1p o1n cpp0 cpp1 cpp2 cpp3 fpp0 fpp1 fpp2 fpp3 fpp4 fpp5 fpp6
+ cpn0 cpn1 cpn2 cpn3 fpn0 fpn1 fpn2 fpn3 fpn4 fpn5 fpn6
+ vcm vcmi p1 p1d p1b p1db p2 p2d p2b p2db rst vbn vbp vbcn vbcp vdd vss
* the capacitors: DAC units, Cs and Ci1 in one array (DR-4)
XARR cpp0 cpp1 cpp2 cpp3 fpp0 fpp1 fpp2 fpp3 fpp4 fpp5 fpp6 csbp topp sump o1p
+ cpn0 cpn1 cpn2 cpn3 fpn0 fpn1 fpn2 fpn3 fpn4 fpn5 fpn6 csbn topn sumn o1n vss dac_array
* input sampling on the late phase 1 through constant-Vgs switches (the input is 0.4..1.2 V)
XSINP vinp csbp p1d p1db vdd vss bootsw
XSINN vinn csbn p1d p1db vdd vss bootsw
* Cs bottom plates to VCM in phase 2: lvt nfet, Vgs >= 0.82 V at 1.62 V (DR-5); W=4 gives
* under 1 kohm at ss_1v62_m40, tau under 2.5 ns with 2.25 pF
XSCMP csbp p2d vcm vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 nf=2 ad=0.58 as=0.87 pd=5.16 ps=7.74
XSCMN csbn p2d vcm vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 nf=2 ad=0.58 as=0.87 pd=5.16 ps=7.74
* common top plate to VCMI = 0.35 V in phase 1 (early phase): plain nfet, Vgs >= 1.27 V.
* W=8: about 60 ohm, with 5.7 pF tau 0.35 ns.
XSTVP topp p1 vcmi vss sky130_fd_pr__nfet_01v8 L=0.15 W=8 nf=4 ad=1.16 as=1.74 pd=10.32 ps=15.48
XSTVN topn p1 vcmi vss sky130_fd_pr__nfet_01v8 L=0.15 W=8 nf=4 ad=1.16 as=1.74 pd=10.32 ps=15.48
* common top plate onto the summing node in phase 2 (early phase): W=8, about 60 ohm in
* series with the OTA's input: its pole (5.7 pF) lies near 450 MHz, beyond the loop's crossover.
XSTSP topp p2 sump vss sky130_fd_pr__nfet_01v8 L=0.15 W=8 nf=4 ad=1.16 as=1.74 pd=10.32 ps=15.48
XSTSN topn p2 sumn vss sky130_fd_pr__nfet_01v8 L=0.15 W=8 nf=4 ad=1.16 as=1.74 pd=10.32 ps=15.48
* the OTA: inp = n-side summing node, inn = p-side summing node (Ci1 from o1p to sump)
XOTA sumn sump o1p o1n vcm p1 p2 rst vbn vbp vbcn vbcp vdd vss ota1
.ends int1
