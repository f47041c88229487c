* ------------------------------------------------------------------
* loop.sp   transistor loop from a preset start
* ------------------------------------------------------------------

.include $ROOT/circuits/vcdl.sp
.include $ROOT/circuits/dll_core.sp
.include $ROOT/benches/lane_load.sp

.param edge   = 80p
.param quiet  = 2n
.param settle = {quiet+hold_cycles*period+period/2}

vdd vdd 0 {vdd}

* ------------------------------------------------------------------
* Reference through a 500 ohm source
* ------------------------------------------------------------------

vref refsrc 0 pulse(0 {vdd} {quiet} {edge} {edge} {period/2-edge} {period})
rref refsrc ref 500
cref ref 0 5f

* ------------------------------------------------------------------
* Band and preset
* ------------------------------------------------------------------

* The band and preset inputs are held by bench sources, because no logic
* acts in this run. The start holds its preset for hold_cycles edges, so
* the line leaves its operating point before the start delay is timed,
* then releases the loop with the lock detector overriding the PFD.
vb0  band0       0 {vdd*band0_on}
vb1  band1       0 {vdd*band1_on}
vpf  preset_fast 0 pwl(0 {vdd*fast_on} {settle} {vdd*fast_on} {settle+100p} 0)
vps  preset_slow 0 pwl(0 {vdd*slow_on} {settle} {vdd*slow_on} {settle+100p} 0)
vclr clear       0 pwl(0 {vdd} {settle} {vdd} {settle+100p} 0)

* ------------------------------------------------------------------
* Core and lane loads on the 16 delivered phases
* ------------------------------------------------------------------

xdut ref
+ ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7
+ ph8 ph9 ph10 ph11 ph12 ph13 ph14 ph15
+ clk_div ref_lost lead lag lock early dropped clear rail
+ band0 band1 preset_fast preset_slow vdd 0 dll_core
xload0  ph0  vdd 0 lane_load
xload1  ph1  vdd 0 lane_load
xload2  ph2  vdd 0 lane_load
xload3  ph3  vdd 0 lane_load
xload4  ph4  vdd 0 lane_load
xload5  ph5  vdd 0 lane_load
xload6  ph6  vdd 0 lane_load
xload7  ph7  vdd 0 lane_load
xload8  ph8  vdd 0 lane_load
xload9  ph9  vdd 0 lane_load
xload10 ph10 vdd 0 lane_load
xload11 ph11 vdd 0 lane_load
xload12 ph12 vdd 0 lane_load
xload13 ph13 vdd 0 lane_load
xload14 ph14 vdd 0 lane_load
xload15 ph15 vdd 0 lane_load
clogic_div  clk_div  0 5f
clogic_lost ref_lost 0 5f
clogic_lead lead     0 5f
clogic_lag  lag      0 5f
clogic_lock lock     0 5f
clogic_erly early    0 5f
clogic_drop dropped  0 5f
clogic_rail rail     0 5f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
save xdut.ck0 xdut.vctrl lock lead lag rail preset_fast preset_slow ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 ph13 ph14 ph15
tran $STEP $STOP 0 $STEP
let ck0 = v(xdut.ck0)
let ck16 = v(ph0)
let lock = v(lock)
let vctrl = v(xdut.vctrl)
let lead = v(lead)
let lag = v(lag)
let rail = v(rail)
let preset = v(preset_fast) + v(preset_slow)
let ph0 = v(ph0)
let ph1 = v(ph1)
let ph2 = v(ph2)
let ph3 = v(ph3)
let ph4 = v(ph4)
let ph5 = v(ph5)
let ph6 = v(ph6)
let ph7 = v(ph7)
let ph8 = v(ph8)
let ph9 = v(ph9)
let ph10 = v(ph10)
let ph11 = v(ph11)
let ph12 = v(ph12)
let ph13 = v(ph13)
let ph14 = v(ph14)
let ph15 = v(ph15)
wrdata loop.txt ck0 ck16 lock vctrl lead lag rail preset ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 ph13 ph14 ph15
.endc

.end
