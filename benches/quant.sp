quant bench: flash thresholds with OTA2 driving the flash
.include netlist/int2.spice
.include netlist/flash.spice

* loose tolerances, checked against reltol 1e-4 with a 2 ns step limit
.option reltol=1e-3 klu

* comparator phase timing, tlat as clkgen gives it at typical
.param tp2=150n tear=3.4n tnov=10n tlat=80n tdec=15n seg=40m
.param tp1d={tp2+2*tear+tnov} tcyc={tp2+2*tear+2*tnov+tlat+tdec}

* supplies, the flash on its own source
Vvdd vdd 0 {vdd}
Vddq vddq 0 {vdd}

* references
Vrefp vrefp_s 0 1.2
Rrefp vrefp_s vrefp 10
Crefp vrefp 0 1n
Vrefn vrefn_s 0 0.4
Rrefn vrefn_s vrefn 10
Crefn vrefn 0 1n
Vcm vcm_s 0 0.8
Rcm vcm_s vcm 10
Ccm vcm 0 1n
Vcmi vcmi_s 0 0.35
Rcmi vcmi_s vcmi 10
Ccmi vcmi 0 1n

* bias
Ib vdd ibias dc 10u
Rib vdd ibias 10meg
Xbias ibias vbn1 vbp1 vbcn1 vbcp1 vbn2 vbp2 vbcn2 vbcp2 vdd 0 bias

* int2 held in phase 1
Vip1 ip1_s 0 {vdd}
Rip1 ip1_s ip1 50
Vip1d ip1d_s 0 {vdd}
Rip1d ip1d_s ip1d 50
Vip1b ip1b_s 0 0
Rip1b ip1b_s ip1b 50
Vip1db ip1db_s 0 0
Rip1db ip1db_s ip1db 50
Vip2 ip2_s 0 0
Rip2 ip2_s ip2 50
Vip2d ip2d_s 0 0
Rip2d ip2d_s ip2d 50
Vip2b ip2b_s 0 {vdd}
Rip2b ip2b_s ip2b 50
Vip2db ip2db_s 0 {vdd}
Rip2db ip2db_s ip2db 50
Virst irst_s 0 0
Rirst irst_s irst 50
Xi2 o1p o1n o2p o2n vcm vcmi ip1 ip1d ip1b ip1db ip2 ip2d ip2b ip2db irst vbn2 vbp2 vbcn2 vbcp2 vdd 0 int2

* operating point of the frozen integrator
* The CMFB node and the summing nodes only hold charge in a frozen phase, so each reaches a
* bench source through 1e6 H, a short at DC and open over the run. The sources copy the
* CMFB's steady state and close a DC loop that starts O2 at 1.5 (o1p - o1n) whatever the
* OTA's offset.
Bhcm hcm 0 v=v(vbn2)+0.5*(v(o2p)+v(o2n))-v(vcm)
Lhcm xi2.xota.cmc hcm 1e6
Bhsp hsp 0 v=v(o2p)-v(vcm)+v(vcmi)-0.75*(v(o1p)-v(o1n))
Lhsp xi2.s2p hsp 1e6
Bhsn hsn 0 v=v(o2n)-v(vcm)+v(vcmi)+0.75*(v(o1p)-v(o1n))
Lhsn xi2.s2n hsn 1e6

* OTA1's outputs, stepped by the control block
Vo1p o1p_s 0 dc {0.8-7*seg/1.5}
Ro1p o1p_s o1p 1k
Vo1n o1n_s 0 dc {0.8+7*seg/1.5}
Ro1n o1n_s o1n 1k

* comparator phases, starting in phase 2
Vcp2 cp2_s 0 pulse({vdd} 0 {tp2} 1n 1n {tcyc-tp2-2n} {tcyc})
Rcp2 cp2_s cp2 50
Vcp2d cp2d_s 0 pulse({vdd} 0 {tp2+tear} 1n 1n {tcyc-tp2-2n} {tcyc})
Rcp2d cp2d_s cp2d 50
Vcp2db cp2db_s 0 pulse(0 {vdd} {tp2+tear} 1n 1n {tcyc-tp2-2n} {tcyc})
Rcp2db cp2db_s cp2db 50
Vcp1d cp1d_s 0 pulse(0 {vdd} {tp1d} 1n 1n {tlat+tdec-1n} {tcyc})
Rcp1d cp1d_s cp1d 50
Vcp1db cp1db_s 0 pulse({vdd} 0 {tp1d} 1n 1n {tlat+tdec-1n} {tcyc})
Rcp1db cp1db_s cp1db 50
Vclat clat_s 0 pulse(0 {vdd} {tp1d+tlat} 1n 1n {tdec-1n} {tcyc})
Rclat clat_s clat 50

XQ o2p o2n vrefp vrefn vcm cp1d cp1db cp2 cp2d cp2db clat q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 vddq 0 flash

.control
set num_threads=1
save v(vdd) v(xq.ta1) v(xq.ta15) v(xq.tb1) v(xq.tb15) v(o2p) v(o2n) i(vddq) i(vrefp) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)

* cycle timing from the phase sources
* O2 is read at the fall of p2, as the comparators sample it, and each decision just before
* the latch falls.
let pc = @vcp2[pulse]
let pl = @vclat[pulse]
let tcyc = pc[6]
let tsmp = pc[2]
let tread = pl[2] + pl[3] + pl[5] - 1n
set tnext = "$&tread"

