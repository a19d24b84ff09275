* flash: the 4-bit flash quantizer: the reference ladder and 15 comparators (a level above
* the leaf cells comparator and ladder; decks .include it).
* Comparator k compares the differential input (inp - inn) with the tap pair
* (t_k - t_(16-k)) = (2k - 16) x 40 mV (design review DR-2), so q1..q15 are the thermometer
* code of the input: q_k = 1 when inp - inn > (2k - 16) x 40 mV.
* Separate instances, so that each comparator draws its own mismatch (m= copies would
* share one draw). Each q_k drives a real gate load: a minimum inverter (pfet W=1 L=0.15,
* nfet W=0.65 L=0.15, as a standard cell's input) whose output is otherwise unloaded, and
* the logic's input behind it (the wire load stands for it and its route).
* Input capacitance a side: 15 comparator gates; the reference taps each see two gates.
* Ports: inp inn (from OTA2's outputs), vrp vrn (references), clk (comparator clock, high =
* evaluate), q1..q15, vdd vss.
.subckt flash inp inn vrp vrn clk q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 vdd vss
XLAD vrp vrn t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 vss ladder
* estimated wire loads of the reference taps (a tap runs to two comparators)
Cw_t1 t1 vss 5f
Cw_t2 t2 vss 5f
Cw_t3 t3 vss 5f
Cw_t4 t4 vss 5f
Cw_t5 t5 vss 5f
Cw_t6 t6 vss 5f
Cw_t7 t7 vss 5f
Cw_t8 t8 vss 5f
Cw_t9 t9 vss 5f
Cw_t10 t10 vss 5f
Cw_t11 t11 vss 5f
Cw_t12 t12 vss 5f
Cw_t13 t13 vss 5f
Cw_t14 t14 vss 5f
Cw_t15 t15 vss 5f
* the 15 comparators: k between (inp, inn) and (t_k, t_(16-k))
XC1 inp inn t1 t15 clk q1 qb1 vdd vss comparator
XC2 inp inn t2 t14 clk q2 qb2 vdd vss comparator
XC3 inp inn t3 t13 clk q3 qb3 vdd vss comparator
XC4 inp inn t4 t12 clk q4 qb4 vdd vss comparator
XC5 inp inn t5 t11 clk q5 qb5 vdd vss comparator
XC6 inp inn t6 t10 clk q6 qb6 vdd vss comparator
XC7 inp inn t7 t9 clk q7 qb7 vdd vss comparator
XC8 inp inn t8 t8 clk q8 qb8 vdd vss comparator
XC9 inp inn t9 t7 clk q9 qb9 vdd vss comparator
XC10 inp inn t10 t6 clk q10 qb10 vdd vss comparator
XC11 inp inn t11 t5 clk q11 qb11 vdd vss comparator
XC12 inp inn t12 t4 clk q12 qb12 vdd vss comparator
XC13 inp inn t13 t3 clk q13 qb13 vdd vss comparator
XC14 inp inn t14 t2 clk q14 qb14 vdd vss comparator
XC15 inp inn t15 t1 clk q15 qb15 vdd vss comparator
* gate loads: one minimum inverter on each q_k, output unloaded but for its wire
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
* estimated wire loads of the outputs (q to the logic, 10 fF) and of qb (unused, 2 fF)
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
* estimated wire loads of the input and clock lines along the 15 comparators
Cw_inp inp vss 20f
Cw_inn inn vss 20f
Cw_clk clk vss 30f
* (no wire loads on g1..g15: the inverters' outputs are only a stand-in)
.ends flash
