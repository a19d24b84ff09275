* bootsw: bootstrapped nfet sampling switch, closed while clk is high
.subckt bootsw in out clk clkb vdd vss

* main switch
XMS in g out vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=2 ad=0.58 as=0.87 pd=5.16 ps=7.74

* boost capacitor, top plate on ct
XCB ct cb sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85 mult=1

* recharge while open
XM1 cb clkb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM2 ct g vdd ct sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* boost onto the gate while closed
XM3 g x ct ct sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM6 cb g in vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* gate of XM3
* The gate follows cb while closed and sits at vdd while open, which keeps all terminal pairs
* of XM3 within vdd. XM9 starts the turn-on before g is high enough to open XM4.
XM4 x g cb vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM9 x clk cb vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM5 x clk vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* gate discharge into clk
* The source sits on clk rather than vss to hold Vds at vin while the gate is boosted. XM7 is
* lvt because it only conducts once clk is a threshold below vdd, and its Vds grows until then.
XM7 g vdd clk vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* estimated wire loads
Cw_g g vss 2f
Cw_ct ct vss 2f
Cw_cb cb vss 2f
Cw_x x vss 1f
.ends bootsw
