ota1 bench: first-integrator OTA in its integrator networks (gain, GBW, DM/CM margins, noise)
* Three copies of ota1 share the bias cell, the references and the clocks:
*   xa  open loop, loaded as in phase 2 (Cs2 + Cff + wire, Ci1 in series with the summing
*       node): differential DC gain, GBW, input-referred noise;
*   xb  in the phase-1 feedback network (Ci1 around it, summing node 0.2 pF), p1 closed;
*   xc  in the phase-2 feedback network (Ci1 around it, summing node Cs + DAC + 0.2 pF), p2 closed.
* Method (DR-7): each CMFB node cmc reaches a bench source through 1e6 H: a short at DC, open
* above 1 Hz. The source copies the DC relation that the SC CMFB keeps in steady state,
* cmc - vbn = (vocm - vcm) + d (Cr holds vcm - vbn), so the operating point is the CMFB's.
* A clocked transient starts 200 mV off (d = 0.2 V) and lets the real CMFB settle for ten
* cycles (xc with its outputs stepped to 0.8 -+ 0.3 V); d is then set to the residual the settled transient shows (charge injection and
* all), so that DC reproduces the settled state. A plain hold of cmc at its settled value
* cannot be used: the CM gain from cmc to the outputs is near 66 dB, so the 0.1 mV that a
* transient resolves would move the outputs by 0.2 V. The clocks are then frozen in the phase
* of each network, so AC sees the CMFB capacitors holding their charge. Summing nodes reach
* VCMI through 1e6 H for DC only.
* Loop gains by Tian's method: DM at the OTA pins (series 0 V sources and shunt current
* sources, driven +/-), CM at the sink gate line XRg inside ota1 (the series source is its
* Norton equivalent, a current 1/R across XRg; R from a bench copy of the same resistor).
* T = (Tv Ti - 1)/(Tv + Ti + 2); margin = 180 deg + phase of T where |T| falls through 1.

.param T=781.25n
.param cmc0=0.2

* supplies: the OTA in the phase-2 network has its own, for its current
Vdd  vdd  0 {vdd}
Vddc vddc 0 {vdd}

* bias: 10 uA pushed from vdd by a source with 10 MOhm in parallel; the bias cell has its
* own supply source so that its whole current (the 10 uA included) is measured
Vddb vddb 0 {vdd}
Ib   vddb ibias dc 10u
Rib  vddb ibias 10meg
Xbias ibias vbn1 vbp1 vbcn1 vbcp1 vbn2 vbp2 vbcn2 vbcp2 vddb 0 bias

* references, each through 10 Ohm with 1 nF
Vvcm  vcm_s  0 0.8
Rvcm  vcm_s  vcm 10
Cvcm  vcm    0 1n
Vvcmi vcmi_s 0 0.35
Rvcmi vcmi_s vcmi 10
Cvcmi vcmi   0 1n

* non-overlapping phases, 1 ns edges through 50 Ohm: p2 high 0-370 ns, p1 383-768 ns of each
* 781.25 ns period; (p1, p2) drive xa and xc, (q1, q2) the same waveforms drive xb
Vp1 p1s 0 pulse(0 {vdd} 382n 1n 1n 385n {T})
Rp1 p1s p1 50
Vp2 p2s 0 pulse({vdd} 0 370n 1n 1n 409.25n {T})
Rp2 p2s p2 50
Vq1 q1s 0 pulse(0 {vdd} 382n 1n 1n 385n {T})
Rq1 q1s q1 50
Vq2 q2s 0 pulse({vdd} 0 370n 1n 1n 409.25n {T})
Rq2 q2s q2 50

* ---- xa: open loop, phase-2 loading -------------------------------------------------
Vid  ais vcmi dc 0 ac 0
Rida ais aip 10
Rina vcmi ain 10
Xa aip ain aop aon vcm p1 p2 0 vbn1 vbp1 vbcn1 vbcp1 vdd 0 ota1
Ca_s2p aop 0 0.375p     $ integrator: Cs2
Ca_ffp aop 0 0.75p      $ integrator: Cff to OTA2's summing node
Ca_wp  aop 0 0.1p       $ estimated wire load
Ca_s2n aon 0 0.375p     $ integrator: Cs2
Ca_ffn aon 0 0.75p      $ integrator: Cff
Ca_wn  aon 0 0.1p       $ estimated wire load
Ca_ip  aop asp 2.25p    $ integrator: Ci1, to a copy of the phase-2 summing node
Ca_in  aon asn 2.25p    $ integrator: Ci1
Ca_sp  asp 0 5.9p       $ integrator: Cs 2.25p + DAC 3.45p + 0.2p parasitic
Ca_sn  asn 0 5.9p       $ integrator: Cs + DAC + parasitic
Ra_sp  asp vcmi 1g
Ra_sn  asn vcmi 1g
Ba_h  ah0 0 v=v(vbn1)+0.5*(v(aop)+v(aon))-v(vcm)
Va_h  ah  ah0 dc {cmc0}
La_h  xa.cmc ah 1e6

