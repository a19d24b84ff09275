* flash: 4-bit flash quantizer
.subckt flash inp inn vrp vrn vcm p1d p1db p2 p2d p2db clk q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 vdd vss

* reference ladders
* Two ladders give each tap a single comparator input and both inputs of a comparator the
* same source resistance. A shared tap let one comparator's kick move its partner's threshold.
XLA vrp vrn ta1 ta2 ta3 ta4 ta5 ta6 ta7 ta8 ta9 ta10 ta11 ta12 ta13 ta14 ta15 vss ladder
XLB vrp vrn tb1 tb2 tb3 tb4 tb5 tb6 tb7 tb8 tb9 tb10 tb11 tb12 tb13 tb14 tb15 vss ladder

* comparators
XC1 inp inn ta1 tb15 vcm p1d p1db p2 p2d p2db clk q1 qb1 vdd vss comparator
XC2 inp inn ta2 tb14 vcm p1d p1db p2 p2d p2db clk q2 qb2 vdd vss comparator
XC3 inp inn ta3 tb13 vcm p1d p1db p2 p2d p2db clk q3 qb3 vdd vss comparator
XC4 inp inn ta4 tb12 vcm p1d p1db p2 p2d p2db clk q4 qb4 vdd vss comparator
XC5 inp inn ta5 tb11 vcm p1d p1db p2 p2d p2db clk q5 qb5 vdd vss comparator
XC6 inp inn ta6 tb10 vcm p1d p1db p2 p2d p2db clk q6 qb6 vdd vss comparator
XC7 inp inn ta7 tb9 vcm p1d p1db p2 p2d p2db clk q7 qb7 vdd vss comparator
XC8 inp inn ta8 tb8 vcm p1d p1db p2 p2d p2db clk q8 qb8 vdd vss comparator
XC9 inp inn ta9 tb7 vcm p1d p1db p2 p2d p2db clk q9 qb9 vdd vss comparator
XC10 inp inn ta10 tb6 vcm p1d p1db p2 p2d p2db clk q10 qb10 vdd vss comparator
XC11 inp inn ta11 tb5 vcm p1d p1db p2 p2d p2db clk q11 qb11 vdd vss comparator
XC12 inp inn ta12 tb4 vcm p1d p1db p2 p2d p2db clk q12 qb12 vdd vss comparator
XC13 inp inn ta13 tb3 vcm p1d p1db p2 p2d p2db clk q13 qb13 vdd vss comparator
XC14 inp inn ta14 tb2 vcm p1d p1db p2 p2d p2db clk q14 qb14 vdd vss comparator
XC15 inp inn ta15 tb1 vcm p1d p1db p2 p2d p2db clk q15 qb15 vdd vss comparator

* gate loads, a minimum inverter on each q
XGP1 g1 q1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XGN1 g1 q1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 ad=0.19 as=0.19 pd=1.88 ps=1.88
XGP2 g2 q2 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XGN2 g2 q2 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 ad=0.19 as=0.19 pd=1.88 ps=1.88
XGP3 g3 q3 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XGN3 g3 q3 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 ad=0.19 as=0.19 pd=1.88 ps=1.88
XGP4 g4 q4 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XGN4 g4 q4 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 ad=0.19 as=0.19 pd=1.88 ps=1.88
XGP5 g5 q5 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XGN5 g5 q5 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 ad=0.19 as=0.19 pd=1.88 ps=1.88
XGP6 g6 q6 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XGN6 g6 q6 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 ad=0.19 as=0.19 pd=1.88 ps=1.88
XGP7 g7 q7 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XGN7 g7 q7 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 ad=0.19 as=0.19 pd=1.88 ps=1.88
XGP8 g8 q8 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XGN8 g8 q8 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 ad=0.19 as=0.19 pd=1.88 ps=1.88
XGP9 g9 q9 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XGN9 g9 q9 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 ad=0.19 as=0.19 pd=1.88 ps=1.88
XGP10 g10 q10 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XGN10 g10 q10 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 ad=0.19 as=0.19 pd=1.88 ps=1.88
XGP11 g11 q11 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XGN11 g11 q11 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 ad=0.19 as=0.19 pd=1.88 ps=1.88
XGP12 g12 q12 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XGN12 g12 q12 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 ad=0.19 as=0.19 pd=1.88 ps=1.88
XGP13 g13 q13 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XGN13 g13 q13 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 ad=0.19 as=0.19 pd=1.88 ps=1.88
XGP14 g14 q14 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XGN14 g14 q14 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 ad=0.19 as=0.19 pd=1.88 ps=1.88
XGP15 g15 q15 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XGN15 g15 q15 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 ad=0.19 as=0.19 pd=1.88 ps=1.88

