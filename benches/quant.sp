quant: flash quantizer thresholds, decision time and static current (DR-2, DR-3, DR-10)
* The ladder and 15 comparators of netlist/flash.spice, wired as in the flash (comparator k
* on taps t_k and t_(16-k), its q on a minimum inverter, the same estimated wire loads), but
* each comparator with its own differential input, so that all 15 thresholds are found in
* one run, with a 20 MHz comparator clock. Each input ramps only across its comparator's
* threshold, in three passes that each ramp across the bracket left by the one before:
*   pass 1: 12 mV (0.3 segment) a clock period, 11 periods, from -66 to +66 mV about the
*           ideal threshold (2k - 16) x 40 mV: brackets the threshold within 12 mV;
*   pass 2: 1.6 mV a period, 10 periods, over that bracket with 2 mV to spare each side;
*   pass 3: 0.4 mV (0.01 segment) a period, 8 periods, over pass 2's bracket with 0.8 mV to
*           spare each side.
* The threshold is the input at the first clock edge whose decision is q = 1, less half a
* step: within +-0.005 segment. A comparator that trips at its ramp's first edge or never
* is an error (its threshold is outside the ramp). Each pass starts from a fresh operating
* point, and every comparator's decisions before its trip are q = 0 in every pass, so the
* passes see the same history. (The first cut ramped 8 mV and then 0.4 mV a period, 94
* periods in all; these passes take 64, but the run takes as long, about 120 s at typical
* on an idle core: the decisions near a threshold, where the latch regenerates slowly,
* set the time, 37 s of it in pass 3 alone; DR-10 is open.)
* Comparators k and 16-k share both taps, and each one's regeneration kicks the other's
* reference inputs, so each sees its partner in the state that the flash gives it: in each
* pass comparators 1..8 ramp first while each partner 16-k sits at the input that the flash
* gives it then, comparator k's threshold (2k - 16) x 40 mV (q = 0, 2 (16 - 2k) segments
* below its own threshold); then 9..15 ramp while 1..7 sit at their partners' thresholds
* (q = 1) and comparator 8, its own partner, 40 mV above its ramp's end. (The first cut
* held the partner 10 to 60 mV below its threshold, with a kick unlike the flash's.)
* Errors are absolute, in ladder steps: one segment of the ladder as measured here (DR-3),
* seg_mv = (V(t15) - V(t1))/14.
* A fourth, short pass puts comparator 8's input at its measured threshold +-4 mV (0.1 step),
* alternating every period: tdec_ns is the slower of its two decisions, from the clock's
* rising edge to q (after the SR latch and buffer); i_static_ua is the supply current of
* the 15 comparators and their gate loads during reset, i_eval_ua after the decisions.
* Surroundings as in the modulator: references 1.2/0.4 V each through 10 ohm with 1 nF;
* each comparator input driven as OTA2 drives it, through 1 kohm with 0.25 pF at the pin;
* the clock through 50 ohm with 1 ns edges.
* Accuracy: a decision at 0.4 mV in 0.8 V needs reltol = 1e-4 (at the default 1e-3 the
* thresholds moved by up to 3 mV with the time steps).
.option reltol=1e-4
.param vcm_v=0.8 vrp_v=1.2 vrn_v=0.4 seg=40m
.param tclk=50n tdc=20n
* ramp of comparator k: from a_k, st a period for nst periods, from edge 0 (k = 1..8) or from
* edge nst + 1 (k = 9..15); set by the control block for each pass, these are pass 1's values
.param st=12m nst=11

