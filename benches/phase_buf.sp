* ------------------------------------------------------------------
* phase_buf.sp   tap buffer delay, duty, edges and supply current
* ------------------------------------------------------------------
* Pairs a and b run at line low levels of vdd - 0.55 V and vdd - 1.1 V,
* two buffers each for the spread under mismatch. Buffers c and d run
* at vdd - 0.75 V, d on a supply 20 mV high for the supply step figure.
* The tap sources hang from each buffer's own supply, as the line's
* loads do, so a supply step moves the inputs with it.

.include $ROOT/benches/lane_load.sp

.param step_v = 0.02
.param period = 5n

vdd    vdd    0      {vdd}
vddh   vddh   0      {vdd+step_v}

* buffer a1, low level vdd - 0.55 V
vi_a1  vdd   v_a1  0
vp_a1  sp_a1  v_a1  pulse(0 -0.55 0.2n 0.2n 0.2n 2.3n {period})
vn_a1  sn_a1  v_a1  pulse(-0.55 0 0.2n 0.2n 0.2n 2.3n {period})
rp_a1  sp_a1  inp_a1  2k
rn_a1  sn_a1  inn_a1  2k
xa1   inp_a1  inn_a1  out_a1  v_a1  0 phase_buf
xla1  out_a1  vdd   0 lane_load
xdna1 0 out_a1  0 0 sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xdpa1 vdd out_a1  vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* buffer a2, low level vdd - 0.55 V
vi_a2  vdd   v_a2  0
vp_a2  sp_a2  v_a2  pulse(0 -0.55 0.2n 0.2n 0.2n 2.3n {period})
vn_a2  sn_a2  v_a2  pulse(-0.55 0 0.2n 0.2n 0.2n 2.3n {period})
rp_a2  sp_a2  inp_a2  2k
rn_a2  sn_a2  inn_a2  2k
xa2   inp_a2  inn_a2  out_a2  v_a2  0 phase_buf
xla2  out_a2  vdd   0 lane_load
xdna2 0 out_a2  0 0 sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xdpa2 vdd out_a2  vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* buffer b1, low level vdd - 1.1 V
vi_b1  vdd   v_b1  0
vp_b1  sp_b1  v_b1  pulse(0 -1.1 0.2n 0.2n 0.2n 2.3n {period})
vn_b1  sn_b1  v_b1  pulse(-1.1 0 0.2n 0.2n 0.2n 2.3n {period})
rp_b1  sp_b1  inp_b1  2k
rn_b1  sn_b1  inn_b1  2k
xb1   inp_b1  inn_b1  out_b1  v_b1  0 phase_buf
xlb1  out_b1  vdd   0 lane_load
xdnb1 0 out_b1  0 0 sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xdpb1 vdd out_b1  vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* buffer b2, low level vdd - 1.1 V
vi_b2  vdd   v_b2  0
vp_b2  sp_b2  v_b2  pulse(0 -1.1 0.2n 0.2n 0.2n 2.3n {period})
vn_b2  sn_b2  v_b2  pulse(-1.1 0 0.2n 0.2n 0.2n 2.3n {period})
rp_b2  sp_b2  inp_b2  2k
rn_b2  sn_b2  inn_b2  2k
xb2   inp_b2  inn_b2  out_b2  v_b2  0 phase_buf
xlb2  out_b2  vdd   0 lane_load
xdnb2 0 out_b2  0 0 sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xdpb2 vdd out_b2  vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* buffer c, low level vdd - 0.75 V
vi_c   vdd   v_c   0
vp_c   sp_c   v_c   pulse(0 -0.75 0.2n 0.2n 0.2n 2.3n {period})
vn_c   sn_c   v_c   pulse(-0.75 0 0.2n 0.2n 0.2n 2.3n {period})
rp_c   sp_c   inp_c   2k
rn_c   sn_c   inn_c   2k
xc    inp_c   inn_c   out_c   v_c   0 phase_buf
xlc   out_c   vdd   0 lane_load
xdnc  0 out_c   0 0 sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xdpc  vdd out_c   vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* buffer d, low level vddh - 0.75 V
vi_d   vddh  v_d   0
vp_d   sp_d   v_d   pulse(0 -0.75 0.2n 0.2n 0.2n 2.3n {period})
vn_d   sn_d   v_d   pulse(-0.75 0 0.2n 0.2n 0.2n 2.3n {period})
rp_d   sp_d   inp_d   2k
rn_d   sn_d   inn_d   2k
xd    inp_d   inn_d   out_d   v_d   0 phase_buf
xld   out_d   vddh  0 lane_load
xdnd  0 out_d   0 0 sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xdpd  vddh out_d   vddh vddh sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

.tran 2p 25n 0 5p