* estimated wire loads
Cw_ta1 ta1 vss 5f
Cw_tb1 tb1 vss 5f
Cw_ta2 ta2 vss 5f
Cw_tb2 tb2 vss 5f
Cw_ta3 ta3 vss 5f
Cw_tb3 tb3 vss 5f
Cw_ta4 ta4 vss 5f
Cw_tb4 tb4 vss 5f
Cw_ta5 ta5 vss 5f
Cw_tb5 tb5 vss 5f
Cw_ta6 ta6 vss 5f
Cw_tb6 tb6 vss 5f
Cw_ta7 ta7 vss 5f
Cw_tb7 tb7 vss 5f
Cw_ta8 ta8 vss 5f
Cw_tb8 tb8 vss 5f
Cw_ta9 ta9 vss 5f
Cw_tb9 tb9 vss 5f
Cw_ta10 ta10 vss 5f
Cw_tb10 tb10 vss 5f
Cw_ta11 ta11 vss 5f
Cw_tb11 tb11 vss 5f
Cw_ta12 ta12 vss 5f
Cw_tb12 tb12 vss 5f
Cw_ta13 ta13 vss 5f
Cw_tb13 tb13 vss 5f
Cw_ta14 ta14 vss 5f
Cw_tb14 tb14 vss 5f
Cw_ta15 ta15 vss 5f
Cw_tb15 tb15 vss 5f
Cw_q1 q1 vss 10f
Cw_qb1 qb1 vss 2f
Cw_q2 q2 vss 10f
Cw_qb2 qb2 vss 2f
Cw_q3 q3 vss 10f
Cw_qb3 qb3 vss 2f
Cw_q4 q4 vss 10f
Cw_qb4 qb4 vss 2f
Cw_q5 q5 vss 10f
Cw_qb5 qb5 vss 2f
Cw_q6 q6 vss 10f
Cw_qb6 qb6 vss 2f
Cw_q7 q7 vss 10f
Cw_qb7 qb7 vss 2f
Cw_q8 q8 vss 10f
Cw_qb8 qb8 vss 2f
Cw_q9 q9 vss 10f
Cw_qb9 qb9 vss 2f
Cw_q10 q10 vss 10f
Cw_qb10 qb10 vss 2f
Cw_q11 q11 vss 10f
Cw_qb11 qb11 vss 2f
Cw_q12 q12 vss 10f
Cw_qb12 qb12 vss 2f
Cw_q13 q13 vss 10f
Cw_qb13 qb13 vss 2f
Cw_q14 q14 vss 10f
Cw_qb14 qb14 vss 2f
Cw_q15 q15 vss 10f
Cw_qb15 qb15 vss 2f
Cw_inp inp vss 20f
Cw_inn inn vss 20f
Cw_vcm vcm vss 30f
Cw_p1d p1d vss 30f
Cw_p1db p1db vss 30f
Cw_p2 p2 vss 30f
Cw_p2d p2d vss 30f
Cw_p2db p2db vss 30f
Cw_clk clk vss 30f
.ends flash