.param a1={-14*seg-66m} a2={-12*seg-66m} a3={-10*seg-66m} a4={-8*seg-66m} a5={-6*seg-66m} a6={-4*seg-66m} a7={-2*seg-66m} a8={0*seg-66m} a9={2*seg-66m} a10={4*seg-66m} a11={6*seg-66m} a12={8*seg-66m} a13={10*seg-66m} a14={12*seg-66m} a15={14*seg-66m}
* comparator 8's square wave for the decision time (0 until the fourth pass)
.param sq8=0
Vvdd vdd 0 {vdd}
Vrefp vrefp_s 0 {vrp_v}
Rrefp vrefp_s vrefp 10
Crefp vrefp 0 5n
Vrefn vrefn_s 0 {vrn_v}
Rrefn vrefn_s vrefn 10
Crefn vrefn 0 5n
* 20 MHz comparator clock, high = evaluate; edge n at tdc + n tclk
Vclk clk_s 0 pulse(0 {vdd} {tdc} 1n 1n {tclk/2-1n} {tclk})
Rclk clk_s clk 50
Cw_clk clk 0 30f
* the ladder and its taps' estimated wire loads, as in the flash
XLAD vrefp vrefn t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 0 ladder
Cw_t1 t1 0 5f
Cw_t2 t2 0 5f
Cw_t3 t3 0 5f
Cw_t4 t4 0 5f
Cw_t5 t5 0 5f
Cw_t6 t6 0 5f
Cw_t7 t7 0 5f
Cw_t8 t8 0 5f
Cw_t9 t9 0 5f
Cw_t10 t10 0 5f
Cw_t11 t11 0 5f
Cw_t12 t12 0 5f
Cw_t13 t13 0 5f
Cw_t14 t14 0 5f
Cw_t15 t15 0 5f
* the 15 comparators, each with its own differential ramp (common mode vcm_v); each side
* through 1 kohm with 0.25 pF. 1..7: ramp from edge 0, then at the partner's threshold;
* 9..15: at the partner's threshold, then the ramp from edge nst + 1; 8: ramp, then 40 mV up.
V1p i1p_s 0 pwl(0 {vcm_v+a1/2} {tdc} {vcm_v+a1/2} {tdc+nst*tclk} {vcm_v+(a1+nst*st)/2} {tdc+(nst+0.5)*tclk} {vcm_v+(a1+nst*st)/2} {tdc+(nst+0.5)*tclk+1n} {vcm_v+(14*seg)/2})
V1n i1n_s 0 pwl(0 {vcm_v-a1/2} {tdc} {vcm_v-a1/2} {tdc+nst*tclk} {vcm_v-(a1+nst*st)/2} {tdc+(nst+0.5)*tclk} {vcm_v-(a1+nst*st)/2} {tdc+(nst+0.5)*tclk+1n} {vcm_v-(14*seg)/2})
R1p i1p_s i1p 1k
C1p i1p 0 0.25p
R1n i1n_s i1n 1k
C1n i1n 0 0.25p
XC1 i1p i1n t1 t15 clk q1 qb1 vdd 0 comparator
V2p i2p_s 0 pwl(0 {vcm_v+a2/2} {tdc} {vcm_v+a2/2} {tdc+nst*tclk} {vcm_v+(a2+nst*st)/2} {tdc+(nst+0.5)*tclk} {vcm_v+(a2+nst*st)/2} {tdc+(nst+0.5)*tclk+1n} {vcm_v+(12*seg)/2})
V2n i2n_s 0 pwl(0 {vcm_v-a2/2} {tdc} {vcm_v-a2/2} {tdc+nst*tclk} {vcm_v-(a2+nst*st)/2} {tdc+(nst+0.5)*tclk} {vcm_v-(a2+nst*st)/2} {tdc+(nst+0.5)*tclk+1n} {vcm_v-(12*seg)/2})
R2p i2p_s i2p 1k
C2p i2p 0 0.25p
R2n i2n_s i2n 1k
C2n i2n 0 0.25p
XC2 i2p i2n t2 t14 clk q2 qb2 vdd 0 comparator
V3p i3p_s 0 pwl(0 {vcm_v+a3/2} {tdc} {vcm_v+a3/2} {tdc+nst*tclk} {vcm_v+(a3+nst*st)/2} {tdc+(nst+0.5)*tclk} {vcm_v+(a3+nst*st)/2} {tdc+(nst+0.5)*tclk+1n} {vcm_v+(10*seg)/2})
V3n i3n_s 0 pwl(0 {vcm_v-a3/2} {tdc} {vcm_v-a3/2} {tdc+nst*tclk} {vcm_v-(a3+nst*st)/2} {tdc+(nst+0.5)*tclk} {vcm_v-(a3+nst*st)/2} {tdc+(nst+0.5)*tclk+1n} {vcm_v-(10*seg)/2})
R3p i3p_s i3p 1k
C3p i3p 0 0.25p
R3n i3n_s i3n 1k
C3n i3n 0 0.25p
XC3 i3p i3n t3 t13 clk q3 qb3 vdd 0 comparator
V4p i4p_s 0 pwl(0 {vcm_v+a4/2} {tdc} {vcm_v+a4/2} {tdc+nst*tclk} {vcm_v+(a4+nst*st)/2} {tdc+(nst+0.5)*tclk} {vcm_v+(a4+nst*st)/2} {tdc+(nst+0.5)*tclk+1n} {vcm_v+(8*seg)/2})
V4n i4n_s 0 pwl(0 {vcm_v-a4/2} {tdc} {vcm_v-a4/2} {tdc+nst*tclk} {vcm_v-(a4+nst*st)/2} {tdc+(nst+0.5)*tclk} {vcm_v-(a4+nst*st)/2} {tdc+(nst+0.5)*tclk+1n} {vcm_v-(8*seg)/2})
R4p i4p_s i4p 1k
C4p i4p 0 0.25p
R4n i4n_s i4n 1k
C4n i4n 0 0.25p
XC4 i4p i4n t4 t12 clk q4 qb4 vdd 0 comparator
V5p i5p_s 0 pwl(0 {vcm_v+a5/2} {tdc} {vcm_v+a5/2} {tdc+nst*tclk} {vcm_v+(a5+nst*st)/2} {tdc+(nst+0.5)*tclk} {vcm_v+(a5+nst*st)/2} {tdc+(nst+0.5)*tclk+1n} {vcm_v+(6*seg)/2})
V5n i5n_s 0 pwl(0 {vcm_v-a5/2} {tdc} {vcm_v-a5/2} {tdc+nst*tclk} {vcm_v-(a5+nst*st)/2} {tdc+(nst+0.5)*tclk} {vcm_v-(a5+nst*st)/2} {tdc+(nst+0.5)*tclk+1n} {vcm_v-(6*seg)/2})
R5p i5p_s i5p 1k
C5p i5p 0 0.25p
R5n i5n_s i5n 1k
C5n i5n 0 0.25p
XC5 i5p i5n t5 t11 clk q5 qb5 vdd 0 comparator
V6p i6p_s 0 pwl(0 {vcm_v+a6/2} {tdc} {vcm_v+a6/2} {tdc+nst*tclk} {vcm_v+(a6+nst*st)/2} {tdc+(nst+0.5)*tclk} {vcm_v+(a6+nst*st)/2} {tdc+(nst+0.5)*tclk+1n} {vcm_v+(4*seg)/2})
V6n i6n_s 0 pwl(0 {vcm_v-a6/2} {tdc} {vcm_v-a6/2} {tdc+nst*tclk} {vcm_v-(a6+nst*st)/2} {tdc+(nst+0.5)*tclk} {vcm_v-(a6+nst*st)/2} {tdc+(nst+0.5)*tclk+1n} {vcm_v-(4*seg)/2})
R6p i6p_s i6p 1k
C6p i6p 0 0.25p
R6n i6n_s i6n 1k
C6n i6n 0 0.25p
XC6 i6p i6n t6 t10 clk q6 qb6 vdd 0 comparator
V7p i7p_s 0 pwl(0 {vcm_v+a7/2} {tdc} {vcm_v+a7/2} {tdc+nst*tclk} {vcm_v+(a7+nst*st)/2} {tdc+(nst+0.5)*tclk} {vcm_v+(a7+nst*st)/2} {tdc+(nst+0.5)*tclk+1n} {vcm_v+(2*seg)/2})
V7n i7n_s 0 pwl(0 {vcm_v-a7/2} {tdc} {vcm_v-a7/2} {tdc+nst*tclk} {vcm_v-(a7+nst*st)/2} {tdc+(nst+0.5)*tclk} {vcm_v-(a7+nst*st)/2} {tdc+(nst+0.5)*tclk+1n} {vcm_v-(2*seg)/2})
R7p i7p_s i7p 1k
C7p i7p 0 0.25p
R7n i7n_s i7n 1k
C7n i7n 0 0.25p
XC7 i7p i7n t7 t9 clk q7 qb7 vdd 0 comparator
V8p i8p_r 0 pwl(0 {vcm_v+a8/2} {tdc} {vcm_v+a8/2} {tdc+nst*tclk} {vcm_v+(a8+nst*st)/2} {tdc+(nst+0.5)*tclk} {vcm_v+(a8+nst*st)/2} {tdc+(nst+0.5)*tclk+1n} {vcm_v+(a8+nst*st+40m)/2})
V8pq i8p_s i8p_r pulse({-sq8/2} {sq8/2} {tdc+0.75*tclk} 1n 1n {tclk-1n} {2*tclk})
V8n i8n_r 0 pwl(0 {vcm_v-a8/2} {tdc} {vcm_v-a8/2} {tdc+nst*tclk} {vcm_v-(a8+nst*st)/2} {tdc+(nst+0.5)*tclk} {vcm_v-(a8+nst*st)/2} {tdc+(nst+0.5)*tclk+1n} {vcm_v-(a8+nst*st+40m)/2})
V8nq i8n_s i8n_r pulse({sq8/2} {-sq8/2} {tdc+0.75*tclk} 1n 1n {tclk-1n} {2*tclk})
R8p i8p_s i8p 1k
C8p i8p 0 0.25p
R8n i8n_s i8n 1k
C8n i8n 0 0.25p
XC8 i8p i8n t8 t8 clk q8 qb8 vdd 0 comparator
V9p i9p_s 0 pwl(0 {vcm_v+(-2*seg)/2} {tdc+(nst+0.5)*tclk} {vcm_v+(-2*seg)/2} {tdc+(nst+0.5)*tclk+1n} {vcm_v+a9/2} {tdc+(nst+1)*tclk} {vcm_v+a9/2} {tdc+(2*nst+1)*tclk} {vcm_v+(a9+nst*st)/2})
V9n i9n_s 0 pwl(0 {vcm_v-(-2*seg)/2} {tdc+(nst+0.5)*tclk} {vcm_v-(-2*seg)/2} {tdc+(nst+0.5)*tclk+1n} {vcm_v-a9/2} {tdc+(nst+1)*tclk} {vcm_v-a9/2} {tdc+(2*nst+1)*tclk} {vcm_v-(a9+nst*st)/2})
R9p i9p_s i9p 1k
C9p i9p 0 0.25p
R9n i9n_s i9n 1k
C9n i9n 0 0.25p
XC9 i9p i9n t9 t7 clk q9 qb9 vdd 0 comparator
V10p i10p_s 0 pwl(0 {vcm_v+(-4*seg)/2} {tdc+(nst+0.5)*tclk} {vcm_v+(-4*seg)/2} {tdc+(nst+0.5)*tclk+1n} {vcm_v+a10/2} {tdc+(nst+1)*tclk} {vcm_v+a10/2} {tdc+(2*nst+1)*tclk} {vcm_v+(a10+nst*st)/2})
V10n i10n_s 0 pwl(0 {vcm_v-(-4*seg)/2} {tdc+(nst+0.5)*tclk} {vcm_v-(-4*seg)/2} {tdc+(nst+0.5)*tclk+1n} {vcm_v-a10/2} {tdc+(nst+1)*tclk} {vcm_v-a10/2} {tdc+(2*nst+1)*tclk} {vcm_v-(a10+nst*st)/2})
R10p i10p_s i10p 1k
C10p i10p 0 0.25p
R10n i10n_s i10n 1k
C10n i10n 0 0.25p
XC10 i10p i10n t10 t6 clk q10 qb10 vdd 0 comparator
V11p i11p_s 0 pwl(0 {vcm_v+(-6*seg)/2} {tdc+(nst+0.5)*tclk} {vcm_v+(-6*seg)/2} {tdc+(nst+0.5)*tclk+1n} {vcm_v+a11/2} {tdc+(nst+1)*tclk} {vcm_v+a11/2} {tdc+(2*nst+1)*tclk} {vcm_v+(a11+nst*st)/2})
V11n i11n_s 0 pwl(0 {vcm_v-(-6*seg)/2} {tdc+(nst+0.5)*tclk} {vcm_v-(-6*seg)/2} {tdc+(nst+0.5)*tclk+1n} {vcm_v-a11/2} {tdc+(nst+1)*tclk} {vcm_v-a11/2} {tdc+(2*nst+1)*tclk} {vcm_v-(a11+nst*st)/2})
R11p i11p_s i11p 1k
C11p i11p 0 0.25p
R11n i11n_s i11n 1k
C11n i11n 0 0.25p
XC11 i11p i11n t11 t5 clk q11 qb11 vdd 0 comparator
V12p i12p_s 0 pwl(0 {vcm_v+(-8*seg)/2} {tdc+(nst+0.5)*tclk} {vcm_v+(-8*seg)/2} {tdc+(nst+0.5)*tclk+1n} {vcm_v+a12/2} {tdc+(nst+1)*tclk} {vcm_v+a12/2} {tdc+(2*nst+1)*tclk} {vcm_v+(a12+nst*st)/2})
V12n i12n_s 0 pwl(0 {vcm_v-(-8*seg)/2} {tdc+(nst+0.5)*tclk} {vcm_v-(-8*seg)/2} {tdc+(nst+0.5)*tclk+1n} {vcm_v-a12/2} {tdc+(nst+1)*tclk} {vcm_v-a12/2} {tdc+(2*nst+1)*tclk} {vcm_v-(a12+nst*st)/2})
R12p i12p_s i12p 1k
C12p i12p 0 0.25p
R12n i12n_s i12n 1k
C12n i12n 0 0.25p
XC12 i12p i12n t12 t4 clk q12 qb12 vdd 0 comparator
V13p i13p_s 0 pwl(0 {vcm_v+(-10*seg)/2} {tdc+(nst+0.5)*tclk} {vcm_v+(-10*seg)/2} {tdc+(nst+0.5)*tclk+1n} {vcm_v+a13/2} {tdc+(nst+1)*tclk} {vcm_v+a13/2} {tdc+(2*nst+1)*tclk} {vcm_v+(a13+nst*st)/2})
V13n i13n_s 0 pwl(0 {vcm_v-(-10*seg)/2} {tdc+(nst+0.5)*tclk} {vcm_v-(-10*seg)/2} {tdc+(nst+0.5)*tclk+1n} {vcm_v-a13/2} {tdc+(nst+1)*tclk} {vcm_v-a13/2} {tdc+(2*nst+1)*tclk} {vcm_v-(a13+nst*st)/2})
R13p i13p_s i13p 1k
C13p i13p 0 0.25p
R13n i13n_s i13n 1k
C13n i13n 0 0.25p
XC13 i13p i13n t13 t3 clk q13 qb13 vdd 0 comparator
V14p i14p_s 0 pwl(0 {vcm_v+(-12*seg)/2} {tdc+(nst+0.5)*tclk} {vcm_v+(-12*seg)/2} {tdc+(nst+0.5)*tclk+1n} {vcm_v+a14/2} {tdc+(nst+1)*tclk} {vcm_v+a14/2} {tdc+(2*nst+1)*tclk} {vcm_v+(a14+nst*st)/2})
V14n i14n_s 0 pwl(0 {vcm_v-(-12*seg)/2} {tdc+(nst+0.5)*tclk} {vcm_v-(-12*seg)/2} {tdc+(nst+0.5)*tclk+1n} {vcm_v-a14/2} {tdc+(nst+1)*tclk} {vcm_v-a14/2} {tdc+(2*nst+1)*tclk} {vcm_v-(a14+nst*st)/2})
R14p i14p_s i14p 1k
C14p i14p 0 0.25p
R14n i14n_s i14n 1k
C14n i14n 0 0.25p
XC14 i14p i14n t14 t2 clk q14 qb14 vdd 0 comparator
V15p i15p_s 0 pwl(0 {vcm_v+(-14*seg)/2} {tdc+(nst+0.5)*tclk} {vcm_v+(-14*seg)/2} {tdc+(nst+0.5)*tclk+1n} {vcm_v+a15/2} {tdc+(nst+1)*tclk} {vcm_v+a15/2} {tdc+(2*nst+1)*tclk} {vcm_v+(a15+nst*st)/2})
V15n i15n_s 0 pwl(0 {vcm_v-(-14*seg)/2} {tdc+(nst+0.5)*tclk} {vcm_v-(-14*seg)/2} {tdc+(nst+0.5)*tclk+1n} {vcm_v-a15/2} {tdc+(nst+1)*tclk} {vcm_v-a15/2} {tdc+(2*nst+1)*tclk} {vcm_v-(a15+nst*st)/2})
R15p i15p_s i15p 1k
C15p i15p 0 0.25p
R15n i15n_s i15n 1k
C15n i15n 0 0.25p
XC15 i15p i15n t15 t1 clk q15 qb15 vdd 0 comparator
* gate loads and estimated wire loads of the outputs, as in the flash
XGP1 g1 q1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XGN1 g1 q1 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 ad=0.19 as=0.19 pd=1.88 ps=1.88
Cw_q1 q1 0 10f
Cw_qb1 qb1 0 2f
XGP2 g2 q2 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XGN2 g2 q2 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 ad=0.19 as=0.19 pd=1.88 ps=1.88
Cw_q2 q2 0 10f
Cw_qb2 qb2 0 2f
XGP3 g3 q3 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XGN3 g3 q3 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 ad=0.19 as=0.19 pd=1.88 ps=1.88
Cw_q3 q3 0 10f
Cw_qb3 qb3 0 2f
XGP4 g4 q4 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XGN4 g4 q4 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 ad=0.19 as=0.19 pd=1.88 ps=1.88
Cw_q4 q4 0 10f
Cw_qb4 qb4 0 2f
XGP5 g5 q5 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XGN5 g5 q5 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 ad=0.19 as=0.19 pd=1.88 ps=1.88
Cw_q5 q5 0 10f
Cw_qb5 qb5 0 2f
XGP6 g6 q6 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XGN6 g6 q6 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 ad=0.19 as=0.19 pd=1.88 ps=1.88
Cw_q6 q6 0 10f
Cw_qb6 qb6 0 2f
XGP7 g7 q7 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XGN7 g7 q7 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 ad=0.19 as=0.19 pd=1.88 ps=1.88
Cw_q7 q7 0 10f
Cw_qb7 qb7 0 2f
XGP8 g8 q8 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XGN8 g8 q8 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 ad=0.19 as=0.19 pd=1.88 ps=1.88
Cw_q8 q8 0 10f
Cw_qb8 qb8 0 2f
XGP9 g9 q9 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XGN9 g9 q9 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 ad=0.19 as=0.19 pd=1.88 ps=1.88
Cw_q9 q9 0 10f
Cw_qb9 qb9 0 2f
XGP10 g10 q10 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XGN10 g10 q10 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 ad=0.19 as=0.19 pd=1.88 ps=1.88
Cw_q10 q10 0 10f
Cw_qb10 qb10 0 2f
XGP11 g11 q11 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XGN11 g11 q11 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 ad=0.19 as=0.19 pd=1.88 ps=1.88
Cw_q11 q11 0 10f
Cw_qb11 qb11 0 2f
XGP12 g12 q12 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XGN12 g12 q12 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 ad=0.19 as=0.19 pd=1.88 ps=1.88
Cw_q12 q12 0 10f
Cw_qb12 qb12 0 2f
XGP13 g13 q13 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XGN13 g13 q13 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 ad=0.19 as=0.19 pd=1.88 ps=1.88
Cw_q13 q13 0 10f
Cw_qb13 qb13 0 2f
XGP14 g14 q14 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XGN14 g14 q14 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 ad=0.19 as=0.19 pd=1.88 ps=1.88
Cw_q14 q14 0 10f
Cw_qb14 qb14 0 2f
XGP15 g15 q15 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XGN15 g15 q15 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 ad=0.19 as=0.19 pd=1.88 ps=1.88
Cw_q15 q15 0 10f
Cw_qb15 qb15 0 2f
* ---- control ------------------------------------------------------------------------------
* Edge n at tdc + n tclk = 20 ns + n 50 ns (clock at half swing 0.5 ns later); a pass with
* nst steps runs 2 nst + 2 periods. In each pass the trip edge n of comparator k gives
* j = n (k = 1..8) or j = n - nst - 1 (k = 9..15), and the threshold lies between the ramp's
* levels at edges j - 1 and j: a_k + (j - 1) st and a_k + j st. j must be 1..nst.
* Shell variables carry each pass's results into the next.
.control
set num_threads=1
save v(vdd) v(clk) v(t1) v(t15) i(vvdd) i(vrefp)
save v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
* -- pass 1: 12 mV a period for 11 periods, from 66 mV below each ideal threshold
tran 1n 1220n 0 5n
let vh = v(vdd)[0]/2
* the ladder as it stands (operating point) and the current that it takes from VREFP
let segv = (v(t15)[0] - v(t1)[0])/14
let seg_mv = 1000*segv
echo "seg_mv = $&seg_mv"
set segs = "$&segv"
meas tran irefp avg i(vrefp) from=20n to=1220n
let i_ref_ua = 1e6*abs(irefp)
echo "i_ref_ua = $&i_ref_ua"
let tq = -1
meas tran tq when v(q1)=$&vh rise=1 from=45n
let j = floor((tq - 20n)/50n) - 0
if (tq < 0) | (j < 1)
  echo "Error: comparator 1 did not trip inside its pass 1 ramp"
