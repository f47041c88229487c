* ------------------------------------------------------------------
* spe.sp   PFD and pump front end with vctrl held
* ------------------------------------------------------------------
* The reference edges, the held vhold, the band inputs and the .control
* block come from scripts/front_end.py, which writes them after this deck.

.include $ROOT/benches/fe_line.sp

* ------------------------------------------------------------------
* Reference edges through a 500 ohm source
* ------------------------------------------------------------------

* vrefb launches the stand-ins for stages 14 and 15, and vrefa launches
* stage 0 two stage delays later, so stage 16 of one edge meets stage 0
* of the next at the PFD as in the line.
rrefa refa_src refa 500
crefa refa     0    5f

xrxa   refa refpa refna ckrefa vdd 0 ref_rx
cckrfa ckrefa 0 3f

* ------------------------------------------------------------------
* Stage 0 path
* ------------------------------------------------------------------

xs0   refpa refna t0p t0n vbp vbn band0 band1 vdd 0 vcdl_cell
xs1   t0p   t0n   t1p t1n vbp vbn band0 band1 vdd 0 vcdl_cell
xbuf0 t0p   t0n   ck0 vbn vdd 0 phase_buf

* Tap 1 sees stage 2 and its phase buffer, as in the line. Tap 2 ends
* the path with its wire alone, since it reaches tap 0 only through
* stage 2's input.
xs2    t1p t1n t2p t2n vbp vbn band0 band1 vdd 0 vcdl_cell
xbuf1  t1p t1n ph1 vbn vdd 0 phase_buf
xload1 ph1 vdd 0 lane_load
xdn1   spare1 ph1 0   0   sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xdp1   spare1 ph1 vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58

* lane load replica on ck0, as in dll_core
xload0a ck0 vdd 0 lane_load

* ------------------------------------------------------------------
* Local clocks, as in dll_core
* ------------------------------------------------------------------

* ck16's local buffer sits in fe_line.sp with its phase buffer
xlocal0  ck0 ck0_local  vdd 0 local_buf

* ------------------------------------------------------------------
* Detector, PFD and pump
* ------------------------------------------------------------------

* Taps 2, 6 and 10 are held at the levels that they show at ck0's rise
* in lock. The PFD's lock input is held high from the start instead of
* waiting for the guard latches, which is safe because the first ck16
* edge reaches the PFD together with the first ck0 edge.
xdet  ck0_local 0 0 vdd ck16_local 0 lead lag lock early dropped vdd 0 lock_det
xpfd  ck0_local ck16_local lo lo pfd_lock up dn vdd 0 pfd_dyn
vpfdl pfd_lock_src 0 {vdd}
rpfdl pfd_lock_src pfd_lock 1k
rlo   lo 0 1k
xpump up dn vctrl vbn band0 band1 0 0 rail vdd 0 cp_sb

* The held source reaches vctrl through a sense resistor, and the loop
* capacitor takes the pump's fast charge. The 290 ps time constant
* returns vctrl to its held level long before each cycle's charge is
* read, and keeps the source current smooth enough to integrate.
rsense vhold vctrl 200
xcloop vctrl vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* logic inputs on the flags
clogic_lead lead    0 5f
clogic_lag  lag     0 5f
clogic_lock lock    0 5f
clogic_erly early   0 5f
clogic_drop dropped 0 5f
clogic_rail rail    0 5f

* ------------------------------------------------------------------
* Wire estimates
* ------------------------------------------------------------------

cw_refpa refpa 0 3f
cw_refna refna 0 3f
cw_t0p   t0p   0 2f
cw_t0n   t0n   0 2f
cw_t1p   t1p   0 2f
cw_t1n   t1n   0 2f
cw_up    up    0 2f
cw_dn    dn    0 2f
cw_t2p   t2p   0 2f
cw_t2n   t2n   0 2f
cw_ck0_local  ck0_local  0 4f
