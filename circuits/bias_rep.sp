* ------------------------------------------------------------------
* bias_rep.sp   replica bias for the delay line
* ------------------------------------------------------------------

.subckt bias_rep vctrl vbp vbn vdd vss

* ------------------------------------------------------------------
* Reference and floor
* ------------------------------------------------------------------

* About 110 kohm sets a few uA through the two diodes below.
xr_ref vdd vfl vss sky130_fd_pr__res_xhigh_po_0p35 l=15

* Upper diode level-shifts the floor reference, sized with xm_fl.
xm_rb vfl vfl na vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Lower diode is a delay-cell tail, so the floor tracks its process.
xm_ra na na vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58

* Floor follower. It is off in normal operation and sources current
* into vbn only when vbn falls to about one diode above vss, which
* sets the floor current of every tail and lifts vbn out of zero at
* power-up. W is four times xm_rb for the amplifier's full sink current.
xm_fl vdd vfl vbn vss sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58

* ------------------------------------------------------------------
* Replica amplifier
* ------------------------------------------------------------------

* Tail is 6.4 reference diodes for a fast slew of vbn.
xm_at atail na vss vss sky130_fd_pr__nfet_01v8 w=32 l=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58

* Small lvt pair. Its gate is most of the capacitance on vrep, and the
* vrep pole sets the phase margin at the slow preset.
xm_a1 amir vrep  atail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.29 pd=4.58 ps=2.29
xm_a2 vbn  vctrl atail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.29 pd=4.58 ps=2.29

* Mirror at minimum length keeps its pole well above the loop's unity
* gain. vbn is the dominant pole, on the gates of the 20 tails.
xm_m1 amir amir vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm_m2 vbn  amir vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ------------------------------------------------------------------
* Replica half-cells
* ------------------------------------------------------------------

* Half-width copy of a vcdl_cell half for the amplifier. Half width
* halves the current of both replicas at the same voltages.
xm_r1d vrep vrep  vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.55 l=0.35 ad=0.08  as=0.16  pd=0.84 ps=1.68
xm_r1b vrep vctrl vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.55 l=0.35 ad=0.08  as=0.16  pd=0.84 ps=1.68
xm_r1i vrep vdd   rt1 vss sky130_fd_pr__nfet_01v8_lvt w=0.75 l=0.3  ad=0.22  as=0.22  pd=2.08 ps=2.08
xm_r1t rt1  vbn   vss vss sky130_fd_pr__nfet_01v8     w=2.5  l=0.5  ad=0.725 as=0.725 pd=5.58 ps=5.58

* Half-width half-cell with both loads diode-connected, so its output
* is a copy of vctrl that drives the 36 load gates of the line.
xm_r2d vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.55 l=0.35 ad=0.08  as=0.16  pd=0.84 ps=1.68
xm_r2b vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.55 l=0.35 ad=0.08  as=0.16  pd=0.84 ps=1.68
xm_r2i vbp vdd rt2 vss sky130_fd_pr__nfet_01v8_lvt w=0.75 l=0.3  ad=0.22  as=0.22  pd=2.08 ps=2.08
xm_r2t rt2 vbn vss vss sky130_fd_pr__nfet_01v8     w=2.5  l=0.5  ad=0.725 as=0.725 pd=5.58 ps=5.58

* ------------------------------------------------------------------
* Wire estimates
* ------------------------------------------------------------------

cw_vfl   vfl   vss 0.5f
cw_na    na    vss 0.5f
cw_atail atail vss 0.5f
cw_amir  amir  vss 0.5f
cw_vrep  vrep  vss 1f
cw_rt1   rt1   vss 0.3f
cw_rt2   rt2   vss 0.3f

.ends bias_rep