end
let an = -560m - 66m + 12m*j - 14m
set a1p1 = "$&an"
alterparam a1 = $a1p1
let tq = -1
meas tran tq when v(q2)=$&vh rise=1 from=45n
let j = floor((tq - 20n)/50n) - 0
if (tq < 0) | (j < 1)
  echo "Error: comparator 2 did not trip inside its pass 1 ramp"
end
let an = -480m - 66m + 12m*j - 14m
set a2p1 = "$&an"
alterparam a2 = $a2p1
let tq = -1
meas tran tq when v(q3)=$&vh rise=1 from=45n
let j = floor((tq - 20n)/50n) - 0
if (tq < 0) | (j < 1)
  echo "Error: comparator 3 did not trip inside its pass 1 ramp"
end
let an = -400m - 66m + 12m*j - 14m
set a3p1 = "$&an"
alterparam a3 = $a3p1
let tq = -1
meas tran tq when v(q4)=$&vh rise=1 from=45n
let j = floor((tq - 20n)/50n) - 0
if (tq < 0) | (j < 1)
  echo "Error: comparator 4 did not trip inside its pass 1 ramp"
end
let an = -320m - 66m + 12m*j - 14m
set a4p1 = "$&an"
alterparam a4 = $a4p1
let tq = -1
meas tran tq when v(q5)=$&vh rise=1 from=45n
let j = floor((tq - 20n)/50n) - 0
if (tq < 0) | (j < 1)
  echo "Error: comparator 5 did not trip inside its pass 1 ramp"
