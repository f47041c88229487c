* ------------------------------------------------------------------
* bias_rep.sp   replica bias for the delay line
* ------------------------------------------------------------------

.subckt bias_rep vctrl vbp vbn vdd vss

* ------------------------------------------------------------------
* Reference and floor
* ------------------------------------------------------------------

* About 110 kohm sets a few uA through the two diodes below. Drawn as
* one straight bar, so its extraction has no inner net (design failures
* section 15.7).
xr_ref vdd vfl vss sky130_fd_pr__res_xhigh_po_0p35 l=15

* Upper diode level-shifts the floor reference, sized with xm_fl.
xm_rb vfl vfl na vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Lower diode is a delay-cell tail, so the floor tracks its process.
xm_ra na na vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58

* Floor follower. It is off in normal operation and sources current
* into vbn only when vbn falls to about one diode above vss, which
* sets the floor current of every tail and lifts vbn out of zero at
* power-up. W is 16 times xm_rb for the amplifier's full sink current.
* Eight fingers of 8 um.
xm_fl vdd vfl vbn vss sky130_fd_pr__nfet_01v8 w=64 l=1 nf=8 ad=9.28 as=11.6 pd=2.32 ps=18.9

* ------------------------------------------------------------------
* Replica amplifier
* ------------------------------------------------------------------

* Tail is 25.6 reference diodes. vbn carries 18 cell tails, 17 buffer
* tails and the pump reference, about 1 pF, and the pair's gm at this
* current settles it within 5 ns at ss. Sixteen fingers of 8 um.
xm_at atail na vss vss sky130_fd_pr__nfet_01v8 w=128 l=0.5 nf=16 ad=18.56 as=20.88 pd=4.64 ps=21.22

* lvt pair at its shortest modelled length. Its gate is most of the
* capacitance on vrep, and the vrep pole sets the phase margin at the
* slow preset, so W stops at 7.
xm_a1 amir vrep  atail vss sky130_fd_pr__nfet_01v8_lvt w=7 l=0.3 ad=2.03 as=1.015 pd=7.58 ps=0.29
xm_a2 vbn  vctrl atail vss sky130_fd_pr__nfet_01v8_lvt w=7 l=0.3 ad=2.03 as=1.015 pd=7.58 ps=0.29

* Mirror at minimum length keeps its pole well above the loop's unity
* gain. vbn is the dominant pole, on the gates of the 36 tails. Two
* fingers of 4 um each, interleaved.
xm_m1 amir amir vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=2 ad=2.32 as=1.16 pd=9.16 ps=0.58
xm_m2 vbn  amir vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=2 ad=1.16 as=1.16 pd=0.58 ps=0.58

* ------------------------------------------------------------------
* Replica half-cells
* ------------------------------------------------------------------

* Copy of a vcdl_cell half for the amplifier, three half-width units in
* parallel. The units keep the widths of the vbp replica, so both
* replicas fall in the same model bins and vbp tracks vctrl. Three units
* give the vrep pole the conductance it needs at the slow preset.
xm_r1da vrep vrep  vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.55 l=0.35 ad=0.08  as=0.16  pd=0.84 ps=1.68
xm_r1db vrep vrep  vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.55 l=0.35 ad=0.08  as=0.16  pd=0.84 ps=1.68
xm_r1dc vrep vrep  vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.55 l=0.35 ad=0.08  as=0.16  pd=0.84 ps=1.68
xm_r1ba vrep vctrl vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.55 l=0.35 ad=0.08  as=0.16  pd=0.84 ps=1.68
xm_r1bb vrep vctrl vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.55 l=0.35 ad=0.08  as=0.16  pd=0.84 ps=1.68
xm_r1bc vrep vctrl vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.55 l=0.35 ad=0.08  as=0.16  pd=0.84 ps=1.68
xm_r1ia vrep vdd   rt1 vss sky130_fd_pr__nfet_01v8_lvt w=0.75 l=0.3  ad=0.22  as=0.22  pd=2.08 ps=2.08
xm_r1ib vrep vdd   rt1 vss sky130_fd_pr__nfet_01v8_lvt w=0.75 l=0.3  ad=0.22  as=0.22  pd=2.08 ps=2.08
xm_r1ic vrep vdd   rt1 vss sky130_fd_pr__nfet_01v8_lvt w=0.75 l=0.3  ad=0.22  as=0.22  pd=2.08 ps=2.08
xm_r1ta rt1  vbn   vss vss sky130_fd_pr__nfet_01v8     w=2.5  l=0.5  ad=0.725 as=0.725 pd=5.58 ps=5.58
xm_r1tb rt1  vbn   vss vss sky130_fd_pr__nfet_01v8     w=2.5  l=0.5  ad=0.725 as=0.725 pd=5.58 ps=5.58
xm_r1tc rt1  vbn   vss vss sky130_fd_pr__nfet_01v8     w=2.5  l=0.5  ad=0.725 as=0.725 pd=5.58 ps=5.58

* Half-width half-cell with both loads diode-connected, so its output
* is a copy of vctrl that drives the 36 load gates of the line.
xm_r2d vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.55 l=0.35 ad=0.08  as=0.16  pd=0.84 ps=1.68
xm_r2b vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.55 l=0.35 ad=0.08  as=0.16  pd=0.84 ps=1.68
xm_r2i vbp vdd rt2 vss sky130_fd_pr__nfet_01v8_lvt w=0.75 l=0.3  ad=0.22  as=0.22  pd=2.08 ps=2.08
xm_r2t rt2 vbn vss vss sky130_fd_pr__nfet_01v8     w=2.5  l=0.5  ad=0.725 as=0.725 pd=5.58 ps=5.58

.ends bias_rep