* ------------------------------------------------------------------
* Edges of the third cycle
* ------------------------------------------------------------------
.meas tran a1_in_f  when v(inp_a1)=v(inn_a1) fall=3
.meas tran a1_in_r  when v(inp_a1)=v(inn_a1) rise=3
.meas tran a1_out_f when v(out_a1)='vdd/2' fall=3
.meas tran a1_out_r when v(out_a1)='vdd/2' rise=3
.meas tran a1_next_f when v(out_a1)='vdd/2' fall=4
.meas tran a1_rise trig v(out_a1) val='0.2*vdd' rise=3 targ v(out_a1) val='0.8*vdd' rise=3
.meas tran a1_fall trig v(out_a1) val='0.8*vdd' fall=3 targ v(out_a1) val='0.2*vdd' fall=3
.meas tran a1_i avg i(vi_a1) from=5n to=25n

.meas tran a2_in_f  when v(inp_a2)=v(inn_a2) fall=3
.meas tran a2_in_r  when v(inp_a2)=v(inn_a2) rise=3
.meas tran a2_out_f when v(out_a2)='vdd/2' fall=3
.meas tran a2_out_r when v(out_a2)='vdd/2' rise=3
.meas tran a2_next_f when v(out_a2)='vdd/2' fall=4

.meas tran b1_in_f  when v(inp_b1)=v(inn_b1) fall=3
.meas tran b1_in_r  when v(inp_b1)=v(inn_b1) rise=3
.meas tran b1_out_f when v(out_b1)='vdd/2' fall=3
.meas tran b1_out_r when v(out_b1)='vdd/2' rise=3
.meas tran b1_next_f when v(out_b1)='vdd/2' fall=4
.meas tran b1_rise trig v(out_b1) val='0.2*vdd' rise=3 targ v(out_b1) val='0.8*vdd' rise=3
.meas tran b1_fall trig v(out_b1) val='0.8*vdd' fall=3 targ v(out_b1) val='0.2*vdd' fall=3
.meas tran b1_i avg i(vi_b1) from=5n to=25n

.meas tran b2_in_f  when v(inp_b2)=v(inn_b2) fall=3
.meas tran b2_in_r  when v(inp_b2)=v(inn_b2) rise=3
.meas tran b2_out_f when v(out_b2)='vdd/2' fall=3
.meas tran b2_out_r when v(out_b2)='vdd/2' rise=3
.meas tran b2_next_f when v(out_b2)='vdd/2' fall=4

.meas tran c_in_f  when v(inp_c)=v(inn_c) fall=3
.meas tran c_in_r  when v(inp_c)=v(inn_c) rise=3
.meas tran c_out_f when v(out_c)='vdd/2' fall=3
.meas tran c_out_r when v(out_c)='vdd/2' rise=3
.meas tran c_next_f when v(out_c)='vdd/2' fall=4

.meas tran d_in_f  when v(inp_d)=v(inn_d) fall=3
.meas tran d_in_r  when v(inp_d)=v(inn_d) rise=3
.meas tran d_out_f when v(out_d)='(vdd+step_v)/2' fall=3
.meas tran d_out_r when v(out_d)='(vdd+step_v)/2' rise=3
.meas tran d_next_f when v(out_d)='(vdd+step_v)/2' fall=4

* ------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------
.meas tran delay_055_ps     param='1e12*0.5*(a1_out_f-a1_in_f+a1_out_r-a1_in_r)'
.meas tran delay_110_ps     param='1e12*0.5*(b1_out_f-b1_in_f+b1_out_r-b1_in_r)'
.meas tran spread_055_ps    param='0.01*floor(1e14*max(abs(a1_out_f-a2_out_f),abs(a1_out_r-a2_out_r))+0.5)'
.meas tran spread_110_ps    param='0.01*floor(1e14*max(abs(b1_out_f-b2_out_f),abs(b1_out_r-b2_out_r))+0.5)'
.meas tran duty_055_pct     param='100*(a1_next_f-a1_out_r)/period'
.meas tran duty_110_pct     param='100*(b1_next_f-b1_out_r)/period'
.meas tran rise_055_ps      param='1e12*a1_rise'
.meas tran fall_055_ps      param='1e12*a1_fall'
.meas tran rise_110_ps      param='1e12*b1_rise'
.meas tran fall_110_ps      param='1e12*b1_fall'
.meas tran supply_055_ua    param='1e6*a1_i'
.meas tran supply_110_ua    param='1e6*b1_i'
.meas tran supply_step_ps   param='1e12*abs(0.5*(d_out_f-d_in_f+d_out_r-d_in_r)-0.5*(c_out_f-c_in_f+c_out_r-c_in_r))'

.control
set num_threads=1
.endc

.end
