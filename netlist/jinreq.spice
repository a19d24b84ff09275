* jinreq: the whole modulator, top level
.subckt jinreq vinp vinn vrefp vrefn vcm vcmi ibias clk rst_n y3 y2 y1 y0 vdd vss
XCLK clk rst_n p1 p1d p1b p1db p2 p2d p2b p2db latch lclk rst vdd vss clkgen
XBIAS ibias vbn1 vbp1 vbcn1 vbcp1 vbn2 vbp2 vbcn2 vbcp2 vdd vss bias
XI1 vinp vinn o1p o1n cpp0 cpp1 cpp2 cpp3 fpp0 fpp1 fpp2 fpp3 fpp4 fpp5 fpp6
+ cpn0 cpn1 cpn2 cpn3 fpn0 fpn1 fpn2 fpn3 fpn4 fpn5 fpn6
+ vcm vcmi p1 p1d p1b p1db p2 p2d p2b p2db rst vbn1 vbp1 vbcn1 vbcp1 vdd vss int1
XI2 o1p o1n o2p o2n vcm vcmi p1 p1d p1b p1db p2 p2d p2b p2db rst vbn2 vbp2 vbcn2 vbcp2 vdd vss int2
XQ o2p o2n vrefp vrefn vcm p1d p1db p2 p2d p2db latch q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 vdd vss flash
XD sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 p1d p1db p2d p2db vrefp vrefn vcm
+ cpp0 cpp1 cpp2 cpp3 fpp0 fpp1 fpp2 fpp3 fpp4 fpp5 fpp6
+ cpn0 cpn1 cpn2 cpn3 fpn0 fpn1 fpn2 fpn3 fpn4 fpn5 fpn6 vdd vss dac

* logic through d_cosim
* vlnggen reorders ports, so the logic takes one input vector and gives one output vector.
* The first node of a bracket is the MSB.
.model tologic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1n fall_delay=1n
.model toanalog dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=1n t_fall=1n
.model jinreq_logic d_cosim simulation="$ROOT/build/cosim/jinreq_cosim.so" delay=1n
ABIN [rst_n lclk q15 q14 q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1]
+ [d_rst d_lclk d_t14 d_t13 d_t12 d_t11 d_t10 d_t9 d_t8 d_t7 d_t6 d_t5 d_t4 d_t3 d_t2 d_t1 d_t0] tologic
ALOGIC [d_rst d_lclk d_t14 d_t13 d_t12 d_t11 d_t10 d_t9 d_t8 d_t7 d_t6 d_t5 d_t4 d_t3 d_t2 d_t1 d_t0]
+ [d_s10 d_s9 d_s8 d_s7 d_s6 d_s5 d_s4 d_s3 d_s2 d_s1 d_s0 d_y3 d_y2 d_y1 d_y0] jinreq_logic
ABOUT [d_s10 d_s9 d_s8 d_s7 d_s6 d_s5 d_s4 d_s3 d_s2 d_s1 d_s0 d_y3 d_y2 d_y1 d_y0]
+ [sel10 sel9 sel8 sel7 sel6 sel5 sel4 sel3 sel2 sel1 sel0 y3 y2 y1 y0] toanalog

* estimated wire loads, logic to DAC switches
Cw_sel0 sel0 vss 10f
Cw_sel1 sel1 vss 10f
Cw_sel2 sel2 vss 10f
Cw_sel3 sel3 vss 10f
Cw_sel4 sel4 vss 10f
Cw_sel5 sel5 vss 10f
Cw_sel6 sel6 vss 10f
Cw_sel7 sel7 vss 10f
Cw_sel8 sel8 vss 10f
Cw_sel9 sel9 vss 10f
Cw_sel10 sel10 vss 10f
.ends jinreq
