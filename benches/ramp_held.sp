* ------------------------------------------------------------------
* ramp_held.sp   band 3 slow end, held through the preset switch
* ------------------------------------------------------------------

.include $ROOT/circuits/vcdl.sp
.include $ROOT/benches/lane_load.sp
.include $ROOT/benches/timed_line.sp

.param edge = 80p

vdd vdd 0 {vdd}

vref refsrc 0 pulse(0 {vdd} {quiet} {edge} {edge} {period/2-edge} {period})
rref refsrc ref 500
cref ref 0 5f

* ------------------------------------------------------------------
* Band 3, slow preset held, pump idle
* ------------------------------------------------------------------

vb0 band0 0 {vdd}
vb1 band1 0 {vdd}
vpf preset_fast 0 0
vps preset_slow 0 {vdd}
vup up 0 0
vdn dn 0 0

xline ref vctrl band0 band1 ck0 ck16 vbn vdd 0 timed_line
xpump up dn vctrl vbn band0 band1 preset_fast preset_slow rail vdd 0 cp_sb
crail rail 0 2f
xcloop vctrl vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
tran 50p $STOP
let ck0 = v(ck0)
let ck16 = v(ck16)
let vctrl = v(vctrl)
wrdata timing.txt ck0 ck16 vctrl
.endc

.end