* one transient, paused after each decision
* At each pause OTA1's outputs step to the next comparator's level. The comparators take
* turns in a fixed order, odd ones up and even ones down, so that each level follows the same
* neighbor and O2's settling error repeats from sweep to sweep.
stop when time > $tnext
tran 0.2n 100u 0 10n
let vddv = v(vdd)[0]
let seg = (v(xq.ta15)[0] - v(xq.ta1)[0] + v(xq.tb15)[0] - v(xq.tb1)[0])/28
let i_ladder_ua = 1e6*abs(i(vrefp)[0])
let ideal = (2*vector(15) - 14)*seg
let order = vector(15)
let order[0] = 0
let order[1] = 2
let order[2] = 4
let order[3] = 6
let order[4] = 8
let order[5] = 10
let order[6] = 12
let order[7] = 14
let order[8] = 13
let order[9] = 11
let order[10] = 9
let order[11] = 7
let order[12] = 5
let order[13] = 3
let order[14] = 1
let lo = vector(15)*0
let hi = vector(15)*0
let below = vector(15)*0
let above = vector(15)*0
let open = vector(15)*0 + 1
let visits = vector(15)*0
let lastcmd = vector(15)*0
let lastsmp = vector(15)*0
* bisection from the ideal threshold
* The search stops after three halvings, because one more costs a whole sweep of decisions.
let width = 6m
let bracket = 1.6m
let cmd = @vo1p[dc] - @vo1n[dc]
let turn = 0
let cycle = 0

while vecmax(open) > 0
  let k = order[turn]
  let n = k + 1
  let od = v(o2p) - v(o2n)
  let ts = cycle*tcyc + tsmp
  let tq = cycle*tcyc + tread
  let sv = -10
  let qv = -1
  meas tran sv find od at=$&ts
  meas tran qv find v(q$&n) at=$&tq
  if (sv < -5) | (qv < -0.5)
    echo "Error: the sample or the decision of cycle $&cycle was not read"
    quit 1
  end

  * bracket, then bisect
  if open[k] > 0
    if qv > vddv/2
      if (above[k] = 0) | (sv < hi[k])
        let hi[k] = sv
      end
      let above[k] = 1
    else
      if (below[k] = 0) | (sv > lo[k])
        let lo[k] = sv
      end
      let below[k] = 1
    end
    let visits[k] = visits[k] + 1
    let lastcmd[k] = cmd
    let lastsmp[k] = sv
    if (below[k] > 0) & (above[k] > 0)
      if hi[k] - lo[k] <= bracket
        let open[k] = 0
      end
    end
  end
  let offset = sv - 1.5*cmd

  * the next comparator's level
  let turn = turn + 1
  if turn > 14
    let turn = 0
  end
  let k = order[turn]
  if (below[k] > 0) & (above[k] > 0)
    let target = (lo[k] + hi[k])/2
  else
    if below[k] > 0
      let target = lo[k] + width*2^(visits[k] - 1)
    else
      if above[k] > 0
        let target = hi[k] - width*2^(visits[k] - 1)
      else
        let target = ideal[k]
      end
    end
  end
  if visits[k] > 0
    let cmd = lastcmd[k] + (target - lastsmp[k])/1.5
  else
    let cmd = (target - offset)/1.5
  end

  if vecmax(open) > 0
    let vp = 0.8 + cmd/2
    let vn = 0.8 - cmd/2
    alter @vo1p[dc] = $&vp
    alter @vo1n[dc] = $&vn
    let cycle = cycle + 1
    if cycle > 150
      echo "Error: thresholds not resolved in 150 decisions"
      quit 1
    end
    let tn = cycle*tcyc + tread
    delete all
    stop when time > $&tn
    resume
  end
end

* errors in ladder steps
let threshold = (lo + hi)/2
let err = abs(threshold - ideal)/seg
let k = 0
while k < 15
  let n = k + 1
  let e = err[k]
  set nn = "$&n"
  echo "thr{$nn}_err_steps = $&e"
  let t = 1000*threshold[k]
  echo "thr{$nn}_mv = $&t"
  let k = k + 1
end
let seg_mv = 1000*seg
let thr_3rms_steps = 3*sqrt(mean(err^2))
let thr_max_err_steps = vecmax(err)
let resolution_steps = bracket/seg
let decisions = cycle + 1

* flash supply current, phase 2 of the second cycle
let tw1 = tcyc + 30n
let tw2 = tcyc + tsmp - 5n
let iflash = 1
meas tran iflash avg i(vddq) from=$&tw1 to=$&tw2
if iflash > 0
  echo "Error: the flash supply current was not measured"
  quit 1
end
let i_flash_ua = 1e6*abs(iflash)
echo "seg_mv = $&seg_mv"
echo "thr_max_err_steps = $&thr_max_err_steps"
echo "thr_3rms_steps = $&thr_3rms_steps"
echo "resolution_steps = $&resolution_steps"
echo "decisions = $&decisions"
echo "i_flash_ua = $&i_flash_ua"
echo "i_ladder_ua = $&i_ladder_ua"
.endc
.end
