* ------------------------------------------------------------------
* local_buf.sp   local clock buffer for the detector and PFD
* ------------------------------------------------------------------
* Non-inverting, so lock_det and pfd_dyn keep the edges of ck0 and ck16.
* The first inverter is repeated on every other phase as its dummy.

.subckt local_buf in out vdd vss

* ------------------------------------------------------------------
* First inverter, the phase's load
* ------------------------------------------------------------------

xn1   mid   in    vss   vss  sky130_fd_pr__nfet_01v8 w=5   l=0.15 ad=1.45  as=1.45  pd=10.58 ps=10.58 $ wide, its threshold spread sets the local skew
xp1   mid   in    vdd   vdd  sky130_fd_pr__pfet_01v8 w=10  l=0.15 ad=2.9   as=2.9   pd=20.58 ps=20.58 $ 2:1 for a mid-supply trip point

* ------------------------------------------------------------------
* Second inverter, the blocks' clock
* ------------------------------------------------------------------

xn2   out   mid   vss   vss  sky130_fd_pr__nfet_01v8 w=4   l=0.15 ad=1.16  as=1.16  pd=8.58  ps=8.58  $ fan-out of about 2 into lock_det's 17 um and the PFD's 9 um
xp2   out   mid   vdd   vdd  sky130_fd_pr__pfet_01v8 w=8   l=0.15 ad=2.32  as=2.32  pd=16.58 ps=16.58 $ 2:1, rise and fall alike

* ------------------------------------------------------------------
* Wire estimates
* ------------------------------------------------------------------

cw_mid mid vss 0.5f

.ends local_buf
