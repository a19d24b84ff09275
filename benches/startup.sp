startup bench: the whole modulator from a supply ramp, clocks running, input at +1/4 FS
* Prints, once a cycle, both output common modes at the end of phase 2 and the code in the
* middle of the next phase 2, with the supply's 90 % time, the reset release and the input's
* target, for benches/startup.py to judge. A power-on reset holds rst_n low until 3 us after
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
* the dc bench's tolerances and step control come from benches/startup.py
.control
set num_threads=1
save v(vdd) v(xdut.rst) v(vcm) v(xdut.o1p) v(xdut.o1n) v(xdut.o2p) v(xdut.o2n) v(y0) v(y1) v(y2) v(y3) v(vinp_s) v(vinn_s) v(vrefp_s) v(vrefn_s)
tran 2n 31.5u 0 20n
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
  let now = code[n]
  echo "cycle $&n: common modes $&c1 $&c2, code $&now"
  let n = n + 1
end

* the judge's inputs
meas tran vcm_end find v(vcm) at=31u
meas tran release when v(xdut.rst)=$&half fall=last
echo "judge: t90 $&t90 release $&release target $&target vcm $&vcm_end"
.endc
.end
