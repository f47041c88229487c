* ------------------------------------------------------------------
* fe_line.sp   stage 16 path and bias of the front end
* ------------------------------------------------------------------
* Included by benches/spe.sp, and run alone by scripts/front_end.py to
* find the lock point. refb_src and the held vhold come from the script.

.include $ROOT/benches/lane_load.sp

* ------------------------------------------------------------------
* Reference edge through a 500 ohm source
* ------------------------------------------------------------------

rrefb refb_src refb 500
crefb refb     0    5f
xrxb   refb refpb refnb ckrefb vdd 0 ref_rx
cckrfb ckrefb 0 3f

* ------------------------------------------------------------------
* Stage 16 path
* ------------------------------------------------------------------

xs14   refpb refnb t14p t14n vbp vbn band0 band1 vdd 0 vcdl_cell
xs15   t14p  t14n  t15p t15n vbp vbn band0 band1 vdd 0 vcdl_cell
xs16   t15p  t15n  t16p t16n vbp vbn band0 band1 vdd 0 vcdl_cell
xs17   t16p  t16n  d17p d17n vbp vbn band0 band1 vdd 0 vcdl_cell
xbuf15 t15p  t15n  ph15 vbn vdd 0 phase_buf
xbuf16 t16p  t16n  ph0  vbn vdd 0 phase_buf

* Tap 14 is made by a stage from another stage's edge, so stage 16 sees
* a line edge. Every tap of the path carries the next stage and its phase
* buffer, and d17 carries stage 18 and a buffer as tap 1 does in spe.sp.
xbuf14 t14p  t14n  ph14 vbn vdd 0 phase_buf
xs18   d17p  d17n  d18p d18n vbp vbn band0 band1 vdd 0 vcdl_cell
xbuf17 d17p  d17n  ph17 vbn vdd 0 phase_buf

* phase loads: the lane, and a local buffer or its first inverter
xload0  ph0  vdd 0 lane_load
xlocal16 ph0 ck16_local vdd 0 local_buf
xload14 ph14 vdd 0 lane_load
xload15 ph15 vdd 0 lane_load
xload17 ph17 vdd 0 lane_load
xdn14   spare14 ph14 0   0   sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xdp14   spare14 ph14 vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xdn15   spare15 ph15 0   0   sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xdp15   spare15 ph15 vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xdn17   spare17 ph17 0   0   sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xdp17   spare17 ph17 vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58

* gates on ck16_local that make up the detector's clock load, as in dll_core
xbaln   0   ck16_local 0   0   sky130_fd_pr__nfet_01v8 w=9.24 l=0.15 ad=2.68 as=2.68 pd=19.1 ps=19.1
xbalp   vdd ck16_local vdd vdd sky130_fd_pr__pfet_01v8 w=6.3  l=0.15 ad=1.83 as=1.83 pd=13.2 ps=13.2

* ------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------

xbias vctrl vbp vbn vdd 0 bias_rep

* The other 10 cells and 11 buffers of the line hang on vbn and vbp.
* Their gates are lumped into single wide devices, because only their
* load on the bias matters here. Stage 18 and buffer 17 stand for the
* line's own load on tap 16's successor, so they are counted.
xtails  0   vbn 0   0   sky130_fd_pr__nfet_01v8     w=50   l=0.5  ad=14.5 as=14.5 pd=101 ps=101
xbtails 0   vbn 0   0   sky130_fd_pr__nfet_01v8     w=66   l=1    ad=19.1 as=19.1 pd=133 ps=133
xloads  vdd vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=22   l=0.35 ad=3.19 as=6.38 pd=27.5 ps=55

* ------------------------------------------------------------------
* Wire estimates
* ------------------------------------------------------------------

cw_refpb refpb 0 3f
cw_refnb refnb 0 3f
cw_t14p  t14p  0 2f
cw_t14n  t14n  0 2f
cw_t15p  t15p  0 2f
cw_t15n  t15n  0 2f
cw_t16p  t16p  0 2f
cw_t16n  t16n  0 2f
cw_d17p  d17p  0 2f
cw_d17n  d17n  0 2f
cw_d18p  d18p  0 2f
cw_d18n  d18n  0 2f
cw_ck16_local ck16_local 0 4f
cw_vbp   vbp   0 30f
cw_vbn   vbn   0 30f
cw_band0 band0 0 8f
cw_band1 band1 0 8f
