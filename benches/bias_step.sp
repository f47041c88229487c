* ------------------------------------------------------------------
* bias_step.sp   replica bias alone under a 20 mV vctrl step
* ------------------------------------------------------------------

.include $ROOT/benches/vbn_load.sp

.param fast = 0.3889
.param slow = 0.5833

* ------------------------------------------------------------------
* Next-stage copies
* ------------------------------------------------------------------

* Pump reference leg, xnref into its 13 diode units
.subckt pump_load vbn vdd vss
xnref pbias vbn vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.5 ad=0.377 as=0.377 pd=3.18 ps=3.18
xpu01 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpu02 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpu03 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpu04 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpu05 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpu06 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpu07 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpu08 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpu09 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpu10 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpu11 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpu12 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpu13 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
cw_pbias pbias vss 2f
.ends pump_load

* ------------------------------------------------------------------
* Supply and vctrl
* ------------------------------------------------------------------

vdd vdd 0 {vdd}

* The pump moves vctrl 20 mV in about 0.5 ns with band 0's current on
* C_loop. The source stands for the pump with that edge, and C_loop
* (the MIM of dll_core, bottom plate on vdd) holds vctrl against the
* amplifier's kickback, as in the loop.
vstep srcc 0 pwl(0 {fast*vdd} 30n {fast*vdd} 30.5n {fast*vdd+0.02}
+ 60n {fast*vdd+0.02} 60.5n {fast*vdd} 90n {fast*vdd} 90.5n {slow*vdd}
+ 130n {slow*vdd} 130.5n {slow*vdd+0.02} 160n {slow*vdd+0.02} 160.5n {slow*vdd})
rctrl srcc vctrl 100
xcloop vctrl vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* ------------------------------------------------------------------
* Bias and its loads
* ------------------------------------------------------------------

xbias vctrl vbp vbn vdd 0 bias_rep
xload vbp vbn vdd 0 vbn_load
xpump vbn vdd 0 pump_load

* ------------------------------------------------------------------
* Run and figures
* ------------------------------------------------------------------

.control
set num_threads=1
tran 10p 190n 0 50p

* Settling to 1 % of each change, against the level 29 ns after it

meas tran v0_fast_up find v(vbn) at=29.9n
meas tran vf_fast_up find v(vbn) at=59n
meas tran p0_fast_up find v(vbp) at=29.9n
meas tran pf_fast_up find v(vbp) at=59n
let dv_fast_up = vf_fast_up-v0_fast_up
let dp_fast_up = pf_fast_up-p0_fast_up
let err_fast_up = abs(v(vbn)-vf_fast_up)
let perr_fast_up = abs(v(vbp)-pf_fast_up)
let band_fast_up = 0.01*abs(dv_fast_up)
let pband_fast_up = 0.01*abs(dp_fast_up)
meas tran tl_fast_up when err_fast_up=band_fast_up cross=last from=30n to=59n
meas tran pl_fast_up when perr_fast_up=pband_fast_up cross=last from=30n to=59n
let settle_fast_up = (tl_fast_up-30e-9)*1e9
let psettle_fast_up = (pl_fast_up-30e-9)*1e9
let step_fast_up = abs(dv_fast_up)*1e3
echo vbn_step_fast_up_mv = $&step_fast_up
echo vbn_settle_fast_up_ns = $&settle_fast_up
echo vbp_settle_fast_up_ns = $&psettle_fast_up

meas tran v0_fast_down find v(vbn) at=59.9n
meas tran vf_fast_down find v(vbn) at=89n
meas tran p0_fast_down find v(vbp) at=59.9n
meas tran pf_fast_down find v(vbp) at=89n
let dv_fast_down = vf_fast_down-v0_fast_down
let dp_fast_down = pf_fast_down-p0_fast_down
let err_fast_down = abs(v(vbn)-vf_fast_down)
let perr_fast_down = abs(v(vbp)-pf_fast_down)
let band_fast_down = 0.01*abs(dv_fast_down)
let pband_fast_down = 0.01*abs(dp_fast_down)
meas tran tl_fast_down when err_fast_down=band_fast_down cross=last from=60n to=89n
meas tran pl_fast_down when perr_fast_down=pband_fast_down cross=last from=60n to=89n
let settle_fast_down = (tl_fast_down-60e-9)*1e9
let psettle_fast_down = (pl_fast_down-60e-9)*1e9
let step_fast_down = abs(dv_fast_down)*1e3
echo vbn_step_fast_down_mv = $&step_fast_down
echo vbn_settle_fast_down_ns = $&settle_fast_down
echo vbp_settle_fast_down_ns = $&psettle_fast_down

meas tran v0_slow_up find v(vbn) at=129.9n
meas tran vf_slow_up find v(vbn) at=159n
meas tran p0_slow_up find v(vbp) at=129.9n
meas tran pf_slow_up find v(vbp) at=159n
let dv_slow_up = vf_slow_up-v0_slow_up
let dp_slow_up = pf_slow_up-p0_slow_up
let err_slow_up = abs(v(vbn)-vf_slow_up)
let perr_slow_up = abs(v(vbp)-pf_slow_up)
let band_slow_up = 0.01*abs(dv_slow_up)
let pband_slow_up = 0.01*abs(dp_slow_up)
meas tran tl_slow_up when err_slow_up=band_slow_up cross=last from=130n to=159n
meas tran pl_slow_up when perr_slow_up=pband_slow_up cross=last from=130n to=159n
let settle_slow_up = (tl_slow_up-130e-9)*1e9
let psettle_slow_up = (pl_slow_up-130e-9)*1e9
let step_slow_up = abs(dv_slow_up)*1e3
echo vbn_step_slow_up_mv = $&step_slow_up
echo vbn_settle_slow_up_ns = $&settle_slow_up
echo vbp_settle_slow_up_ns = $&psettle_slow_up

meas tran v0_slow_down find v(vbn) at=159.9n
meas tran vf_slow_down find v(vbn) at=189n
meas tran p0_slow_down find v(vbp) at=159.9n
meas tran pf_slow_down find v(vbp) at=189n
let dv_slow_down = vf_slow_down-v0_slow_down
let dp_slow_down = pf_slow_down-p0_slow_down
let err_slow_down = abs(v(vbn)-vf_slow_down)
let perr_slow_down = abs(v(vbp)-pf_slow_down)
let band_slow_down = 0.01*abs(dv_slow_down)
let pband_slow_down = 0.01*abs(dp_slow_down)
meas tran tl_slow_down when err_slow_down=band_slow_down cross=last from=160n to=189n
meas tran pl_slow_down when perr_slow_down=pband_slow_down cross=last from=160n to=189n
let settle_slow_down = (tl_slow_down-160e-9)*1e9
let psettle_slow_down = (pl_slow_down-160e-9)*1e9
let step_slow_down = abs(dv_slow_down)*1e3
echo vbn_step_slow_down_mv = $&step_slow_down
echo vbn_settle_slow_down_ns = $&settle_slow_down
echo vbp_settle_slow_down_ns = $&psettle_slow_down

let vbn_settle_ns = max(max(settle_fast_up, settle_fast_down), max(settle_slow_up, settle_slow_down))
let vbp_settle_ns = max(max(psettle_fast_up, psettle_fast_down), max(psettle_slow_up, psettle_slow_down))
echo vbn_settle_ns = $&vbn_settle_ns
echo vbp_settle_ns = $&vbp_settle_ns
.endc

.end
