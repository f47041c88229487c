* ------------------------------------------------------------------
* bias.sp   replica bias with the line at held vctrl
* ------------------------------------------------------------------

.include $ROOT/circuits/vcdl.sp

.param fast = 0.3889
.param slow = 0.5833

* ------------------------------------------------------------------
* Supply and drive
* ------------------------------------------------------------------

vdd vdd 0 {vdd}

* Bias supply through its own meter
vibias vdd vddb 0

* One 100 MHz cycle a slot, launched 30 ns into the slot
vinp srcp 0 pulse(0 {vdd} 30n 70p 70p 4.93n 60n)
vinn srcn 0 pulse({vdd} 0 30n 70p 70p 4.93n 60n)
rinp srcp inp 1k
rinn srcn inn 1k

* ------------------------------------------------------------------
* Held vctrl, band 0
* ------------------------------------------------------------------

* Slots 0 to 11 sweep vctrl, with 20 mV steps above each preset in
* slots 3 and 9. Slots 12 to 14 step between the presets. Every step
* lands 0.5 ns into its slot and settles before the clock edge at 30 ns.
vctrl srcc 0 pwl(0 {0.30*vdd} 60n {0.30*vdd} 60.5n {0.34*vdd} 
+ 120n {0.34*vdd} 120.5n {fast*vdd} 180n {fast*vdd} 180.5n {fast*vdd+0.02} 
+ 240n {fast*vdd+0.02} 240.5n {0.43*vdd} 300n {0.43*vdd} 300.5n {0.47*vdd} 
+ 360n {0.47*vdd} 360.5n {0.51*vdd} 420n {0.51*vdd} 420.5n {0.55*vdd} 
+ 480n {0.55*vdd} 480.5n {slow*vdd} 540n {slow*vdd} 540.5n {slow*vdd+0.02} 
+ 600n {slow*vdd+0.02} 600.5n {0.65*vdd} 660n {0.65*vdd} 660.5n {0.69*vdd} 
+ 720n {0.69*vdd} 720.5n {slow*vdd} 780n {slow*vdd} 780.5n {fast*vdd} 
+ 840n {fast*vdd} 840.5n {slow*vdd} 900n {slow*vdd})
rctrl srcc vctrl 1k
rb0 band0 0 1k
rb1 band1 0 1k

* ------------------------------------------------------------------
* Line, bias and tap loads
* ------------------------------------------------------------------

xbias vctrl vbp vbn vddb 0 bias_rep
xline inp inn t0p t0n t1p t1n t2p t2n t3p t3n t4p t4n t5p t5n t6p t6n t7p
+ t7n t8p t8n t9p t9n t10p t10n t11p t11n t12p t12n t13p t13n t14p t14n t15p t15n t16p t16n vbp vbn band0 band1 vdd 0 vcdl

* Phase buffers on every tap, as in dll_core; their tails hang on vbn
xbuf0  t0p t0n ph0 vbn vdd 0 phase_buf
xbuf1  t1p t1n ph1 vbn vdd 0 phase_buf
xbuf2  t2p t2n ph2 vbn vdd 0 phase_buf
xbuf3  t3p t3n ph3 vbn vdd 0 phase_buf
xbuf4  t4p t4n ph4 vbn vdd 0 phase_buf
xbuf5  t5p t5n ph5 vbn vdd 0 phase_buf
xbuf6  t6p t6n ph6 vbn vdd 0 phase_buf
xbuf7  t7p t7n ph7 vbn vdd 0 phase_buf
xbuf8  t8p t8n ph8 vbn vdd 0 phase_buf
xbuf9  t9p t9n ph9 vbn vdd 0 phase_buf
xbuf10 t10p t10n ph10 vbn vdd 0 phase_buf
xbuf11 t11p t11n ph11 vbn vdd 0 phase_buf
xbuf12 t12p t12n ph12 vbn vdd 0 phase_buf
xbuf13 t13p t13n ph13 vbn vdd 0 phase_buf
xbuf14 t14p t14n ph14 vbn vdd 0 phase_buf
xbuf15 t15p t15n ph15 vbn vdd 0 phase_buf
xbuf16 t16p t16n ph16 vbn vdd 0 phase_buf

