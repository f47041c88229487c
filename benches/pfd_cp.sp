* ------------------------------------------------------------------
* pfd_cp.sp   PFD and pump charge, overrides, presets and clamps
* ------------------------------------------------------------------

.param tper     = 5n
.param tedge    = 75p
.param tck      = 1n
.param vhold    = 'vdd*0.5'

* Preset levels, first guesses. The run reads both from cp_sb's own taps
* before its transients, because the slow preset is no share of vdd.
.param vfast    = 'vdd*15/40'
.param vslow    = 'vdd*23/40'

vdd vdd 0 {vdd}

* ------------------------------------------------------------------
* Tail bias
* ------------------------------------------------------------------
* bias_rep makes vbn from the held control voltage. The gate loads of
* the line (18 tails W 5 L 0.5, 36 loads W 1.1 L 0.35) hang on its outputs
* as single wide devices.
xbias  vbc  vbp  vbn  vdd  0  bias_rep
vbc    vbc  0    {vhold}
xtails 0    vbn  0    0    sky130_fd_pr__nfet_01v8     w=90   l=0.5  ad=26.1 as=26.1  pd=180.6 ps=180.6
xloads vdd  vbp  vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=39.6 l=0.35 ad=5.76 as=11.52 pd=50.0  ps=100.1

* ------------------------------------------------------------------
* Clock driver and test pair
* ------------------------------------------------------------------
* local buffer with lock_det's clock load, as on ck0 and ck16 in dll_core
.subckt ckdrv in out vdd vss
xlocal in out vdd vss local_buf
xgn    vss out vss vss sky130_fd_pr__nfet_01v8 w=9.66 l=0.15 ad=2.8  as=2.8  pd=19.9 ps=19.9
xgp    vdd out vdd vdd sky130_fd_pr__pfet_01v8 w=7.14 l=0.15 ad=2.07 as=2.07 pd=14.9 ps=14.9
cw_out out vss 4f
.ends ckdrv

.subckt front ckr_src ckf_src lock lead lag vctrl vbn band0 band1 pf ps rail vdd vss
xdr   ckr_src  ckref  vdd  vss  ckdrv
xdf   ckf_src  ckfb   vdd  vss  ckdrv
xpfd  ckref ckfb lead lag lock up dn vdd vss pfd_dyn
xcp   up dn vctrl vbn band0 band1 pf ps rail vdd vss cp_sb
* one synchroniser input on rail
xpl   rail_n  rail  vdd  vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnl   rail_n  rail  vss  vss  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends front

