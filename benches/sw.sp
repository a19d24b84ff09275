* sw bench: switch settling and bootsw terminal voltages
.param tph=370n
Vvdd vdd 0 {vdd}

* switch phases
Vg g_s 0 pulse(0 {vdd} 5n 1n 1n {tph} 1u)
Rg g_s g 50
Vgb gb_s 0 pulse({vdd} 0 5n 1n 1n {tph} 1u)
Rgb gb_s gb 50
* phase line loads
Cg g 0 0.5p
Cgb gb 0 0.5p

* bootstrapped input switch
V1a s1a 0 0.4
R1a s1a i1a 100
XB1a i1a o1a g gb vdd 0 bootsw
C1a o1a 0 2.25p
V1b s1b 0 0.8
R1b s1b i1b 100
XB1b i1b o1b g gb vdd 0 bootsw
C1b o1b 0 2.25p
V1c s1c 0 0.9
R1c s1c i1c 100
XB1c i1c o1c g gb vdd 0 bootsw
C1c o1c 0 2.25p
V1d s1d 0 1.2
R1d s1d i1d 100
XB1d i1d o1d g gb vdd 0 bootsw
C1d o1d 0 2.25p

* lvt nfet VCM switch, as in int1
V2a s2a 0 0.4
R2a s2a i2a 10
XM2a i2a g o2a 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 nf=2 ad=0.58 as=0.87 pd=5.16 ps=7.74
C2a o2a 0 2.25p
V2b s2b 0 0.8
R2b s2b i2b 10
XM2b i2b g o2b 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 nf=2 ad=0.58 as=0.87 pd=5.16 ps=7.74
C2b o2b 0 2.25p
V2c s2c 0 0.9
R2c s2c i2c 10
XM2c i2c g o2c 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 nf=2 ad=0.58 as=0.87 pd=5.16 ps=7.74
C2c o2c 0 2.25p
V2d s2d 0 1.2
R2d s2d i2d 10
XM2d i2d g o2d 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 nf=2 ad=0.58 as=0.87 pd=5.16 ps=7.74
C2d o2d 0 2.25p

* lvt transmission gate, as in int2
V3a s3a 0 0.4
R3a s3a i3a 1k
XN3a i3a g o3a 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP3a i3a gb o3a vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
C3a o3a 0 0.375p
V3b s3b 0 0.8
R3b s3b i3b 1k
XN3b i3b g o3b 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP3b i3b gb o3b vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
C3b o3b 0 0.375p
V3c s3c 0 0.9
R3c s3c i3c 1k
XN3c i3c g o3c 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP3c i3c gb o3c vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
C3c o3c 0 0.375p
V3d s3d 0 1.2
R3d s3d i3d 1k
XN3d i3d g o3d 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP3d i3d gb o3d vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
C3d o3d 0 0.375p

* top-plate nfet, as in int1
V4a s4a 0 0.4
R4a s4a i4a 10
XM4a i4a g o4a 0 sky130_fd_pr__nfet_01v8 L=0.15 W=8 nf=4 ad=1.16 as=1.74 pd=10.32 ps=15.48
C4a o4a 0 5.7p
V4b s4b 0 0.8
R4b s4b i4b 10
XM4b i4b g o4b 0 sky130_fd_pr__nfet_01v8 L=0.15 W=8 nf=4 ad=1.16 as=1.74 pd=10.32 ps=15.48
C4b o4b 0 5.7p
V4c s4c 0 0.9
R4c s4c i4c 10
XM4c i4c g o4c 0 sky130_fd_pr__nfet_01v8 L=0.15 W=8 nf=4 ad=1.16 as=1.74 pd=10.32 ps=15.48
C4c o4c 0 5.7p
V4d s4d 0 1.2
R4d s4d i4d 10
XM4d i4d g o4d 0 sky130_fd_pr__nfet_01v8 L=0.15 W=8 nf=4 ad=1.16 as=1.74 pd=10.32 ps=15.48
C4d o4d 0 5.7p
V4e s4e 0 0.35
R4e s4e i4e 10
XM4e i4e g o4e 0 sky130_fd_pr__nfet_01v8 L=0.15 W=8 nf=4 ad=1.16 as=1.74 pd=10.32 ps=15.48
C4e o4e 0 5.7p

* dac_switch, selected in phase 2 (XD2) and in phase 1 (XD1)
Vrp rp_s 0 1.2
Rrp rp_s rp 10
Vrn rn_s 0 0.4
Rrn rn_s rn 10
Vcm cm_s 0 0.8
Rcm cm_s cm 10
Vsel sel 0 {vdd}
Vlo lo 0 0
Vhi hi 0 {vdd}
XD2 sel lo hi g gb rp rn cm d2p d2n vdd 0 dac_switch
C2p d2p 0 0.6p
C2n d2n 0 0.6p
XD1 sel g gb lo hi rp rn cm d1p d1n vdd 0 dac_switch
C1p d1p 0 0.6p
C1n d1n 0 0.6p

