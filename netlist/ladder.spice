* ladder: reference string with decoupled taps
.subckt ladder vrp vrn t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 vss

* segments
* The segments are short, for a string current high enough that each tap recovers from the
* bottom-plate step at p1d before the comparators latch.
XR1 vrn n1 vss sky130_fd_pr__res_high_po_2p85 l=7.5
XR2 n1 n2 vss sky130_fd_pr__res_high_po_2p85 l=7.5
XR3 n2 t1 vss sky130_fd_pr__res_high_po_2p85 l=7.5
XR4 t1 t2 vss sky130_fd_pr__res_high_po_2p85 l=7.5
XR5 t2 t3 vss sky130_fd_pr__res_high_po_2p85 l=7.5
XR6 t3 t4 vss sky130_fd_pr__res_high_po_2p85 l=7.5
XR7 t4 t5 vss sky130_fd_pr__res_high_po_2p85 l=7.5
XR8 t5 t6 vss sky130_fd_pr__res_high_po_2p85 l=7.5
XR9 t6 t7 vss sky130_fd_pr__res_high_po_2p85 l=7.5
XR10 t7 t8 vss sky130_fd_pr__res_high_po_2p85 l=7.5
XR11 t8 t9 vss sky130_fd_pr__res_high_po_2p85 l=7.5
XR12 t9 t10 vss sky130_fd_pr__res_high_po_2p85 l=7.5
XR13 t10 t11 vss sky130_fd_pr__res_high_po_2p85 l=7.5
XR14 t11 t12 vss sky130_fd_pr__res_high_po_2p85 l=7.5
XR15 t12 t13 vss sky130_fd_pr__res_high_po_2p85 l=7.5
XR16 t13 t14 vss sky130_fd_pr__res_high_po_2p85 l=7.5
XR17 t14 t15 vss sky130_fd_pr__res_high_po_2p85 l=7.5
XR18 t15 n18 vss sky130_fd_pr__res_high_po_2p85 l=7.5
XR19 n18 n19 vss sky130_fd_pr__res_high_po_2p85 l=7.5
XR20 n19 vrp vss sky130_fd_pr__res_high_po_2p85 l=7.5

* tap capacitors
XC1 t1 vss sky130_fd_pr__cap_mim_m3_1 W=22.4 L=22.4
XC2 t2 vss sky130_fd_pr__cap_mim_m3_1 W=22.4 L=22.4
XC3 t3 vss sky130_fd_pr__cap_mim_m3_1 W=22.4 L=22.4
XC4 t4 vss sky130_fd_pr__cap_mim_m3_1 W=22.4 L=22.4
XC5 t5 vss sky130_fd_pr__cap_mim_m3_1 W=22.4 L=22.4
XC6 t6 vss sky130_fd_pr__cap_mim_m3_1 W=22.4 L=22.4
XC7 t7 vss sky130_fd_pr__cap_mim_m3_1 W=22.4 L=22.4
XC8 t8 vss sky130_fd_pr__cap_mim_m3_1 W=22.4 L=22.4
XC9 t9 vss sky130_fd_pr__cap_mim_m3_1 W=22.4 L=22.4
XC10 t10 vss sky130_fd_pr__cap_mim_m3_1 W=22.4 L=22.4
XC11 t11 vss sky130_fd_pr__cap_mim_m3_1 W=22.4 L=22.4
XC12 t12 vss sky130_fd_pr__cap_mim_m3_1 W=22.4 L=22.4
XC13 t13 vss sky130_fd_pr__cap_mim_m3_1 W=22.4 L=22.4
XC14 t14 vss sky130_fd_pr__cap_mim_m3_1 W=22.4 L=22.4
XC15 t15 vss sky130_fd_pr__cap_mim_m3_1 W=22.4 L=22.4
.ends ladder
