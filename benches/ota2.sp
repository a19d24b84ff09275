ota2 bench: second-integrator OTA in its integrator networks
* Five copies of ota2 share the bias cell, the references and the clocks. xa is open loop
* with the phase-2 load, xb sits in the phase-1 feedback network and xc and xe in the phase-2
* one. xd is a second phase-2 network that takes a full-scale step for the settling figure.
*
* In phase 2 each side of O2 carries the 15 comparator sampling capacitors with their
* switch junctions, 1.69 to 2.36 pF over the corners and O2's swing (the flash alone, phases
* frozen). xa and xe carry the product's load, the kit's capacitors with 0.5 pF of junctions
* and wire, so that it follows the corner. The margin case xc carries 1.6 pF, lighter than
* the product anywhere, and the settling case xd 2.3 pF, heavier. In phase 1 the
* comparators are disconnected and only their switch junctions remain.
*
* Each CMFB node cmc reaches a bench source through 1e6 H, a short at DC and open above 1 Hz.
* The source copies the relation that the SC CMFB keeps in steady state,
* cmc - vbn = (vocm - vcm) + d. A clocked transient starts 200 mV off and lets the real CMFB
* settle for ten cycles, then d is set to the residual it leaves, so that DC reproduces the
* settled state. A plain hold of cmc at its settled value cannot be used, since the CM gain
* from cmc to the outputs is too high for the resolution of a transient.
*
* Loop gains use Tian's method. The CM loop is broken at the sink gate line XRg inside the
* OTA, with a Norton source of 1/R across it.

.param T=781.25n
.param cmc0=0.2

* supplies
Vdd  vdd  0 {vdd}
Vddc vddc 0 {vdd}

* bias, with its own supply so that its whole current is measured
Vddb vddb 0 {vdd}
Ib   vddb ibias dc 10u
Rib  vddb ibias 10meg
Xbias ibias vbn1 vbp1 vbcn1 vbcp1 vbn2 vbp2 vbcn2 vbcp2 vddb 0 bias

* references
Vvcm  vcm_s  0 0.8
Rvcm  vcm_s  vcm 10
Cvcm  vcm    0 1n
Vvcmi vcmi_s 0 0.35
Rvcmi vcmi_s vcmi 10
Cvcmi vcmi   0 1n

* clocks, p2 high 0-370 ns and p1 383-768 ns of each period
Vp1 p1s 0 pulse(0 {vdd} 382n 1n 1n 385n {T})
Rp1 p1s p1 50
Vp2 p2s 0 pulse({vdd} 0 370n 1n 1n 409.25n {T})
Rp2 p2s p2 50
Vq1 q1s 0 pulse(0 {vdd} 382n 1n 1n 385n {T})
Rq1 q1s q1 50
Vq2 q2s 0 pulse({vdd} 0 370n 1n 1n 409.25n {T})
Rq2 q2s q2 50

* xa: open loop, phase-2 load
* Bsw adds 100 uV x sinh(u) to the input for the gain sweep, 6 uV steps near zero growing
* to 37 mV, so that one DC sweep of 221 points resolves both the linear range and the clipping.
Vid  ais vcmi dc 0 ac 0
Vsw  usw 0 dc 0
Bsw  asw ais v=1e-4*sinh(v(usw))
Rida asw aip 10
Rina vcmi ain 10
Xa aip ain aop aon vcm p1 p2 0 vbn2 vbp2 vbcn2 vbcp2 vdd 0 ota2
XCa_qp aop 0 sky130_fd_pr__cap_mim_m3_1 W=7 L=7 m=15   $ flash in phase 2
Ca_jp  aop 0 0.5p
Ca_wp  aop 0 0.1p       $ estimated wire load
XCa_qn aon 0 sky130_fd_pr__cap_mim_m3_1 W=7 L=7 m=15
Ca_jn  aon 0 0.5p
Ca_wn  aon 0 0.1p
Ca_ip  aop asp 0.5p     $ Ci2
Ca_in  aon asn 0.5p
Ca_sp  asp 0 1.225p     $ Cs2, Cff and summing node parasitic
Ca_sn  asn 0 1.225p
Ra_sp  asp vcmi 1g
Ra_sn  asn vcmi 1g
Ba_h  ah0 0 v=v(vbn2)+0.5*(v(aop)+v(aon))-v(vcm)
Va_h  ah  ah0 dc {cmc0}
La_h  xa.cmc ah 1e6