* Each load starts away from its final level, and each source has the impedance it has in
* the modulator.
.ic v(o1a)=0.8 v(o1b)=0.4 v(o1c)=0.5 v(o1d)=0.8 v(o2a)=0.8 v(o2b)=0.4 v(o2c)=0.5 v(o2d)=0.8
.ic v(o3a)=0.8 v(o3b)=0.4 v(o3c)=0.5 v(o3d)=0.8 v(o4a)=0.8 v(o4b)=0.4 v(o4c)=0.5 v(o4d)=0.8 v(o4e)=0.75
.ic v(d2p)=0.8 v(d2n)=0.8 v(d1p)=0.4 v(d1n)=1.2
.control
set num_threads=1
tran 0.1n 500n

* levels at the end of the closed phase
meas tran v1a find v(o1a) at=376n
meas tran v1b find v(o1b) at=376n
meas tran v1c find v(o1c) at=376n
meas tran v1d find v(o1d) at=376n
meas tran v2a find v(o2a) at=376n
meas tran v2b find v(o2b) at=376n
meas tran v2c find v(o2c) at=376n
meas tran v2d find v(o2d) at=376n
meas tran v3a find v(o3a) at=376n
meas tran v3b find v(o3b) at=376n
meas tran v3c find v(o3c) at=376n
meas tran v3d find v(o3d) at=376n
meas tran v4a find v(o4a) at=376n
meas tran v4b find v(o4b) at=376n
meas tran v4c find v(o4c) at=376n
meas tran v4d find v(o4d) at=376n
meas tran v4e find v(o4e) at=376n
meas tran vd2p find v(d2p) at=376n
meas tran vd2n find v(d2n) at=376n
meas tran vd1p find v(d1p) at=376n
meas tran vd1n find v(d1n) at=376n
meas tran vrpx find v(rp) at=376n
meas tran vrnx find v(rn) at=376n
meas tran vcmx find v(cm) at=376n

* errors in ppm of full scale
let e = 1e6/0.8
let x_bootsw_0v4 = abs(v1a-0.4)*e
echo "bootsw_0v4_err_ppm = $&x_bootsw_0v4"
let x_bootsw_0v8 = abs(v1b-0.8)*e
echo "bootsw_0v8_err_ppm = $&x_bootsw_0v8"
let x_bootsw_0v9 = abs(v1c-0.9)*e
echo "bootsw_0v9_err_ppm = $&x_bootsw_0v9"
let x_bootsw_1v2 = abs(v1d-1.2)*e
echo "bootsw_1v2_err_ppm = $&x_bootsw_1v2"
let x_lvtn_0v4 = abs(v2a-0.4)*e
echo "lvtn_0v4_err_ppm = $&x_lvtn_0v4"
let x_lvtn_0v8 = abs(v2b-0.8)*e
echo "lvtn_0v8_err_ppm = $&x_lvtn_0v8"
let x_lvtn_0v9 = abs(v2c-0.9)*e
echo "lvtn_0v9_err_ppm = $&x_lvtn_0v9"
let x_lvtn_1v2 = abs(v2d-1.2)*e
echo "lvtn_1v2_err_ppm = $&x_lvtn_1v2"
let x_tg_0v4 = abs(v3a-0.4)*e
echo "tg_0v4_err_ppm = $&x_tg_0v4"
let x_tg_0v8 = abs(v3b-0.8)*e
echo "tg_0v8_err_ppm = $&x_tg_0v8"
let x_tg_0v9 = abs(v3c-0.9)*e
echo "tg_0v9_err_ppm = $&x_tg_0v9"
let x_tg_1v2 = abs(v3d-1.2)*e
echo "tg_1v2_err_ppm = $&x_tg_1v2"
let x_top_0v4 = abs(v4a-0.4)*e
echo "top_0v4_err_ppm = $&x_top_0v4"
let x_top_0v8 = abs(v4b-0.8)*e
echo "top_0v8_err_ppm = $&x_top_0v8"
let x_top_0v9 = abs(v4c-0.9)*e
echo "top_0v9_err_ppm = $&x_top_0v9"
let x_top_1v2 = abs(v4d-1.2)*e
echo "top_1v2_err_ppm = $&x_top_1v2"
let x_top_0v35 = abs(v4e-0.35)*e
echo "top_0v35_err_ppm = $&x_top_0v35"
let x_dac_vrefp = abs(vd2p-vrpx)*e
echo "dac_vrefp_err_ppm = $&x_dac_vrefp"
let x_dac_vrefn = abs(vd2n-vrnx)*e
echo "dac_vrefn_err_ppm = $&x_dac_vrefn"
let x_dac_vcm_p = abs(vd1p-vcmx)*e
echo "dac_vcm_p_err_ppm = $&x_dac_vcm_p"
let x_dac_vcm_n = abs(vd1n-vcmx)*e
echo "dac_vcm_n_err_ppm = $&x_dac_vcm_n"

* worst case at the levels each switch passes in the modulator
let x_in_use = x_bootsw_0v4
if x_bootsw_0v8 gt x_in_use
  let x_in_use = x_bootsw_0v8
end
if x_bootsw_0v9 gt x_in_use
  let x_in_use = x_bootsw_0v9
