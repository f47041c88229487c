* ------------------------------------------------------------------
* pfd_dyn.sp   dynamic PFD with lock gating and overrides
* ------------------------------------------------------------------

.subckt pfd_dyn ckref ckfb lead lag lock up dn vdd vss

* reference half: precharge node ar, evaluate node br (low = up pending)
xp1r   sr     ckref  vdd    vdd  sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.145 as=0.29  pd=1.29 ps=2.58 $ series pair, 2x nfet strength
xp2r   ar     rst_d  sr     vdd  sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29  as=0.145 pd=2.58 ps=1.29 $ series pair
xn1r   ar     rst_d  vss    vss  sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ discharges ar only, sets the reset speed against the drawn wire
xp3r   br     ar     vdd    vdd  sky130_fd_pr__pfet_01v8 w=4   l=0.15 ad=1.16  as=1.16  pd=8.58 ps=8.58 $ restores br against its drawn wire, which ends the pulse
xn2r   br     ckref  tr     vss  sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29  as=0.145 pd=2.58 ps=1.29 $ series pair, fast evaluate
xn3r   tr     ar     vss    vss  sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.145 as=0.29  pd=1.29 ps=2.58 $ series pair

* feedback half, same devices
xp1f   sf     ckfb   vdd    vdd  sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.145 as=0.29  pd=1.29 ps=2.58 $ as xp1r
xp2f   af     rst_d  sf     vdd  sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29  as=0.145 pd=2.58 ps=1.29 $ as xp2r
xn1f   af     rst_d  vss    vss  sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ as xn1r
xp3f   bf     af     vdd    vdd  sky130_fd_pr__pfet_01v8 w=4   l=0.15 ad=1.16  as=1.16  pd=8.58 ps=8.58 $ as xp3r
xn2f   bf     ckfb   tf     vss  sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29  as=0.145 pd=2.58 ps=1.29 $ as xn2r
xn3f   tf     af     vss    vss  sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.145 as=0.29  pd=1.29 ps=2.58 $ as xn3r

* override inverters
xp6    lag_n  lag    vdd    vdd  sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58 $ static input, minimum inverter
xn6    lag_n  lag    vss    vss  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ static input
xp7    lead_n lead   vdd    vdd  sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58 $ static input
xn7    lead_n lead   vss    vss  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ static input

* up = not br or lag
xp4r   up     br     vdd    vdd  sky130_fd_pr__pfet_01v8 w=2   l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58 $ drives the pump gate inputs
xp5r   up     lag_n  vdd    vdd  sky130_fd_pr__pfet_01v8 w=2   l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58 $ same as xp4r
xn4r   up     br     ur     vss  sky130_fd_pr__nfet_01v8 w=2   l=0.15 ad=0.58  as=0.29  pd=4.58 ps=2.29 $ series pair, 2x for stack
xn5r   ur     lag_n  vss    vss  sky130_fd_pr__nfet_01v8 w=2   l=0.15 ad=0.29  as=0.58  pd=2.29 ps=4.58 $ series pair

* dn = not bf or lead
xp4f   dn     bf     vdd    vdd  sky130_fd_pr__pfet_01v8 w=2   l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58 $ as xp4r
xp5f   dn     lead_n vdd    vdd  sky130_fd_pr__pfet_01v8 w=2   l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58 $ as xp5r
xn4f   dn     bf     uf     vss  sky130_fd_pr__nfet_01v8 w=2   l=0.15 ad=0.58  as=0.29  pd=4.58 ps=2.29 $ as xn4r
xn5f   uf     lead_n vss    vss  sky130_fd_pr__nfet_01v8 w=2   l=0.15 ad=0.29  as=0.58  pd=2.29 ps=4.58 $ as xn5r

* reset, rst = not ((br or bf) and lock)
* One complex gate starts the reset as soon as both halves have fired,
* and two inverters delay it to rst_d. The overlap is then about three
* times the pump driver's slowest edge, so both switch pairs steer fully
* at every corner and there is no dead zone. The drawn wire on rst, rst_m
* and rst_d adds to that delay, so the stages are sized for the drawing.
xp8a   nb1    br     vdd    vdd  sky130_fd_pr__pfet_01v8 w=4   l=0.15 ad=1.16  as=1.16  pd=8.58 ps=8.58 $ two mirrored stacks, so br and bf see the same load
xp9a   rst    bf     nb1    vdd  sky130_fd_pr__pfet_01v8 w=4   l=0.15 ad=1.16  as=1.16  pd=8.58 ps=8.58 $ W 4, the series pull-up raises rst through its wire
xp9b   nb2    bf     vdd    vdd  sky130_fd_pr__pfet_01v8 w=4   l=0.15 ad=1.16  as=1.16  pd=8.58 ps=8.58 $ second stack, order swapped
xp8b   rst    br     nb2    vdd  sky130_fd_pr__pfet_01v8 w=4   l=0.15 ad=1.16  as=1.16  pd=8.58 ps=8.58 $ second stack
xp14   rst    lock   vdd    vdd  sky130_fd_pr__pfet_01v8 w=2   l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58 $ holds reset while lock is low
xn8    rst    br     rx     vss  sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29  as=0.145 pd=2.58 ps=1.29 $ parallel pair over xn14, ends the reset only, so small to spare br and rst
xn9    rst    bf     rx     vss  sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29  as=0.145 pd=2.58 ps=1.29 $ parallel pair
xn14   rx     lock   vss    vss  sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.145 as=0.29  pd=1.29 ps=2.58 $ series with the pair

* reset delay, each inverter as two mirrored fingers
xp10a  rst_m  rst    vdd    vdd  sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ fingers 1.5 times minimum, a light load on rst
xn10a  rst_m  rst    vss    vss  sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
xp10b  rst_m  rst    vdd    vdd  sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xn10b  rst_m  rst    vss    vss  sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
xp11a  rst_d  rst_m  vdd    vdd  sky130_fd_pr__pfet_01v8 w=2   l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58 $ twice the first, drives the four reset gates and their wire
xn11a  rst_d  rst_m  vss    vss  sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
xp11b  rst_d  rst_m  vdd    vdd  sky130_fd_pr__pfet_01v8 w=2   l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58
xn11b  rst_d  rst_m  vss    vss  sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58

.ends pfd_dyn
