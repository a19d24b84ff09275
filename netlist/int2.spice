* int2: the second integrator with the feed-forward of I1 (a level above the leaf cells).
* O2[n+1] = O2[n] + k2 I1[n] + kff (I1[n+1] - I1[n]),  k2 = Cs2/Ci2 = 0.375/0.5 = 0.75,
* kff = Cff/Ci2 = 0.75/0.5 = 1.5. Cs2 samples I1 in phase 1 (top plate on VCMI) and dumps
* it in phase 2; Cff stays between OTA1's output and OTA2's summing node, wired across (o1n
* onto the summing node of o2p), so that O2 moves the same way as I1 (kff > 0; the other way
* the poles leave the unit circle). O2 does not move in phase 1: it is held for the comparators.
* Second-stage capacitors are single MIMs (their errors are shaped by the first stage).
.subckt int2 o1p o1n o2p o2n vcm vcmi p1 p1d p1b p1db p2 p2d p2b p2db rst vbn vbp vbcn vbcp vdd vss
* Cs2 = 0.375 pF: (13.54 + 0.15)^2 x 2 fF/um^2
XCS2P t2p b2p sky130_fd_pr__cap_mim_m3_1 W=13.54 L=13.54 mult=1
XCS2N t2n b2n sky130_fd_pr__cap_mim_m3_1 W=13.54 L=13.54 mult=1
* Ci2 = 0.5 pF: (15.66 + 0.15)^2 x 2 fF/um^2; top plate on the summing node
XCI2P s2p o2p sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66 mult=1
XCI2N s2n o2n sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66 mult=1
* Cff = 0.75 pF: (19.21 + 0.15)^2 x 2 fF/um^2, crossed
XCFP s2p o1n sky130_fd_pr__cap_mim_m3_1 W=19.21 L=19.21 mult=1
XCFN s2n o1p sky130_fd_pr__cap_mim_m3_1 W=19.21 L=19.21 mult=1
* Cs2 bottom plate samples I1 (0.8 V +- 0.1 V) in the late phase 1: a transmission gate of lvt
* devices (DR-5); W=2/1 give a few kohm at ss_1v62_m40, tau a few ns with 0.375 pF.
XSAPN o1p p1d b2p vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSAPP o1p p1db b2p vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSANN o1n p1d b2n vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSANP o1n p1db b2n vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* Cs2 bottom plate to VCM in the late phase 2: lvt nfet, Vgs >= 0.82 V (DR-5)
XSCMP b2p p2d vcm vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSCMN b2n p2d vcm vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Cs2 top plate to VCMI in phase 1 and onto the summing node in phase 2 (early phases),
* plain nfets at 0.35 V: W=2, a few hundred ohm
XSTVP t2p p1 vcmi vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSTVN t2n p1 vcmi vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSTSP t2p p2 s2p vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSTSN t2n p2 s2n vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* estimated wire loads
Cw_s2p s2p vss 30f
Cw_s2n s2n vss 30f
Cw_o2p o2p vss 50f
Cw_o2n o2n vss 50f
* the OTA: inp = n-side summing node, inn = p-side summing node (Ci2 from o2p to s2p)
XOTA s2n s2p o2p o2n vcm p1 p2 rst vbn vbp vbcn vbcp vdd vss ota2
.ends int2