* ---- xb: phase-1 network ------------------------------------------------------------
Xb bip bin bop bon vcm q1 q2 0 vbn1 vbp1 vbcn1 vbcp1 vdd 0 ota1
Vtbp nbop bop dc 0 ac 0
Vtbn nbon bon dc 0 ac 0
Itbp 0 bop dc 0 ac 0
Itbn 0 bon dc 0 ac 0
Cb_ip nbop bin 2.25p    $ integrator: Ci1, outp to inn
Cb_in nbon bip 2.25p    $ integrator: Ci1, outn to inp
Cb_pp bip 0 0.2p        $ integrator: summing node parasitic
Cb_pn bin 0 0.2p        $ integrator: summing node parasitic
Lb_p  bip vcmi 1e6
Lb_n  bin vcmi 1e6
Cb_s2p nbop 0 0.375p    $ integrator: Cs2 sampling I1
Cb_ffp nbop 0 0.75p     $ integrator: Cff
Cb_wp  nbop 0 0.1p      $ estimated wire load
Cb_s2n nbon 0 0.375p    $ integrator: Cs2
Cb_ffn nbon 0 0.75p     $ integrator: Cff
Cb_wn  nbon 0 0.1p      $ estimated wire load
Icvb xb.cmc xb.cmg dc 0 ac 0
Icib 0 xb.cmc dc 0 ac 0
Bb_h  bh0 0 v=v(vbn1)+0.5*(v(bop)+v(bon))-v(vcm)
Vb_h  bh  bh0 dc {cmc0}
Lb_h  xb.cmc bh 1e6

* ---- xc: phase-2 network ------------------------------------------------------------
Xc cip cin cop con vcm p1 p2 0 vbn1 vbp1 vbcn1 vbcp1 vddc 0 ota1
Vtcp ncop cop dc 0 ac 0
Vtcn ncon con dc 0 ac 0
Itcp 0 cop dc 0 ac 0
Itcn 0 con dc 0 ac 0
Cc_ip ncop cin 2.25p    $ integrator: Ci1, outp to inn
Cc_in ncon cip 2.25p    $ integrator: Ci1, outn to inp
Cc_sp cip csp 2.25p     $ integrator: Cs dumping
Cc_sn cin csn 2.25p     $ integrator: Cs
* a differential step of 0.3 V on the Cs bottom plates at 1.2 us moves the outputs to
* 0.8 -+ 0.3 V, so that the CMFB switches pass 0.5 and 1.1 V while the CMFB settles
Vstp csps 0 pulse(0 0.3 1.2u 1n 1n 1 2)
Rstp csps csp 100
Vstn csns 0 pulse(0 -0.3 1.2u 1n 1n 1 2)
Rstn csns csn 100
Cc_dp cip 0 3.45p       $ integrator: DAC, 23 units
Cc_dn cin 0 3.45p       $ integrator: DAC
Cc_pp cip 0 0.2p        $ integrator: summing node parasitic
Cc_pn cin 0 0.2p        $ integrator: summing node parasitic
Lc_p  cip vcmi 1e6
Lc_n  cin vcmi 1e6
Cc_s2p ncop 0 0.375p    $ integrator: Cs2 dumping into OTA2's summing node
Cc_ffp ncop 0 0.75p     $ integrator: Cff
Cc_wp  ncop 0 0.1p      $ estimated wire load
Cc_s2n ncon 0 0.375p    $ integrator: Cs2
Cc_ffn ncon 0 0.75p     $ integrator: Cff
Cc_wn  ncon 0 0.1p      $ estimated wire load
Icvc xc.cmc xc.cmg dc 0 ac 0
Icic 0 xc.cmc dc 0 ac 0
Bc_h  ch0 0 v=v(vbn1)+0.5*(v(cop)+v(con))-v(vcm)
Vc_h  ch  ch0 dc {cmc0}
Lc_h  xc.cmc ch 1e6

* bench copy of ota1's sink gate line resistor, to know R for the Norton source
XRr rr 0 0 sky130_fd_pr__res_high_po W=5 L=1
Irr 0 rr dc 100u

