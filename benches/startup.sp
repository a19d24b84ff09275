* startup bench: the whole modulator (transistors, logic by d_cosim) from a supply ramp,
* clocks running, input at +1/4 FS. settle_us: from the supply reaching 90 % until both
* integrators' output common modes stay within 50 mV of VCM = 0.8 V for good, read at the
* end of every phase 2 (O1 and O2 settled; between those instants the switching of the
* summing nodes makes glitches that are no common-mode error).
.include netlist/int1.spice
.include netlist/int2.spice
.include netlist/flash.spice
.include netlist/dac.spice
.include netlist/jinreq.spice
.param xin=0.25 tramp=2u tstart=1u
Vvdd vdd 0 pwl(0 0 {tstart} 0 {tstart+tramp} {vdd})
.include benches/jinreq_tb.inc
* KLU (no .noise here) and the dc bench's tolerances (reltol 2e-3, chgtol 1e-13; see the
* design notes): a 50 mV common-mode window needs no more
.options klu reltol=2e-3 chgtol=1e-13
.control
set num_threads=1
save v(vdd) v(xdut.o1p) v(xdut.o1n) v(xdut.o2p) v(xdut.o2n)
tran 2n 30u 0 5n
let cm1 = (v(xdut.o1p) + v(xdut.o1n))/2
let cm2 = (v(xdut.o2p) + v(xdut.o2n))/2
meas tran vfinal find v(vdd) at=29u
let v90 = 0.9*vfinal
meas tran t90 when v(vdd)=$&v90 rise=1
* end of phase 2 of each cycle: just before the clock's rising edge (clock rises at T/4 + nT)
let werr = 0
let tlast = 0
let n = 0
while n < 38
  let tn = 781.25n/4 + n*781.25n - 5n
  meas tran c1 find cm1 at=$&tn
  meas tran c2 find cm2 at=$&tn
  if abs(c1 - 0.8) gt 0.05
    let tlast = tn
  end
  if abs(c2 - 0.8) gt 0.05
    let tlast = tn
  end
  let n = n + 1
end
let st = (tlast - t90)*1e6
if st lt 0
  let st = 0
end
if tlast gt 28.5u
  echo "Error: the output common modes had not settled within 50 mV by the end of the run"
end
echo "settle_us = $&st"
.endc
.end