* xb: phase-1 network
Xb bip bin bop bon vcm q1 q2 0 vbn2 vbp2 vbcn2 vbcp2 vdd 0 ota2
Vtbp nbop bop dc 0 ac 0
Vtbn nbon bon dc 0 ac 0
Itbp 0 bop dc 0 ac 0
Itbn 0 bon dc 0 ac 0
Cb_ip nbop bin 0.5p     $ Ci2
Cb_in nbon bip 0.5p
Cb_fp bip 0 0.75p       $ Cff, its far plate on OTA1's output
Cb_fn bin 0 0.75p
Cb_pp bip 0 0.1p        $ summing node parasitic
Cb_pn bin 0 0.1p
Lb_p  bip vcmi 1e6
Lb_n  bin vcmi 1e6
Cb_qp  nbop 0 45f       $ flash switch junctions in phase 1
Cb_wp  nbop 0 0.1p      $ estimated wire load
Cb_qn  nbon 0 45f
Cb_wn  nbon 0 0.1p
Icvb xb.cmc xb.cmg dc 0 ac 0
Icib 0 xb.cmc dc 0 ac 0
Bb_h  bh0 0 v=v(vbn2)+0.5*(v(bop)+v(bon))-v(vcm)
Vb_h  bh  bh0 dc {cmc0}
Lb_h  xb.cmc bh 1e6

* xc: phase-2 network, the margin case
Xc cip cin cop con vcm p1 p2 0 vbn2 vbp2 vbcn2 vbcp2 vddc 0 ota2
Vtcp ncop cop dc 0 ac 0
Vtcn ncon con dc 0 ac 0
Itcp 0 cop dc 0 ac 0
Itcn 0 con dc 0 ac 0
Cc_ip ncop cin 0.5p     $ Ci2
Cc_in ncon cip 0.5p
Cc_sp cip 0 0.375p      $ Cs2 dumping
Cc_sn cin 0 0.375p
Cc_fp cip csp 0.75p     $ Cff, its far plate on OTA1's output
Cc_fn cin csn 0.75p

* A 0.233 V step on the far plates of Cff at 1.2 us takes the outputs to 0.8 -+ 0.35 V, so
* that the CMFB switches settle at the swing ends.
Vstp csps 0 pulse(0 0.2333 1.2u 1n 1n 1 2)
Rstp csps csp 100
Vstn csns 0 pulse(0 -0.2333 1.2u 1n 1n 1 2)
Rstn csns csn 100
Cc_pp cip 0 0.1p        $ summing node parasitic
Cc_pn cin 0 0.1p
Lc_p  cip vcmi 1e6
Lc_n  cin vcmi 1e6
Cc_qp  ncop 0 1.6p      $ flash in phase 2, margin case
Cc_wp  ncop 0 0.1p      $ estimated wire load
Cc_qn  ncon 0 1.6p
Cc_wn  ncon 0 0.1p
Icvc xc.cmc xc.cmg dc 0 ac 0
Icic 0 xc.cmc dc 0 ac 0
Bc_h  ch0 0 v=v(vbn2)+0.5*(v(cop)+v(con))-v(vcm)
Vc_h  ch  ch0 dc {cmc0}
Lc_h  xc.cmc ch 1e6

