* ------------------------------------------------------------------
* model_pump.sp   preset levels, pump currents, clamps and rail
* ------------------------------------------------------------------

.include $ROOT/benches/vbn_load.sp

vdd vdd 0 {vdd}

* ------------------------------------------------------------------
* Presets through cp_sb's own switches
* ------------------------------------------------------------------

* vpre has no source, so the preset switch and divider alone set it.
vpf  pre_fast 0 {vdd}
vps  pre_slow 0 0
vpu  pre_up   0 0
vpd  pre_dn   0 0
xpre pre_up pre_dn vpre vbn_pre 0 0 pre_fast pre_slow rail_pre vdd 0 cp_sb
xbpre vpre vbp_pre vbn_pre vdd 0 bias_rep
crpre rail_pre 0 2f

* Only the operating points read the presets. 1 pF, about the gates on
* vbn in dll_core, keeps this second bias_rep from ringing through the
* ramps below, where it would only cost time steps.
cbpre vbn_pre 0 1p

* ------------------------------------------------------------------
* Pump at a held control voltage
* ------------------------------------------------------------------

* vctl sweeps vctrl in slow ramps, idle, with up held and with dn held,
* in every band. Its current is the pump's current into vctrl, positive
* when the pump raises vctrl. Ramps in one transient stand in for DC
* sweeps, which needed gmin stepping at every point under the sign-off's
* HSPICE-compatible settings and cost ten times as much.
vctl vctrl 0 pwl($VCTRL)
vup  up    0 pwl($UP)
vdn  dn    0 pwl($DN)
vb0  band0 0 pwl($BAND0)
vb1  band1 0 pwl($BAND1)
vfo  free_fast 0 0
vso  free_slow 0 0
xpump up dn vctrl vbn band0 band1 free_fast free_slow rail vdd 0 cp_sb
xbias vctrl vbp vbn vdd 0 bias_rep

* vbn and vbp carry every tail that dll_core hangs on them
xload vbp vbn vdd 0 vbn_load
crail rail 0 2f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7

* preset levels
op
print v(vpre)
alter vpf dc = 0
alter vps dc = $VDD
op
print v(vpre)

* idle, up and dn at every level in every band
tran $STEP $STOP 0 $STEP
let ictl = i(vctl)
let rail = v(rail)
wrdata pump.txt ictl rail
.endc

.end