* ------------------------------------------------------------------
* Clocks
* ------------------------------------------------------------------
* Eleven reference cycles. ckf carries the skew sweep on cycles 2 to 6
* (-100, -20, 0, +20, +100 ps), and both clocks stop after cycle 10 so
* that the preset runs take long steps.
vckr  ckr   0 pwl(0 0
+ {tck+0*tper} 0 {tck+0*tper+tedge} {vdd}
+ {tck+0*tper+tper/2} {vdd} {tck+0*tper+tper/2+tedge} 0
+ {tck+1*tper} 0 {tck+1*tper+tedge} {vdd}
+ {tck+1*tper+tper/2} {vdd} {tck+1*tper+tper/2+tedge} 0
+ {tck+2*tper} 0 {tck+2*tper+tedge} {vdd}
+ {tck+2*tper+tper/2} {vdd} {tck+2*tper+tper/2+tedge} 0
+ {tck+3*tper} 0 {tck+3*tper+tedge} {vdd}
+ {tck+3*tper+tper/2} {vdd} {tck+3*tper+tper/2+tedge} 0
+ {tck+4*tper} 0 {tck+4*tper+tedge} {vdd}
+ {tck+4*tper+tper/2} {vdd} {tck+4*tper+tper/2+tedge} 0
+ {tck+5*tper} 0 {tck+5*tper+tedge} {vdd}
+ {tck+5*tper+tper/2} {vdd} {tck+5*tper+tper/2+tedge} 0
+ {tck+6*tper} 0 {tck+6*tper+tedge} {vdd}
+ {tck+6*tper+tper/2} {vdd} {tck+6*tper+tper/2+tedge} 0
+ {tck+7*tper} 0 {tck+7*tper+tedge} {vdd}
+ {tck+7*tper+tper/2} {vdd} {tck+7*tper+tper/2+tedge} 0
+ {tck+8*tper} 0 {tck+8*tper+tedge} {vdd}
+ {tck+8*tper+tper/2} {vdd} {tck+8*tper+tper/2+tedge} 0
+ {tck+9*tper} 0 {tck+9*tper+tedge} {vdd}
+ {tck+9*tper+tper/2} {vdd} {tck+9*tper+tper/2+tedge} 0
+ {tck+10*tper} 0 {tck+10*tper+tedge} {vdd}
+ {tck+10*tper+tper/2} {vdd} {tck+10*tper+tper/2+tedge} 0
+ )
vckf  ckf   0 pwl(0 0
+ {tck+0*tper} 0 {tck+0*tper+tedge} {vdd}
+ {tck+0*tper+tper/2} {vdd} {tck+0*tper+tper/2+tedge} 0
+ {tck+1*tper} 0 {tck+1*tper+tedge} {vdd}
+ {tck+1*tper+tper/2} {vdd} {tck+1*tper+tper/2+tedge} 0
+ {tck+2*tper-100p} 0 {tck+2*tper-100p+tedge} {vdd}
+ {tck+2*tper-100p+tper/2} {vdd} {tck+2*tper-100p+tper/2+tedge} 0
+ {tck+3*tper-20p} 0 {tck+3*tper-20p+tedge} {vdd}
+ {tck+3*tper-20p+tper/2} {vdd} {tck+3*tper-20p+tper/2+tedge} 0
+ {tck+4*tper} 0 {tck+4*tper+tedge} {vdd}
+ {tck+4*tper+tper/2} {vdd} {tck+4*tper+tper/2+tedge} 0
+ {tck+5*tper+20p} 0 {tck+5*tper+20p+tedge} {vdd}
+ {tck+5*tper+20p+tper/2} {vdd} {tck+5*tper+20p+tper/2+tedge} 0
+ {tck+6*tper+100p} 0 {tck+6*tper+100p+tedge} {vdd}
+ {tck+6*tper+100p+tper/2} {vdd} {tck+6*tper+100p+tper/2+tedge} 0
+ {tck+7*tper} 0 {tck+7*tper+tedge} {vdd}
+ {tck+7*tper+tper/2} {vdd} {tck+7*tper+tper/2+tedge} 0
+ {tck+8*tper} 0 {tck+8*tper+tedge} {vdd}
+ {tck+8*tper+tper/2} {vdd} {tck+8*tper+tper/2+tedge} 0
+ {tck+9*tper} 0 {tck+9*tper+tedge} {vdd}
+ {tck+9*tper+tper/2} {vdd} {tck+9*tper+tper/2+tedge} 0
+ {tck+10*tper} 0 {tck+10*tper+tedge} {vdd}
+ {tck+10*tper+tper/2} {vdd} {tck+10*tper+tper/2+tedge} 0
+ )

* Lock rises on the falling edge of cycle 0, so the PFD first sees
* the rising edges of cycle 1.
vlock  lock_s 0  pulse(0 {vdd} {tck+tper/2+0.5n} {tedge} {tedge} 1 2)
rlock  lock_s lock 1k
rlo    0      lo   1k
vhi    hi_s   0  pulse(0 {vdd} 0.2n {tedge} {tedge} 1 2)
rhi    hi_s   hi   1k

* ------------------------------------------------------------------
* Skew sweep, vctrl held
* ------------------------------------------------------------------
xsweep ckr ckf lock lo lo vsw vbn lo lo lo lo rsw vdd 0 front
vhsw   vsw 0 {vhold}

* ------------------------------------------------------------------
* Overrides, clamps and rail with lock low
* ------------------------------------------------------------------
* 12.5 ns phases: lag at vfast+20m, lag at vfast-80m, lead at vslow-20m,
* lead at vslow+80m.
xover  ckr ckr lo lead lag vov vbn lo lo lo lo rov vdd 0 front
vhov   vov 0 pwl(0 {vfast+0.02} 12.5n {vfast+0.02} 12.6n {vfast-0.08}
+ 25n {vfast-0.08} 25.1n {vslow-0.02} 37.5n {vslow-0.02} 37.6n {vslow+0.08})
vlag   lag_s  0 pwl(0 0 0.2n 0 {0.2n+tedge} {vdd} 25n {vdd} {25n+tedge} 0)
rlag   lag_s  lag  1k
vlead  lead_s 0 pwl(0 0 25.2n 0 {25.2n+tedge} {vdd})
rlead  lead_s lead 1k

