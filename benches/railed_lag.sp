* ------------------------------------------------------------------
* railed_lag.sp   lag held for 200 ns, vctrl at the fast clamp
* ------------------------------------------------------------------

.param tper   = 5n
.param tedge  = 75p
.param tstart = 5n
.param thold  = 200n

vdd vdd 0 {vdd}

* ------------------------------------------------------------------
* Clocks at 200 MHz, ck16 one eighth of a period late
* ------------------------------------------------------------------

* local buffer with lock_det's clock load, as on ck0 and ck16 in dll_core
.subckt ckdrv in out vdd vss
xlocal in out vdd vss local_buf
xgn    vss out vss vss sky130_fd_pr__nfet_01v8 w=9.66 l=0.15 ad=2.8  as=2.8  pd=19.9 ps=19.9
xgp    vdd out vdd vdd sky130_fd_pr__pfet_01v8 w=7.14 l=0.15 ad=2.07 as=2.07 pd=14.9 ps=14.9
cw_out out vss 4f
.ends ckdrv

vckr ckr_s 0 pulse(0 {vdd} 1n {tedge} {tedge} {tper/2-tedge} {tper})
vckf ckf_s 0 pulse(0 {vdd} {1n+tper/8} {tedge} {tedge} {tper/2-tedge} {tper})
rckr ckr_s ckr 500
rckf ckf_s ckf 500
xdr  ckr ckref vdd 0 ckdrv
xdf  ckf ckfb  vdd 0 ckdrv

* ------------------------------------------------------------------
* Detector outputs, band and presets
* ------------------------------------------------------------------

* lag is held for thold through 1 kohm, lock and lead stay low
vlag  lag_s  0 pwl(0 0 {tstart} 0 {tstart+tedge} {vdd} {tstart+thold} {vdd})
rlag  lag_s  lag  1k
vlead lead_s 0 0
rlead lead_s lead 1k
vlock lock_s 0 0
rlock lock_s lock 1k
vb0   band0  0 0
vb1   band1  0 0
vpf   pf     0 0
vps   ps     0 0

* ------------------------------------------------------------------
* PFD, pump, bias and loop capacitor
* ------------------------------------------------------------------

xpfd ckref ckfb lead lag lock up dn vdd 0 pfd_dyn
xcp  up dn vctrl vbn band0 band1 pf ps rail vdd 0 cp_sb
xbias vctrl vbp vbn vdd 0 bias_rep
xcloop vctrl vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* Gate loads of the line on the bias outputs (18 tails W 5 L 0.5, 36
* loads W 1.1 L 0.35) as single wide devices, and 17 buffer tails on vbn
xtails 0   vbn 0   0   sky130_fd_pr__nfet_01v8     w=90   l=0.5  ad=26.1 as=26.1 pd=180.6 ps=180.6
xloads vdd vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=39.6 l=0.35 ad=5.76 as=11.52 pd=50.0 ps=100.1
xbtail 0   vbn 0   0   sky130_fd_pr__nfet_01v8     w=17   l=0.5  ad=4.93 as=4.93 pd=35.2 ps=35.2

* one synchroniser input on rail
xpl rail_n rail vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnl rail_n rail 0   0   sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* vctrl starts between the presets of band 0
.ic v(vctrl)={vdd*19/40}

.save v(vctrl) v(rail) v(xcp.vfp) v(xcp.divf)

* ------------------------------------------------------------------
* Run and figures
* ------------------------------------------------------------------

.control
set num_threads=1
tran 50p 205n 0 100p
meas tran trail   when v(rail)=0.85 rise=1
meas tran vclamp  find v(vctrl) at=$&trail
meas tran ttap    when v(vctrl)=v(xcp.divf) fall=1
meas tran vmid    find v(vctrl) at=105n
meas tran vend    find v(vctrl) at=205n
meas tran vpreset find v(xcp.vfp) at=205n
meas tran vtap    find v(xcp.divf) at=205n
meas tran rend    find v(rail) at=205n
meas tran rlow    min v(rail) from=105n to=205n
let rail_ns       = (trail - 5e-9)*1e9
let fast_margin   = (vpreset - vend)*1e3
let past_clamp    = (vclamp - vend)*1e3
let creep         = abs(vmid - vend)*1e3
let clamp_delay   = (trail - ttap)*1e9
echo rail_after_ns = $&rail_ns
echo clamp_level_v = $&vclamp
echo clamp_tap_v = $&vtap
echo clamp_delay_ns = $&clamp_delay
echo fast_preset_v = $&vpreset
echo vctrl_end_v = $&vend
echo fast_margin_mv = $&fast_margin
echo past_clamp_mv = $&past_clamp
echo creep_mv = $&creep
echo rail_end_v = $&rend
echo rail_min_v = $&rlow
.endc

.end
