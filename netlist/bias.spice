* bias: bias network of jinreq's two OTAs.
* 10 uA enters at ibias (pushed from vdd by the bench) into a diode-connected lvt NMOS;
* mirrors of it make the PMOS current-source gate and the two cascode gates. Each OTA gets
* its own copy of every voltage through a poly resistor (no DC current), so that the CMFB
* kickback of one OTA does not reach the other; the CMFB references vbn1/vbn2 also get a
* MIM reservoir. OTA2 is OTA1 at half width, so both take the same voltages.
* Current from vdd at typical: 10 (ibias) + 10 + 5 + 5 = 30 uA.
.subckt bias ibias vbn1 vbp1 vbcn1 vbcp1 vbn2 vbp2 vbcn2 vbcp2 vdd vss

* input diode: the folding sinks' reference (same lvt NMOS, L = 10 um, 0.67 uA per um of W)
XMN0 ibias ibias vss vss sky130_fd_pr__nfet_01v8_lvt L=10 W=15 nf=2 ad=2.175 as=4.35 pd=15.58 ps=31.16

* PMOS gate: 10 uA mirrored into a PMOS diode of 2 um of W per uA at L = 2 um
XMN1 nbp  ibias vss vss sky130_fd_pr__nfet_01v8_lvt L=10 W=15 nf=2 ad=2.175 as=4.35 pd=15.58 ps=31.16
XMP0 nbp  nbp   vdd vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=20 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16

* NMOS cascode gate: 5 uA into a narrow long diode, Vgs about 0.28 V above the cascode's, so
* the sinks keep about 0.28 V of Vds (Vdsat 0.2 V) and the NMOS cascodes stay saturated down
* to 0.45 V at the outputs (ota2's swing) at ff_1v98_85
XMP1 nbcn nbp   vdd vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XMN2 nbcn nbcn  vss vss sky130_fd_pr__nfet_01v8_lvt L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* PMOS cascode gate: 5 uA out of a narrow long PMOS diode: the PMOS sources keep about
* 0.1 V above Vdsat, the cascodes stay saturated up to 1.15 V at the outputs
XMN3 nbcp ibias vss vss sky130_fd_pr__nfet_01v8_lvt L=10 W=7.5 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
XMP2 nbcp nbcp  vdd vdd sky130_fd_pr__pfet_01v8_lvt L=4 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58

* isolation, 20 kOhm each (0.35 x 20 um of high_po)
XR1 ibias vbn1  vss sky130_fd_pr__res_high_po W=0.35 L=20
XR2 nbp   vbp1  vss sky130_fd_pr__res_high_po W=0.35 L=20
XR3 nbcn  vbcn1 vss sky130_fd_pr__res_high_po W=0.35 L=20
XR4 nbcp  vbcp1 vss sky130_fd_pr__res_high_po W=0.35 L=20
XR5 ibias vbn2  vss sky130_fd_pr__res_high_po W=0.35 L=20
XR6 nbp   vbp2  vss sky130_fd_pr__res_high_po W=0.35 L=20
XR7 nbcn  vbcn2 vss sky130_fd_pr__res_high_po W=0.35 L=20
XR8 nbcp  vbcp2 vss sky130_fd_pr__res_high_po W=0.35 L=20

* CMFB reference reservoirs, 0.5 pF each (15.7 x 15.7 um)
XC1 vbn1 vss sky130_fd_pr__cap_mim_m3_1 W=15.7 L=15.7
XC2 vbn2 vss sky130_fd_pr__cap_mim_m3_1 W=15.7 L=15.7

* estimated wire loads (bias lines run to both OTAs)
Cw_vbn1  vbn1  vss 20f   $ estimated wire load
Cw_vbp1  vbp1  vss 20f   $ estimated wire load
Cw_vbcn1 vbcn1 vss 20f   $ estimated wire load
Cw_vbcp1 vbcp1 vss 20f   $ estimated wire load
Cw_vbn2  vbn2  vss 20f   $ estimated wire load
Cw_vbp2  vbp2  vss 20f   $ estimated wire load
Cw_vbcn2 vbcn2 vss 20f   $ estimated wire load
Cw_vbcp2 vbcp2 vss 20f   $ estimated wire load
.ends bias
