* ------------------------------------------------------------------
* phase_buf.sp   tap buffer skew, supply step, duty and current
* ------------------------------------------------------------------
* Two buffers (a and b) sense the same line tap, so their skew is the
* buffer mismatch alone. The tap then carries one buffer input more
* than in the line, which slows its edge and makes the skew pessimistic.
* vctrl is held at 23/40 of vdd, within about 20 mV of the slow preset
* at the sign-off corners, where the taps are slow and the tail current
* low. At 100 MHz band 1 is selected, at 200 MHz band 0.

.include $ROOT/benches/lane_load.sp

.param period   = {1u/fref_mhz}
.param edge     = 80p
.param slow     = 0.575
.param step_v   = 0.02
.param t0       = 2n
.param band_sel = {fref_mhz < 150 ? 1 : 0}

* Cycle 0 warms up, cycle 1 is timed at the nominal supply, the supply
* steps in cycle 1 after its falling edge, and cycle 3 (cycle 4 at
* 200 MHz) is timed at the stepped supply, at least 10 ns after the step.
.param t_step   = {t0+1.75*period}
.param late     = {fref_mhz < 150 ? 3 : 4}
.param t_stop   = {t0+(late+0.5)*period+4n}

* ------------------------------------------------------------------
* Supply with a 20 mV step
* ------------------------------------------------------------------

vsup  vdd 0 pwl(0 {vdd} {t_step} {vdd} {t_step+0.5n} {vdd+step_v})

* ------------------------------------------------------------------
* Reference into stage 0 through a 1 kohm source
* ------------------------------------------------------------------

vinp  srcp 0 pulse(0 {vdd} {t0} {edge} {edge} {period/2-edge} {period})
vinn  srcn 0 pulse({vdd} 0 {t0} {edge} {edge} {period/2-edge} {period})
rinp  srcp inp 1k
rinn  srcn inn 1k

* ------------------------------------------------------------------
* Held vctrl and band
* ------------------------------------------------------------------

* vctrl hangs from vdd, as the loop capacitor holds it in the loop
vctl  vdd srcc {(1-slow)*vdd}
rctl  srcc vctrl 1k
vbd0  srcb0 0 {band_sel == 1 ? vdd : 0}
vbd1  srcb1 0 0
rbd0  srcb0 band0 1k
rbd1  srcb1 band1 1k

* ------------------------------------------------------------------
* Bias and the first four stages of the line
* ------------------------------------------------------------------

xbias vctrl vbp vbn vdd 0 bias_rep
xs0   inp  inn  t0p t0n vbp vbn band0 band1 vdd 0 vcdl_cell
xs1   t0p  t0n  t1p t1n vbp vbn band0 band1 vdd 0 vcdl_cell
xs2   t1p  t1n  t2p t2n vbp vbn band0 band1 vdd 0 vcdl_cell
xs3   t2p  t2n  t3p t3n vbp vbn band0 band1 vdd 0 vcdl_cell

* stage 4 input on tap 3, as in the line's dummy stage
xm_l3p 0 t3p 0 0 sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.3 ad=0.435 as=0.435 pd=3.58 ps=3.58
xm_l3n 0 t3n 0 0 sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.3 ad=0.435 as=0.435 pd=3.58 ps=3.58

* tap wires, as in the line
cw_t0p t0p 0 2f
cw_t0n t0n 0 2f
cw_t1p t1p 0 2f
cw_t1n t1n 0 2f
cw_t2p t2p 0 2f
cw_t2n t2n 0 2f
cw_t3p t3p 0 2f
cw_t3n t3n 0 2f
cw_vbp vbp 0 5f
cw_vbn vbn 0 5f

* ------------------------------------------------------------------
* Buffers on the other taps, with a gate load each
* ------------------------------------------------------------------

xbuf0 t0p t0n ph0 vbn vdd 0 phase_buf
xbuf1 t1p t1n ph1 vbn vdd 0 phase_buf
xbuf3 t3p t3n ph3 vbn vdd 0 phase_buf
xg0n  0   ph0 0   0   sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xg0p  vdd ph0 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xg1n  0   ph1 0   0   sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xg1p  vdd ph1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xg3n  0   ph3 0   0   sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xg3p  vdd ph3 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ------------------------------------------------------------------
* Buffers under test on tap 2, each with its own supply branch
* ------------------------------------------------------------------

