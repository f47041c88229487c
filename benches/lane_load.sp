* ------------------------------------------------------------------
* lane_load.sp   sampler clock inputs on a met2 route
* ------------------------------------------------------------------
* The route is 150 um of met2 at 0.14 um width in three pi sections.
* Resistance is the kit's res_generic_m2 model, so it follows the res
* corner. The 0.2 fF/um wire capacitance is an estimate, not extracted.
* All four lanes hang at the far end, which is the slowest placement.

.subckt lane_load in vdd vss

* met2 route, 50 um a section
rw1     in     n1     sky130_fd_pr__res_generic_m2 w=0.14 l=50
rw2     n1     n2     sky130_fd_pr__res_generic_m2 w=0.14 l=50
rw3     n2     n3     sky130_fd_pr__res_generic_m2 w=0.14 l=50
cw_in   in     vss    5f
cw_n1   n1     vss    10f
cw_n2   n2     vss    10f
cw_n3   n3     vss    5f

* lane 0 sampler clock input
xn0     vss    n3  vss  vss  sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpa0    vdd    n3  vdd  vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpb0    vdd    n3  vdd  vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* lane 1 sampler clock input
xn1     vss    n3  vss  vss  sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpa1    vdd    n3  vdd  vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpb1    vdd    n3  vdd  vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* lane 2 sampler clock input
xn2     vss    n3  vss  vss  sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpa2    vdd    n3  vdd  vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpb2    vdd    n3  vdd  vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* lane 3 sampler clock input
xn3     vss    n3  vss  vss  sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpa3    vdd    n3  vdd  vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpb3    vdd    n3  vdd  vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends lane_load
