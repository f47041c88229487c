* ------------------------------------------------------------------
* rj_line.sp   short line at held vctrl, for charge kicks
* ------------------------------------------------------------------

.include $ROOT/benches/lane_load.sp

.param period = 5n
.param edge   = 80p
.param quiet  = 1n

vdd vdd 0 {vdd}

* ------------------------------------------------------------------
* Reference, 200 MHz through a 500 ohm source
* ------------------------------------------------------------------

vref refsrc 0 pulse(0 {vdd} {quiet} {edge} {edge} {period/2-edge} {period})
rref refsrc ref 500
cref ref 0 5f

* ------------------------------------------------------------------
* Held control voltage, band and kicks
* ------------------------------------------------------------------

* sources.sp is written beside the deck by the bench script. It holds
* the PWL sources vhold, vb0 and vb1 and the kick current sources.
.include sources.sp
rhold hold vctrl 1k
rb0 band0_src band0 1k
rb1 band1_src band1 1k
cw_vctrl vctrl 0 2f

* ------------------------------------------------------------------
* Receiver, stages 0 to 3 and bias
* ------------------------------------------------------------------

xrx ref refp refn ckref vdd 0 ref_rx
cckref ckref 0 3f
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

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
save refsrc refp refn xrx.a t1p t1n t2p t2n t3p t3n ck2 ck3 xbuf3.a xbuf3.b xbuf3.x vbn vbp
tran $STEP $STOP
let refsrc = v(refsrc)
let refp = v(refp)
let refn = v(refn)
let rxa = v(xrx.a)
let t1p = v(t1p)
let t1n = v(t1n)
let t2p = v(t2p)
let t2n = v(t2n)
let t3p = v(t3p)
let t3n = v(t3n)
let ck2 = v(ck2)
let ck3 = v(ck3)
let bufa = v(xbuf3.a)
let bufb = v(xbuf3.b)
let bufx = v(xbuf3.x)
let vbn = v(vbn)
let vbp = v(vbp)
wrdata $TABLE refsrc refp refn rxa t1p t1n t2p t2n t3p t3n ck2 ck3 bufa bufb bufx vbn vbp
.endc

.end
