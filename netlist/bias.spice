* bias: bias voltages of both OTAs from IBIAS
.subckt bias ibias vbn1 vbp1 vbcn1 vbcp1 vbn2 vbp2 vbcn2 vbcp2 vdd vss

* input diode, reference of the folding sinks
XMN0 ibias ibias vss vss sky130_fd_pr__nfet_01v8_lvt L=10 W=22 nf=2 ad=3.19 as=6.38 pd=22.58 ps=45.16

* PMOS current-source gate
XMN1 nbp  ibias vss vss sky130_fd_pr__nfet_01v8_lvt L=10 W=22 nf=2 ad=3.19 as=6.38 pd=22.58 ps=45.16
XMP0 nbp  nbp   vdd vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=40 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74

* NMOS cascode gate
* The diode is drawn like the sinks at a few times their current density, to make the sink
* drains track the sinks' Vdsat over process and temperature.
XMP1 nbcn nbp   vdd vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=20 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
XMN2 nbcn nbcn  vss vss sky130_fd_pr__nfet_01v8_lvt L=10 W=3.3 nf=1 ad=0.957 as=0.957 pd=7.18 ps=7.18

* PMOS cascode gate
* The diode is drawn like the cascodes at about ten times their current density.
XMN3 nbcp ibias vss vss sky130_fd_pr__nfet_01v8_lvt L=10 W=16.5 nf=2 ad=2.392 as=4.785 pd=17.08 ps=34.16
XMP2 nbcp nbcp  vdd vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=4.3 nf=1 ad=1.247 as=1.247 pd=9.18 ps=9.18

* isolation
* Each OTA gets a separate resistor on each bias line to keep one OTA's CMFB kickback out of
* the other.
XR1 ibias vbn1  vss sky130_fd_pr__res_high_po W=0.35 L=20
XR2 nbp   vbp1  vss sky130_fd_pr__res_high_po W=0.35 L=20
XR3 nbcn  vbcn1 vss sky130_fd_pr__res_high_po W=0.35 L=20
XR4 nbcp  vbcp1 vss sky130_fd_pr__res_high_po W=0.35 L=20
XR5 ibias vbn2  vss sky130_fd_pr__res_high_po W=0.35 L=20
XR6 nbp   vbp2  vss sky130_fd_pr__res_high_po W=0.35 L=20
XR7 nbcn  vbcn2 vss sky130_fd_pr__res_high_po W=0.35 L=20
XR8 nbcp  vbcp2 vss sky130_fd_pr__res_high_po W=0.35 L=20

* CMFB reference reservoirs
XC1 vbn1 vss sky130_fd_pr__cap_mim_m3_1 W=15.7 L=15.7
XC2 vbn2 vss sky130_fd_pr__cap_mim_m3_1 W=15.7 L=15.7

* estimated wire loads
Cw_vbn1  vbn1  vss 20f
Cw_vbp1  vbp1  vss 20f
Cw_vbcn1 vbcn1 vss 20f
Cw_vbcp1 vbcp1 vss 20f
Cw_vbn2  vbn2  vss 20f
Cw_vbp2  vbp2  vss 20f
Cw_vbcn2 vbcn2 vss 20f
Cw_vbcp2 vbcp2 vss 20f
.ends bias