* xd: phase-2 network with a full-scale step
* O2 is taken to -0.4 V differential at 1.2 us and steps to +0.4 V as the phase 2 that
* starts at 9T begins. The step comes through Cff from an ideal edge, harder than OTA1's
* settling output.
Xd dip din dop don vcm p1 p2 0 vbn2 vbp2 vbcn2 vbcp2 vdd 0 ota2
Cd_ip dop din 0.5p      $ Ci2
Cd_in don dip 0.5p
Cd_sp dip 0 0.375p      $ Cs2
Cd_sn din 0 0.375p
Cd_fp dip dfp 0.75p     $ Cff
Cd_fn din dfn 0.75p
Vdfp dfps 0 pwl(0 0 1.2u 0 1.201u -0.1333 {9*T} -0.1333 {9*T+1n} 0.1333)
Rdfp dfps dfp 100
Vdfn dfns 0 pwl(0 0 1.2u 0 1.201u 0.1333 {9*T} 0.1333 {9*T+1n} -0.1333)
Rdfn dfns dfn 100
Cd_pp dip 0 0.1p        $ summing node parasitic
Cd_pn din 0 0.1p
Ld_p  dip vcmi 1e6
Ld_n  din vcmi 1e6
Cd_qp  dop 0 2.3p       $ flash in phase 2
Cd_wp  dop 0 0.1p       $ estimated wire load
Cd_qn  don 0 2.3p
Cd_wn  don 0 0.1p
Bd_h  dh0 0 v=v(vbn2)+0.5*(v(dop)+v(don))-v(vcm)
Vd_h  dh  dh0 dc 0
Ld_h  xd.cmc dh 1e6

* xe: phase-2 network with the product's load
* Vne at the OTA's input gives the closed loop's noise transfer.
Xe einp ein eop eon vcm p1 p2 0 vbn2 vbp2 vbcn2 vbcp2 vdd 0 ota2
Vne einp eip dc 0 ac 0
Ce_ip eop ein 0.5p      $ Ci2
Ce_in eon eip 0.5p
Ce_sp eip 0 0.375p      $ Cs2 dumping
Ce_sn ein 0 0.375p
Ce_fp eip 0 0.75p       $ Cff, its far plate on OTA1's output
Ce_fn ein 0 0.75p
Ce_pp eip 0 0.1p        $ summing node parasitic
Ce_pn ein 0 0.1p
Le_p  eip vcmi 1e6
Le_n  ein vcmi 1e6
XCe_qp eop 0 sky130_fd_pr__cap_mim_m3_1 W=7 L=7 m=15   $ flash in phase 2
Ce_jp  eop 0 0.5p
Ce_wp  eop 0 0.1p       $ estimated wire load
XCe_qn eon 0 sky130_fd_pr__cap_mim_m3_1 W=7 L=7 m=15
Ce_jn  eon 0 0.5p
Ce_wn  eon 0 0.1p
Be_h  eh0 0 v=v(vbn2)+0.5*(v(eop)+v(eon))-v(vcm)
Ve_h  eh  eh0 dc {cmc0}
Le_h  xe.cmc eh 1e6

* Newton start
* The nodesets put every output at VCM and every folding node near its level, since from the
* default start ngspice finds none of these operating points by plain Newton and falls back to
* gmin stepping. The outputs of xa start at an estimate from its own input instead, so that the
* swing ends and the gain sweep start near their solution. Ba_sp and Ba_sn pull them there only
* while the nodesets hold sa_p and sa_n, and carry no current afterwards.
.nodeset v(bop)=0.8 v(bon)=0.8 v(cop)=0.8 v(con)=0.8 v(dop)=0.8 v(don)=0.8 v(eop)=0.8 v(eon)=0.8
.nodeset v(xa.xp)=0.25 v(xa.xn)=0.25 v(xb.xp)=0.25 v(xb.xn)=0.25 v(xc.xp)=0.25 v(xc.xn)=0.25
.nodeset v(xd.xp)=0.25 v(xd.xn)=0.25 v(xe.xp)=0.25 v(xe.xn)=0.25
.nodeset v(sa_p)=0 v(sa_n)=0
Ba_ep ea_p sa_p v=0.8+0.7*tanh(v(aip,ain)/1.1e-3)
Ba_sp ea_p aop  i=v(ea_p)-v(aop)
Ba_en ea_n sa_n v=0.8-0.7*tanh(v(aip,ain)/1.1e-3)
Ba_sn ea_n aon  i=v(ea_n)-v(aon)

