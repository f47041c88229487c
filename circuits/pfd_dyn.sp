* ------------------------------------------------------------------
* pfd_dyn.sp   dynamic PFD with lock gating and overrides
* ------------------------------------------------------------------
* The two halves are device for device alike, and so is their share of
* the reset gate. The timed devices of each half are wide, because the
* up less dn width follows their threshold spread.

.subckt pfd_dyn ckref ckfb lead lag lock up dn vdd vss

* ------------------------------------------------------------------
* Reference half: precharge node ar, evaluate node br (low = up pending)
* ------------------------------------------------------------------

xp1r  sr     ckref  vdd  vdd  sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58  $ precharge of ar, untimed
xp2r  ar     rst    sr   vdd  sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58  $ series with xp1r
xn1r  ar     rst    vss  vss  sky130_fd_pr__nfet_01v8 w=6   l=0.15 ad=1.74  as=1.74  pd=12.58 ps=12.58 $ discharge of ar, wide for matching
xp3r  br     ar     vdd  vdd  sky130_fd_pr__pfet_01v8 w=12  l=0.15 ad=3.48  as=3.48  pd=24.58 ps=24.58 $ restore of br, sets the end of the pulse
xn2r  br     ckref  tr   vss  sky130_fd_pr__nfet_01v8 w=8   l=0.15 ad=2.32  as=2.32  pd=16.58 ps=16.58 $ evaluate, wide for matching
xn3r  tr     ar     vss  vss  sky130_fd_pr__nfet_01v8 w=8   l=0.15 ad=2.32  as=2.32  pd=16.58 ps=16.58 $ evaluate, series with xn2r

* up = not br or lag
xp4r  up     br     vdd  vdd  sky130_fd_pr__pfet_01v8 w=3   l=0.15 ad=0.87  as=0.87  pd=6.58  ps=6.58  $ up rise into the pump driver
xp5r  up     lag_n  vdd  vdd  sky130_fd_pr__pfet_01v8 w=3   l=0.15 ad=0.87  as=0.87  pd=6.58  ps=6.58  $ as xp4r
xn4r  up     br     ur   vss  sky130_fd_pr__nfet_01v8 w=3   l=0.15 ad=0.87  as=0.87  pd=6.58  ps=6.58  $ up fall, stack of two
xn5r  ur     lag_n  vss  vss  sky130_fd_pr__nfet_01v8 w=3   l=0.15 ad=0.87  as=0.87  pd=6.58  ps=6.58  $ as xn4r
xp6r  lag_n  lag    vdd  vdd  sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58  $ static override input
xn6r  lag_n  lag    vss  vss  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58  ps=1.58  $ static override input

* reset share: pull-up br then bf, pull-down br gated by lock
xp8r  nr     br     vdd  vdd  sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58  ps=5.58  $ sets the reset overlap with xp8f
xp9r  rst    bf     nr   vdd  sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58  ps=5.58  $ series with xp8r
xp14r rst    lock   vdd  vdd  sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58  $ holds reset while lock is low
xn8r  rst    br     xr   vss  sky130_fd_pr__nfet_01v8 w=2   l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58  $ ends reset, untimed
xn14r xr     lock   vss  vss  sky130_fd_pr__nfet_01v8 w=2   l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58  $ series with xn8r

* ------------------------------------------------------------------
* Feedback half: precharge node af, evaluate node bf (low = dn pending)
* ------------------------------------------------------------------

xp1f  sf     ckfb   vdd  vdd  sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58  $ as xp1r
xp2f  af     rst    sf   vdd  sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58  $ as xp2r
xn1f  af     rst    vss  vss  sky130_fd_pr__nfet_01v8 w=6   l=0.15 ad=1.74  as=1.74  pd=12.58 ps=12.58 $ as xn1r
xp3f  bf     af     vdd  vdd  sky130_fd_pr__pfet_01v8 w=12  l=0.15 ad=3.48  as=3.48  pd=24.58 ps=24.58 $ as xp3r
xn2f  bf     ckfb   tf   vss  sky130_fd_pr__nfet_01v8 w=8   l=0.15 ad=2.32  as=2.32  pd=16.58 ps=16.58 $ as xn2r
xn3f  tf     af     vss  vss  sky130_fd_pr__nfet_01v8 w=8   l=0.15 ad=2.32  as=2.32  pd=16.58 ps=16.58 $ as xn3r

* dn = not bf or lead
xp4f  dn     bf     vdd  vdd  sky130_fd_pr__pfet_01v8 w=3   l=0.15 ad=0.87  as=0.87  pd=6.58  ps=6.58  $ as xp4r
xp5f  dn     lead_n vdd  vdd  sky130_fd_pr__pfet_01v8 w=3   l=0.15 ad=0.87  as=0.87  pd=6.58  ps=6.58  $ as xp5r
xn4f  dn     bf     uf   vss  sky130_fd_pr__nfet_01v8 w=3   l=0.15 ad=0.87  as=0.87  pd=6.58  ps=6.58  $ as xn4r
xn5f  uf     lead_n vss  vss  sky130_fd_pr__nfet_01v8 w=3   l=0.15 ad=0.87  as=0.87  pd=6.58  ps=6.58  $ as xn5r
xp6f  lead_n lead   vdd  vdd  sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58  $ as xp6r
xn6f  lead_n lead   vss  vss  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58  ps=1.58  $ as xn6r

* reset share: pull-up bf then br, pull-down bf gated by lock
xp8f  nf     bf     vdd  vdd  sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58  ps=5.58  $ as xp8r
xp9f  rst    br     nf   vdd  sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58  ps=5.58  $ as xp9r
xp14f rst    lock   vdd  vdd  sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58  $ as xp14r
xn8f  rst    bf     xf   vss  sky130_fd_pr__nfet_01v8 w=2   l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58  $ as xn8r
xn14f xf     lock   vss  vss  sky130_fd_pr__nfet_01v8 w=2   l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58  $ as xn14r

.ends pfd_dyn