end
let an = -240m - 66m + 12m*j - 14m
set a5p1 = "$&an"
alterparam a5 = $a5p1
let tq = -1
meas tran tq when v(q6)=$&vh rise=1 from=45n
let j = floor((tq - 20n)/50n) - 0
if (tq < 0) | (j < 1)
  echo "Error: comparator 6 did not trip inside its pass 1 ramp"
end
let an = -160m - 66m + 12m*j - 14m
set a6p1 = "$&an"
alterparam a6 = $a6p1
let tq = -1
meas tran tq when v(q7)=$&vh rise=1 from=45n
let j = floor((tq - 20n)/50n) - 0
if (tq < 0) | (j < 1)
  echo "Error: comparator 7 did not trip inside its pass 1 ramp"
end
let an = -80m - 66m + 12m*j - 14m
set a7p1 = "$&an"
alterparam a7 = $a7p1
let tq = -1
meas tran tq when v(q8)=$&vh rise=1 from=45n
let j = floor((tq - 20n)/50n) - 0
if (tq < 0) | (j < 1)
  echo "Error: comparator 8 did not trip inside its pass 1 ramp"
end
let an = 0m - 66m + 12m*j - 14m
set a8p1 = "$&an"
alterparam a8 = $a8p1
let tq = -1
meas tran tq when v(q9)=$&vh rise=1 from=605n
let j = floor((tq - 20n)/50n) - 12
if (tq < 0) | (j < 1)
  echo "Error: comparator 9 did not trip inside its pass 1 ramp"