* Gate of the next stage on each buffer output
xm_lp0  vdd ph0 vdd vdd sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
xm_ln0  0 ph0 0   0   sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm_lp1  vdd ph1 vdd vdd sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
xm_ln1  0 ph1 0   0   sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm_lp2  vdd ph2 vdd vdd sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
xm_ln2  0 ph2 0   0   sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm_lp3  vdd ph3 vdd vdd sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
xm_ln3  0 ph3 0   0   sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm_lp4  vdd ph4 vdd vdd sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
xm_ln4  0 ph4 0   0   sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm_lp5  vdd ph5 vdd vdd sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
xm_ln5  0 ph5 0   0   sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm_lp6  vdd ph6 vdd vdd sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
xm_ln6  0 ph6 0   0   sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm_lp7  vdd ph7 vdd vdd sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
xm_ln7  0 ph7 0   0   sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm_lp8  vdd ph8 vdd vdd sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
xm_ln8  0 ph8 0   0   sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm_lp9  vdd ph9 vdd vdd sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
xm_ln9  0 ph9 0   0   sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm_lp10 vdd ph10 vdd vdd sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
xm_ln10 0 ph10 0   0   sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm_lp11 vdd ph11 vdd vdd sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
xm_ln11 0 ph11 0   0   sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm_lp12 vdd ph12 vdd vdd sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
xm_ln12 0 ph12 0   0   sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm_lp13 vdd ph13 vdd vdd sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
xm_ln13 0 ph13 0   0   sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm_lp14 vdd ph14 vdd vdd sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
xm_ln14 0 ph14 0   0   sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm_lp15 vdd ph15 vdd vdd sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
xm_ln15 0 ph15 0   0   sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm_lp16 vdd ph16 vdd vdd sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
xm_ln16 0 ph16 0   0   sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* Pump reference leg, the third load on vbn (cp_sb's xnref and its diode units)
xm_ref pbias vbn 0 0 sky130_fd_pr__nfet_01v8 w=1.3 l=0.5 ad=0.377 as=0.377 pd=3.18 ps=3.18
xm_pu01 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_pu02 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_pu03 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_pu04 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_pu05 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_pu06 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_pu07 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_pu08 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_pu09 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_pu10 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_pu11 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_pu12 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_pu13 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Threshold probe of a tail device at 0.1 uA a square
ivt vdd vtprobe 1u
xm_vt vtprobe vtprobe 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58

* ------------------------------------------------------------------
* Run and figures
* ------------------------------------------------------------------

.control
set num_threads=1
tran 20p 900n 0 100p

meas tran vsup find v(vdd) at=1n

* Line delay at each held level
meas tran r0_0 when v(t0p)=v(t0n) rise=1 td=29n
meas tran r16_0 when v(t16p)=v(t16n) rise=1 td=29n
meas tran f0_0 when v(t0p)=v(t0n) fall=1 td=29n
meas tran f16_0 when v(t16p)=v(t16n) fall=1 td=29n
let d_0 = (r16_0-r0_0+f16_0-f0_0)*0.5e9
meas tran r0_1 when v(t0p)=v(t0n) rise=1 td=89n
meas tran r16_1 when v(t16p)=v(t16n) rise=1 td=89n
meas tran f0_1 when v(t0p)=v(t0n) fall=1 td=89n
meas tran f16_1 when v(t16p)=v(t16n) fall=1 td=89n
let d_1 = (r16_1-r0_1+f16_1-f0_1)*0.5e9
meas tran r0_2 when v(t0p)=v(t0n) rise=1 td=149n
meas tran r16_2 when v(t16p)=v(t16n) rise=1 td=149n
meas tran f0_2 when v(t0p)=v(t0n) fall=1 td=149n
meas tran f16_2 when v(t16p)=v(t16n) fall=1 td=149n
let d_2 = (r16_2-r0_2+f16_2-f0_2)*0.5e9
meas tran r0_3 when v(t0p)=v(t0n) rise=1 td=269n
meas tran r16_3 when v(t16p)=v(t16n) rise=1 td=269n
meas tran f0_3 when v(t0p)=v(t0n) fall=1 td=269n
meas tran f16_3 when v(t16p)=v(t16n) fall=1 td=269n
let d_3 = (r16_3-r0_3+f16_3-f0_3)*0.5e9
meas tran r0_4 when v(t0p)=v(t0n) rise=1 td=329n
meas tran r16_4 when v(t16p)=v(t16n) rise=1 td=329n
meas tran f0_4 when v(t0p)=v(t0n) fall=1 td=329n
meas tran f16_4 when v(t16p)=v(t16n) fall=1 td=329n
let d_4 = (r16_4-r0_4+f16_4-f0_4)*0.5e9
meas tran r0_5 when v(t0p)=v(t0n) rise=1 td=389n
meas tran r16_5 when v(t16p)=v(t16n) rise=1 td=389n
meas tran f0_5 when v(t0p)=v(t0n) fall=1 td=389n
meas tran f16_5 when v(t16p)=v(t16n) fall=1 td=389n
let d_5 = (r16_5-r0_5+f16_5-f0_5)*0.5e9
meas tran r0_6 when v(t0p)=v(t0n) rise=1 td=449n
meas tran r16_6 when v(t16p)=v(t16n) rise=1 td=449n
meas tran f0_6 when v(t0p)=v(t0n) fall=1 td=449n
meas tran f16_6 when v(t16p)=v(t16n) fall=1 td=449n
let d_6 = (r16_6-r0_6+f16_6-f0_6)*0.5e9
meas tran r0_7 when v(t0p)=v(t0n) rise=1 td=509n
meas tran r16_7 when v(t16p)=v(t16n) rise=1 td=509n
meas tran f0_7 when v(t0p)=v(t0n) fall=1 td=509n
meas tran f16_7 when v(t16p)=v(t16n) fall=1 td=509n
let d_7 = (r16_7-r0_7+f16_7-f0_7)*0.5e9
meas tran r0_8 when v(t0p)=v(t0n) rise=1 td=629n
meas tran r16_8 when v(t16p)=v(t16n) rise=1 td=629n
meas tran f0_8 when v(t0p)=v(t0n) fall=1 td=629n
meas tran f16_8 when v(t16p)=v(t16n) fall=1 td=629n
let d_8 = (r16_8-r0_8+f16_8-f0_8)*0.5e9
meas tran r0_9 when v(t0p)=v(t0n) rise=1 td=689n
meas tran r16_9 when v(t16p)=v(t16n) rise=1 td=689n
meas tran f0_9 when v(t0p)=v(t0n) fall=1 td=689n
meas tran f16_9 when v(t16p)=v(t16n) fall=1 td=689n
let d_9 = (r16_9-r0_9+f16_9-f0_9)*0.5e9
compose delay values d_0 d_1 d_2 d_3 d_4 d_5 d_6 d_7 d_8 d_9

* Bias at the presets, sampled just before the next step
meas tran vc_fast find v(vctrl) at=178n
meas tran vbn_fast find v(vbn) at=178n
meas tran vbp_fast find v(vbp) at=178n
meas tran vrep_fast find v(xbias.vrep) at=178n
meas tran vrt_fast find v(xbias.rt1) at=178n
meas tran vt_fast find v(vtprobe) at=178n
meas tran ib_fast avg i(vibias) from=178n-10n to=178n
let vbn_fast_mv = vbn_fast*1e3
let vbp_err_fast_mv = (vbp_fast-vc_fast)*1e3
let rep_err_fast_mv = (vrep_fast-vc_fast)*1e3
let hr_load_vgs_fast_mv = (vsup-vc_fast)*1e3
let hr_pair_vgs_fast_mv = (vsup-vrt_fast)*1e3
let hr_tail_vds_fast_mv = vrt_fast*1e3
let hr_tail_vov_fast_mv = (vbn_fast-vt_fast)*1e3
let hr_tail_margin_fast_mv = hr_tail_vds_fast_mv-hr_tail_vov_fast_mv
let ibias_fast_ua = ib_fast*1e6
echo vbn_fast_mv = $&vbn_fast_mv
echo vbp_err_fast_mv = $&vbp_err_fast_mv
echo rep_err_fast_mv = $&rep_err_fast_mv
echo hr_load_vgs_fast_mv = $&hr_load_vgs_fast_mv
echo hr_pair_vgs_fast_mv = $&hr_pair_vgs_fast_mv
echo hr_tail_vds_fast_mv = $&hr_tail_vds_fast_mv
echo hr_tail_vov_fast_mv = $&hr_tail_vov_fast_mv
echo hr_tail_margin_fast_mv = $&hr_tail_margin_fast_mv
echo ibias_fast_ua = $&ibias_fast_ua

meas tran vc_slow find v(vctrl) at=538n
meas tran vbn_slow find v(vbn) at=538n
meas tran vbp_slow find v(vbp) at=538n
meas tran vrep_slow find v(xbias.vrep) at=538n
meas tran vrt_slow find v(xbias.rt1) at=538n
meas tran vt_slow find v(vtprobe) at=538n
meas tran ib_slow avg i(vibias) from=538n-10n to=538n
let vbn_slow_mv = vbn_slow*1e3
let vbp_err_slow_mv = (vbp_slow-vc_slow)*1e3
let rep_err_slow_mv = (vrep_slow-vc_slow)*1e3
let hr_load_vgs_slow_mv = (vsup-vc_slow)*1e3
let hr_pair_vgs_slow_mv = (vsup-vrt_slow)*1e3
let hr_tail_vds_slow_mv = vrt_slow*1e3
let hr_tail_vov_slow_mv = (vbn_slow-vt_slow)*1e3
let hr_tail_margin_slow_mv = hr_tail_vds_slow_mv-hr_tail_vov_slow_mv
let ibias_slow_ua = ib_slow*1e6
echo vbn_slow_mv = $&vbn_slow_mv
echo vbp_err_slow_mv = $&vbp_err_slow_mv
echo rep_err_slow_mv = $&rep_err_slow_mv
echo hr_load_vgs_slow_mv = $&hr_load_vgs_slow_mv
echo hr_pair_vgs_slow_mv = $&hr_pair_vgs_slow_mv
echo hr_tail_vds_slow_mv = $&hr_tail_vds_slow_mv
echo hr_tail_vov_slow_mv = $&hr_tail_vov_slow_mv
echo hr_tail_margin_slow_mv = $&hr_tail_margin_slow_mv
echo ibias_slow_ua = $&ibias_slow_ua

* Settling of vbn to 1 % of its step, and its overshoot
meas tran v0_fup find v(vbn) at=179.9n
meas tran vf_fup find v(vbn) at=208n
meas tran hi_fup max v(vbn) from=180n to=208n
meas tran lo_fup min v(vbn) from=180n to=208n
let dv_fup = vf_fup-v0_fup
let err_fup = abs(v(vbn)-vf_fup)
let band_fup = 0.01*abs(dv_fup)
meas tran tl_fup when err_fup=band_fup cross=last from=180n to=208n
let settle_fup = (tl_fup-180e-9)*1e9
let over_fup = (hi_fup-vf_fup)/abs(dv_fup)*100
if dv_fup < 0
  let over_fup = (vf_fup-lo_fup)/abs(dv_fup)*100
end

meas tran v0_sup find v(vbn) at=539.9n
meas tran vf_sup find v(vbn) at=568n
meas tran hi_sup max v(vbn) from=540n to=568n
meas tran lo_sup min v(vbn) from=540n to=568n
let dv_sup = vf_sup-v0_sup
let err_sup = abs(v(vbn)-vf_sup)
let band_sup = 0.01*abs(dv_sup)
meas tran tl_sup when err_sup=band_sup cross=last from=540n to=568n
let settle_sup = (tl_sup-540e-9)*1e9
let over_sup = (hi_sup-vf_sup)/abs(dv_sup)*100
if dv_sup < 0
  let over_sup = (vf_sup-lo_sup)/abs(dv_sup)*100
end

meas tran v0_s2f find v(vbn) at=779.9n
meas tran vf_s2f find v(vbn) at=808n
meas tran hi_s2f max v(vbn) from=780n to=808n
meas tran lo_s2f min v(vbn) from=780n to=808n
let dv_s2f = vf_s2f-v0_s2f
let err_s2f = abs(v(vbn)-vf_s2f)
let band_s2f = 0.01*abs(dv_s2f)
meas tran tl_s2f when err_s2f=band_s2f cross=last from=780n to=808n
let settle_s2f = (tl_s2f-780e-9)*1e9
let over_s2f = (hi_s2f-vf_s2f)/abs(dv_s2f)*100
if dv_s2f < 0
  let over_s2f = (vf_s2f-lo_s2f)/abs(dv_s2f)*100
end

meas tran v0_f2s find v(vbn) at=839.9n
meas tran vf_f2s find v(vbn) at=868n
meas tran hi_f2s max v(vbn) from=840n to=868n
meas tran lo_f2s min v(vbn) from=840n to=868n
let dv_f2s = vf_f2s-v0_f2s
let err_f2s = abs(v(vbn)-vf_f2s)
let band_f2s = 0.01*abs(dv_f2s)
meas tran tl_f2s when err_f2s=band_f2s cross=last from=840n to=868n
let settle_f2s = (tl_f2s-840e-9)*1e9
let over_f2s = (hi_f2s-vf_f2s)/abs(dv_f2s)*100
if dv_f2s < 0
  let over_f2s = (vf_f2s-lo_f2s)/abs(dv_f2s)*100
end

let vbn_step_fast_mv = dv_fup*1e3
let vbn_step_slow_mv = dv_sup*1e3
echo vbn_step_fast_mv = $&vbn_step_fast_mv
echo vbn_step_slow_mv = $&vbn_step_slow_mv
echo vbn_settle_fast_ns = $&settle_fup
echo vbn_settle_slow_ns = $&settle_sup
echo vbn_overshoot_fast_pct = $&over_fup
echo vbn_overshoot_slow_pct = $&over_sup
let vbn_settle_ns = max(settle_fup, settle_sup)
let vbn_overshoot_pct = max(over_fup, over_sup)
echo vbn_settle_ns = $&vbn_settle_ns
echo vbn_overshoot_pct = $&vbn_overshoot_pct
echo preset_settle_to_fast_ns = $&settle_s2f
echo preset_settle_to_slow_ns = $&settle_f2s
let preset_settle_ns = max(settle_s2f, settle_f2s)
echo preset_settle_ns = $&preset_settle_ns

* Monotonic range around the fast preset. A step counts when the
* delay rises by at least 1 %, so the flat region on the floor ends it.
compose frac values 0.30 0.34 0 0.43 0.47 0.51 0.55 0 0.65 0.69
let frac[2] = vc_fast/vsup
let frac[7] = vc_slow/vsup
let lo = 2
while lo > 0
  let below = delay[lo-1]
  let here = delay[lo]
  if below < 0.99*here
    let lo = lo - 1
  else
    break
  end
end
let hi = 2
while hi < 9
  let above = delay[hi+1]
  let here = delay[hi]
  if above > 1.01*here
    let hi = hi + 1
  else
    break
  end
end
let vmono_min = frac[lo]*vsup
let vmono_max = frac[hi]*vsup
echo vctrl_mono_min_v = $&vmono_min
echo vctrl_mono_max_v = $&vmono_max

* 1 when the fast preset has a monotonic step on both sides
let inside = 0
if lo < 2
  if hi > 2
    let inside = 1
  end
end
echo fast_preset_inside = $&inside

echo d_b0_x0p30_ns = $&d_0
echo d_b0_x0p34_ns = $&d_1
echo d_b0_fast_ns = $&d_2
echo d_b0_x0p43_ns = $&d_3
echo d_b0_x0p47_ns = $&d_4
echo d_b0_x0p51_ns = $&d_5
echo d_b0_x0p55_ns = $&d_6
echo d_b0_slow_ns = $&d_7
echo d_b0_x0p65_ns = $&d_8
echo d_b0_x0p69_ns = $&d_9
.endc

.end
