clkgen check: phases, non-overlap, early phases, comparator and logic clocks, the logic's window
* CLK at 1.28 MHz, 50% duty, 1 ns edges, through 50 ohm; 0.5 pF on every output, and the
* flash's pfet gates on top of it on p1db (1.26 pF) and p2db (0.63 pF).
* Times are taken at vdd/2 in the third clock period (the first two settle).
*   nonoverlap_12_ns  p1d falls -> p2 rises       nonoverlap_21_ns  p2d falls -> p1 rises
*   early_1_ns        p1 falls  -> p1d falls      early_2_ns        p2 falls  -> p2d falls
*   latch_delay_ns    p1 rises  -> latch rises    lclk_delay_ns     latch rises -> lclk rises
*   latch_after_p1d_ns  p1d rises -> latch rises (the ladder taps' recovery time)
*   sel_margin_ns     time left before phase 2 once lclk, 10 ns of registers and route and
*                     20 ns of DAC drivers have passed
*   decision_ns       latch rises -> q of a comparator at 0.1 step overdrive, the slower way
*   logic_window_ns   q decided -> lclk rises, the shorter of the rising and the falling q
*   skew_max_ns       worst |complement - phase| at either edge
*   edge_max_ns       worst 10-90% edge of the ten outputs
*   idd_ua            mean supply current over one period

vdd vdd 0 {vdd}
vclk clks 0 pulse(0 {vdd} 100n 1n 1n 389.625n 781.25n)
rclk clks clk 50

xdut clk vdd p1 p1d p1b p1db p2 p2d p2b p2db latch lclk rst vdd 0 clkgen
crst rst 0 0.05p

* the next stage of each output
cp1 p1 0 0.5p
cp1d p1d 0 0.5p
cp1b p1b 0 0.5p
cp1db p1db 0 1.76p
cp2 p2 0 0.5p
cp2d p2d 0 0.5p
cp2b p2b 0 0.5p
cp2db p2db 0 1.13p
clatch latch 0 0.5p
clclk lclk 0 0.5p

* one of the flash's comparators on this clkgen's phases and latch, wired as in the flash,
* its input 4 mV (0.1 ladder step) below the threshold, above it for the measured period's
* decision and below again for the next; the input moves in phase 1, after each decision.
* Its own supply keeps its current out of idd_ua.
Vvddc vddc 0 {vdd}
.param tsw1={100.5n + 781.25n + 200n} tsw2={100.5n + 2 * 781.25n + 200n}
Vinp inp_s 0 pwl(0 0.798 {tsw1} 0.798 {tsw1 + 1n} 0.802 {tsw2} 0.802 {tsw2 + 1n} 0.798)
Rinp inp_s inp 1k
Vinn inn_s 0 pwl(0 0.802 {tsw1} 0.802 {tsw1 + 1n} 0.798 {tsw2} 0.798 {tsw2 + 1n} 0.802)
Rinn inn_s inn 1k
Cw_inp inp 0 20f
Cw_inn inn 0 20f
Vcm vcm_s 0 0.8
Rcm vcm_s vcm 10
Ccm vcm 0 1n
Vrefp refp_s 0 0.8
Rrefp refp_s refp 5k
Crefp refp 0 1p
Vrefn refn_s 0 0.8
Rrefn refn_s refn 5k
Crefn refn 0 1p
xcomp inp inn refp refn vcm p1d p1db p2 p2d p2db latch q qb vddc 0 comparator
XGP g q vddc vddc sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XGN g q 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 ad=0.19 as=0.19 pd=1.88 ps=1.88
Cw_q q 0 10f
Cw_qb qb 0 2f

.control
set num_threads=1
save v(vdd) v(clk) v(p1) v(p1d) v(p1b) v(p1db) v(p2) v(p2d) v(p2b) v(p2db) v(latch) v(lclk) i(vdd) v(q)
tran 0.1n 2.65u
let vh = 0.5 * v(vdd)[0]
let vlo = 0.1 * v(vdd)[0]
let vhi = 0.9 * v(vdd)[0]
let per = 781.25e-9
* CLK rises at ta (phase 1 starts), falls at tb (phase 2 starts)
let ta = 100.5e-9 + 2 * per
let tb = ta + per / 2
let wa = ta - 5e-9
let wb = tb - 5e-9
* a failed measure leaves its vector as it was: start each time at -1 (the
* current at +1, since the supply sources it) and check after
let p1r = -1
let p1dr = -1
let p1bf = -1
let p1dbf = -1
let p2f = -1
let p2df = -1
let p2br = -1
let p2dbr = -1
let lar = -1
let lkr = -1
let p1f = -1
let p1df = -1
let p1br = -1
let p1dbr = -1
let p2r = -1
let p2dr = -1
let p2bf = -1
let p2dbf = -1
let laf = -1
let lkf = -1
let iavg = 1
meas tran p1r when v(p1)=$&vh rise=1 td=$&wa
meas tran p1dr when v(p1d)=$&vh rise=1 td=$&wa
meas tran p1bf when v(p1b)=$&vh fall=1 td=$&wa
meas tran p1dbf when v(p1db)=$&vh fall=1 td=$&wa
meas tran p2f when v(p2)=$&vh fall=1 td=$&wa
meas tran p2df when v(p2d)=$&vh fall=1 td=$&wa
meas tran p2br when v(p2b)=$&vh rise=1 td=$&wa
meas tran p2dbr when v(p2db)=$&vh rise=1 td=$&wa
meas tran lar when v(latch)=$&vh rise=1 td=$&wa
meas tran lkr when v(lclk)=$&vh rise=1 td=$&wa
meas tran p1f when v(p1)=$&vh fall=1 td=$&wb
meas tran p1df when v(p1d)=$&vh fall=1 td=$&wb
meas tran p1br when v(p1b)=$&vh rise=1 td=$&wb
meas tran p1dbr when v(p1db)=$&vh rise=1 td=$&wb
meas tran p2r when v(p2)=$&vh rise=1 td=$&wb
meas tran p2dr when v(p2d)=$&vh rise=1 td=$&wb
meas tran p2bf when v(p2b)=$&vh fall=1 td=$&wb
meas tran p2dbf when v(p2db)=$&vh fall=1 td=$&wb
meas tran laf when v(latch)=$&vh fall=1 td=$&wb
meas tran lkf when v(lclk)=$&vh fall=1 td=$&wb
let tend = ta + per
meas tran iavg avg i(vdd) from=$&ta to=$&tend

let tcheck = vector(20)
let tcheck[0] = p1r
let tcheck[1] = p1dr
let tcheck[2] = p1bf
let tcheck[3] = p1dbf
let tcheck[4] = p2f
let tcheck[5] = p2df
let tcheck[6] = p2br
let tcheck[7] = p2dbr
let tcheck[8] = lar
let tcheck[9] = lkr
let tcheck[10] = p1f
let tcheck[11] = p1df
let tcheck[12] = p1br
let tcheck[13] = p1dbr
let tcheck[14] = p2r
let tcheck[15] = p2dr
let tcheck[16] = p2bf
let tcheck[17] = p2dbf
let tcheck[18] = laf
let tcheck[19] = lkf
if vecmin(tcheck) lt 0
  echo "Error: a phase edge was not found in the measured period"
end
if iavg ge 0
  echo "Error: no supply current measured"
end

let nonoverlap_12_ns = (p2r - p1df) * 1e9
let nonoverlap_21_ns = (p1r - p2df) * 1e9
let early_1_ns = (p1df - p1f) * 1e9
let early_2_ns = (p2df - p2f) * 1e9
let latch_delay_ns = (lar - p1r) * 1e9
let latch_after_p1d_ns = (lar - p1dr) * 1e9
let lclk_delay_ns = (lkr - lar) * 1e9
let latch_fall_ns = (laf - p1df) * 1e9
let sel_margin_ns = (p2r - lkr) * 1e9 - 10 - 20
let idd_ua = abs(iavg) * 1e6

* the logic's window: q rises in the measured period and falls in the next
let wc = wa + per
let qr = -1
let qf = -1
let lar2 = -1
let lkr2 = -1
meas tran qr when v(q)=$&vh rise=1 td=$&lar
meas tran lar2 when v(latch)=$&vh rise=1 td=$&wc
meas tran lkr2 when v(lclk)=$&vh rise=1 td=$&wc
meas tran qf when v(q)=$&vh fall=1 td=$&lar2
if qr lt lar or qr gt lar + 50e-9 or lar2 lt 0 or lkr2 lt 0 or qf lt lar2 or qf gt lar2 + 50e-9
  echo "Error: the comparator's decisions at 0.1 step overdrive were not found"
end
let decision_ns = max(qr - lar, qf - lar2) * 1e9
let logic_window_ns = min(lkr - qr, lkr2 - qf) * 1e9
let sk = vector(8)
let sk[0] = abs(p1bf - p1r)
let sk[1] = abs(p1br - p1f)
let sk[2] = abs(p1dbf - p1dr)
let sk[3] = abs(p1dbr - p1df)
let sk[4] = abs(p2br - p2f)
let sk[5] = abs(p2bf - p2r)
let sk[6] = abs(p2dbr - p2df)
let sk[7] = abs(p2dbf - p2dr)
let skew_max_ns = vecmax(sk) * 1e9

* 10-90% edges of every output, both ways, in the same period
let edge_max_ns = 0
foreach nd p1 p1d p1b p1db p2 p2d p2b p2db latch lclk
  let er = -1
  let ef = -1
  meas tran er trig v($nd) val=$&vlo rise=1 td=$&wa targ v($nd) val=$&vhi rise=1 td=$&wa
  meas tran ef trig v($nd) val=$&vhi fall=1 td=$&wa targ v($nd) val=$&vlo fall=1 td=$&wa
  if er lt 0 or ef lt 0
    echo "Error: an edge of $nd was not found"
  end
  if er * 1e9 gt edge_max_ns
    let edge_max_ns = er * 1e9
  end
  if ef * 1e9 gt edge_max_ns
    let edge_max_ns = ef * 1e9
  end
end

echo "nonoverlap_12_ns = $&nonoverlap_12_ns"
echo "nonoverlap_21_ns = $&nonoverlap_21_ns"
echo "early_1_ns = $&early_1_ns"
echo "early_2_ns = $&early_2_ns"
echo "latch_delay_ns = $&latch_delay_ns"
echo "latch_after_p1d_ns = $&latch_after_p1d_ns"
echo "latch_fall_ns = $&latch_fall_ns"
echo "lclk_delay_ns = $&lclk_delay_ns"
echo "sel_margin_ns = $&sel_margin_ns"
echo "decision_ns = $&decision_ns"
echo "logic_window_ns = $&logic_window_ns"
echo "skew_max_ns = $&skew_max_ns"
echo "edge_max_ns = $&edge_max_ns"
echo "idd_ua = $&idd_ua"
.endc
.end
