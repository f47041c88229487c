* ------------------------------------------------------------------
* pump_charge.sp   pump charge of the detector's own pulse pair
* ------------------------------------------------------------------

.include $ROOT/benches/lane_load.sp

.param period = 5n
.param edge   = 80p
.param start  = 1n

vdd vdd 0 {vdd}

* ------------------------------------------------------------------
* Tail bias
* ------------------------------------------------------------------
* bias_rep sets vbn and vbp from the held vctrl, as in dll_core. The
* line's 18 tails load vbn and its 36 load gates load vbp, each as one
* wide device, with dll_core's wire estimates.
.include $ROOT/circuits/bias_rep.sp
xbias  vctrl  vbp  vbn  vdd  0  bias_rep
xtails 0      vbn  0    0    sky130_fd_pr__nfet_01v8     w=90   l=0.5  ad=26.1 as=26.1 pd=180.6 ps=180.6
xloads vdd    vbp  vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=39.6 l=0.35 ad=5.76 as=11.52 pd=50.04 ps=100.08
cw_vbn vbn    0    20f
cw_vbp vbp    0    20f

* ------------------------------------------------------------------
* Detector
* ------------------------------------------------------------------
* pfd_dyn makes the pulse pair from equal edges. One source drives both
* clock drivers through equal resistors, as in bench pfd_edges. lag
* forces up alone for the share run, lead is idle.
*
* lock is low at every operating point and rises before the first clock
* edge, as the lock detector releases the PFD in the loop. With lock high
* the detector's evaluate nodes float at DC, and the operating point
* failed at tt and ff.
.subckt ck_driver x out vdd vss
xn1  y    x    vss  vss  sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
xp1  y    x    vdd  vdd  sky130_fd_pr__pfet_01v8 w=2   l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58
xn2  out  y    vss  vss  sky130_fd_pr__nfet_01v8 w=2   l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58
xp2  out  y    vdd  vdd  sky130_fd_pr__pfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58
xlane out vdd vss lane_load
.ends ck_driver

vsrc   src    0  pulse(0 {vdd} {start} {edge} {edge} {period/2-edge} {period})
rref   src    xref 500
rfb    src    xfb  500
xdref  xref   ckref  vdd  0  ck_driver
xdfb   xfb    ckfb   vdd  0  ck_driver

vlock  lock_s 0      pwl(0 0 0.3n 0 {0.3n+edge} {vdd})
rlock  lock_s lock   1k
vlag   lag_s  0      pwl(0 0 1n 0)
vlagp  lag_p  lag_s  pulse(0 0 2.5n 20p 20p 100p 1u)
rlag   lag_p  lag    1k
vlead  lead_s 0      pwl(0 0 1n 0)
rlead  lead_s lead   1k
xpfd   ckref  ckfb   lead lag lock up dn vdd 0 pfd_dyn

* ------------------------------------------------------------------
* Pump, held vctrl, controls and rail load
* ------------------------------------------------------------------
xdut   up dn vctrl vbn band0 band1 pfast pslow rail vdd 0 cp_sb
vhold  vctrl 0 {vdd*0.5}
vb0    b0_s  0 0
rb0    b0_s  band0 1k
vb1    b1_s  0 0
rb1    b1_s  band1 1k
vpf    pf_s  0 0
rpf    pf_s  pfast 1k
vps    ps_s  0 0
rps    ps_s  pslow 1k
xpl    rail_n  rail  vdd  vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnl    rail_n  rail  0    0    sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

.csparam supply_level = {vdd}

.save i(vhold) v(up) v(dn) v(vdd) v(xdut.vfp) v(xdut.vsp)
+ v(xdut.up_t) v(xdut.up_c) v(xdut.dn_t) v(xdut.dn_c)

* ------------------------------------------------------------------
* Held points
* ------------------------------------------------------------------
* Every band is held at both presets and at two levels a third and two
* thirds of the way from the fast preset to the slow one. The two inner
* levels stand in for the band's lock levels at 100 and 200 MHz, which
* no bench of this configuration can find without the line. Every lock
* level lies between the presets, because calibration checks both ends
* and the clamps hold vctrl inside them.
*
* At each point two operating points give the held up and dn currents.
* One run then holds four pulse pairs and, before the fifth, up alone
* forced through lag. The third cycle gives the pair's net charge and
* the second the switch-gate edges. The lone pulse is as wide as the
* pair's up pulse, because the lag path's narrowing is found once at the
* start, and its charge over the held up current and its width is its
* share.
*
* Every operating point goes by source stepping in 200 steps, each Newton
* run taking up to 500 iterations. With ngspice's defaults (10 and 100)
* some held points at tt and ff fell back to a transient operating point.
* Each run starts with up and dn both forced and releases them together
* at 0.5 ns, because the idle operating point in band 3 at tt failed
* even so.
.control
set num_threads=1
option gminsteps=0 itl1=500 itl6=200
set worst = 0
set worst_edge = 0
set mismatch_worst = 0
set swallowed = 0
set missing = 0
set share_min = 10

set vd = "$&supply_level"
alter @vlag[pwl] = [ 0 $vd 1n $vd ]
alter @vlead[pwl] = [ 0 $vd 1n $vd ]
op
let tap = v(xdut.vfp)
set vfp = "$&tap"
echo vfp_v = $vfp
let tap = v(xdut.vsp)
set vsp = "$&tap"
echo vsp_v = $vsp
let supply = v(vdd)
set vd = "$&supply"
let low = 0.1*supply
let high = 0.9*supply
set low = "$&low"
set high = "$&high"
let half = 0.5*supply
set half = "$&half"
destroy all

