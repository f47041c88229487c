* ------------------------------------------------------------------
* pfd_dyn.sp   dynamic PFD with lock gating and overrides
* ------------------------------------------------------------------

.subckt pfd_dyn ckref ckfb lead lag lock up dn vdd vss

* reference half: precharge node ar, evaluate node br (low = up pending)
xp1r   sr     ckref  vdd    vdd  sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.145 as=0.29  pd=1.29 ps=2.58 $ series pair, 2x nfet strength
xp2r   ar     rst    sr     vdd  sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29  as=0.145 pd=2.58 ps=1.29 $ series pair
xn1r   ar     rst    vss    vss  sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58 $ discharges ar only, sets the reset speed
xp3r   br     ar     vdd    vdd  sky130_fd_pr__pfet_01v8 w=2   l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58 $ restores br in reset, wide for a short reset
xn2r   br     ckref  tr     vss  sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29  as=0.145 pd=2.58 ps=1.29 $ series pair, fast evaluate
xn3r   tr     ar     vss    vss  sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.145 as=0.29  pd=1.29 ps=2.58 $ series pair

* feedback half, same devices
xp1f   sf     ckfb   vdd    vdd  sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.145 as=0.29  pd=1.29 ps=2.58 $ as xp1r
xp2f   af     rst    sf     vdd  sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29  as=0.145 pd=2.58 ps=1.29 $ as xp2r
xn1f   af     rst    vss    vss  sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58 $ as xn1r
xp3f   bf     af     vdd    vdd  sky130_fd_pr__pfet_01v8 w=2   l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58 $ as xp3r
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
* One complex gate starts the reset as soon as both halves have fired.
* The overlap that it leaves is just enough for both pump switch pairs
* to steer fully, which removes the dead zone.
xp8    nb     br     vdd    vdd  sky130_fd_pr__pfet_01v8 w=4   l=0.15 ad=1.16  as=0.58  pd=8.58 ps=4.29 $ series pair, wide for a fast reset edge on the drawn rst wire
xp9    rst    bf     nb     vdd  sky130_fd_pr__pfet_01v8 w=4   l=0.15 ad=0.58  as=1.16  pd=4.29 ps=8.58 $ series pair
xp14   rst    lock   vdd    vdd  sky130_fd_pr__pfet_01v8 w=2   l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58 $ holds reset while lock is low
xn8    rst    br     rx     vss  sky130_fd_pr__nfet_01v8 w=2   l=0.15 ad=0.58  as=0.29  pd=4.58 ps=2.29 $ parallel pair over xn14, 2x for stack
xn9    rst    bf     rx     vss  sky130_fd_pr__nfet_01v8 w=2   l=0.15 ad=0.58  as=0.29  pd=4.58 ps=2.29 $ parallel pair
xn14   rx     lock   vss    vss  sky130_fd_pr__nfet_01v8 w=2   l=0.15 ad=0.29  as=0.58  pd=2.29 ps=4.58 $ series with the pair

.ends pfd_dyn
