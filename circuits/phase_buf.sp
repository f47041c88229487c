* ------------------------------------------------------------------
* phase_buf.sp   differential tap to CMOS clock buffer
* ------------------------------------------------------------------
* The pair's loads are pfet diodes with a weak cross-coupled pfet, so
* the side that turns off is pulled to vdd instead of fading in weak
* inversion. Two mirror stages fold the decision to a rail-to-rail
* node x, and the nfet mirror pair c d is cross-coupled for the same
* reason. Every device that sets a crossing is pfet_01v8 or nfet_01v8,
* because the lvt pfet has more than twice their threshold spread.

.subckt phase_buf inp inn out vbn vdd vss

* ------------------------------------------------------------------
* Input pair
* ------------------------------------------------------------------

xmt   s     vbn  vss  vss  sky130_fd_pr__nfet_01v8 w=9    l=1    ad=2.61  as=2.61  pd=18.58 ps=18.58   $ about 0.9 of a cell tail, so a and b slew faster, long for a flat supply step
xm1   a     inp  s    vss  sky130_fd_pr__nfet_01v8 w=2.4  l=0.3  ad=0.696 as=0.348 pd=5.38  ps=2.69    $ 1.6 times the area for matching, band 0's fast end at ss stays under 4.6 ns
xm2   b     inn  s    vss  sky130_fd_pr__nfet_01v8 w=2.4  l=0.3  ad=0.696 as=0.348 pd=5.38  ps=2.69    $ same

* ------------------------------------------------------------------
* Pair loads
* ------------------------------------------------------------------

xpa   a     a    vdd  vdd  sky130_fd_pr__pfet_01v8 w=2    l=0.3  ad=0.58  as=0.58  pd=4.58  ps=4.58    $ diode, reference of the mirrors on a
xpb   b     b    vdd  vdd  sky130_fd_pr__pfet_01v8 w=2    l=0.3  ad=0.58  as=0.58  pd=4.58  ps=4.58    $ diode, reference of the mirror on b
xqa   a     b    vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.3  ad=0.122 as=0.122 pd=1.42  ps=1.42    $ 0.21 of the diode, the off side starts lower and comes back sooner
xqb   b     a    vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.3  ad=0.122 as=0.122 pd=1.42  ps=1.42    $ same

* ------------------------------------------------------------------
* Fold to vss
* ------------------------------------------------------------------

xpc   c     a    vdd  vdd  sky130_fd_pr__pfet_01v8 w=2    l=0.3  ad=0.58  as=0.58  pd=4.58  ps=4.58    $ 1:1 copy of the a side
xpd   d     b    vdd  vdd  sky130_fd_pr__pfet_01v8 w=2    l=0.3  ad=0.58  as=0.58  pd=4.58  ps=4.58    $ 1:1 copy of the b side
xnc   c     c    vss  vss  sky130_fd_pr__nfet_01v8 w=1    l=0.3  ad=0.29  as=0.29  pd=2.58  ps=2.58    $ diode
xnd   d     d    vss  vss  sky130_fd_pr__nfet_01v8 w=1    l=0.3  ad=0.29  as=0.29  pd=2.58  ps=2.58    $ diode
xrc   c     d    vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.6  ad=0.122 as=0.122 pd=1.42  ps=1.42    $ clears the off diode, well below its strength
xrd   d     c    vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.6  ad=0.122 as=0.122 pd=1.42  ps=1.42    $ clears the off diode, well below its strength

* ------------------------------------------------------------------
* Rail-to-rail node
* ------------------------------------------------------------------

xpx   x     a    vdd  vdd  sky130_fd_pr__pfet_01v8 w=4    l=0.3  ad=1.16  as=1.16  pd=8.58  ps=8.58    $ twice the a current, no static current once x is high
xnx   x     d    vss  vss  sky130_fd_pr__nfet_01v8 w=2    l=0.3  ad=0.58  as=0.58  pd=4.58  ps=4.58    $ twice the d current, no static current once x is low

* ------------------------------------------------------------------
* Output drivers
* ------------------------------------------------------------------

xn1   y     x    vss  vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58    $ light load on x
xp1   y     x    vdd  vdd  sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58    $ 2:1 for a mid-supply trip point
xn2   out   y    vss  vss  sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58    $ about 90 ps fall into the lane and detector load
xp2   out   y    vdd  vdd  sky130_fd_pr__pfet_01v8 w=4.5  l=0.15 ad=1.305 as=1.305 pd=9.58  ps=9.58    $ about 110 ps rise into the same load

* ------------------------------------------------------------------
* Wire estimates
* ------------------------------------------------------------------

cw_s   s    vss  0.5f
cw_a   a    vss  1f
cw_b   b    vss  1f
cw_c   c    vss  0.5f
cw_d   d    vss  0.5f
cw_x   x    vss  0.5f
cw_y   y    vss  1f
cw_inp inp  vss  0.5f
cw_inn inn  vss  0.5f

.ends phase_buf