* copy of the sink gate line resistor, to know R for the Norton source
XRr rr 0 0 sky130_fd_pr__res_high_po W=5 L=1
Irr 0 rr dc 100u

.control
set num_threads=1

* clocked transient, every CMFB settling from 200 mV off
tran 0.5n 8177.5n 0 1n
let vocm_ta = 0.5*(v(aop)+v(aon))
let vocm_tb = 0.5*(v(bop)+v(bon))
let vocm_tc = 0.5*(v(cop)+v(con))
let vocm_te = 0.5*(v(eop)+v(eon))
meas tran cme find v(xe.cmc) at=8177.5n
meas tran oce find vocm_te at=8177.5n
meas tran cma find v(xa.cmc) at=8177.5n
meas tran cmc find v(xc.cmc) at=8177.5n
meas tran cmb find v(xb.cmc) at=7796.25n
meas tran vbna find v(vbn2) at=8177.5n
meas tran vbnb find v(vbn2) at=7796.25n
meas tran vcma find v(vcm) at=8177.5n
meas tran vcmb find v(vcm) at=7796.25n
meas tran oca find vocm_ta at=8177.5n
meas tran occ find vocm_tc at=8177.5n
meas tran ocb find vocm_tb at=7796.25n
meas tran occ_prev find vocm_tc at=7396.25n
let vod_c = v(cop)-v(con)
meas tran vodc find vod_c at=8177.5n
meas tran ocb_prev find vocm_tb at=7015n
meas tran idd_tran avg i(vddc) from=7031.25n to=7812.5n
let cmfb_drift_mv = 1000*max(abs(occ-occ_prev), abs(ocb-ocb_prev))
let vocm_tran_err_mv = 1000*max(max(max(abs(oca-vcma), abs(ocb-vcmb)), abs(occ-vcma)), abs(oce-vcma))
let idd_ua = -1e6*idd_tran
echo "cmfb_drift_mv = $&cmfb_drift_mv"
echo "vocm_tran_err_mv = $&vocm_tran_err_mv"
if vocm_tran_err_mv > 50
  echo "Error: settled transient output common mode $&vocm_tran_err_mv mV from VCM (limit 50 mV)"
end
echo "idd_ua = $&idd_ua"
let vod_tran_c = vodc
echo "vod_tran_c = $&vod_tran_c"

* O2 settling in phase 2, error at its end against the value a cycle later
let vod_d = v(dop)-v(don)
meas tran vod_d_start find vod_d at=7030n
meas tran vod_d_end find vod_d at=7401.25n
meas tran vod_d_final find vod_d at=7796.25n
let o2_step_v = vod_d_final-vod_d_start
let o2_settle_uv = 1e6*abs(vod_d_end-vod_d_final)
echo "o2_step_v = $&o2_step_v"
echo "o2_settle_uv = $&o2_settle_uv"
let dha = (cma-vbna)-(oca-vcma)
let dhb = (cmb-vbnb)-(ocb-vcmb)
let dhc = (cmc-vbna)-(occ-vcma)
let dhe = (cme-vbna)-(oce-vcma)
let vddv = v(vdd)[0]

