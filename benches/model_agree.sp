* ------------------------------------------------------------------
* model_agree.sp   transistor loop through a phase and a period step
* ------------------------------------------------------------------

.include $ROOT/circuits/vcdl.sp
.include $ROOT/circuits/dll_core.sp
.include $ROOT/benches/lane_load.sp

vdd vdd 0 {vdd}

* ------------------------------------------------------------------
* Reference with both steps, through a 500 ohm source
* ------------------------------------------------------------------

vref refsrc 0 pwl($REFERENCE)
rref refsrc ref 500
cref ref 0 5f

* ------------------------------------------------------------------
* Band, presets and clear
* ------------------------------------------------------------------

* No logic acts in this run, so bench sources hold the band with both
* presets off. vctrl starts at the line fit's lock level, and clear is
* released once the line carries edges. The detector reads the quiet line
* as short at the first ck0 edge, so lead is forced for about two cycles
* and the loop then settles before the first step.
vb0  band0       0 {vdd*band0_on}
vb1  band1       0 {vdd*band1_on}
vpf  preset_fast 0 0
vps  preset_slow 0 0
vclr clear       0 pwl(0 {vdd} {release} {vdd} {release+100p} 0)
.ic v(xdut.vctrl) = {vctrl_start}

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
save xdut.ck0 ph0 lock dropped rail lead lag xdut.vctrl
tran 50p $STOP 0 $STEP
let ck0 = v(xdut.ck0)
let ck16 = v(ph0)
let lock = v(lock)
let dropped = v(dropped)
let rail = v(rail)
let lead = v(lead)
let lag = v(lag)
let vctrl = v(xdut.vctrl)
wrdata agree.txt ck0 ck16 lock dropped rail lead lag vctrl
.endc

.end