* pair width and the lag path's narrowing, once
alter vhold dc = $vfp
alter @vlag[pwl] = [ 0 $vd 0.5n $vd 0.52n 0 ]
alter @vlead[pwl] = [ 0 $vd 0.5n $vd 0.52n 0 ]
alter @vlagp[pulse] = [ 0 $vd 3n 20p 20p 200p 1u ]
tran 2p 7n 0 5p
meas tran wpair trig v(up) val=$half td=5.5n rise=1 targ v(up) val=$half td=5.5n fall=1
meas tran wtrial trig v(up) val=$half td=2.5n rise=1 targ v(up) val=$half td=2.5n fall=1
let lag_width = wpair + 200p - wtrial
set lag_width = "$&lag_width"
let pair_ps = wpair*1e12
set pair_width = "$&wpair"
echo pair_width_ps = $&pair_ps
destroy all

* The narrowing depends on the width, so it is found again at the first
* guess.
alter @vlagp[pulse] = [ 0 $vd 3n 20p 20p $lag_width 1u ]
tran 2p 7n 0 5p
meas tran wtrial trig v(up) val=$half td=2.5n rise=1 targ v(up) val=$half td=2.5n fall=1
let lag_width = $lag_width + $pair_width - wtrial
set lag_width = "$&lag_width"
destroy all
alter @vlagp[pulse] = [ 0 $vd 18.5n 20p 20p $lag_width 1u ]

foreach band 0 1 2 3
  set b0 = 0
  set b1 = 0
  if $band eq 1 or $band eq 3
    set b0 = $vd
  end
  if $band gt 1
    set b1 = $vd
  end
  alter vb0 dc = $b0
  alter vb1 dc = $b1

  foreach point 0 1 2 3
    let inner = $vfp + $point*($vsp - $vfp)/3
    set level = "$&inner"
    set label = third
    if $point eq 0
      set label = fast
    end
    if $point eq 2
      set label = twothirds
    end
    if $point eq 3
      set label = slow
    end
    alter vhold dc = $level
    set name = {$label}_b{$band}

    * held currents
    alter @vlag[pwl] = [ 0 $vd 1n $vd ]
    alter @vlead[pwl] = [ 0 0 1n 0 ]
    op
    let held = abs(i(vhold))
    set iup = "$&held"
    alter @vlag[pwl] = [ 0 0 1n 0 ]
    alter @vlead[pwl] = [ 0 $vd 1n $vd ]
    op
    let held = abs(i(vhold))
    set idn = "$&held"
    alter @vlag[pwl] = [ 0 $vd 0.5n $vd 0.52n 0 ]
    alter @vlead[pwl] = [ 0 $vd 0.5n $vd 0.52n 0 ]
    destroy all

    * pulse pairs, then up alone
    tran 2p 21n 0 5p
    meas tran qeq integ i(vhold) from=10.5n to=15.5n
    meas tran qalone integ i(vhold) from=18.2n to=20.9n
    meas tran wup trig v(up) val=$half td=5.5n rise=1 targ v(up) val=$half td=5.5n fall=1
    meas tran wdn trig v(dn) val=$half td=5.5n rise=1 targ v(dn) val=$half td=5.5n fall=1
    meas tran walone trig v(up) val=$half td=18.2n rise=1 targ v(up) val=$half td=18.2n fall=1
    if qeq eq 0 or wup le 0 or wdn le 0 or walone le 0
      set missing = 1
    end
    let slowest = 0
    foreach gate up_t up_c dn_t dn_c
      let rising = 1
      let falling = 1
      meas tran rising trig v(xdut.$gate) val=$low td=5.5n rise=1 targ v(xdut.$gate) val=$high td=5.5n rise=1
      meas tran falling trig v(xdut.$gate) val=$high td=5.5n fall=1 targ v(xdut.$gate) val=$low td=5.5n fall=1
      if rising ge 1 or falling ge 1
        set missing = 1
      end
      let slowest = max(slowest, max(rising, falling))
    end
    let ipump = ($iup + $idn)/2
    let offset = qeq/ipump*1e12
    let charge = qeq*1e15
    let current = ipump*1e6
    let width = wup*1e12
    let skew = (wup - wdn)*1e12
    let mismatch = 200*($iup - $idn)/($iup + $idn)
    let edge_ps = slowest*1e12
    echo vctrl_{$name}_v = $level
    echo q_{$name}_fc = $&charge
    echo icp_{$name}_ua = $&current
    echo offset_{$name}_ps = $&offset
    echo up_width_{$name}_ps = $&width
    echo width_skew_{$name}_ps = $&skew
    echo current_mismatch_{$name}_pct = $&mismatch
    echo edge_{$name}_ps = $&edge_ps
    if abs(offset) gt $worst
      let magnitude = abs(offset)
      set worst = "$&magnitude"
    end
    if edge_ps gt $worst_edge
      set worst_edge = "$&edge_ps"
    end
    if abs(mismatch) gt $mismatch_worst
      let magnitude = abs(mismatch)
      set mismatch_worst = "$&magnitude"
    end
    let share = abs(qalone)/($iup*walone)
    let alone_ps = walone*1e12
    echo up_alone_width_{$name}_ps = $&alone_ps
    echo up_alone_share_{$name} = $&share
    if share lt $share_min
      set share_min = "$&share"
    end
    if share lt 0.5
      set swallowed = 1
    end
    destroy all
  end
end

* A pump that drops half of a lone pulse gives no offset figure
if $swallowed eq 0 and $missing eq 0
  echo offset_ps = $worst
end
echo current_mismatch_pct = $mismatch_worst
echo edge_ps = $worst_edge
echo share_min = $share_min
.endc

.end