* Each output carries a lane load and the dummy that dll_core puts on
* every phase but ck0 and ph0, the first inverter of local_buf. The dummy
* runs from vdd, so vsa and vsb carry the buffers' current alone.
vsa   vdd vdd_a 0
xbufa t2p t2n out_a vbn vdd_a 0 phase_buf
xlda  out_a vdd_a 0 lane_load
xdna  spare_a out_a 0   0   sky130_fd_pr__nfet_01v8 w=5  l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xdpa  spare_a out_a vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9  as=2.9  pd=20.58 ps=20.58

vsb   vdd vdd_b 0
xbufb t2p t2n out_b vbn vdd_b 0 phase_buf
xldb  out_b vdd_b 0 lane_load
xdnb  spare_b out_b 0   0   sky130_fd_pr__nfet_01v8 w=5  l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xdpb  spare_b out_b vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9  as=2.9  pd=20.58 ps=20.58

* probes 50 mV either side of tap 2's crossing, for its slope
vplo  t2n t2n_lo 0.05
vphi  t2n_hi t2n 0.05

.tran 10p {t_stop} 0 20p

* ------------------------------------------------------------------
* Edges
* ------------------------------------------------------------------

* Every edge is sought from its own reference edge, because the line
* and buffer together take less than half a period.
.meas tran tap_r1  when v(t2p)=v(t2n) rise=1 td={t0+period}
.meas tran tap_f1  when v(t2p)=v(t2n) fall=1 td={t0+1.5*period}
.meas tran tap_r2  when v(t2p)=v(t2n) rise=1 td={t0+2*period}
.meas tran tap_lo  when v(t2p)=v(t2n_lo) rise=1 td={t0+period}
.meas tran tap_hi  when v(t2p)=v(t2n_hi) rise=1 td={t0+period}
.meas tran tap_rl  when v(t2p)=v(t2n) rise=1 td={t0+late*period}
.meas tran tap_fl  when v(t2p)=v(t2n) fall=1 td={t0+(late+0.5)*period}

.meas tran a_r1    when v(out_a)='vdd/2'          rise=1 td={t0+period}
.meas tran a_f1    when v(out_a)='vdd/2'          fall=1 td={t0+1.5*period}
.meas tran b_r1    when v(out_b)='vdd/2'          rise=1 td={t0+period}
.meas tran b_f1    when v(out_b)='vdd/2'          fall=1 td={t0+1.5*period}
.meas tran a_rl    when v(out_a)='(vdd+step_v)/2' rise=1 td={t0+late*period}
.meas tran a_fl    when v(out_a)='(vdd+step_v)/2' fall=1 td={t0+(late+0.5)*period}

.meas tran a_trise trig v(out_a) val='0.2*vdd' rise=1 td={t0+period}     targ v(out_a) val='0.8*vdd' rise=1 td={t0+period}
.meas tran a_tfall trig v(out_a) val='0.8*vdd' fall=1 td={t0+1.5*period} targ v(out_a) val='0.2*vdd' fall=1 td={t0+1.5*period}
.meas tran a_iavg  avg i(vsa) from={t0+period} to={t0+2*period}

* ------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------

.meas tran delay_rise_ps  param='1e12*(a_r1-tap_r1)'
.meas tran delay_fall_ps  param='1e12*(a_f1-tap_f1)'
.meas tran skew_ps        param='1e12*max(abs(a_r1-b_r1),abs(a_f1-b_f1))'
.meas tran supply_step_ps param='1e12*max(abs((a_rl-tap_rl)-(a_r1-tap_r1)),abs((a_fl-tap_fl)-(a_f1-tap_f1)))'
.meas tran duty_pct       param='100*(a_f1-a_r1)/period'
.meas tran tap_slope_mv_ps param='1e-9*0.1/(tap_hi-tap_lo)'
.meas tran rise_ps        param='1e12*a_trise'
.meas tran fall_ps        param='1e12*a_tfall'
.meas tran supply_ua      param='1e6*a_iavg'

.control
set num_threads=1
.endc

.end