end
let an = 80m - 66m + 12m*j - 14m
set a9p1 = "$&an"
alterparam a9 = $a9p1
let tq = -1
meas tran tq when v(q10)=$&vh rise=1 from=605n
let j = floor((tq - 20n)/50n) - 12
if (tq < 0) | (j < 1)
  echo "Error: comparator 10 did not trip inside its pass 1 ramp"
end
let an = 160m - 66m + 12m*j - 14m
set a10p1 = "$&an"
alterparam a10 = $a10p1
let tq = -1
meas tran tq when v(q11)=$&vh rise=1 from=605n
let j = floor((tq - 20n)/50n) - 12
if (tq < 0) | (j < 1)
  echo "Error: comparator 11 did not trip inside its pass 1 ramp"
end
let an = 240m - 66m + 12m*j - 14m
set a11p1 = "$&an"
alterparam a11 = $a11p1
let tq = -1
meas tran tq when v(q12)=$&vh rise=1 from=605n
let j = floor((tq - 20n)/50n) - 12
if (tq < 0) | (j < 1)
  echo "Error: comparator 12 did not trip inside its pass 1 ramp"
end
let an = 320m - 66m + 12m*j - 14m
set a12p1 = "$&an"
alterparam a12 = $a12p1
let tq = -1
meas tran tq when v(q13)=$&vh rise=1 from=605n
let j = floor((tq - 20n)/50n) - 12
if (tq < 0) | (j < 1)
  echo "Error: comparator 13 did not trip inside its pass 1 ramp"
