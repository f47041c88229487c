* ------------------------------------------------------------------
* bands.sp   line delay at the presets of every band
* ------------------------------------------------------------------

.include $ROOT/circuits/vcdl.sp
.include $ROOT/benches/lane_load.sp

.param edge     = 80p
.param fast_run = 1
.param period   = 5n
.param slot     = 40n
.param stop     = 20.75n
.param resume   = 0.75n

vdd vdd 0 {vdd}

* ------------------------------------------------------------------
* Reference through a 500 ohm source
* ------------------------------------------------------------------

* Two runs: the fast ends at 200 MHz, then the slow ends at 100 MHz
* after alterparam. Edges are paired by count from the quiet start, so
* a delay longer than the period still pairs the right edges. The
* reference stops before every band change and the line empties, because
* an edge in flight across a change can be swallowed and would shift the
* count. Gate steps fall while the clock is low.
vclk clk 0 pulse(0 {vdd} 2n {edge} {edge} {period/2-edge} {period})
vrun run 0 pwl(0 {vdd} {stop} {vdd} {stop+100p} 0 {slot+resume} 0 {slot+resume+100p} {vdd}
+ {slot+stop} {vdd} {slot+stop+100p} 0 {2*slot+resume} 0 {2*slot+resume+100p} {vdd}
+ {2*slot+stop} {vdd} {2*slot+stop+100p} 0 {3*slot+resume} 0 {3*slot+resume+100p} {vdd}
+ {3*slot+stop} {vdd} {3*slot+stop+100p} 0)
bref refsrc 0 v={v(clk)*v(run)/vdd}
rref refsrc ref 500
cref ref 0 5f

* ------------------------------------------------------------------
* Band and preset sequence
* ------------------------------------------------------------------

* Bands 0 to 3 in four slots, with one preset held for the whole run
vpf preset_fast 0 {vdd*fast_run}
vps preset_slow 0 {vdd*(1-fast_run)}
vb0 band0 0 pwl(0 0 {slot} 0 {slot+100p} {vdd} {2*slot} {vdd} {2*slot+100p} 0
+ {3*slot} 0 {3*slot+100p} {vdd})
vb1 band1 0 pwl(0 0 {2*slot} 0 {2*slot+100p} {vdd})
vup up 0 0
vdn dn 0 0

* ------------------------------------------------------------------
* Line, bias, pump presets and loop capacitor
* ------------------------------------------------------------------

xrx ref refp refn ckref vdd 0 ref_rx
cckref ckref 0 3f
xline refp refn
+ t0p t0n t1p t1n t2p t2n t3p t3n t4p t4n t5p t5n
+ t6p t6n t7p t7n t8p t8n t9p t9n t10p t10n t11p t11n
+ t12p t12n t13p t13n t14p t14n t15p t15n t16p t16n
+ vbp vbn band0 band1 vdd 0 vcdl
xbias vctrl vbp vbn vdd 0 bias_rep
xpump up dn vctrl vbn band0 band1 preset_fast preset_slow rail vdd 0 cp_sb
crail rail 0 2f
xcloop vctrl vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30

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

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12

save ck0 ck16 band0 band1 preset_fast preset_slow vctrl

* fast ends, 200 MHz
tran 50p 160n
let ck0 = v(ck0)
let ck16 = v(ck16)
let band0 = v(band0)
let band1 = v(band1)
let preset_fast = v(preset_fast)
let preset_slow = v(preset_slow)
let vctrl = v(vctrl)
wrdata bands_fast.txt ck0 ck16 band0 band1 preset_fast preset_slow vctrl

* slow ends, 100 MHz
alterparam fast_run = 0
alterparam period = 10n
alterparam slot = 80n
alterparam stop = 49.5n
alterparam resume = 0.5n
reset
tran 50p 320n
let ck0 = v(ck0)
let ck16 = v(ck16)
let band0 = v(band0)
let band1 = v(band1)
let preset_fast = v(preset_fast)
let preset_slow = v(preset_slow)
let vctrl = v(vctrl)
wrdata bands_slow.txt ck0 ck16 band0 band1 preset_fast preset_slow vctrl
.endc

.end
