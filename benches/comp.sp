comp bench: comparator decision time and top-plate reset
.param tp2=150n tear=3.4n tnov=10n tlat=80n tdec=20n
.param tp1d={tp2+2*tear+tnov} tcyc={tp2+2*tear+2*tnov+tlat+tdec}

Vvdd vdd 0 {vdd}
Vcm vcm_s 0 0.8
Rcm vcm_s vcm 10
Ccm vcm 0 1n

* O2 as OTA2 drives it
* A far cycle leaves the top plates well away from VCM for the reset to clear. The next two
* cycles sit a tenth of a ladder step above and below the threshold.
Vinp inp_s 0 pwl(0 0.45 {tcyc+5n} 0.45 {tcyc+6n} 0.802 {2*tcyc+5n} 0.802 {2*tcyc+6n} 0.798)
Rinp inp_s inp 1k
Vinn inn_s 0 pwl(0 1.15 {tcyc+5n} 1.15 {tcyc+6n} 0.798 {2*tcyc+5n} 0.798 {2*tcyc+6n} 0.802)
Rinn inn_s inn 1k
Cw_inp inp 0 20f
Cw_inn inn 0 20f

* middle ladder taps
Vrefp refp_s 0 0.8
Rrefp refp_s refp 5k
Crefp refp 0 1p
Vrefn refn_s 0 0.8
Rrefn refn_s refn 5k
Crefn refn 0 1p

* phases, starting in phase 2
Vp2 p2_s 0 pulse({vdd} 0 {tp2} 1n 1n {tcyc-tp2-2n} {tcyc})
Rp2 p2_s p2 50
Vp2d p2d_s 0 pulse({vdd} 0 {tp2+tear} 1n 1n {tcyc-tp2-2n} {tcyc})
Rp2d p2d_s p2d 50
Vp2db p2db_s 0 pulse(0 {vdd} {tp2+tear} 1n 1n {tcyc-tp2-2n} {tcyc})
Rp2db p2db_s p2db 50
Vp1d p1d_s 0 pulse(0 {vdd} {tp1d} 1n 1n {tlat+tdec-1n} {tcyc})
Rp1d p1d_s p1d 50
Vp1db p1db_s 0 pulse({vdd} 0 {tp1d} 1n 1n {tlat+tdec-1n} {tcyc})
Rp1db p1db_s p1db 50
Vlat lat_s 0 pulse(0 {vdd} {tp1d+tlat} 1n 1n {tdec-1n} {tcyc})
Rlat lat_s lat 50

XC inp inn refp refn vcm p1d p1db p2 p2d p2db lat q qb vdd 0 comparator

* next stage, a minimum inverter and the route to the logic
XGP g q vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XGN g q 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 ad=0.19 as=0.19 pd=1.88 ps=1.88
Cw_q q 0 10f
Cw_qb qb 0 2f

.option reltol=1e-4
.control
set num_threads=1
save v(lat) v(q) v(vdd) v(xc.gl) v(xc.gr)
let pl = @vlat[pulse]
let pc = @vp2[pulse]
let tres = pl[6] + pc[2] - 1n
let t1 = pl[6] + 5n
let t2 = 2*pl[6] + 5n
let tstop = 3*pl[6]
tran 0.05n $&tstop 0 2n
let vh = v(vdd)[0]/2

* top-plate residue after the far cycle
let gd = v(xc.gl) - v(xc.gr)
let gres = 10
meas tran gres find gd at=$&tres
if abs(gres) >= 10
  echo "Error: the top plates were not read"
  quit 1
end
let reset_residual_uv = 1e6*abs(gres)
echo "reset_residual_uv = $&reset_residual_uv"

* decision times, q rising then falling
let trise = -1
let tfall = -1
meas tran trise trig v(lat) val=$&vh rise=1 td=$&t1 targ v(q) val=$&vh rise=1 td=$&t1
meas tran tfall trig v(lat) val=$&vh rise=1 td=$&t2 targ v(q) val=$&vh fall=1 td=$&t2
if (trise <= 0) | (tfall <= 0) | (trise > 50n) | (tfall > 50n)
  echo "Error: a decision at 4 mV overdrive was missing or wrong"
  quit 1
end
let tdec_rise_ns = 1e9*trise
let tdec_fall_ns = 1e9*tfall
let tdec_ns = max(tdec_rise_ns, tdec_fall_ns)
echo "tdec_rise_ns = $&tdec_rise_ns"
echo "tdec_fall_ns = $&tdec_fall_ns"
echo "tdec_ns = $&tdec_ns"
.endc
.end