* ------------------------------------------------------------------
* Presets into an unheld loop capacitor, no clocks
* ------------------------------------------------------------------
* Each preset starts beyond the opposite preset.
xpfast lo lo lo lo lo vcf vbn lo lo hi lo rpf vdd 0 front
xpslow lo lo lo lo lo vcs vbn lo lo lo hi rps vdd 0 front
xclf   vcf vdd sky130_fd_pr__cap_mim_m3_1 w=30.4 l=30.4
xcls   vcs vdd sky130_fd_pr__cap_mim_m3_1 w=30.4 l=30.4
.ic v(vcf)='vdd-0.5' v(vcs)='vdd-1.2'

.save v(vcf) v(vcs) v(xpfast.xcp.vfp) v(xpslow.xcp.vsp) v(rov) i(vhsw) i(vhov)

* ------------------------------------------------------------------
* Runs and figures
* ------------------------------------------------------------------
* The skew sweep runs with a 5 ps step, because the switch charge
* spikes need it for a charge error well below 0.05 fC. Overrides,
* clamps and presets then run to 102 ns with long steps. Each charge window runs
* from 1.5 ns before a reference rise to 3.5 ns after it.
.control
set num_threads=1
let fc = 1e15

* preset levels from the taps
op
let tap_fast = v(xpfast.xcp.vfp)
let tap_slow = v(xpslow.xcp.vsp)
alterparam vfast = $&tap_fast
alterparam vslow = $&tap_slow
reset

tran 5p 35n 0 5p
meas tran qm100 integ i(vhsw) from=9.5n  to=14.5n
meas tran qm20  integ i(vhsw) from=14.5n to=19.5n
meas tran q0    integ i(vhsw) from=19.5n to=24.5n
meas tran qp20  integ i(vhsw) from=24.5n to=29.5n
meas tran qp100 integ i(vhsw) from=29.5n to=34.5n

let q_skew_m100 = qm100*fc
let q_skew_m20  = qm20*fc
let q_skew_0    = q0*fc
let q_skew_p20  = qp20*fc
let q_skew_p100 = qp100*fc
echo q_skew_m100_fc = $&q_skew_m100
echo q_skew_m20_fc = $&q_skew_m20
echo q_skew_0_fc = $&q_skew_0
echo q_skew_p20_fc = $&q_skew_p20
echo q_skew_p100_fc = $&q_skew_p100

* zero crossing, linear between the two points around it
let slope_lo = q_skew_m20 - q_skew_0
let zero_skew = 20*q_skew_0/(q_skew_0 - q_skew_p20)
if q_skew_m20*q_skew_0 le 0
  let zero_skew = -20 + 20*q_skew_m20/slope_lo
end
echo zero_skew_ps = $&zero_skew
let zero_skew_mag = abs(zero_skew)
echo zero_skew_mag_ps = $&zero_skew_mag
let icp = (q_skew_m20 - q_skew_p20)/40*1e3
echo icp_ua = $&icp

tran 20p 102n 0 100p
meas tran qlag  integ i(vhov) from=6n    to=11n
meas tran qfout integ i(vhov) from=18.5n to=23.5n
meas tran qlead integ i(vhov) from=31n   to=36n
meas tran qsout integ i(vhov) from=43.5n to=48.5n
meas tran rfin  find v(rov) at=11n
meas tran rfout find v(rov) at=23.5n
meas tran rsin  find v(rov) at=36n
meas tran rsout find v(rov) at=48.5n
let q_lag = qlag*fc
let q_lead = qlead*fc
let q_fast_out = qfout*fc
let q_slow_out = qsout*fc
echo q_lag_fc = $&q_lag
echo q_lead_fc = $&q_lead
let q_lag_up = -q_lag
echo q_lag_up_fc = $&q_lag_up
echo q_fast_out_fc = $&q_fast_out
echo q_slow_out_fc = $&q_slow_out
echo rail_fast_in_v = $&rfin
echo rail_fast_out_v = $&rfout
echo rail_slow_in_v = $&rsin
echo rail_slow_out_v = $&rsout

meas tran ileak avg i(vhsw) from=70n to=100n
meas tran vfv  find v(vcf) at=102n
meas tran vsv  find v(vcs) at=102n
meas tran tapf find v(xpfast.xcp.vfp) at=102n
meas tran taps find v(xpslow.xcp.vsp) at=102n
let leak = abs(ileak)*1e9
let vf_settle = abs(vfv - tapf)*1e3
let vs_settle = abs(vsv - taps)*1e3
echo vf_v = $&vfv
echo vs_v = $&vsv
echo vf_settle_mv = $&vf_settle
echo vs_settle_mv = $&vs_settle
echo leak_na = $&leak
.endc

.end
