* ------------------------------------------------------------------
* model_line.sp   line delay at held control voltages, one band
* ------------------------------------------------------------------

.include $ROOT/circuits/vcdl.sp
.include $ROOT/benches/lane_load.sp

.param edge  = 80p
.param quiet = 2n

vdd vdd 0 {vdd}

* ------------------------------------------------------------------
* Reference through a 500 ohm source
* ------------------------------------------------------------------

vref refsrc 0 pulse(0 {vdd} {quiet} {edge} {edge} {period/2-edge} {period})
rref refsrc ref 500
cref ref 0 5f

* ------------------------------------------------------------------
* Held control voltage and band
* ------------------------------------------------------------------

* Each level steps just after a rising reference edge and holds until
* the next edge has crossed the whole line. Only the edge launched on a
* settled level is timed.
vctl vctrl 0 pwl($PLATEAUS)
vb0  band0 0 {vdd*band0_on}
vb1  band1 0 {vdd*band1_on}

* ------------------------------------------------------------------
* Receiver, line and bias
* ------------------------------------------------------------------

xrx ref refp refn ckref vdd 0 ref_rx
cckref ckref 0 3f
xline refp refn
+ t0p t0n t1p t1n t2p t2n t3p t3n t4p t4n t5p t5n
+ t6p t6n t7p t7n t8p t8n t9p t9n t10p t10n t11p t11n
+ t12p t12n t13p t13n t14p t14n t15p t15n t16p t16n
+ vbp vbn band0 band1 vdd 0 vcdl
xbias vctrl vbp vbn vdd 0 bias_rep

* ------------------------------------------------------------------
* Phase buffers, lane loads on the two timed taps
* ------------------------------------------------------------------

xbuf0 t0p t0n ck0 vbn vdd 0 phase_buf
xload0 ck0 vdd 0 lane_load
xbuf1 t1p t1n ph1 vbn vdd 0 phase_buf
cph1 ph1 0 5f
xbuf2 t2p t2n ph2 vbn vdd 0 phase_buf
cph2 ph2 0 5f
xbuf3 t3p t3n ph3 vbn vdd 0 phase_buf
cph3 ph3 0 5f
xbuf4 t4p t4n ph4 vbn vdd 0 phase_buf
cph4 ph4 0 5f
xbuf5 t5p t5n ph5 vbn vdd 0 phase_buf
cph5 ph5 0 5f
xbuf6 t6p t6n ph6 vbn vdd 0 phase_buf
cph6 ph6 0 5f
xbuf7 t7p t7n ph7 vbn vdd 0 phase_buf
cph7 ph7 0 5f
xbuf8 t8p t8n ph8 vbn vdd 0 phase_buf
cph8 ph8 0 5f
xbuf9 t9p t9n ph9 vbn vdd 0 phase_buf
cph9 ph9 0 5f
xbuf10 t10p t10n ph10 vbn vdd 0 phase_buf
cph10 ph10 0 5f
xbuf11 t11p t11n ph11 vbn vdd 0 phase_buf
cph11 ph11 0 5f
xbuf12 t12p t12n ph12 vbn vdd 0 phase_buf
cph12 ph12 0 5f
xbuf13 t13p t13n ph13 vbn vdd 0 phase_buf
cph13 ph13 0 5f
xbuf14 t14p t14n ph14 vbn vdd 0 phase_buf
cph14 ph14 0 5f
xbuf15 t15p t15n ph15 vbn vdd 0 phase_buf
cph15 ph15 0 5f
xbuf16 t16p t16n ck16 vbn vdd 0 phase_buf
xload16 ck16 vdd 0 lane_load

* Twelve digits, because at seven a run at ff wrote three rows at one
* time where ngspice cut its step at a level's ramp.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
save ck0 ck16 vctrl ref
tran $STEP $STOP 0 $STEP
let ck0 = v(ck0)
let ck16 = v(ck16)
let vctrl = v(vctrl)
let ref = v(ref)
wrdata line.txt ck0 ck16 vctrl ref
.endc

.end
