startup bench: the whole modulator from a supply ramp, clocks running, input at +1/4 FS
* settle_us runs from the supply reaching 90 % to the first cycle from which on both output
* common modes stay within 50 mV of VCM (read at the end of phase 2) and every 16-cycle
* window of codes ending there has a mean within 1 % FS of +1/4. One code more or less in
* 16 cycles moves that mean by 0.83 % FS. A power-on reset holds rst_n low until 3 us after
* the supply reaches 90 %, the time the bias lines need to charge the OTAs' sink gates.
.include netlist/int1.spice
.include netlist/int2.spice
.include netlist/flash.spice
.include netlist/dac.spice
.include netlist/jinreq.spice
.param xin=0.25 tstart=1u tramp=2u trst={tstart + 0.9*tramp + 3u}
Vvdd vdd 0 pwl(0 0 {tstart} 0 {tstart+tramp} {vdd})
.include benches/jinreq_tb.inc
Vinp vinp_s 0 {vcm_v + xin*0.4}
Vinn vinn_s 0 {vcm_v - xin*0.4}
* KLU (no .noise here) and the dc bench's tolerances
.options klu reltol=2e-3 chgtol=1e-13
.control
set num_threads=1
save v(vdd) v(xdut.o1p) v(xdut.o1n) v(xdut.o2p) v(xdut.o2n) v(y0) v(y1) v(y2) v(y3) v(vinp_s) v(vinn_s) v(vrefp_s) v(vrefn_s)
tran 2n 31.5u 0 5n
let cm1 = (v(xdut.o1p) + v(xdut.o1n))/2
let cm2 = (v(xdut.o2p) + v(xdut.o2n))/2
meas tran vfinal find v(vdd) at=31u
let v90 = 0.9*vfinal
meas tran t90 when v(vdd)=$&v90 rise=1
let half = vfinal/2
meas tran vin find v(vinp_s) at=31u
meas tran vip find v(vinn_s) at=31u
meas tran vfs find v(vrefp_s) at=31u
meas tran vfn find v(vrefn_s) at=31u
let target = (vin - vip)/(vfs - vfn)

* per cycle: common modes at the end of phase 2, code in the middle of the next phase 2
let ncycles = 40
let bad = vector(ncycles)*0
let code = vector(ncycles)*0
let n = 0
while n lt ncycles
  let tn = 781.25n/4 + n*781.25n
  let tend = tn - 5n
  let tcode = tn + 0.75*781.25n
  meas tran c1 find cm1 at=$&tend
  meas tran c2 find cm2 at=$&tend
  meas tran b0 find v(y0) at=$&tcode
  meas tran b1 find v(y1) at=$&tcode
  meas tran b2 find v(y2) at=$&tcode
  meas tran b3 find v(y3) at=$&tcode
  let code[n] = (b0 gt half) + 2*(b1 gt half) + 4*(b2 gt half) + 8*(b3 gt half)
  if abs(c1 - 0.8) gt 0.05
    let bad[n] = 1
  end
  if abs(c2 - 0.8) gt 0.05
    let bad[n] = 1
  end
  let now = code[n]
  echo "cycle $&n: common modes $&c1 $&c2, code $&now"
  let n = n + 1
end

* 16-cycle windows of the code mean (2Y - 15)/15
let n = 0
while n lt ncycles
  if n lt 15
    let bad[n] = 1
  else
    let sum = 0
    let m = n - 15
    while m le n
      let sum = sum + (2*code[m] - 15)/15
      let m = m + 1
    end
    if abs(sum/16 - target) gt 0.01
      let bad[n] = 1
    end
  end
  let n = n + 1
end

let last = -1
let n = 0
while n lt ncycles
  if bad[n] gt 0
    let last = n
  end
  let n = n + 1
end
if last ge ncycles - 1
  echo "Error: the loop had not settled by the end of the run"
end
let ts = 781.25n/4 + (last + 1)*781.25n
let st = (ts - t90)*1e6
echo "settle_us = $&st"
echo "codes: $&code"
.endc
.end
