* comparator: four-input StrongARM latch with inverters, a NOR SR latch and output buffers behind it.
* q = 1 when (inp - inn) > (refp - refn): inp and refn pull on the left drain dl, inn and refp
* on the right drain dr, so the left side falls first when inp + refn > inn + refp.
* clk high = evaluate (the decision is taken on the rising edge), clk low = reset: the four
* precharge pfets hold ol, or, dl, dr at vdd, the tail is off and no current flows. After a
* decision one of ol/or sits at vss with its cross-coupled pfet off and the other at vdd
* with its cross-coupled nfet off, so no static current flows in evaluation either.
* Behind ol/or: two inverters and a NOR SR latch that keeps q/qb through reset, when ol and
* or are both high. Power-up: the latch is skewed towards q = 0, qb = 1, but that is not
* shown yet (a DC operating point of the quant bench came up with q = 1 at tt and ff and
* q = 0 at ss): take the state as undefined until the first rising clk edge sets it.
* Ports: inp inn (signal pair), refp refn (reference pair), clk, q qb, vdd vss.
.subckt comparator inp inn refp refn clk q qb vdd vss
* ---- input pairs (both at 0.8 V common mode) ------------------------------------------------
* Standard-Vt nfet_01v8 with long L (DR-6): at ss_1v62_m40 Vt is about 0.67 V against
* Vgs = 0.8 V, moderate inversion, about 16 uA each at the start of evaluation: ample for a
* decision well inside 20 ns, and gm/Id near 15/V, which shrinks the latch's offset as seen
* at the input. Offset: sigma(Vt) = 3.36 mV um / sqrt(W L), 1.68 mV a device at W L = 4.
* At threshold k the gates of inp/refp sit at one level and those of inn/refn at the other,
* (2k - 16) x 40 mV apart; at the ends (0.52 and 1.08 V) the low pair is nearly off, and
* the threshold moves by 2.0 mV per mV of Vt of each high device and 0.06-0.09 of each low
* one (sensitivity run, comparator 1): 2 sqrt(2) x 1.68 = 4.75 mV at the ends, 2 x 1.68 =
* 3.4 mV in the middle. Larger inputs were tried (W=5 L=1.2): their kick grew with their
* gate area and raised the nominal errors more than the offset fell (see the replica).
* nfet_01v8 (3.36 mV um) beats nfet_01v8_lvt (5.46 mV um) for the same gate load.
XM1 dl inp cs vss sky130_fd_pr__nfet_01v8 L=1 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM2 dr inn cs vss sky130_fd_pr__nfet_01v8 L=1 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM3 dr rpg cs vss sky130_fd_pr__nfet_01v8 L=1 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM4 dl rng cs vss sky130_fd_pr__nfet_01v8 L=1 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
* Kickback: the tail's falling source node pulls about 8 fC from a strongly inverted input
* gate and about 2 fC from a weak one, so each gate is kicked in proportion to its level,
* a gain that cancels between the signal and the reference pair only if their gates see
* the same source impedance. The signal gates see OTA2 (about 1 kohm with 0.25 pF a
* comparator in the architecture); the reference gates see the ladder tap through 1 kohm
* with 0.15 pF here. On the bare tap (5-11 kohm, 0.5 pF) thresholds grew by up to 0.19 step
* at typical; with 0.25 pF by up to 0.21 step, with 0.15 pF and 1 pF taps by under 0.13
* step (the tap itself moves too, so the replica's capacitor is the smaller one).
* With W=5 L=1.2 inputs, 3 x RMS of the nominal errors at typical was 0.71, 0.43, 0.38 and
* 0.86 step with 0.06, 0.10, 0.15 and 0.25 pF here: the end comparators want more, the
* middle ones less, and 0.15 pF stays the best single value.
* res_high_po_1p41 L=3.2: 1.01 kohm; MIM 8.66 x 8.66 um: 0.15 pF. No DC current flows.
XRRP refp rpg vss sky130_fd_pr__res_high_po_1p41 l=3.2
XCRP rpg vss sky130_fd_pr__cap_mim_m3_1 W=8.66 L=8.66 mult=1
XRRN refn rng vss sky130_fd_pr__res_high_po_1p41 l=3.2
XCRN rng vss sky130_fd_pr__cap_mim_m3_1 W=8.66 L=8.66 mult=1
* tail switch: W=2 keeps cs within about 50 mV of vss while the four inputs draw their current
XMT cs clk vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* ---- regenerative latch ---------------------------------------------------------------------
* cross-coupled nfets on top of the input drains: their Vt moves the threshold by 0.33 mV
* per mV (comparator 1), the input pairs' gain before the latch; at W=1 L=0.3 (6.1 mV
* each) they added 2.9 mV to the 4.75 mV of the inputs. W=2 L=0.6: 3.06 mV each, 1.4 mV
* at the input; decision at 4 mV 1.45 ns at typical, 2.25 ns at ss_1v62_m40
XMNL ol or dl vss sky130_fd_pr__nfet_01v8 L=0.6 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNR or ol dr vss sky130_fd_pr__nfet_01v8 L=0.6 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* cross-coupled pfets: they act last, after the input pairs' gain; a 10 mV shift of either
* moved the threshold by under 0.3 mV, so W=1 L=0.3 stays
XMPL ol or vdd vdd sky130_fd_pr__pfet_01v8 L=0.3 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPR or ol vdd vdd sky130_fd_pr__pfet_01v8 L=0.3 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* precharge pfets (clk low): outputs and input drains to vdd, so each decision starts clean;
* W=0.84 recharges about 40 fF in well under 1 ns
XRL ol clk vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.24 as=0.24 pd=2.26 ps=2.26
XRR or clk vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.24 as=0.24 pd=2.26 ps=2.26
XRDL dl clk vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.24 as=0.24 pd=2.26 ps=2.26
XRDR dr clk vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.24 as=0.24 pd=2.26 ps=2.26
* ---- buffers and SR latch -----------------------------------------------------------------------
* ol and or each drive one small inverter. Both inverters start every decision from the same
* state (input high, output low), so the latch behind them adds no load that depends on the
* last decision: a NAND latch on ol/or directly gave +-6 mV of hysteresis through its
* state-dependent gate capacitance. nfet 0.84 / pfet 0.42 puts the switching point near
* 0.7 V, below the common-mode dip of ol/or before they part.
XILP nl ol vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
XILN nl ol vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 ad=0.24 as=0.24 pd=2.26 ps=2.26
XIRP nr or vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
XIRN nr or vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 ad=0.24 as=0.24 pd=2.26 ps=2.26
* NOR latch: sq = NOR(nr, sqb), sqb = NOR(nl, sq). nl high (left won, q = 1): sqb = 0, sq = 1.
* In reset nl = nr = 0 and the two NORs are cross-coupled inverters that hold the decision.
* Skew towards sq = 0, sqb = 1 (q = 0) at power-up: the pull-down on sq (XS4, W=0.84) is
* stronger than that on sqb (XS8, W=0.42), the pull-up of sqb (XS5/XS6, W=1.5) stronger
* than that of sq (XS1/XS2, W=1). Not yet shown by a supply ramp (see the header).
XS1 x1 nr vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS2 sq sqb x1 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS3 sq nr vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS4 sq sqb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 ad=0.24 as=0.24 pd=2.26 ps=2.26
XS5 x2 nl vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.5 ad=0.44 as=0.44 pd=3.58 ps=3.58
XS6 sqb sq x2 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.5 ad=0.44 as=0.44 pd=3.58 ps=3.58
XS7 sqb nl vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS8 sqb sq vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
* ---- output buffers: q = not sqb, qb = not sq ---------------------------------------------------
* pfet 2 / nfet 1: rail-to-rail edges under 1 ns into a gate load, a digital input and
* about 10 fF of wire
XBQP q sqb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBQN q sqb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBBP qb sq vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBBN qb sq vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* estimated wire loads inside the cell (equal on both sides)
Cw_ol ol vss 1f
Cw_or or vss 1f
Cw_dl dl vss 1f
Cw_dr dr vss 1f
.ends comparator
