* ------------------------------------------------------------------
* vbn_load.sp   held copies of every tail on vbp and vbn
* ------------------------------------------------------------------

* Delay cell without its band loads, held with inp high and inn low,
* so the tail and the vbp loads sit where the replica puts them
.subckt cell_load vbp vbn vdd vss
xm_inp outn vdd  tail vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.3  ad=0.435 as=0.2175 pd=3.58 ps=1.79
xm_inn outp vss  tail vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.3  ad=0.435 as=0.2175 pd=3.58 ps=1.79
xm_tail tail vbn vss  vss sky130_fd_pr__nfet_01v8     w=5   l=0.5  ad=1.45  as=1.45   pd=10.58 ps=10.58
xm_dp outp outp  vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=1.1 l=0.35 ad=0.16  as=0.32   pd=1.39 ps=2.78
xm_bp outp vbp   vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=1.1 l=0.35 ad=0.16  as=0.32   pd=1.39 ps=2.78
xm_dn outn outn  vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=1.1 l=0.35 ad=0.16  as=0.32   pd=1.39 ps=2.78
xm_bn outn vbp   vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=1.1 l=0.35 ad=0.16  as=0.32   pd=1.39 ps=2.78
cw_outp outp vss 1f
cw_outn outn vss 1f
cw_tail tail vss 0.3f
.ends cell_load

* Phase buffer input stage, held with inp high and inn low
.subckt buffer_load vbn vdd vss
xmt s vbn vss vss sky130_fd_pr__nfet_01v8 w=6    l=1   ad=1.74  as=1.74  pd=12.58 ps=12.58
xm1 a vdd s   vss sky130_fd_pr__nfet_01v8 w=1.5  l=0.3 ad=0.435 as=0.218 pd=3.58  ps=1.79
xm2 b vss s   vss sky130_fd_pr__nfet_01v8 w=1.5  l=0.3 ad=0.435 as=0.218 pd=3.58  ps=1.79
xpa a a   vdd vdd sky130_fd_pr__pfet_01v8 w=2    l=0.3 ad=0.58  as=0.58  pd=4.58  ps=4.58
xpb b b   vdd vdd sky130_fd_pr__pfet_01v8 w=2    l=0.3 ad=0.58  as=0.58  pd=4.58  ps=4.58
xqa a b   vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 ad=0.244 as=0.244 pd=2.26  ps=2.26
xqb b a   vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 ad=0.244 as=0.244 pd=2.26  ps=2.26
.ends buffer_load

* The 18 cell tails and 17 buffer tails that dll_core hangs on vbn, with
* the cells' loads on vbp. bias_rep rings without them, so every bench
* that biases a block from its own bias_rep carries this load.
.subckt vbn_load vbp vbn vdd vss

* stages 0 to 17
xcell0  vbp vbn vdd vss cell_load
xcell1  vbp vbn vdd vss cell_load
xcell2  vbp vbn vdd vss cell_load
xcell3  vbp vbn vdd vss cell_load
xcell4  vbp vbn vdd vss cell_load
xcell5  vbp vbn vdd vss cell_load
xcell6  vbp vbn vdd vss cell_load
xcell7  vbp vbn vdd vss cell_load
xcell8  vbp vbn vdd vss cell_load
xcell9  vbp vbn vdd vss cell_load
xcell10 vbp vbn vdd vss cell_load
xcell11 vbp vbn vdd vss cell_load
xcell12 vbp vbn vdd vss cell_load
xcell13 vbp vbn vdd vss cell_load
xcell14 vbp vbn vdd vss cell_load
xcell15 vbp vbn vdd vss cell_load
xcell16 vbp vbn vdd vss cell_load
xcell17 vbp vbn vdd vss cell_load

* phase buffers 0 to 16
xbuf0   vbn vdd vss buffer_load
xbuf1   vbn vdd vss buffer_load
xbuf2   vbn vdd vss buffer_load
xbuf3   vbn vdd vss buffer_load
xbuf4   vbn vdd vss buffer_load
xbuf5   vbn vdd vss buffer_load
xbuf6   vbn vdd vss buffer_load
xbuf7   vbn vdd vss buffer_load
xbuf8   vbn vdd vss buffer_load
xbuf9   vbn vdd vss buffer_load
xbuf10  vbn vdd vss buffer_load
xbuf11  vbn vdd vss buffer_load
xbuf12  vbn vdd vss buffer_load
xbuf13  vbn vdd vss buffer_load
xbuf14  vbn vdd vss buffer_load
xbuf15  vbn vdd vss buffer_load
xbuf16  vbn vdd vss buffer_load

* rails along the line, wire estimates of vcdl and dll_core
cw_vbp vbp vss 30f
cw_vbn vbn vss 30f

.ends vbn_load
