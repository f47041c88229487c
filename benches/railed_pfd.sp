* ------------------------------------------------------------------
* railed_pfd.sp   detector pulses drive vctrl into each clamp
* ------------------------------------------------------------------

.param tper   = 5n
.param tedge  = 75p
.param tskew  = '5n/8'
.param vf_start = 'vdd*15/40'
.param vs_start = 'vdd*23/40'

vdd vdd 0 {vdd}

* ------------------------------------------------------------------
* Clock drivers
* ------------------------------------------------------------------

* local buffer with lock_det's clock load, as on ck0 and ck16 in dll_core
.subckt ckdrv in out vdd vss
xlocal in out vdd vss local_buf
xgn    vss out vss vss sky130_fd_pr__nfet_01v8 w=9.66 l=0.15 ad=2.8  as=2.8  pd=19.9 ps=19.9
xgp    vdd out vdd vdd sky130_fd_pr__pfet_01v8 w=7.14 l=0.15 ad=2.07 as=2.07 pd=14.9 ps=14.9
cw_out out vss 4f
.ends ckdrv

* ------------------------------------------------------------------
* Locked front end: PFD, pump, bias, loop capacitor and line loads
* ------------------------------------------------------------------

.subckt railed_front ckr ckf vctrl rail vdd vss
xdr  ckr ckref vdd vss ckdrv
xdf  ckf ckfb  vdd vss ckdrv

* lock held high through 1 kohm, lead and lag low
vlock lock_s vss {vdd}
rlock lock_s lock 1k
rlead lead vss 1k
rlag  lag  vss 1k

rb0  band0 vss 1k
rb1  band1 vss 1k
rpf  pf    vss 1k
rps  ps    vss 1k

xpfd ckref ckfb lead lag lock up dn vdd vss pfd_dyn
xcp  up dn vctrl vbn band0 band1 pf ps rail vdd vss cp_sb
xbias vctrl vbp vbn vdd vss bias_rep
xcloop vctrl vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* Gate loads of the line on the bias outputs (18 tails W 5 L 0.5, 36
* loads W 1.1 L 0.35) as single wide devices, and 17 buffer tails on vbn
xtails vss vbn vss vss sky130_fd_pr__nfet_01v8     w=90   l=0.5  ad=26.1 as=26.1 pd=180.6 ps=180.6
xloads vdd vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=39.6 l=0.35 ad=5.76 as=11.52 pd=50.0 ps=100.1
xbtail vss vbn vss vss sky130_fd_pr__nfet_01v8     w=17   l=0.5  ad=4.93 as=4.93 pd=35.2 ps=35.2

* one synchroniser input on rail
xpl rail_n rail vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnl rail_n rail vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends railed_front

* ------------------------------------------------------------------
* Two fronts: ck16 late drives up, ck16 early drives dn
* ------------------------------------------------------------------

vckr ckr_s 0 pulse(0 {vdd} 1n {tedge} {tedge} {tper/2-tedge} {tper})
vckl ckl_s 0 pulse(0 {vdd} {1n+tskew} {tedge} {tedge} {tper/2-tedge} {tper})
vcke cke_s 0 pulse(0 {vdd} {1n-tskew} {tedge} {tedge} {tper/2-tedge} {tper})
rckr1 ckr_s ckr1 500
rckr2 ckr_s ckr2 500
rckl  ckl_s ckl  500
rcke  cke_s cke  500

xfast ckr1 ckl vc_fast rail_fast vdd 0 railed_front
xslow ckr2 cke vc_slow rail_slow vdd 0 railed_front

* vctrl starts at each preset of band 0. The clamp is reached within
* about 60 ns at ss with the pump and C_loop before the bandwidth mend,
* and the slower slew after it had not raised rail at ss by 125 ns (CI
* run of 0f5de9a), so the run lasts 325 ns and its last 100 are read.
* The run reads the presets from the taps first.
.ic v(vc_fast)={vf_start} v(vc_slow)={vs_start}

.save v(vc_fast) v(vc_slow) v(rail_fast) v(rail_slow) v(xfast.xcp.vfp) v(xslow.xcp.vsp)

* ------------------------------------------------------------------
* Run and figures
* ------------------------------------------------------------------

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* preset levels from the taps
op
let tap_fast = v(xfast.xcp.vfp)
let tap_slow = v(xslow.xcp.vsp)
alterparam vf_start = $&tap_fast
alterparam vs_start = $&tap_slow
reset

tran 50p 325n 0 100p
meas tran vf_end  find v(vc_fast) at=325n
meas tran vs_end  find v(vc_slow) at=325n
meas tran vf_pre  find v(xfast.xcp.vfp) at=325n
meas tran vs_pre  find v(xslow.xcp.vsp) at=325n
let f_margin  = (vf_pre - vf_end)*1e3
let s_margin  = (vs_end - vs_pre)*1e3
echo fast_margin_mv = $&f_margin
echo slow_margin_mv = $&s_margin
let rail_fast = v(rail_fast)
let rail_slow = v(rail_slow)
wrdata railed_pfd.txt rail_fast rail_slow
.endc

.end