end
let an = 400m - 66m + 12m*j - 14m
set a13p1 = "$&an"
alterparam a13 = $a13p1
let tq = -1
meas tran tq when v(q14)=$&vh rise=1 from=605n
let j = floor((tq - 20n)/50n) - 12
if (tq < 0) | (j < 1)
  echo "Error: comparator 14 did not trip inside its pass 1 ramp"
end
let an = 480m - 66m + 12m*j - 14m
set a14p1 = "$&an"
alterparam a14 = $a14p1
let tq = -1
meas tran tq when v(q15)=$&vh rise=1 from=605n
let j = floor((tq - 20n)/50n) - 12
if (tq < 0) | (j < 1)
  echo "Error: comparator 15 did not trip inside its pass 1 ramp"
end
let an = 560m - 66m + 12m*j - 14m
set a15p1 = "$&an"
alterparam a15 = $a15p1
* -- pass 2: 1.6 mV a period for 10 periods, from 14 mV below the level
* at pass 1's trip edge (its bracket of 12 mV and 2 mV to spare each side)
alterparam st = 1.6m
alterparam nst = 10
reset
tran 1n 1120n 0 5n
let vh = v(vdd)[0]/2
let segv = $segs
let tq = -1
meas tran tq when v(q1)=$&vh rise=1 from=45n
let j = floor((tq - 20n)/50n) - 0
if (tq < 0) | (j < 1)
  echo "Error: comparator 1 did not trip inside its pass 2 ramp"
end
let an = $a1p1 + 1.6m*j - 2.4m
set a1p2 = "$&an"
alterparam a1 = $a1p2
let tq = -1
meas tran tq when v(q2)=$&vh rise=1 from=45n
let j = floor((tq - 20n)/50n) - 0
if (tq < 0) | (j < 1)
  echo "Error: comparator 2 did not trip inside its pass 2 ramp"
end
let an = $a2p1 + 1.6m*j - 2.4m
set a2p2 = "$&an"
alterparam a2 = $a2p2
let tq = -1
meas tran tq when v(q3)=$&vh rise=1 from=45n
let j = floor((tq - 20n)/50n) - 0
if (tq < 0) | (j < 1)
  echo "Error: comparator 3 did not trip inside its pass 2 ramp"
end
let an = $a3p1 + 1.6m*j - 2.4m
set a3p2 = "$&an"
alterparam a3 = $a3p2
let tq = -1
meas tran tq when v(q4)=$&vh rise=1 from=45n
let j = floor((tq - 20n)/50n) - 0
if (tq < 0) | (j < 1)
  echo "Error: comparator 4 did not trip inside its pass 2 ramp"
end
let an = $a4p1 + 1.6m*j - 2.4m
set a4p2 = "$&an"
alterparam a4 = $a4p2
let tq = -1
meas tran tq when v(q5)=$&vh rise=1 from=45n
let j = floor((tq - 20n)/50n) - 0
if (tq < 0) | (j < 1)
  echo "Error: comparator 5 did not trip inside its pass 2 ramp"
end
let an = $a5p1 + 1.6m*j - 2.4m
set a5p2 = "$&an"
alterparam a5 = $a5p2
let tq = -1
meas tran tq when v(q6)=$&vh rise=1 from=45n
let j = floor((tq - 20n)/50n) - 0
if (tq < 0) | (j < 1)
  echo "Error: comparator 6 did not trip inside its pass 2 ramp"
end
let an = $a6p1 + 1.6m*j - 2.4m
set a6p2 = "$&an"
alterparam a6 = $a6p2
let tq = -1
meas tran tq when v(q7)=$&vh rise=1 from=45n
let j = floor((tq - 20n)/50n) - 0
if (tq < 0) | (j < 1)
  echo "Error: comparator 7 did not trip inside its pass 2 ramp"
end
let an = $a7p1 + 1.6m*j - 2.4m
set a7p2 = "$&an"
alterparam a7 = $a7p2
let tq = -1
meas tran tq when v(q8)=$&vh rise=1 from=45n
let j = floor((tq - 20n)/50n) - 0
if (tq < 0) | (j < 1)
  echo "Error: comparator 8 did not trip inside its pass 2 ramp"
end
let an = $a8p1 + 1.6m*j - 2.4m
set a8p2 = "$&an"
alterparam a8 = $a8p2
let tq = -1
meas tran tq when v(q9)=$&vh rise=1 from=555n
let j = floor((tq - 20n)/50n) - 11
if (tq < 0) | (j < 1)
  echo "Error: comparator 9 did not trip inside its pass 2 ramp"
end
let an = $a9p1 + 1.6m*j - 2.4m
set a9p2 = "$&an"
alterparam a9 = $a9p2
let tq = -1
meas tran tq when v(q10)=$&vh rise=1 from=555n
let j = floor((tq - 20n)/50n) - 11
if (tq < 0) | (j < 1)
  echo "Error: comparator 10 did not trip inside its pass 2 ramp"
