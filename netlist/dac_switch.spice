* dac_switch: one DAC element's bottom-plate switches, both sides, and their driver
.subckt dac_switch sel p1 p1b p2 p2b vrefp vrefn vcm botp botn vdd vss
* select driver
XI1P selb sel vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XI1N selb sel vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XI2P sela selb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XI2N sela selb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
* botp to VREFP in phase 2 when selected
XPP1 botp p2b ppa vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPP2 ppa selb vrefp vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
* botp to VREFN in phase 2 when not selected
XNP1 botp p2 npa vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNP2 npa selb vrefn vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* botn, the mirror image
XNN1 botn p2 nna vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNN2 nna sela vrefn vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPN1 botn p2b pna vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPN2 pna sela vrefp vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
* phase 1 reset to VCM
* lvt, because a standard-Vt nfet does not pass VCM at ss_1v62_m40.
XRP botp p1 vcm vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRN botn p1 vcm vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* estimated wire loads, switch to array
Cw_botp botp vss 5f
Cw_botn botn vss 5f
.ends dac_switch
