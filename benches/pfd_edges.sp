* ------------------------------------------------------------------
* pfd_edges.sp   up and dn pulse widths for coincident inputs
* ------------------------------------------------------------------

.include $ROOT/benches/lane_load.sp

.param period = 5n
.param edge   = 80p
.param start  = 1n
.param skew   = 20p

vdd vdd 0 {vdd}

* ------------------------------------------------------------------
* Clock driver as phase_buf's output stage, lane load on its output
* ------------------------------------------------------------------

.subckt ck_driver x out vdd vss
xn1  y    x    vss  vss  sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
xp1  y    x    vdd  vdd  sky130_fd_pr__pfet_01v8 w=2   l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58
xn2  out  y    vss  vss  sky130_fd_pr__nfet_01v8 w=2   l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58
xp2  out  y    vdd  vdd  sky130_fd_pr__pfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58
xlane out vdd vss lane_load
.ends ck_driver

* ------------------------------------------------------------------
* The pump on up and dn
* ------------------------------------------------------------------

* cp_sb's own drivers load the detector. vbn at vss leaves the pump
* without current, which its input stages don't see.
.include $ROOT/circuits/cp_sb.sp
.include $ROOT/circuits/local_buf.sp
.include $ROOT/circuits/lock_det.sp

* ------------------------------------------------------------------
* Detector under test, with lock high and no override
* ------------------------------------------------------------------

.subckt pfd_under_test ref_x fb_x up dn vdd vss
xdref  ref_x  ck0  vdd  vss  ck_driver
xdfb   fb_x   ck16 vdd  vss  ck_driver
xlocal0  ck0  ck0_local  vdd vss local_buf
xlocal16 ck16 ck16_local vdd vss local_buf
rlock  vdd    lock   1k
rlead  lead   vss    1k
rlag   lag    vss    1k
xpfd   ck0_local ck16_local lead lag lock up dn vdd vss pfd_dyn
rhold  vdd    vctrl  100k
rlow   vctrl  vss    100k
xpump  up dn vctrl vss vss vss vss vss rail vdd vss cp_sb

* lock_det on the local clocks with the taps held as in lock, and the
* gates that make up its clock load on ck16_local, as in dll_core
xdet   ck0_local vss vss vdd ck16_local vss det_lead det_lag det_lock det_early det_dropped vdd vss lock_det
xbaln  vss ck16_local vss vss sky130_fd_pr__nfet_01v8 w=9.24 l=0.15 ad=2.68 as=2.68 pd=19.1 ps=19.1
xbalp  vdd ck16_local vdd vdd sky130_fd_pr__pfet_01v8 w=6.3  l=0.15 ad=1.83 as=1.83 pd=13.2 ps=13.2
cw_ck0_local  ck0_local  vss 4f
cw_ck16_local ck16_local vss 4f
.ends pfd_under_test

* ------------------------------------------------------------------
* Edges
* ------------------------------------------------------------------

* One source drives both inputs of xsame. xlate and xearly move the
* feedback edge by the skew, so their width differences show the sign
* and scale that the figure is read in.
vsrc   src    0  pulse(0 {vdd} {start}      {edge} {edge} {period/2-edge} {period})
vlate  src_l  0  pulse(0 {vdd} {start+skew} {edge} {edge} {period/2-edge} {period})
vearly src_e  0  pulse(0 {vdd} {start-skew} {edge} {edge} {period/2-edge} {period})
rsrc   src    x   500
rlate  src_l  x_l 500
rref_l src    xr_l 500
rearly src_e  x_e 500
rref_e src    xr_e 500

xsame  x    x    up   dn   vdd 0 pfd_under_test
xlate  xr_l x_l  up_l dn_l vdd 0 pfd_under_test
xearly xr_e x_e  up_e dn_e vdd 0 pfd_under_test

.save v(vdd) v(up) v(dn) v(up_l) v(dn_l) v(up_e) v(dn_e) v(xsame.ck0) v(xsame.ck16)

* ------------------------------------------------------------------
* Pulse widths at vdd/2 on cycles 2 and 3
* ------------------------------------------------------------------

.control
set num_threads=1
tran 1p 12n 0 2p

let half = v(vdd)[0]/2
let worst = 0
let signed = 0
let failed = 0
let k = 2
while k le 3
  let wur = -1
  let wuf = -1
  let wdr = -1
  let wdf = -1
  meas tran wur when v(up)=$&half rise=$&k
  meas tran wuf when v(up)=$&half fall=$&k
  meas tran wdr when v(dn)=$&half rise=$&k
  meas tran wdf when v(dn)=$&half fall=$&k
  if wur < 0 or wuf < 0 or wdr < 0 or wdf < 0
    let failed = 1
  end
  let diff = (wuf - wur) - (wdf - wdr)
  if abs(diff) > worst
    let worst = abs(diff)
  end
  let signed = signed + diff/2
  let k = k + 1
end

let lur = -1
let luf = -1
let ldr = -1
let ldf = -1
let eur = -1
let euf = -1
let edr = -1
let edf = -1
meas tran lur when v(up_l)=$&half rise=2
meas tran luf when v(up_l)=$&half fall=2
meas tran ldr when v(dn_l)=$&half rise=2
meas tran ldf when v(dn_l)=$&half fall=2
meas tran eur when v(up_e)=$&half rise=2
meas tran euf when v(up_e)=$&half fall=2
meas tran edr when v(dn_e)=$&half rise=2
meas tran edf when v(dn_e)=$&half fall=2
let tck0 = -1
let tck16 = -1
meas tran tck0 when v(xsame.ck0)=$&half rise=2
meas tran tck16 when v(xsame.ck16)=$&half rise=2
if tck0 < 0 or tck16 < 0
  let failed = 1
end
if lur < 0 or luf < 0 or ldr < 0 or ldf < 0 or eur < 0 or euf < 0 or edr < 0 or edf < 0
  let failed = 1
end

if failed = 0
  let width_skew = worst*1e12
  let width_diff = signed*1e12
  let up_width = (wuf - wur)*1e12
  let late_fb_diff = ((luf - lur) - (ldf - ldr))*1e12
  let early_fb_diff = ((euf - eur) - (edf - edr))*1e12
  echo width_skew_ps = $&width_skew
  echo width_diff_ps = $&width_diff
  echo up_width_ps = $&up_width
  * local_diff leaves out what the two clock drivers' own skew brings,
  * which counts to the phase buffers, so it is the detector's and the
  * local buffers' share
  let input_skew = (tck16 - tck0)*1e12
  * gain of width difference on input skew, from the 20 ps moves of xlate and xearly
  let gain = (late_fb_diff - early_fb_diff)/40
  let local_diff = width_diff - gain*input_skew
  echo late_fb_diff_ps = $&late_fb_diff
  echo early_fb_diff_ps = $&early_fb_diff
  echo input_skew_ps = $&input_skew
  echo local_diff_ps = $&local_diff
else
  echo pfd_edges: an up or dn crossing is missing and no figure is printed
end
.endc

.end
