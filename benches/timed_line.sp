* ------------------------------------------------------------------
* timed_line.sp   line, bias and buffers with lane loads on ck0, ck16
* ------------------------------------------------------------------

.subckt timed_line ref vctrl band0 band1 ck0 ck16 vbn vdd vss

xrx ref refp refn ckref vdd vss ref_rx
cckref ckref vss 3f
xline refp refn
+ t0p t0n t1p t1n t2p t2n t3p t3n t4p t4n t5p t5n
+ t6p t6n t7p t7n t8p t8n t9p t9n t10p t10n t11p t11n
+ t12p t12n t13p t13n t14p t14n t15p t15n t16p t16n
+ vbp vbn band0 band1 vdd vss vcdl
xbias vctrl vbp vbn vdd vss bias_rep

xbuf0  t0p  t0n  ck0  vbn vdd vss phase_buf
xbuf1  t1p  t1n  ph1  vbn vdd vss phase_buf
xbuf2  t2p  t2n  ph2  vbn vdd vss phase_buf
xbuf3  t3p  t3n  ph3  vbn vdd vss phase_buf
xbuf4  t4p  t4n  ph4  vbn vdd vss phase_buf
xbuf5  t5p  t5n  ph5  vbn vdd vss phase_buf
xbuf6  t6p  t6n  ph6  vbn vdd vss phase_buf
xbuf7  t7p  t7n  ph7  vbn vdd vss phase_buf
xbuf8  t8p  t8n  ph8  vbn vdd vss phase_buf
xbuf9  t9p  t9n  ph9  vbn vdd vss phase_buf
xbuf10 t10p t10n ph10 vbn vdd vss phase_buf
xbuf11 t11p t11n ph11 vbn vdd vss phase_buf
xbuf12 t12p t12n ph12 vbn vdd vss phase_buf
xbuf13 t13p t13n ph13 vbn vdd vss phase_buf
xbuf14 t14p t14n ph14 vbn vdd vss phase_buf
xbuf15 t15p t15n ph15 vbn vdd vss phase_buf
xbuf16 t16p t16n ck16 vbn vdd vss phase_buf

xload0  ck0  vdd vss lane_load
xload16 ck16 vdd vss lane_load

* local buffers of the detector and PFD on ck0 and ck16, as in dll_core
xlocal0  ck0  ck0_local  vdd vss local_buf
xlocal16 ck16 ck16_local vdd vss local_buf
xgn0  vss ck0_local  vss vss sky130_fd_pr__nfet_01v8 w=9.66 l=0.15 ad=2.8  as=2.8  pd=19.9 ps=19.9
xgp0  vdd ck0_local  vdd vdd sky130_fd_pr__pfet_01v8 w=7.14 l=0.15 ad=2.07 as=2.07 pd=14.9 ps=14.9
xgn16 vss ck16_local vss vss sky130_fd_pr__nfet_01v8 w=9.66 l=0.15 ad=2.8  as=2.8  pd=19.9 ps=19.9
xgp16 vdd ck16_local vdd vdd sky130_fd_pr__pfet_01v8 w=7.14 l=0.15 ad=2.07 as=2.07 pd=14.9 ps=14.9
cph1  ph1  vss 5f
cph2  ph2  vss 5f
cph3  ph3  vss 5f
cph4  ph4  vss 5f
cph5  ph5  vss 5f
cph6  ph6  vss 5f
cph7  ph7  vss 5f
cph8  ph8  vss 5f
cph9  ph9  vss 5f
cph10 ph10 vss 5f
cph11 ph11 vss 5f
cph12 ph12 vss 5f
cph13 ph13 vss 5f
cph14 ph14 vss 5f
cph15 ph15 vss 5f

.ends timed_line
