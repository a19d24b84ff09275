* bootsw: constant-Vgs (bootstrapped) nfet sampling switch with its boost capacitor.
* Closed while clk is high: the boost capacitor, charged to vdd while the switch is open,
* is put between the input and the switch gate, so Vgs stays near vdd for any input in
* 0.4..1.2 V (design review DR-5: a plain gate is off at mid-supply at ss_1v62_m40).
* Ports: in out clk clkb vdd vss. 'in' is the driven side (source or VCM), 'out' the capacitor.
.subckt bootsw in out clk clkb vdd vss
* main switch: W=4 gives about 300 ohm at Vgs = 1.5 V; with Cs = 2.25 pF that is 0.7 ns,
* far below the 41 ns that 0.01 % settling in a 380 ns phase needs; L minimum for low charge.
XMS in g out vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=2 ad=0.58 as=0.87 pd=5.16 ps=7.74
* boost capacitor: 200 fF MIM (about 40x the switch gate and node capacitance), so the gate
* reaches vin + 0.95 vdd; c0 (top plate) on the boosted node ct, c1 on the bottom node cb.
XCB ct cb sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85 mult=1
* open phase: cb to vss and ct to vdd recharge the boost capacitor.
XM1 cb clkb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* pfet with its well on ct: on while g is low, off once g = ct in the closed phase.
XM2 ct g vdd ct sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* closed phase: ct onto the gate (gate clkb low), cb onto the input (gate g, follows the boost).
XM3 g clkb ct ct sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM6 cb g in vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* open phase: gate to vss through a cascode (XM7B, gate vdd) that keeps Vds of XM7 under vdd
* while g is boosted to vin + vdd.
XM7B g vdd gx vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM7 gx clkb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* estimated wire loads of the boosted nodes
Cw_g g vss 2f
Cw_ct ct vss 2f
.ends bootsw
