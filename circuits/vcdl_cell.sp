* ------------------------------------------------------------------
* vcdl_cell.sp   symmetric-load delay stage with band loads
* ------------------------------------------------------------------

.subckt vcdl_cell inp inn outp outn vbp vbn band0 band1 vdd vss

* ------------------------------------------------------------------
* Input pair and tail
* ------------------------------------------------------------------

* lvt pair at twice minimum length. With nfet_01v8 the tail leaves
* saturation at the fast preset at 1.71 V and 125 C.
xm_inp outn inp tail vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.3 ad=0.435 as=0.2175 pd=3.58 ps=1.79
xm_inn outp inn tail vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.3 ad=0.435 as=0.2175 pd=3.58 ps=1.79

* Short wide tail keeps V_DSAT low at the fast preset and its gate
* small, so the replica amplifier drives 20 tails in a few ns.
xm_tail tail vbn vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58

* ------------------------------------------------------------------
* Symmetric loads
* ------------------------------------------------------------------

* lvt because pfet_01v8 leaves no swing at 1.71 V. Minimum length for
* the most current per unit of gate load. W sets the cell current.
xm_dp outp outp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.1 l=0.35 ad=0.16 as=0.32 pd=1.39 ps=2.78
xm_bp outp vbp  vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.1 l=0.35 ad=0.16 as=0.32 pd=1.39 ps=2.78
xm_dn outn outn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.1 l=0.35 ad=0.16 as=0.32 pd=1.39 ps=2.78
xm_bn outn vbp  vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.1 l=0.35 ad=0.16 as=0.32 pd=1.39 ps=2.78

* ------------------------------------------------------------------
* Band loads
* ------------------------------------------------------------------

* Each bit grounds the channel of an nfet gate capacitor on both
* outputs. With the switch off only the floating channel's junctions
* and the gate's depletion charge remain, and that residual sits in
* band 0. L 2 halves the junction per unit of gate area against L 1.
* Bit 1 is 2.4 times bit 0 rather than 2 to even the band steps.

* Bit 0
xc_p0 s0p outp s0p vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xc_n0 s0n outn s0n vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs_p0 s0p band0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs_n0 s0n band0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Bit 1
xc_p1 s1p outp s1p vss sky130_fd_pr__nfet_01v8 w=2.4 l=2 ad=0.696 as=0.696 pd=5.38 ps=5.38
xc_n1 s1n outn s1n vss sky130_fd_pr__nfet_01v8 w=2.4 l=2 ad=0.696 as=0.696 pd=5.38 ps=5.38
xs_p1 s1p band1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs_n1 s1n band1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ------------------------------------------------------------------
* Wire estimates
* ------------------------------------------------------------------

cw_outp outp vss 1f
cw_outn outn vss 1f
cw_tail tail vss 0.3f
cw_s0p  s0p  vss 0.2f
cw_s0n  s0n  vss 0.2f
cw_s1p  s1p  vss 0.2f
cw_s1n  s1n  vss 0.2f

.ends vcdl_cell