end
let an = $a10p1 + 1.6m*j - 2.4m
set a10p2 = "$&an"
alterparam a10 = $a10p2
let tq = -1
meas tran tq when v(q11)=$&vh rise=1 from=555n
let j = floor((tq - 20n)/50n) - 11
if (tq < 0) | (j < 1)
  echo "Error: comparator 11 did not trip inside its pass 2 ramp"
end
let an = $a11p1 + 1.6m*j - 2.4m
set a11p2 = "$&an"
alterparam a11 = $a11p2
let tq = -1
meas tran tq when v(q12)=$&vh rise=1 from=555n
let j = floor((tq - 20n)/50n) - 11
if (tq < 0) | (j < 1)
  echo "Error: comparator 12 did not trip inside its pass 2 ramp"
end
let an = $a12p1 + 1.6m*j - 2.4m
set a12p2 = "$&an"
alterparam a12 = $a12p2
let tq = -1
meas tran tq when v(q13)=$&vh rise=1 from=555n
let j = floor((tq - 20n)/50n) - 11
if (tq < 0) | (j < 1)
  echo "Error: comparator 13 did not trip inside its pass 2 ramp"
end
let an = $a13p1 + 1.6m*j - 2.4m
set a13p2 = "$&an"
alterparam a13 = $a13p2
let tq = -1
meas tran tq when v(q14)=$&vh rise=1 from=555n
let j = floor((tq - 20n)/50n) - 11
if (tq < 0) | (j < 1)
  echo "Error: comparator 14 did not trip inside its pass 2 ramp"
end
let an = $a14p1 + 1.6m*j - 2.4m
set a14p2 = "$&an"
alterparam a14 = $a14p2
let tq = -1
meas tran tq when v(q15)=$&vh rise=1 from=555n
let j = floor((tq - 20n)/50n) - 11
if (tq < 0) | (j < 1)
  echo "Error: comparator 15 did not trip inside its pass 2 ramp"
end
let an = $a15p1 + 1.6m*j - 2.4m
set a15p2 = "$&an"
alterparam a15 = $a15p2
* -- pass 3: 0.4 mV a period for 8 periods, from 2.4 mV below the level
* at pass 2's trip edge (its bracket of 1.6 mV and 0.8 mV to spare each side)
alterparam st = 0.4m
alterparam nst = 8
reset
tran 1n 920n 0 5n
let vh = v(vdd)[0]/2
let segv = $segs
let tq = -1
meas tran tq when v(q1)=$&vh rise=1 from=45n
let j = floor((tq - 20n)/50n) - 0
if (tq < 0) | (j < 1)
  echo "Error: comparator 1 did not trip inside its pass 3 ramp"
end
let th1 = $a1p2 + 0.4m*j - 0.2m
let e1 = abs(th1 - (-14*40m))/segv
echo "thr1_err_steps = $&e1"
let tq = -1
meas tran tq when v(q2)=$&vh rise=1 from=45n
let j = floor((tq - 20n)/50n) - 0
if (tq < 0) | (j < 1)
  echo "Error: comparator 2 did not trip inside its pass 3 ramp"
end
let th2 = $a2p2 + 0.4m*j - 0.2m
let e2 = abs(th2 - (-12*40m))/segv
echo "thr2_err_steps = $&e2"
let tq = -1
meas tran tq when v(q3)=$&vh rise=1 from=45n
let j = floor((tq - 20n)/50n) - 0
if (tq < 0) | (j < 1)
  echo "Error: comparator 3 did not trip inside its pass 3 ramp"
end
let th3 = $a3p2 + 0.4m*j - 0.2m
let e3 = abs(th3 - (-10*40m))/segv
echo "thr3_err_steps = $&e3"
let tq = -1
meas tran tq when v(q4)=$&vh rise=1 from=45n
let j = floor((tq - 20n)/50n) - 0
if (tq < 0) | (j < 1)
  echo "Error: comparator 4 did not trip inside its pass 3 ramp"
end
let th4 = $a4p2 + 0.4m*j - 0.2m
let e4 = abs(th4 - (-8*40m))/segv
echo "thr4_err_steps = $&e4"
let tq = -1
meas tran tq when v(q5)=$&vh rise=1 from=45n
let j = floor((tq - 20n)/50n) - 0
if (tq < 0) | (j < 1)
  echo "Error: comparator 5 did not trip inside its pass 3 ramp"
end
let th5 = $a5p2 + 0.4m*j - 0.2m
let e5 = abs(th5 - (-6*40m))/segv
echo "thr5_err_steps = $&e5"
let tq = -1
meas tran tq when v(q6)=$&vh rise=1 from=45n
let j = floor((tq - 20n)/50n) - 0
if (tq < 0) | (j < 1)
  echo "Error: comparator 6 did not trip inside its pass 3 ramp"
end
let th6 = $a6p2 + 0.4m*j - 0.2m
let e6 = abs(th6 - (-4*40m))/segv
echo "thr6_err_steps = $&e6"
let tq = -1
meas tran tq when v(q7)=$&vh rise=1 from=45n
let j = floor((tq - 20n)/50n) - 0
if (tq < 0) | (j < 1)
  echo "Error: comparator 7 did not trip inside its pass 3 ramp"
end
let th7 = $a7p2 + 0.4m*j - 0.2m
let e7 = abs(th7 - (-2*40m))/segv
echo "thr7_err_steps = $&e7"
let tq = -1
meas tran tq when v(q8)=$&vh rise=1 from=45n
let j = floor((tq - 20n)/50n) - 0
if (tq < 0) | (j < 1)
  echo "Error: comparator 8 did not trip inside its pass 3 ramp"