* DC at the settled state, phases frozen
* The DC analyses converge to reltol=1e-6. At the default, Newton stops up to 0.2 mV off along
* the CM hold, and the swept gains then move by up to 0.2 dB with the starting point.
option reltol=1e-6
alter @va_h[dc] = $&dha
alter @vb_h[dc] = $&dhb
alter @vc_h[dc] = $&dhc
alter @ve_h[dc] = $&dhe
alter @vp1[pulse] = [ 0 0 0 1n 1n 1u 2u ]
alter @vp2[pulse] = [ $&vddv $&vddv 0 1n 1n 1u 2u ]
alter @vq1[pulse] = [ $&vddv $&vddv 0 1n 1n 1u 2u ]
alter @vq2[pulse] = [ 0 0 0 1n 1n 1u 2u ]
op
let rg = v(rr)/100u
set jn = "$&rg"
let vcm_op = v(vcm)
let vocm_a = (v(aop)+v(aon))/2
let vocm_b = (v(bop)+v(bon))/2
let vocm_c = (v(cop)+v(con))/2
let vocm_e = (v(eop)+v(eon))/2
let vocm_v = vocm_c
let vocm_err_mv = 1000*max(max(max(abs(vocm_a-vcm_op), abs(vocm_b-vcm_op)), abs(vocm_c-vcm_op)), abs(vocm_e-vcm_op))
echo "vocm_v = $&vocm_v"
echo "vocm_err_mv = $&vocm_err_mv"
if vocm_err_mv > 50
  echo "Error: output common mode $&vocm_err_mv mV from VCM (limit 50 mV)"
end
let idd_op_ua = -1e6*i(vddc)
echo "idd_op_ua = $&idd_op_ua"
let bias_ua = -1e6*i(vddb)
echo "bias_ua = $&bias_ua"
let vbn_v = v(vbn2)
let vbp_v = v(vbp2)
let vbcn_v = v(vbcn2)
let vbcp_v = v(vbcp2)
echo "vbn_v = $&vbn_v"
echo "vbp_v = $&vbp_v"
echo "vbcn_v = $&vbcn_v"
echo "vbcp_v = $&vbcp_v"

