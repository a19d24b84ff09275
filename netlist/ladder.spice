* ladder: the flash's reference string (design review DR-2). One res_high_po string of 20
* equal segments of Vr/20 = 40 mV from vrn (0.4 V) to vrp (1.2 V); its nodes are n0 = vrn
* ... n20 = vrp. Ports t1..t15 are the nodes n3..n17 (t_j = n_(j+2)); comparator k takes
* refp = t_k and refn = t_(16-k), so threshold k is (2k - 16) x 40 mV. vss is the resistor
* body (substrate) and the bottom plate of the decoupling capacitors.
* Segment: res_high_po_2p85, L=18 um, about 2.19 kohm at typical (114 ohm/um of body plus
* about 140 ohm of heads): 43.9 kohm in all, 18 uA from the references at typical and
* under 25 uA at the low-resistance corner. Matching: body 2.06 %/sqrt(W L) = 0.29 %, heads
* 6.3 %/sqrt(W) of about 140 ohm = 0.2 %: 0.35 % a segment, so the middle tap (the worst,
* sqrt(10 x 10 / 20) = 2.2 segments of random walk) moves by sigma 0.008 segment, against
* a budget of 0.03 segment.
.subckt ladder vrp vrn t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 vss
XR1 vrn n1 vss sky130_fd_pr__res_high_po_2p85 l=18
XR2 n1 n2 vss sky130_fd_pr__res_high_po_2p85 l=18
XR3 n2 t1 vss sky130_fd_pr__res_high_po_2p85 l=18
XR4 t1 t2 vss sky130_fd_pr__res_high_po_2p85 l=18
XR5 t2 t3 vss sky130_fd_pr__res_high_po_2p85 l=18
XR6 t3 t4 vss sky130_fd_pr__res_high_po_2p85 l=18
XR7 t4 t5 vss sky130_fd_pr__res_high_po_2p85 l=18
XR8 t5 t6 vss sky130_fd_pr__res_high_po_2p85 l=18
XR9 t6 t7 vss sky130_fd_pr__res_high_po_2p85 l=18
XR10 t7 t8 vss sky130_fd_pr__res_high_po_2p85 l=18
XR11 t8 t9 vss sky130_fd_pr__res_high_po_2p85 l=18
XR12 t9 t10 vss sky130_fd_pr__res_high_po_2p85 l=18
XR13 t10 t11 vss sky130_fd_pr__res_high_po_2p85 l=18
XR14 t11 t12 vss sky130_fd_pr__res_high_po_2p85 l=18
XR15 t12 t13 vss sky130_fd_pr__res_high_po_2p85 l=18
XR16 t13 t14 vss sky130_fd_pr__res_high_po_2p85 l=18
XR17 t14 t15 vss sky130_fd_pr__res_high_po_2p85 l=18
XR18 t15 n18 vss sky130_fd_pr__res_high_po_2p85 l=18
XR19 n18 n19 vss sky130_fd_pr__res_high_po_2p85 l=18
XR20 n19 vrp vss sky130_fd_pr__res_high_po_2p85 l=18
* Tap decoupling: each tap faces the reference inputs of two comparators (refp of one,
* refn of its mirror), each kicked by its comparator's tail at every decision. The tap's
* source resistance is 5.6 kohm (ends) to 11 kohm (middle); 1 pF (MIM, 22.4 x 22.4 um)
* holds the kick of two comparators to a few mV, tau 6-12 ns, so it has decayed before the
* next decision (25 ns of reset at the bench's 20 MHz; 390 ns at the loop's 1.28 MHz).
* 0.5 pF moved the thresholds by up to 0.33 step in the quant bench, 2 pF by 0.21 step
* (with the comparator's reference replica of 0.25 pF). c0 (top plate) on the tap.
XC1 t1 vss sky130_fd_pr__cap_mim_m3_1 W=22.4 L=22.4 mult=1
XC2 t2 vss sky130_fd_pr__cap_mim_m3_1 W=22.4 L=22.4 mult=1
XC3 t3 vss sky130_fd_pr__cap_mim_m3_1 W=22.4 L=22.4 mult=1
XC4 t4 vss sky130_fd_pr__cap_mim_m3_1 W=22.4 L=22.4 mult=1
XC5 t5 vss sky130_fd_pr__cap_mim_m3_1 W=22.4 L=22.4 mult=1
XC6 t6 vss sky130_fd_pr__cap_mim_m3_1 W=22.4 L=22.4 mult=1
XC7 t7 vss sky130_fd_pr__cap_mim_m3_1 W=22.4 L=22.4 mult=1
XC8 t8 vss sky130_fd_pr__cap_mim_m3_1 W=22.4 L=22.4 mult=1
XC9 t9 vss sky130_fd_pr__cap_mim_m3_1 W=22.4 L=22.4 mult=1
XC10 t10 vss sky130_fd_pr__cap_mim_m3_1 W=22.4 L=22.4 mult=1
XC11 t11 vss sky130_fd_pr__cap_mim_m3_1 W=22.4 L=22.4 mult=1
XC12 t12 vss sky130_fd_pr__cap_mim_m3_1 W=22.4 L=22.4 mult=1
XC13 t13 vss sky130_fd_pr__cap_mim_m3_1 W=22.4 L=22.4 mult=1
XC14 t14 vss sky130_fd_pr__cap_mim_m3_1 W=22.4 L=22.4 mult=1
XC15 t15 vss sky130_fd_pr__cap_mim_m3_1 W=22.4 L=22.4 mult=1
.ends ladder