end
let th8 = $a8p2 + 0.4m*j - 0.2m
let e8 = abs(th8 - (0*40m))/segv
echo "thr8_err_steps = $&e8"
let tq = -1
meas tran tq when v(q9)=$&vh rise=1 from=455n
let j = floor((tq - 20n)/50n) - 9
if (tq < 0) | (j < 1)
  echo "Error: comparator 9 did not trip inside its pass 3 ramp"
end
let th9 = $a9p2 + 0.4m*j - 0.2m
let e9 = abs(th9 - (2*40m))/segv
echo "thr9_err_steps = $&e9"
let tq = -1
meas tran tq when v(q10)=$&vh rise=1 from=455n
let j = floor((tq - 20n)/50n) - 9
if (tq < 0) | (j < 1)
  echo "Error: comparator 10 did not trip inside its pass 3 ramp"
end
let th10 = $a10p2 + 0.4m*j - 0.2m
let e10 = abs(th10 - (4*40m))/segv
echo "thr10_err_steps = $&e10"
let tq = -1
meas tran tq when v(q11)=$&vh rise=1 from=455n
let j = floor((tq - 20n)/50n) - 9
if (tq < 0) | (j < 1)
  echo "Error: comparator 11 did not trip inside its pass 3 ramp"
end
let th11 = $a11p2 + 0.4m*j - 0.2m
let e11 = abs(th11 - (6*40m))/segv
echo "thr11_err_steps = $&e11"
let tq = -1
meas tran tq when v(q12)=$&vh rise=1 from=455n
let j = floor((tq - 20n)/50n) - 9
if (tq < 0) | (j < 1)
  echo "Error: comparator 12 did not trip inside its pass 3 ramp"
end
let th12 = $a12p2 + 0.4m*j - 0.2m
let e12 = abs(th12 - (8*40m))/segv
echo "thr12_err_steps = $&e12"
let tq = -1
meas tran tq when v(q13)=$&vh rise=1 from=455n
let j = floor((tq - 20n)/50n) - 9
if (tq < 0) | (j < 1)
  echo "Error: comparator 13 did not trip inside its pass 3 ramp"
end
let th13 = $a13p2 + 0.4m*j - 0.2m
let e13 = abs(th13 - (10*40m))/segv
echo "thr13_err_steps = $&e13"
let tq = -1
meas tran tq when v(q14)=$&vh rise=1 from=455n
let j = floor((tq - 20n)/50n) - 9
if (tq < 0) | (j < 1)
  echo "Error: comparator 14 did not trip inside its pass 3 ramp"
end
let th14 = $a14p2 + 0.4m*j - 0.2m
let e14 = abs(th14 - (12*40m))/segv
echo "thr14_err_steps = $&e14"
let tq = -1
meas tran tq when v(q15)=$&vh rise=1 from=455n
let j = floor((tq - 20n)/50n) - 9
if (tq < 0) | (j < 1)
  echo "Error: comparator 15 did not trip inside its pass 3 ramp"
end
let th15 = $a15p2 + 0.4m*j - 0.2m
let e15 = abs(th15 - (14*40m))/segv
echo "thr15_err_steps = $&e15"
let esq = e1^2 + e2^2 + e3^2 + e4^2 + e5^2 + e6^2 + e7^2 + e8^2 + e9^2 + e10^2 + e11^2 + e12^2 + e13^2 + e14^2 + e15^2
let thr_3rms_steps = 3*sqrt(esq/15)
let thr_max_err_steps = e1
if e2 > thr_max_err_steps
  let thr_max_err_steps = e2
end
if e3 > thr_max_err_steps
  let thr_max_err_steps = e3
end
if e4 > thr_max_err_steps
  let thr_max_err_steps = e4
end
if e5 > thr_max_err_steps
  let thr_max_err_steps = e5
end
if e6 > thr_max_err_steps
  let thr_max_err_steps = e6
end
if e7 > thr_max_err_steps
  let thr_max_err_steps = e7
end
if e8 > thr_max_err_steps
  let thr_max_err_steps = e8
end
if e9 > thr_max_err_steps
  let thr_max_err_steps = e9
end
if e10 > thr_max_err_steps
  let thr_max_err_steps = e10
end
if e11 > thr_max_err_steps
  let thr_max_err_steps = e11
end
if e12 > thr_max_err_steps
  let thr_max_err_steps = e12
end
if e13 > thr_max_err_steps
  let thr_max_err_steps = e13
end
if e14 > thr_max_err_steps
  let thr_max_err_steps = e14
end
if e15 > thr_max_err_steps
  let thr_max_err_steps = e15
end
echo "thr_max_err_steps = $&thr_max_err_steps"
echo "thr_3rms_steps = $&thr_3rms_steps"
* -- pass 4: comparator 8 at its measured threshold +-4 mV (0.1 step), alternating each
* period; every other input held (comparators 1..7 below, 9..15 at their partners' thresholds)
let th8v = th8
set th8s = "$&th8v"
alterparam a8 = $th8s
alterparam st = 0
alterparam sq8 = 4m
reset
tran 1n 270n 0 5n
let vh = v(vdd)[0]/2
* edge 1 (70 ns) sees +4 mV: q8 rises; edge 2 (120 ns) sees -4 mV: q8 falls
meas tran tdr trig v(clk) val=$&vh rise=2 targ v(q8) val=$&vh rise=1 td=50n
meas tran tdf trig v(clk) val=$&vh rise=3 targ v(q8) val=$&vh fall=1 td=100n
let tdec_ns = 1e9*tdr
if tdf > tdr
  let tdec_ns = 1e9*tdf
end
echo "tdec_ns = $&tdec_ns"
* supply current of the 15 comparators and their gate loads: in reset (clock low, after
* the precharge) and in evaluation after the decisions
meas tran ires avg i(vvdd) from=201n to=217n
meas tran ieval avg i(vvdd) from=180n to=193n
let i_static_ua = 1e6*abs(ires)
let i_eval_ua = 1e6*abs(ieval)
echo "i_static_ua = $&i_static_ua"
echo "i_eval_ua = $&i_eval_ua"
.endc
.end
