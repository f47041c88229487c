* ------------------------------------------------------------------
* presets.sp   cp_sb's preset levels through its own switches
* ------------------------------------------------------------------

vdd vdd 0 $VDD

* vpre has no source, so the preset switch and its level chain alone set it
vpf  pre_fast 0 $VDD
vps  pre_slow 0 0
xpre 0 0 vpre vbn_pre 0 0 pre_fast pre_slow rail_pre vdd 0 cp_sb
xbpre vpre vbp_pre vbn_pre vdd 0 bias_rep
crpre rail_pre 0 2f
cbpre vbn_pre 0 1p

.control
set num_threads=1
op
print v(vpre)
alter vpf dc = 0
alter vps dc = $VDD
op
print v(vpre)
.endc

.end
