* ------------------------------------------------------------------
* model_charge.sp   detector and pump charge per unit of skew, one band
* ------------------------------------------------------------------

.include $ROOT/benches/vbn_load.sp
.include $ROOT/benches/lane_load.sp

.param edge = 80p

vdd vdd 0 {vdd}

* ------------------------------------------------------------------
* Clocks: buffered sources into lane loads, then the local buffers
* ------------------------------------------------------------------
* ck0 and ck16 reach pfd_dyn as in dll_core: a driver with a lane load
* stands in for the phase buffer, and each local buffer carries
* lock_det's clock load. ckfb's edges carry the skew pattern.
.subckt ck_driver x out vdd vss
xn1  y    x    vss  vss  sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
xp1  y    x    vdd  vdd  sky130_fd_pr__pfet_01v8 w=2   l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58
xn2  out  y    vss  vss  sky130_fd_pr__nfet_01v8 w=2   l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58
xp2  out  y    vdd  vdd  sky130_fd_pr__pfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58
xlane out vdd vss lane_load
.ends ck_driver

.subckt ck_local in out vdd vss
xlocal in  out vdd vss local_buf
xgn    vss out vss vss sky130_fd_pr__nfet_01v8 w=9.66 l=0.15 ad=2.8  as=2.8  pd=19.9 ps=19.9
xgp    vdd out vdd vdd sky130_fd_pr__pfet_01v8 w=7.14 l=0.15 ad=2.07 as=2.07 pd=14.9 ps=14.9
cw_out out vss 4f
.ends ck_local

vref  src_r 0 pwl($CKREF)
vfb   src_f 0 pwl($CKFB)
rref  src_r xr 500
rfb   src_f xf 500
xdr   xr  ck0   vdd 0 ck_driver
xdf   xf  ck16  vdd 0 ck_driver
xlr   ck0  ck0_local  vdd 0 ck_local
xlf   ck16 ck16_local vdd 0 ck_local

* ------------------------------------------------------------------
* Detector, pump and bias at a held control voltage
* ------------------------------------------------------------------
* lock is low at the operating point and rises before the first clock
* edge, as in bench pump_charge. lead and lag force up and dn together
* until 0.5 ns, because the idle operating point failed in band 3 at tt.
vlock lock_s 0 pwl(0 0 0.3n 0 {0.3n+edge} {vdd})
rlock lock_s lock 1k
vlag  lag_s  0 pwl(0 {vdd} 0.5n {vdd} 0.52n 0)
rlag  lag_s  lag 1k
vlead lead_s 0 pwl(0 {vdd} 0.5n {vdd} 0.52n 0)
rlead lead_s lead 1k
xpfd  ck0_local ck16_local lead lag lock up dn vdd 0 pfd_dyn
* up and dn carry dll_core's wire estimate: the charge that the pump
* passes per unit of skew depends on the load of these two nets.
cw_up up 0 2f
cw_dn dn 0 2f

* vctl holds vctrl at the run's level from the operating point on. Its
* current is the charge that the pump puts on the loop capacitor, positive
* when it raises vctrl.
vctl  vctrl 0 {level}
vb0   band0 0 {vdd*band0_on}
vb1   band1 0 {vdd*band1_on}
vfo   free_fast 0 0
vso   free_slow 0 0
xpump up dn vctrl vbn band0 band1 free_fast free_slow rail vdd 0 cp_sb
xbias vctrl vbp vbn vdd 0 bias_rep
xload vbp vbn vdd 0 vbn_load
crail rail 0 2f

* ------------------------------------------------------------------
* Run
* ------------------------------------------------------------------
* A 5 ps step, as in bench pfd_cp, because the switches' charge spikes
* need it. The operating point may take gmin stepping and then source
* stepping in 200 steps, each Newton run taking up to 500 iterations: with
* source stepping alone, band 1 at ff failed halfway between the presets.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12 itl1=500 itl6=200
save ck0_local ck16_local vctrl i(vctl)
tran $STEP $STOP 0 $STEP
let ictl = i(vctl)
let ck0 = v(ck0_local)
let ck16 = v(ck16_local)
wrdata charge.txt ictl ck0 ck16
.endc

.end