end
if x_bootsw_1v2 gt x_in_use
  let x_in_use = x_bootsw_1v2
end
if x_lvtn_0v8 gt x_in_use
  let x_in_use = x_lvtn_0v8
end
if x_tg_0v8 gt x_in_use
  let x_in_use = x_tg_0v8
end
if x_tg_0v9 gt x_in_use
  let x_in_use = x_tg_0v9
end
if x_top_0v35 gt x_in_use
  let x_in_use = x_top_0v35
end
if x_dac_vrefp gt x_in_use
  let x_in_use = x_dac_vrefp
end
if x_dac_vrefn gt x_in_use
  let x_in_use = x_dac_vrefn
end
if x_dac_vcm_p gt x_in_use
  let x_in_use = x_dac_vcm_p
end
if x_dac_vcm_n gt x_in_use
  let x_in_use = x_dac_vcm_n
end
echo "in_use_worst_err_ppm = $&x_in_use"

* bootsw terminal voltages
* Settled values are the worst near the end of each phase, and peaks the worst over the whole
* run with its edges. vdb is the worse of the two diffusions to the bulk.
let supply = vecmax(v(vdd))
let closed_window = (time ge 300n)*(time le 370n)
let open_window = (time ge 440n)*(time le 495n)
let settled = closed_window + open_window
let n_vdd = v(vdd)
let n_vss = 0*time
let n_clk = v(g)
let n_clkb = v(gb)
set devices = ( ms m1 m2 m3 m6 m4 m9 m5 m7 )
set drains = ( in cb ct g cb x x x g )
set gates = ( g clkb g x g g clk clk vdd )
set sources = ( out vss vdd ct in cb cb vdd clk )
set bulks = ( vss vss ct ct vss vss vss vdd vss )
let x_stress = 0
let x_peak = 0
let k = 1
while k le 9
  set index = "$&k"
  set device = $devices[$index]
  set drain_node = $drains[$index]
  set gate_node = $gates[$index]
  set source_node = $sources[$index]
  set bulk_node = $bulks[$index]
  let worst = vector(10)*0
  foreach copy a b c d
    let n_in = v(i1$copy)
    let n_out = v(o1$copy)
    let n_ct = v(xb1{$copy}.ct)
    let n_cb = v(xb1{$copy}.cb)
    let n_g = v(xb1{$copy}.g)
    let n_x = v(xb1{$copy}.x)
    let vgs = abs(n_$gate_node - n_$source_node)
    let vgd = abs(n_$gate_node - n_$drain_node)
    let vds = abs(n_$drain_node - n_$source_node)
    let vgb = abs(n_$gate_node - n_$bulk_node)
    let vdb = abs(n_$drain_node - n_$bulk_node)
    let vsb = abs(n_$source_node - n_$bulk_node)
    let vjb = (vdb + vsb + abs(vdb - vsb))/2
    let this = vector(10)
    let this[0] = vecmax(vgs*settled)
    let this[1] = vecmax(vgd*settled)
    let this[2] = vecmax(vds*settled)
    let this[3] = vecmax(vgb*settled)
    let this[4] = vecmax(vjb*settled)
    let this[5] = vecmax(vgs)
    let this[6] = vecmax(vgd)
    let this[7] = vecmax(vds)
    let this[8] = vecmax(vgb)
    let this[9] = vecmax(vjb)
    let worst = (worst + this + abs(worst - this))/2
  end
  let s_gs = worst[0]
  let s_gd = worst[1]
  let s_ds = worst[2]
  let s_gb = worst[3]
  let s_db = worst[4]
  let p_gs = worst[5]
  let p_gd = worst[6]
  let p_ds = worst[7]
  let p_gb = worst[8]
  let p_db = worst[9]
  echo "boot_{$device}_vgs = $&s_gs"
  echo "boot_{$device}_vgd = $&s_gd"
  echo "boot_{$device}_vds = $&s_ds"
  echo "boot_{$device}_vgb = $&s_gb"
  echo "boot_{$device}_vdb = $&s_db"
  echo "boot_{$device}_vgs_peak = $&p_gs"
  echo "boot_{$device}_vgd_peak = $&p_gd"
  echo "boot_{$device}_vds_peak = $&p_ds"
  echo "boot_{$device}_vgb_peak = $&p_gb"
  echo "boot_{$device}_vdb_peak = $&p_db"
  let device_stress = vecmax(worst[0,2])
  let device_peak = vecmax(worst[5,7])
  let x_stress = (x_stress + device_stress + abs(x_stress - device_stress))/2
  let x_peak = (x_peak + device_peak + abs(x_peak - device_peak))/2
  let k = k + 1
end
let x_stress = x_stress/supply
let x_peak = x_peak/supply

* The ratios are left unprinted when a window lies outside the run, where it would read zero.
let windows = mean(closed_window)*mean(open_window)
if windows gt 0
  echo "boot_stress_ratio = $&x_stress"
  echo "boot_peak_ratio = $&x_peak"
else
  echo "bootsw: a settled window lies outside the run"
end
.endc
.end
