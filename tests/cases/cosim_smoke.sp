cosim smoke test: jinreq_logic through d_cosim, no kit models
* Run from the repository root after make cosim, since the library path is relative.

.param vdd=1.8 tclk=781.25n

vdd vdd 0 {vdd}

* reset for the first two lclk edges
vrst rst_a 0 pwl(0 0 1.2u 0 1.201u {vdd})

* logic clock
vclk lclk_a 0 pulse(0 {vdd} 50n 1n 1n 380n {tclk})

* code staircase, one level a period
vlvl lvl 0 pwl(0 0
+ 1.5725u 0  1.5735u 15
+ 2.3538u 15 2.3548u 7
+ 3.135u 7   3.136u 8
+ 3.9163u 8  3.9173u 3
+ 4.6975u 3  4.6985u 12
+ 5.4788u 12 5.4798u 9
+ 6.26u 9    6.261u 1
+ 7.0413u 1  7.0423u 14
+ 7.8225u 14 7.8235u 5
+ 8.6038u 5  8.6048u 10
+ 9.385u 10  9.386u 6)
* bubble on comparator 7 (therm[6]) during the 9, which then counts as 8
vbub bub 0 pwl(0 0 5.4788u 0 5.4798u 1 6.26u 1 6.261u 0)

* thermometer from the level
.subckt tbit lvl bub out k=0 b=0
bt out 0 v = {vdd} * ((v(lvl) > {k} + 0.5) && !((v(bub) > 0.5) && {b}))
.ends
xt0  lvl bub th0  tbit k=0
xt1  lvl bub th1  tbit k=1
xt2  lvl bub th2  tbit k=2
xt3  lvl bub th3  tbit k=3
xt4  lvl bub th4  tbit k=4
xt5  lvl bub th5  tbit k=5
xt6  lvl bub th6  tbit k=6 b=1
xt7  lvl bub th7  tbit k=7
xt8  lvl bub th8  tbit k=8
xt9  lvl bub th9  tbit k=9
xt10 lvl bub th10 tbit k=10
xt11 lvl bub th11 tbit k=11
xt12 lvl bub th12 tbit k=12
xt13 lvl bub th13 tbit k=13
xt14 lvl bub th14 tbit k=14

* bridges
.model tologic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1n fall_delay=1n
.model toanalog dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=1n t_fall=1n

abin [rst_a lclk_a th14 th13 th12 th11 th10 th9 th8 th7 th6 th5 th4 th3 th2 th1 th0]
+    [rst_n lclk t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 t0] tologic

* the logic, MSB first in each bracket
.model jinreq_logic d_cosim simulation="build/cosim/jinreq_cosim.so" delay=1n
alogic [rst_n lclk t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 t0]
+      [s10 s9 s8 s7 s6 s5 s4 s3 s2 s1 s0 y3 y2 y1 y0] jinreq_logic

about [s10 s9 s8 s7 s6 s5 s4 s3 s2 s1 s0 y3 y2 y1 y0]
+     [sel10 sel9 sel8 sel7 sel6 sel5 sel4 sel3 sel2 sel1 sel0 ya3 ya2 ya1 ya0] toanalog

* a light load in place of the select drivers
.subckt ld n
c1 n 0 5f
r1 n 0 1meg
.ends
xl10 sel10 ld
xl9 sel9 ld
xl8 sel8 ld
xl7 sel7 ld
xl6 sel6 ld
xl5 sel5 ld
xl4 sel4 ld
xl3 sel3 ld
xl2 sel2 ld
xl1 sel1 ld
xl0 sel0 ld
xly3 ya3 ld
xly2 ya2 ld
xly1 ya1 ld
xly0 ya0 ld

.control
set num_threads=1
tran 1n 10.2u
let tclk = 781.25e-9
let nerr = 0
let k = 0
* Y and the DAC value at each lclk edge, two reset cycles first
compose want values 0 0 15 7 8 3 12 8 1 14 5 10 6
while k lt 13
  let ts = 50e-9 + k * tclk + 20e-9
  let tsi = ts
  meas tran yb0 find v(ya0) at=$&tsi
  meas tran yb1 find v(ya1) at=$&tsi
  meas tran yb2 find v(ya2) at=$&tsi
  meas tran yb3 find v(ya3) at=$&tsi
  let yv = (yb0 gt 0.9) + 2 * (yb1 gt 0.9) + 4 * (yb2 gt 0.9) + 8 * (yb3 gt 0.9)
  let nc = 0
  let nf = 0
  let selword = 0
  let i = 0
  while i lt 11
    let ii = i
    meas tran sb find v(sel$&ii) at=$&tsi
    let bit = sb gt 0.9
    if i lt 4
      let nc = nc + bit
    else
      let nf = nf + bit
    end
    let selword = selword + bit * 2^i
    let i = i + 1
  end
  let dacu = 2 * (4 * nc + nf) - 23
  let yw = want[k]
  echo "cycle $&k: y = $&yv (expected $&yw), coarse $&nc, fine $&nf, sel = $&selword, dac_units = $&dacu"
  if yv ne yw
    let nerr = nerr + 1
  end
  if dacu ne 2 * yv - 15
    let nerr = nerr + 1
  end
  let k = k + 1
end
echo "cosim_errors = $&nerr"
if nerr gt 0
  echo "Error: the cosim logic disagrees with the code applied or with 2Y - 15"
  quit 1
end
quit
.endc
.end
