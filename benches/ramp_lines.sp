* ------------------------------------------------------------------
* ramp_lines.sp   band 3 timed on two vctrl ramps
* ------------------------------------------------------------------

.include $ROOT/circuits/vcdl.sp
.include $ROOT/benches/lane_load.sp
.include $ROOT/benches/timed_line.sp

.param edge = 80p

vdd vdd 0 {vdd}

vref refsrc 0 pulse(0 {vdd} {quiet} {edge} {edge} {period/2-edge} {period})
rref refsrc ref 500
cref ref 0 5f

vb0 band0 0 {vdd}
vb1 band1 0 {vdd}

* ------------------------------------------------------------------
* Two ramps through the held level at the same moment
* ------------------------------------------------------------------

* Each ramp crosses vheld at tcross. The first moves 8/40 of vdd, from
* the fast preset to 23/40 of vdd, in 200 ns, and the second is eight
* times slower.
.param slope = '(23/40 - 15/40)*vdd/200n'
vfast rfast_src 0 pwl(0 {vheld - slope*tcross} {stop} {vheld + slope*(stop - tcross)})
vslow rslow_src 0 pwl(0 {vheld - slope/8*tcross} {stop} {vheld + slope/8*(stop - tcross)})
rfast rfast_src vfast 1k
rslow rslow_src vslow 1k

xquick ref vfast band0 band1 ck0q ck16q vbnq vdd 0 timed_line
xgentle ref vslow band0 band1 ck0s ck16s vbns vdd 0 timed_line

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
tran 50p $STOP
let ck0_fast = v(ck0q)
let ck16_fast = v(ck16q)
let vctrl_fast = v(vfast)
let ck0_slow = v(ck0s)
let ck16_slow = v(ck16s)
let vctrl_slow = v(vslow)
wrdata ramps.txt ck0_fast ck16_fast vctrl_fast ck0_slow ck16_slow vctrl_slow
.endc

.end
