* ------------------------------------------------------------------
* ref_rx.sp   reference receiver and complementary stage 0 drive
* ------------------------------------------------------------------
* The true output is taken through a transmission gate and the
* complement through an inverter, so both branches have two stages
* from node a. Weak cross-coupled inverters on xp and xn pull the two
* edges together before the matched output drivers.

.subckt ref_rx ref refp refn ckref vdd vss

* input stage
xn0   a     ref  vss  vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58  $ restores the 100 ps edge from the upstream 1 kohm
xp0   a     ref  vdd  vdd  sky130_fd_pr__pfet_01v8 w=2.5  l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58  $ 2.5:1 for a mid-supply trip point

* complement branch
xn1   xn    a    vss  vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ delay matched to the gate below
xp1   xn    a    vdd  vdd  sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58  $ same ratio as the input stage

* true branch
xtn   a     vdd  xp   vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ pass gate sized to the inverter above
xtp   a     vss  xp   vdd  sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58  $ pass gate sized to the inverter above

* edge alignment
xkn1  xn    xp   vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ half the branch drive, aligns without latching
xkp1  xn    xp   vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ half the branch drive, aligns without latching
xkn2  xp    xn   vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ half the branch drive, aligns without latching
xkp2  xp    xn   vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ half the branch drive, aligns without latching

* output drivers
xn2   refn  xn   vss  vss  sky130_fd_pr__nfet_01v8 w=1.4  l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38  $ 1.7:1 puts the refp/refn crossing at mid-supply
xp2   refn  xn   vdd  vdd  sky130_fd_pr__pfet_01v8 w=2.4  l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38  $ about 40 ps edges into stage 0
xn3   refp  xp   vss  vss  sky130_fd_pr__nfet_01v8 w=1.4  l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38  $ copy of the refn driver
xp3   refp  xp   vdd  vdd  sky130_fd_pr__pfet_01v8 w=2.4  l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38  $ copy of the refn driver

* divider clock
xn4   ckref a    vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ 3 fF TSPC input needs little drive
xp4   ckref a    vdd  vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58  $ 2.4:1 for even duty

* wire estimates
cw_a   a     vss  1f
cw_xn  xn    vss  0.5f
cw_xp  xp    vss  0.5f
cw_ref ref   vss  0.5f
cw_p   refp  vss  2f
cw_n   refn  vss  2f
cw_ck  ckref vss  1f

.ends ref_rx
