* ------------------------------------------------------------------
* rj_receiver.sp   reference receiver at its crossing, for .noise
* ------------------------------------------------------------------

* KLU breaks .noise
.option sparse

vdd vdd 0 {vdd}

* ------------------------------------------------------------------
* Stage 0 bias
* ------------------------------------------------------------------

vhold hold 0 {vlock}
rhold hold vctrl 1k
vb0 band0_src 0 {band0_v}
vb1 band1_src 0 {band1_v}
rb0 band0_src band0 1k
rb1 band1_src band1 1k
xbias vctrl vbp vbn vdd 0 bias_rep

* ------------------------------------------------------------------
* Receiver at its crossing
* ------------------------------------------------------------------

* The alignment latch makes the receiver regenerative at DC, so its
* crossing is no stable operating point. vlatch ties xp to xn in this
* deck only, and the input is swept to where vlatch carries no current.
vrx rxsrc 0 {vdd/2}
rrx rxsrc rxin 500
xrxn rxin rxp rxn rxck vdd 0 ref_rx
crxck rxck 0 3f
vlatch xrxn.xp xrxn.xn 0
xs0 rxp rxn r0p r0n vbp vbn band0 band1 vdd 0 vcdl_cell
cw_r0p r0p 0 2f
cw_r0n r0n 0 2f

* ------------------------------------------------------------------
* Kick sources as noise inputs
* ------------------------------------------------------------------

ik_rx_out rxn rxp    dc 0 ac 1
ik_rx_a   0   xrxn.a dc 0 ac 1

.control
set num_threads=1
set filetype=ascii
dc vrx $LOW $HIGH 4m
meas dc vtrip find v(rxsrc) when i(vlatch)=0
alter vrx dc = $&vtrip
op
let rx_out_mv = 1000*(v(rxp)-v(rxn))
let rx_a_v = v(xrxn.a)
print rx_out_mv rx_a_v
$ANALYSES
.endc

.end
