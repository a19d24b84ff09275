* dac_switch: one DAC element's bottom-plate switches, both sides, and their driver
.subckt dac_switch sel p1 p1b p2 p2b vrefp vrefn vcm botp botn vdd vss
* driver: two minimum inverters give selb and a buffered sel (each drives four switch gates,
* about 8 fF; edges under 1 ns, far inside the 50 ns before phase 2).
XI1P selb sel vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XI1N selb sel vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XI2P sela selb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XI2N sela selb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
* botp to VREFP when p2 and sel: two series pfets (gates p2b and selb, both low then).
* W=4 each for the weaker holes at Vgs = -1.2 V: about 2 kohm in all at ss_1v62_m40; with a
* 4-unit coarse element (600 fF) tau is near 1 ns against a 380 ns phase.
XPP1 botp p2b ppa vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPP2 ppa selb vrefp vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
* botp to VREFN when p2 and not sel: two series nfets (gates p2 and selb). W=2 each.
XNP1 botp p2 npa vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNP2 npa selb vrefn vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* botn: the mirror image, to VREFN when selected (nfet gate sela high), else to VREFP.
XNN1 botn p2 nna vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNN2 nna sela vrefn vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPN1 botn p2b pna vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPN2 pna sela vrefp vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
* phase 1 reset to VCM
* lvt, because a standard-Vt gate does not pass 0.8 V at ss_1v62_m40.
XRP botp p1 vcm vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRN botn p1 vcm vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* estimated wire loads of the bottom-plate nets (switch to array, about 100 um of metal)
Cw_botp botp vss 5f
Cw_botn botn vss 5f
.ends dac_switch
