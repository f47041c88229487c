* ------------------------------------------------------------------
* pump_charge.sp   net charge of equal up and dn pulses
* ------------------------------------------------------------------

.param tper  = 5n
.param tedge = 50p
.param tlow  = 126p

vdd vdd 0 {vdd}

* ------------------------------------------------------------------
* Tail bias
* ------------------------------------------------------------------
* bias_rep sets vbn and vbp from the held vctrl, as in dll_core. The
* line's 18 tails load vbn and its 36 load gates load vbp, each as one
* wide device, with dll_core's wire estimates.
.include circuits/bias_rep.sp
xbias  vctrl  vbp  vbn  vdd  0  bias_rep
xtails 0      vbn  0    0    sky130_fd_pr__nfet_01v8     w=90   l=0.5  ad=26.1 as=26.1 pd=180.6 ps=180.6
xloads vdd    vbp  vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=39.6 l=0.35 ad=5.76 as=11.52 pd=50.04 ps=100.08
cw_vbn vbn    0    20f
cw_vbp vbp    0    20f

* ------------------------------------------------------------------
* Detector output stage
* ------------------------------------------------------------------
* Copies of pfd_dyn's output gates. One source drives the evaluate node
* of both, so up and dn are equally wide. Their width is about the
* detector's reset overlap near lock, 161 ps in the model bench's fit
* at tt, which is the pulse pair that the pump sees in lock. The lag
* input also forces up alone, for 1 and 2 ns to find the current and
* once for the pair's own width to show that such a pulse reaches the
* switches.
vbx_s  bx_s  0  pulse({vdd} 0 1n {tedge} {tedge} {tlow} {tper})
rbx    bx_s  bx 1k
vlag   lag_s  0 pwl(0 {vdd} 16n {vdd} {16n+tedge} 0 17n 0 {17n+tedge} {vdd}
+ 21n {vdd} {21n+tedge} 0 23n 0 {23n+tedge} {vdd}
+ 38.5n {vdd} {38.5n+tedge} 0 {38.5n+tedge+tlow} 0 {38.5n+2*tedge+tlow} {vdd})
rlag   lag_s  lag_n  1k
vlead  lead_s 0 pwl(0 {vdd} 26n {vdd} {26n+tedge} 0 27n 0 {27n+tedge} {vdd}
+ 31n {vdd} {31n+tedge} 0 33n 0 {33n+tedge} {vdd})
rlead  lead_s lead_n 1k

xp4r   up     bx     vdd    vdd  sky130_fd_pr__pfet_01v8 w=2   l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58
xp5r   up     lag_n  vdd    vdd  sky130_fd_pr__pfet_01v8 w=2   l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58
xn4r   up     bx     ur     0    sky130_fd_pr__nfet_01v8 w=2   l=0.15 ad=0.58  as=0.29  pd=4.58 ps=2.29
xn5r   ur     lag_n  0      0    sky130_fd_pr__nfet_01v8 w=2   l=0.15 ad=0.29  as=0.58  pd=2.29 ps=4.58
xp4f   dn     bx     vdd    vdd  sky130_fd_pr__pfet_01v8 w=2   l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58
xp5f   dn     lead_n vdd    vdd  sky130_fd_pr__pfet_01v8 w=2   l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58
xn4f   dn     bx     uf     0    sky130_fd_pr__nfet_01v8 w=2   l=0.15 ad=0.58  as=0.29  pd=4.58 ps=2.29
xn5f   uf     lead_n 0      0    sky130_fd_pr__nfet_01v8 w=2   l=0.15 ad=0.29  as=0.58  pd=2.29 ps=4.58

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

.save i(vhold) v(up) v(dn) v(vdd) v(xdut.vfp) v(xdut.vsp)

* ------------------------------------------------------------------
* Runs and figures
* ------------------------------------------------------------------
* Each run holds vctrl at one of the block's own preset taps in one
* band. The pulse pair of the second cycle is measured after a first
* pair, then up alone and dn alone are forced for 1 and 2 ns, so the
* difference of each pair of cycles is the pump current without its
* switch charge. Up alone for the pair's width closes the run, and its
* charge over the pump current and width is printed as its share.

* The held currents are operating points with up or dn forced. The
* forced pulses don't serve, because vdum leaves vctrl while one side is
* held, and the pump had not settled 2 ns into such a pulse. These
* operating points use source stepping. It was chosen while the sink
* amplifier's series resistor was a kit poly resistor, which overflowed
* under gmin stepping at ff (design failures section 16.7).
.control
set num_threads=1
set worst = 0
set mismatch_worst = 0
set swallowed = 0

op
let tap = v(xdut.vfp)
set vfp = "$&tap"
echo vfp_v = $vfp
let tap = v(xdut.vsp)
set vsp = "$&tap"
echo vsp_v = $vsp
let supply = v(vdd)
set vd = "$&supply"

foreach preset 0 1
  if $preset eq 0
    set level = fast
    alter vhold dc = $vfp
  else
    set level = slow
    alter vhold dc = $vsp
  end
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

    option gminsteps=0
    alter vlag dc = 0
    op
    let held = abs(i(vhold))
    set iup_held = "$&held"
    alter vlag dc = $vd
    alter vlead dc = 0
    op
    let held = abs(i(vhold))
    set idn_held = "$&held"
    alter vlead dc = $vd
    option gminsteps=10
    destroy all

    tran 5p 40n 0 5p

    meas tran qeq  integ i(vhold) from=5.5n  to=10.5n
    meas tran qup1 integ i(vhold) from=15.5n to=20.5n
    meas tran qup2 integ i(vhold) from=20.5n to=25.5n
    meas tran qdn1 integ i(vhold) from=25.5n to=30.5n
    meas tran qdn2 integ i(vhold) from=30.5n to=35.5n
    meas tran qpair integ i(vhold) from=35.5n to=40n
    meas tran wup  trig v(up) val=0.9 rise=2 targ v(up) val=0.9 fall=2
    meas tran wdn  trig v(dn) val=0.9 rise=2 targ v(dn) val=0.9 fall=2

    let iup = abs(qup2 - qup1)/1e-9
    let idn = abs(qdn2 - qdn1)/1e-9
    let ipump = (iup + idn)/2
    let offset = qeq/ipump*1e12
    let charge = qeq*1e15
    let current = ipump*1e6
    let width = wup*1e12
    let passed = abs(qpair - qeq)/(iup*wup)
    let skew = (wup - wdn)*1e12
    let mismatch = 200*($iup_held - $idn_held)/($iup_held + $idn_held)
    echo q_{$level}_b{$band}_fc = $&charge
    echo icp_{$level}_b{$band}_ua = $&current
    echo offset_{$level}_b{$band}_ps = $&offset
    echo up_width_{$level}_b{$band}_ps = $&width
    echo width_skew_{$level}_b{$band}_ps = $&skew
    echo up_alone_share_{$level}_b{$band} = $&passed
    echo current_mismatch_{$level}_b{$band}_pct = $&mismatch
    if abs(mismatch) gt $mismatch_worst
      let magnitude = abs(mismatch)
      set mismatch_worst = "$&magnitude"
    end
    if passed lt 0.5
      set swallowed = 1
    end
    if abs(offset) gt $worst
      let magnitude = abs(offset)
      set worst = "$&magnitude"
    end
    destroy $curplot
  end
end

* a pump that drops pulses of this width gives no offset figure
if $swallowed eq 0
  echo offset_ps = $worst
end
echo current_mismatch_pct = $mismatch_worst
.endc

.end