* saturation margins of xc in mV, the cascodes estimated at the swing ends
let sat_tail_mv = 1000*(v(vddc)-v(xc.tail)-@m.xc.xmt.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let sat_in_mv = 1000*(v(xc.tail)-v(xc.xp)-@m.xc.xm2.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let sat_sink_mv = 1000*(v(xc.xp)-@m.xc.xm4.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let sat_src_mv = 1000*(v(vddc)-v(xc.yp)-@m.xc.xm8.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let sat_cn_mv = 1000*(vocm_c-0.35-v(xc.xp)-@m.xc.xm6.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let sat_cp_mv = 1000*(v(xc.yp)-vocm_c-0.35-@m.xc.xm10.msky130_fd_pr__pfet_01v8_lvt[vdsat])
echo "sat_tail_mv = $&sat_tail_mv"
echo "sat_in_mv = $&sat_in_mv"
echo "sat_sink_mv = $&sat_sink_mv"
echo "sat_src_mv = $&sat_src_mv"
echo "sat_cn_mv = $&sat_cn_mv"
echo "sat_cp_mv = $&sat_cp_mv"

* open-loop gain and GBW of xa
alter @vid[acmag] = 1
ac dec 20 1 1g
let adm_db = db(v(aop)-v(aon))
meas ac dc_gain_db find adm_db at=1
meas ac fu when adm_db=0 fall=last
let gbw_mhz = fu/1e6
echo "gbw_mhz = $&gbw_mhz"

* swing ends of xa, outputs at 0.8 +- 0.35 V with the CMFB hold in place
* Newton steps on the input offset, each from the DC output and the 1 Hz gain.
let vod_hi = 2*0.35
let vod_lo = -2*0.35
set vod_hi = "$&vod_hi"
set vod_lo = "$&vod_lo"
foreach point 1 2
  if $point = 1
    set target = $vod_hi
  else
    set target = $vod_lo
  end
  set vx = 0
  repeat 8
    alter @vid[dc] = $vx
    op
    let vod_now = v(aop)-v(aon)
    set vod_now = "$&vod_now"
    ac lin 1 1 1
    let slope = real(v(aop)-v(aon))
    let vx_next = $vx + ($target - $vod_now)/slope
    set vx = "$&vx_next"
  end
  alter @vid[dc] = $vx
  op
  let vod_err_mv = 1000*abs(v(aop) - v(aon) - $target)
  if vod_err_mv > 1
    echo "Error: swing end $point missed by $&vod_err_mv mV"
  end
  if $point = 1
    set vid_hi = $vx
  else
    set vid_lo = $vx
  end
end

* worst saturation margin of every core device of xa at the operating point and both ends
set sat_worst = 1e6
set sat_device = none
set sat_point = none
foreach point 0 1 2
  if $point = 0
    alter @vid[dc] = 0
    set where = "the operating point"
  end
  if $point = 1
    alter @vid[dc] = $vid_hi
    set where = "the high swing end"
  end
  if $point = 2
    alter @vid[dc] = $vid_lo
    set where = "the low swing end"
  end
  op
  foreach device xmt xm1 xm2 xm7 xm8 xm9 xm10
    let margin = 1000*(abs(@m.xa.{$device}.msky130_fd_pr__pfet_01v8_lvt[vds])-abs(@m.xa.{$device}.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
    if margin < $sat_worst
      set sat_worst = "$&margin"
      set sat_device = $device
      set sat_point = "$where"
    end
  end
  foreach device xm3 xm4 xm5 xm6
    let margin = 1000*(abs(@m.xa.{$device}.msky130_fd_pr__nfet_01v8_lvt[vds])-abs(@m.xa.{$device}.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
    if margin < $sat_worst
      set sat_worst = "$&margin"
      set sat_device = $device
      set sat_point = "$where"
    end
  end
  if $point > 0
    ac lin 1 1 1
    let gain_db = db(v(aop)-v(aon))
    if $point = 1
      let gain_hi_db = gain_db
      echo "gain_hi_db = $&gain_hi_db"
    else
      let gain_lo_db = gain_db
      echo "gain_lo_db = $&gain_lo_db"
    end
  end
end
echo "sat_worst_mv = $sat_worst"
echo "sat_worst_device: $sat_device at $sat_point"
alter @vid[dc] = 0
alter @vid[acmag] = 0

* differential DC gain of xa against its output, CMFB hold in place, -1.2 to 1.2 V in 0.1 V
* steps wherever the sweep reaches
dc vsw -6.6 6.6 0.06
let vod_s = v(aop)-v(aon)
let gain_s = deriv(vod_s)/deriv(v(aip)-v(ain))
let gain_s_db = db(gain_s)
let reach_lo = minimum(vod_s)
let reach_hi = maximum(vod_s)
let k = 0
let level_index = 0
while level_index le 24
  let level = (level_index-12)/10
  if level ge reach_lo
    if level le reach_hi
      meas dc gain_k find gain_s_db when vod_s=$&level
      set ks = "$&k"
      echo "sweep{$ks}_vod_v = $&level"
      echo "sweep{$ks}_gain_db = $&gain_k"
      let k = k + 1
    end
  end
  let level_index = level_index + 1
end
echo "sweep_points = $&k"
echo "sweep_reach_lo_v = $&reach_lo"
echo "sweep_reach_hi_v = $&reach_hi"
let gain_s_min = minimum(gain_s)
if gain_s_min le 0
  echo "Error: the swept output of xa is not monotonic in its input"
end

* Tian, DM: series sources driven +1/-1 at the pins of xb and xc
alter @vtbp[acmag] = 1
alter @vtbn[acmag] = 1
alter @vtbn[acphase] = 180
alter @vtcp[acmag] = 1
alter @vtcn[acmag] = 1
alter @vtcn[acphase] = 180
ac dec 20 1 1g
let tv_b = -v(bop)/v(nbop)
let tv_c = -v(cop)/v(ncop)
set pv = $curplot
alter @vtbp[acmag] = 0
alter @vtbn[acmag] = 0
alter @vtcp[acmag] = 0
alter @vtcn[acmag] = 0
alter @itbp[acmag] = 1
alter @itbn[acmag] = 1
alter @itbn[acphase] = 180
alter @itcp[acmag] = 1
alter @itcn[acmag] = 1
alter @itcn[acphase] = 180
ac dec 20 1 1g
let ib_b = -i(vtbp)
let ib_c = -i(vtcp)
let ti_b = (1-ib_b)/ib_b
let ti_c = (1-ib_c)/ib_c
let t_b = ({$pv}.tv_b*ti_b-1)/({$pv}.tv_b+ti_b+2)
let t_c = ({$pv}.tv_c*ti_c-1)/({$pv}.tv_c+ti_c+2)
let m_b = mag(t_b)
let m_c = mag(t_c)
let ph_b = 180/pi*cph(t_b)
let ph_c = 180/pi*cph(t_c)
meas ac ph_ref_b find ph_b at=10k
meas ac ph_ref_c find ph_c at=10k
let p_b = 180+ph_b-360*floor((ph_ref_b+180)/360)
let p_c = 180+ph_c-360*floor((ph_ref_c+180)/360)
meas ac pm_dm_p1_deg find p_b when m_b=1 fall=last
meas ac pm_dm_p2_deg find p_c when m_c=1 fall=last
meas ac fcd_b when m_b=1 fall=last
meas ac fcd_c when m_c=1 fall=last
let fc_dm_p1_mhz = fcd_b/1e6
let fc_dm_p2_mhz = fcd_c/1e6
echo "fc_dm_p1_mhz = $&fc_dm_p1_mhz"
echo "fc_dm_p2_mhz = $&fc_dm_p2_mhz"
set pm1 = "$&pm_dm_p1_deg"
set pm2 = "$&pm_dm_p2_deg"
alter @itbp[acmag] = 0
alter @itbn[acmag] = 0
alter @itcp[acmag] = 0
alter @itcn[acmag] = 0

* Tian, CM: Norton source across the sink gate line of xb and xc
alter @icvb[acmag] = 1/$jn
alter @icvc[acmag] = 1/$jn
ac dec 20 1 1g
let tv_b = -v(xb.cmc)/(v(xb.cmc)+1)
let tv_c = -v(xc.cmc)/(v(xc.cmc)+1)
set pv = $curplot
alter @icvb[acmag] = 0
alter @icvc[acmag] = 0
alter @icib[acmag] = 1
alter @icic[acmag] = 1
ac dec 20 1 1g
let ib_b = (v(xb.cmc)-v(xb.cmg))/$jn
let ib_c = (v(xc.cmc)-v(xc.cmg))/$jn
let ti_b = (1-ib_b)/ib_b
let ti_c = (1-ib_c)/ib_c
let t_b = ({$pv}.tv_b*ti_b-1)/({$pv}.tv_b+ti_b+2)
let t_c = ({$pv}.tv_c*ti_c-1)/({$pv}.tv_c+ti_c+2)
let m_b = mag(t_b)
let m_c = mag(t_c)
let ph_b = 180/pi*cph(t_b)
let ph_c = 180/pi*cph(t_c)
meas ac ph_ref_b find ph_b at=10k
meas ac ph_ref_c find ph_c at=10k
let p_b = 180+ph_b-360*floor((ph_ref_b+180)/360)
let p_c = 180+ph_c-360*floor((ph_ref_c+180)/360)
meas ac pm_cm_p1_deg find p_b when m_b=1 fall=last
meas ac pm_cm_p2_deg find p_c when m_c=1 fall=last
meas ac fcc_b when m_b=1 fall=last
meas ac fcc_c when m_c=1 fall=last
let fc_cm_p1_mhz = fcc_b/1e6
let fc_cm_p2_mhz = fcc_c/1e6
echo "fc_cm_p1_mhz = $&fc_cm_p1_mhz"
echo "fc_cm_p2_mhz = $&fc_cm_p2_mhz"
let pm_worst_deg = min(min($pm1, $pm2), min(pm_cm_p1_deg, pm_cm_p2_deg))
echo "pm_worst_deg = $&pm_worst_deg"
alter @icib[acmag] = 0
alter @icic[acmag] = 0

* input-referred noise of xa, 20 Hz to 20 kHz
* An estimate from .noise with the CMFB frozen in phase 2, since ngspice has no periodic noise.
alter @vid[acmag] = 1
noise v(aop,aon) vid dec 20 20 20k 1
let n1f2 = 0
foreach dv xm1.msky130_fd_pr__pfet_01v8_lvt xm2.msky130_fd_pr__pfet_01v8_lvt xmt.msky130_fd_pr__pfet_01v8_lvt xm3.msky130_fd_pr__nfet_01v8_lvt xm4.msky130_fd_pr__nfet_01v8_lvt xm5.msky130_fd_pr__nfet_01v8_lvt xm6.msky130_fd_pr__nfet_01v8_lvt xm7.msky130_fd_pr__pfet_01v8_lvt xm8.msky130_fd_pr__pfet_01v8_lvt xm9.msky130_fd_pr__pfet_01v8_lvt xm10.msky130_fd_pr__pfet_01v8_lvt xs1.msky130_fd_pr__nfet_01v8_lvt xs1p.msky130_fd_pr__pfet_01v8_lvt xs3p.msky130_fd_pr__pfet_01v8_lvt xs5p.msky130_fd_pr__pfet_01v8_lvt xs7p.msky130_fd_pr__pfet_01v8_lvt xs2.msky130_fd_pr__nfet_01v8_lvt xs3.msky130_fd_pr__nfet_01v8_lvt xs4.msky130_fd_pr__nfet_01v8_lvt xs5.msky130_fd_pr__nfet_01v8_lvt xs6.msky130_fd_pr__nfet_01v8_lvt xs7.msky130_fd_pr__nfet_01v8_lvt xs8.msky130_fd_pr__nfet_01v8_lvt
  let n1f2 = n1f2 + inoise_total.m.xa.{$dv}.1overf^2
end
let noise_1f_uv = 1e6*sqrt(n1f2)
let noise_tot_uv = 1e6*inoise_total
let noise_th_uv = 1e6*sqrt(inoise_total^2-n1f2)
echo "noise_1f_uv = $&noise_1f_uv"
echo "noise_th_uv = $&noise_th_uv"
echo "noise_tot_uv = $&noise_tot_uv"

* white input noise density of xa at 1 MHz, with 100 kHz and 10 MHz beside it for flatness
* Each is the total over a 2 % band about its frequency, which the current plot holds.
noise v(aop,aon) vid lin 3 0.99e6 1.01e6 1
let noise_white_nv = 1e9*inoise_total/sqrt(2e4)
echo "noise_white_nv = $&noise_white_nv"
noise v(aop,aon) vid lin 3 99e3 101e3 1
let noise_100k_nv = 1e9*inoise_total/sqrt(2e3)
echo "noise_100k_nv = $&noise_100k_nv"
noise v(aop,aon) vid lin 3 9.9e6 10.1e6 1
let noise_10m_nv = 1e9*inoise_total/sqrt(2e5)
echo "noise_10m_nv = $&noise_10m_nv"
alter @vid[acmag] = 0

* noise bandwidth of xe, from a source at its input to its differential output
* The rectangle below the first point adds the band from DC. The integral stops at 1 GHz:
* above about 100 MHz the transfer is the input devices' capacitive feedthrough, which rises
* again and which the OTA's own noise does not follow.
alter @vne[acmag] = 1
ac dec 50 1k 1g
let hn2 = mag(v(eop)-v(eon))^2
let fn = real(frequency)
let top = length(fn)-1
let below = hn2[0,top-1]
let above = hn2[1,top]
let f_below = fn[0,top-1]
let f_above = fn[1,top]
let strips = 0.5*(below+above)*(f_above-f_below)
let noise_area = mean(strips)*length(strips) + fn[0]*hn2[0]
let noise_gain = sqrt(hn2[0])
let noise_bw_mhz = noise_area/hn2[0]/1e6
echo "noise_gain = $&noise_gain"
echo "noise_bw_mhz = $&noise_bw_mhz"
foreach at 1e6 1e7 1e8 9.9e8
  meas ac h_at find hn2 at=$at
  let h_rel = sqrt(h_at/hn2[0])
  echo "noise transfer at $at Hz: $&h_rel of its value at DC"
end
alter @vne[acmag] = 0
.endc
.end