.control
set num_threads=1
* ---- 1. clocked transient: every CMFB settles from 200 mV off (ten cycles) -------------
tran 0.5n 8177.5n 0 1n
let vocm_ta = 0.5*(v(aop)+v(aon))
let vocm_tb = 0.5*(v(bop)+v(bon))
let vocm_tc = 0.5*(v(cop)+v(con))
* phase-2 networks (xa, xc) sampled at the end of the 10th p2, xb at the end of the 9th p1
meas tran cma find v(xa.cmc) at=8177.5n
meas tran cmc find v(xc.cmc) at=8177.5n
meas tran cmb find v(xb.cmc) at=7796.25n
meas tran vbna find v(vbn1) at=8177.5n
meas tran vbnb find v(vbn1) at=7796.25n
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
let vocm_tran_err_mv = 1000*max(max(abs(oca-vcma), abs(ocb-vcmb)), abs(occ-vcma))
let idd_ua = -1e6*idd_tran
echo "cmfb_drift_mv = $&cmfb_drift_mv"
echo "vocm_tran_err_mv = $&vocm_tran_err_mv"
if vocm_tran_err_mv > 50
  echo "Error: settled transient output common mode $&vocm_tran_err_mv mV from VCM (limit 50 mV)"
end
echo "idd_ua = $&idd_ua"
let vod_tran_c = vodc
echo "vod_tran_c = $&vod_tran_c"
let dha = (cma-vbna)-(oca-vcma)
let dhb = (cmb-vbnb)-(ocb-vcmb)
let dhc = (cmc-vbna)-(occ-vcma)
let vddv = v(vdd)[0]
* ---- 2. DC at the settled state, phases frozen ----------------------------------------
alter @va_h[dc] = $&dha
alter @vb_h[dc] = $&dhb
alter @vc_h[dc] = $&dhc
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
let vocm_v = vocm_c
let vocm_err_mv = 1000*max(max(abs(vocm_a-vcm_op), abs(vocm_b-vcm_op)), abs(vocm_c-vcm_op))
echo "vocm_v = $&vocm_v"
echo "vocm_err_mv = $&vocm_err_mv"
if vocm_err_mv > 50
  echo "Error: output common mode $&vocm_err_mv mV from VCM (limit 50 mV)"
end
let idd_op_ua = -1e6*i(vddc)
echo "idd_op_ua = $&idd_op_ua"
let bias_ua = -1e6*i(vddb)
echo "bias_ua = $&bias_ua"
let vbn_v = v(vbn1)
let vbp_v = v(vbp1)
let vbcn_v = v(vbcn1)
let vbcp_v = v(vbcp1)
echo "vbn_v = $&vbn_v"
echo "vbp_v = $&vbp_v"
echo "vbcn_v = $&vbcn_v"
echo "vbcp_v = $&vbcp_v"
* saturation margins of the copy in the phase-2 network (Vds - Vdsat, mV); the cascodes at
* the ends of the 0.8 +- 0.3 V swing, the others at the operating point
let sat_tail_mv = 1000*(v(vddc)-v(xc.tail)-@m.xc.xmt.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let sat_in_mv = 1000*(v(xc.tail)-v(xc.xp)-@m.xc.xm2.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let sat_sink_mv = 1000*(v(xc.xp)-@m.xc.xm4.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let sat_src_mv = 1000*(v(vddc)-v(xc.yp)-@m.xc.xm8.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let sat_cn_mv = 1000*(vocm_c-0.3-v(xc.xp)-@m.xc.xm6.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let sat_cp_mv = 1000*(v(xc.yp)-vocm_c-0.3-@m.xc.xm10.msky130_fd_pr__pfet_01v8_lvt[vdsat])
echo "sat_tail_mv = $&sat_tail_mv"
echo "sat_in_mv = $&sat_in_mv"
echo "sat_sink_mv = $&sat_sink_mv"
echo "sat_src_mv = $&sat_src_mv"
echo "sat_cn_mv = $&sat_cn_mv"
echo "sat_cp_mv = $&sat_cp_mv"

* ---- 3. open-loop gain and GBW of xa ------------------------------------------------
alter @vid[acmag] = 1
ac dec 20 1 1g
let adm_db = db(v(aop)-v(aon))
meas ac dc_gain_db find adm_db at=1
meas ac fu when adm_db=0 fall=last
let gbw_mhz = fu/1e6
echo "gbw_mhz = $&gbw_mhz"
alter @vid[acmag] = 0

* ---- 4. Tian, DM: series source driven +1/-1 at the pins of xb and xc -----------------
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
let p_b = 180+ph_b-360*floor((ph_b[0]+180)/360)
let p_c = 180+ph_c-360*floor((ph_c[0]+180)/360)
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

* ---- 5. Tian, CM: Norton source across the sink gate line of xb and xc ---------------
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
let p_b = 180+ph_b-360*floor((ph_b[0]+180)/360)
let p_c = 180+ph_c-360*floor((ph_c[0]+180)/360)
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

* ---- 6. input-referred noise of xa, 20 Hz to 20 kHz -----------------------------------
alter @vid[acmag] = 1
* (an estimate from .noise: ngspice has no periodic noise; the switched CMFB is frozen in phase 2)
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
.endc
.end
