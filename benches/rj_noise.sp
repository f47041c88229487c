* ------------------------------------------------------------------
* rj_noise.sp   line, buffer and bias at their crossings
* ------------------------------------------------------------------

.include $ROOT/benches/lane_load.sp

* KLU breaks .noise
.option sparse

vdd vdd 0 {vdd}

* ------------------------------------------------------------------
* Held control voltage and band
* ------------------------------------------------------------------

vhold hold 0 dc {vlock} ac 1
rhold hold vctrl 1k
vb0 band0_src 0 {band0_v}
vb1 band1_src 0 {band1_v}
rb0 band0_src band0 1k
rb1 band1_src band1 1k
cw_vctrl vctrl 0 2f

* ------------------------------------------------------------------
* Stage 0 input at the receiver's crossing level
* ------------------------------------------------------------------

* Both inputs hang from one source through equal resistors, so every
* stage and buffer downstream sits at its crossing.
vcross cross 0 {vcross}
rcross_p cross refp 500
rcross_n cross refn 500

* ------------------------------------------------------------------
* Stages 0 to 3 and bias
* ------------------------------------------------------------------

xbias vctrl vbp vbn vdd 0 bias_rep
xs0 refp refn t0p t0n vbp vbn band0 band1 vdd 0 vcdl_cell
xs1 t0p  t0n  t1p t1n vbp vbn band0 band1 vdd 0 vcdl_cell
xs2 t1p  t1n  t2p t2n vbp vbn band0 band1 vdd 0 vcdl_cell
xs3 t2p  t2n  t3p t3n vbp vbn band0 band1 vdd 0 vcdl_cell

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

* ------------------------------------------------------------------
* Bias load of the rest of the line
* ------------------------------------------------------------------

* The 14 stages and 13 buffers left out hang on vbn and vbp as gate
* capacitors, so the replica amplifier sees the line's load and keeps
* its phase margin. A saturated tail shows about 2/3 of its channel,
* hence about 2/3 of the summed tail widths (14 x 5 um and 13 x 6 um)
* in fingers of the tails' own width.
xm_rest_cell 0   vbn 0   0   sky130_fd_pr__nfet_01v8     w=45   l=0.5  nf=9  ad=13   as=13   pd=54 ps=54
xm_rest_buf  0   vbn 0   0   sky130_fd_pr__nfet_01v8     w=54   l=1    nf=9  ad=15.7 as=15.7 pd=63 ps=63
xm_rest_load vdd vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=30.8 l=0.35 nf=28 ad=4.5  as=4.5  pd=62 ps=62

* ------------------------------------------------------------------
* Phase buffers, each with a lane load
* ------------------------------------------------------------------

xbuf0 t0p t0n ck0 vbn vdd 0 phase_buf
xload0 ck0 vdd 0 lane_load
xbuf1 t1p t1n ck1 vbn vdd 0 phase_buf
xload1 ck1 vdd 0 lane_load
xbuf2 t2p t2n ck2 vbn vdd 0 phase_buf
xload2 ck2 vdd 0 lane_load
xbuf3 t3p t3n ck3 vbn vdd 0 phase_buf
xload3 ck3 vdd 0 lane_load

* ------------------------------------------------------------------
* Kick sources as noise inputs
* ------------------------------------------------------------------

ik_stage     t2n     t2p      dc 0 ac 1
ik_buffer_ab xbuf3.b xbuf3.a  dc 0 ac 1
ik_buffer_x  0       xbuf3.x  dc 0 ac 1

.control
set num_threads=1
set filetype=ascii
op
let stage_in_mv = 1000*(v(t1p)-v(t1n))
let buffer_ab_mv = 1000*(v(xbuf3.a)-v(xbuf3.b))
let buffer_x_v = v(xbuf3.x)
let vbn_v = v(vbn)
let vbp_v = v(vbp)
print stage_in_mv buffer_ab_mv buffer_x_v vbn_v vbp_v
$ANALYSES
.endc

.end
