lock_det testbench
* ------------------------------------------------------------------
* lock_det.sp   decode, guard timing and dropped flag
* ------------------------------------------------------------------

.param T    = 5n
.param t0   = 1n
.param edge = 60p
.param tsam = 't0 + 7.9*T'

vdd vdd 0 {vdd}

* ------------------------------------------------------------------
* Taps placed for each line delay, 1 kohm source impedance. ck0 and
* ck16 reach the detector through local buffers, as in dll_core.
* ------------------------------------------------------------------

* D = 0.70 T
vck0_d0p70     ck0_d0p70_s    0 pulse(0 {vdd} {t0}                   {edge} {edge} {T/2-edge} {T})
rck0_d0p70     ck0_d0p70_s    ck0_d0p70      1k
vph2_d0p70     ph2_d0p70_s    0 pulse(0 {vdd} {t0 + 0.0875*T}        {edge} {edge} {T/2-edge} {T})
rph2_d0p70     ph2_d0p70_s    ph2_d0p70      1k
vph6_d0p70     ph6_d0p70_s    0 pulse(0 {vdd} {t0 + 0.2625*T}        {edge} {edge} {T/2-edge} {T})
rph6_d0p70     ph6_d0p70_s    ph6_d0p70      1k
vph10_d0p70    ph10_d0p70_s   0 pulse(0 {vdd} {t0 + 0.4375*T}        {edge} {edge} {T/2-edge} {T})
rph10_d0p70    ph10_d0p70_s   ph10_d0p70     1k
vck16_d0p70    ck16_d0p70_s   0 pulse(0 {vdd} {t0 + 0.7*T}           {edge} {edge} {T/2-edge} {T})
rck16_d0p70    ck16_d0p70_s   ck16_d0p70     1k
xlocal0_d0p70  ck0_d0p70  ck0_local_d0p70  vdd 0 local_buf
xlocal16_d0p70 ck16_d0p70 ck16_local_d0p70 vdd 0 local_buf
xd0p70 ck0_local_d0p70 ph2_d0p70 ph6_d0p70 ph10_d0p70 ck16_local_d0p70 clear lead_d0p70 lag_d0p70 lock_d0p70 early_d0p70 dropped_d0p70 vdd 0 lock_det
cl_lead_d0p70      lead_d0p70       0 5f
cl_lag_d0p70       lag_d0p70        0 5f
cl_lock_d0p70      lock_d0p70       0 5f
cl_early_d0p70     early_d0p70      0 5f
cl_dropped_d0p70   dropped_d0p70    0 5f

* D = 0.95 T, tap 10 held low for 3 T
vck0_d0p95     ck0_d0p95_s    0 pulse(0 {vdd} {t0}                   {edge} {edge} {T/2-edge} {T})
rck0_d0p95     ck0_d0p95_s    ck0_d0p95      1k
vph2_d0p95     ph2_d0p95_s    0 pulse(0 {vdd} {t0 + 0.11875*T}       {edge} {edge} {T/2-edge} {T})
rph2_d0p95     ph2_d0p95_s    ph2_d0p95      1k
vph6_d0p95     ph6_d0p95_s    0 pulse(0 {vdd} {t0 + 0.35625*T}       {edge} {edge} {T/2-edge} {T})
rph6_d0p95     ph6_d0p95_s    ph6_d0p95      1k
vph10_d0p95    ph10_d0p95_s   0 pulse(0 {vdd} {t0 + 3*T + 0.59375*T} {edge} {edge} {T/2-edge} {T})
rph10_d0p95    ph10_d0p95_s   ph10_d0p95     1k
vck16_d0p95    ck16_d0p95_s   0 pulse(0 {vdd} {t0 + 0.95*T}          {edge} {edge} {T/2-edge} {T})
rck16_d0p95    ck16_d0p95_s   ck16_d0p95     1k
xlocal0_d0p95  ck0_d0p95  ck0_local_d0p95  vdd 0 local_buf
xlocal16_d0p95 ck16_d0p95 ck16_local_d0p95 vdd 0 local_buf
xd0p95 ck0_local_d0p95 ph2_d0p95 ph6_d0p95 ph10_d0p95 ck16_local_d0p95 clear lead_d0p95 lag_d0p95 lock_d0p95 early_d0p95 dropped_d0p95 vdd 0 lock_det
cl_lead_d0p95      lead_d0p95       0 5f
cl_lag_d0p95       lag_d0p95        0 5f
cl_lock_d0p95      lock_d0p95       0 5f
cl_early_d0p95     early_d0p95      0 5f
cl_dropped_d0p95   dropped_d0p95    0 5f

* D = 1.20 T
vck0_d1p20     ck0_d1p20_s    0 pulse(0 {vdd} {t0}                   {edge} {edge} {T/2-edge} {T})
rck0_d1p20     ck0_d1p20_s    ck0_d1p20      1k
vph2_d1p20     ph2_d1p20_s    0 pulse(0 {vdd} {t0 + 0.15*T}          {edge} {edge} {T/2-edge} {T})
rph2_d1p20     ph2_d1p20_s    ph2_d1p20      1k
vph6_d1p20     ph6_d1p20_s    0 pulse(0 {vdd} {t0 + 0.45*T}          {edge} {edge} {T/2-edge} {T})
rph6_d1p20     ph6_d1p20_s    ph6_d1p20      1k
vph10_d1p20    ph10_d1p20_s   0 pulse(0 {vdd} {t0 + 0.75*T}          {edge} {edge} {T/2-edge} {T})
rph10_d1p20    ph10_d1p20_s   ph10_d1p20     1k
vck16_d1p20    ck16_d1p20_s   0 pulse(0 {vdd} {t0 + 0.2*T}           {edge} {edge} {T/2-edge} {T})
rck16_d1p20    ck16_d1p20_s   ck16_d1p20     1k
xlocal0_d1p20  ck0_d1p20  ck0_local_d1p20  vdd 0 local_buf
xlocal16_d1p20 ck16_d1p20 ck16_local_d1p20 vdd 0 local_buf
xd1p20 ck0_local_d1p20 ph2_d1p20 ph6_d1p20 ph10_d1p20 ck16_local_d1p20 clear lead_d1p20 lag_d1p20 lock_d1p20 early_d1p20 dropped_d1p20 vdd 0 lock_det
cl_lead_d1p20      lead_d1p20       0 5f
cl_lag_d1p20       lag_d1p20        0 5f
cl_lock_d1p20      lock_d1p20       0 5f
cl_early_d1p20     early_d1p20      0 5f
cl_dropped_d1p20   dropped_d1p20    0 5f

* D = 1.50 T
vck0_d1p50     ck0_d1p50_s    0 pulse(0 {vdd} {t0}                   {edge} {edge} {T/2-edge} {T})
rck0_d1p50     ck0_d1p50_s    ck0_d1p50      1k
vph2_d1p50     ph2_d1p50_s    0 pulse(0 {vdd} {t0 + 0.1875*T}        {edge} {edge} {T/2-edge} {T})
rph2_d1p50     ph2_d1p50_s    ph2_d1p50      1k
vph6_d1p50     ph6_d1p50_s    0 pulse(0 {vdd} {t0 + 0.5625*T}        {edge} {edge} {T/2-edge} {T})
rph6_d1p50     ph6_d1p50_s    ph6_d1p50      1k
vph10_d1p50    ph10_d1p50_s   0 pulse(0 {vdd} {t0 + 0.9375*T}        {edge} {edge} {T/2-edge} {T})
rph10_d1p50    ph10_d1p50_s   ph10_d1p50     1k
vck16_d1p50    ck16_d1p50_s   0 pulse(0 {vdd} {t0 + 0.5*T}           {edge} {edge} {T/2-edge} {T})
rck16_d1p50    ck16_d1p50_s   ck16_d1p50     1k
xlocal0_d1p50  ck0_d1p50  ck0_local_d1p50  vdd 0 local_buf
xlocal16_d1p50 ck16_d1p50 ck16_local_d1p50 vdd 0 local_buf
xd1p50 ck0_local_d1p50 ph2_d1p50 ph6_d1p50 ph10_d1p50 ck16_local_d1p50 clear lead_d1p50 lag_d1p50 lock_d1p50 early_d1p50 dropped_d1p50 vdd 0 lock_det
cl_lead_d1p50      lead_d1p50       0 5f
cl_lag_d1p50       lag_d1p50        0 5f
cl_lock_d1p50      lock_d1p50       0 5f
cl_early_d1p50     early_d1p50      0 5f
cl_dropped_d1p50   dropped_d1p50    0 5f

* D = 2.00 T
vck0_d2p00     ck0_d2p00_s    0 pulse(0 {vdd} {t0}                   {edge} {edge} {T/2-edge} {T})
rck0_d2p00     ck0_d2p00_s    ck0_d2p00      1k
vph2_d2p00     ph2_d2p00_s    0 pulse(0 {vdd} {t0 + 0.25*T}          {edge} {edge} {T/2-edge} {T})
rph2_d2p00     ph2_d2p00_s    ph2_d2p00      1k
vph6_d2p00     ph6_d2p00_s    0 pulse(0 {vdd} {t0 + 0.75*T}          {edge} {edge} {T/2-edge} {T})
rph6_d2p00     ph6_d2p00_s    ph6_d2p00      1k
vph10_d2p00    ph10_d2p00_s   0 pulse(0 {vdd} {t0 + 0.25*T}          {edge} {edge} {T/2-edge} {T})
rph10_d2p00    ph10_d2p00_s   ph10_d2p00     1k
vck16_d2p00    ck16_d2p00_s   0 pulse(0 {vdd} {t0 + 0*T}             {edge} {edge} {T/2-edge} {T})
rck16_d2p00    ck16_d2p00_s   ck16_d2p00     1k
xlocal0_d2p00  ck0_d2p00  ck0_local_d2p00  vdd 0 local_buf
xlocal16_d2p00 ck16_d2p00 ck16_local_d2p00 vdd 0 local_buf
xd2p00 ck0_local_d2p00 ph2_d2p00 ph6_d2p00 ph10_d2p00 ck16_local_d2p00 clear lead_d2p00 lag_d2p00 lock_d2p00 early_d2p00 dropped_d2p00 vdd 0 lock_det
cl_lead_d2p00      lead_d2p00       0 5f
cl_lag_d2p00       lag_d2p00        0 5f
cl_lock_d2p00      lock_d2p00       0 5f
cl_early_d2p00     early_d2p00      0 5f
cl_dropped_d2p00   dropped_d2p00    0 5f

* D = 0.95 T, tap 6 read as 1.5 T from 8 T on
vck0_drop      ck0_drop_s     0 pulse(0 {vdd} {t0}                   {edge} {edge} {T/2-edge} {T})
rck0_drop      ck0_drop_s     ck0_drop       1k
vph2_drop      ph2_drop_s     0 pulse(0 {vdd} {t0 + 0.11875*T}       {edge} {edge} {T/2-edge} {T})
rph2_drop      ph2_drop_s     ph2_drop       1k
vph6_drop      ph6_drop_s     0 pulse(0 {vdd} {t0 + 8*T + 0.5625*T}  {edge} {edge} {T/2-edge} {T})
rph6_drop      ph6_drop_s     ph6_drop       1k
vph10_drop     ph10_drop_s    0 pulse(0 {vdd} {t0 + 0.59375*T}       {edge} {edge} {T/2-edge} {T})
rph10_drop     ph10_drop_s    ph10_drop      1k
vck16_drop     ck16_drop_s    0 pulse(0 {vdd} {t0 + 0.95*T}          {edge} {edge} {T/2-edge} {T})
rck16_drop     ck16_drop_s    ck16_drop      1k
xlocal0_drop  ck0_drop  ck0_local_drop  vdd 0 local_buf
xlocal16_drop ck16_drop ck16_local_drop vdd 0 local_buf
xdrop ck0_local_drop ph2_drop ph6_drop ph10_drop ck16_local_drop clear lead_drop lag_drop lock_drop early_drop dropped_drop vdd 0 lock_det
cl_lead_drop       lead_drop        0 5f
cl_lag_drop        lag_drop         0 5f
cl_lock_drop       lock_drop        0 5f
cl_early_drop      early_drop       0 5f
cl_dropped_drop    dropped_drop     0 5f

* ------------------------------------------------------------------
* Clear held through start-up, pulsed again after the forced fall
* ------------------------------------------------------------------
vclear clear_s 0 pwl(0 {vdd} 30n {vdd} 30.06n 0 65n 0 65.06n {vdd} 70n {vdd} 70.06n 0)
rclear clear_s clear 1k

* Device bypass skips the detectors that are idle between tap edges. A
* longer step cap moved the lock release by 19 ps, so the step stays.
.option bypass=1
.tran 50p 85n

* ------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------

* outputs read late in cycle 8, as 0 or 1
.meas tran lead_d0p70     find par('v(lead_d0p70) > vdd/2') at=tsam
.meas tran lag_d0p70      find par('v(lag_d0p70) > vdd/2') at=tsam
.meas tran lock_d0p70     find par('v(lock_d0p70) > vdd/2') at=tsam
.meas tran early_d0p70    find par('v(early_d0p70) > vdd/2') at=tsam
.meas tran lead_d0p95     find par('v(lead_d0p95) > vdd/2') at=tsam
.meas tran lag_d0p95      find par('v(lag_d0p95) > vdd/2') at=tsam
.meas tran lock_d0p95     find par('v(lock_d0p95) > vdd/2') at=tsam
.meas tran early_d0p95    find par('v(early_d0p95) > vdd/2') at=tsam
.meas tran lead_d1p20     find par('v(lead_d1p20) > vdd/2') at=tsam
.meas tran lag_d1p20      find par('v(lag_d1p20) > vdd/2') at=tsam
.meas tran lock_d1p20     find par('v(lock_d1p20) > vdd/2') at=tsam
.meas tran early_d1p20    find par('v(early_d1p20) > vdd/2') at=tsam
.meas tran lead_d1p50     find par('v(lead_d1p50) > vdd/2') at=tsam
.meas tran lag_d1p50      find par('v(lag_d1p50) > vdd/2') at=tsam
.meas tran lock_d1p50     find par('v(lock_d1p50) > vdd/2') at=tsam
.meas tran early_d1p50    find par('v(early_d1p50) > vdd/2') at=tsam
.meas tran lead_d2p00     find par('v(lead_d2p00) > vdd/2') at=tsam
.meas tran lag_d2p00      find par('v(lag_d2p00) > vdd/2') at=tsam
.meas tran lock_d2p00     find par('v(lock_d2p00) > vdd/2') at=tsam
.meas tran early_d2p00    find par('v(early_d2p00) > vdd/2') at=tsam

* lock release after the ck0 rise, in periods
.meas tran t_ck0_first   when v(ck0_d0p95)='vdd/2' rise=1
.meas tran t_lock_rise   when v(lock_d0p95)='vdd/2' rise=last
.meas tran lock_release_t param='(t_lock_rise - t_ck0_first)/T - floor((t_lock_rise - t_ck0_first)/T)'

* dropped flag after the forced fall, then after clear
.meas tran dropped_set       find par('v(dropped_drop) > vdd/2') at=62n
.meas tran dropped_cleared   find par('v(dropped_drop) < vdd/2') at=82n
.meas tran dropped_d0p95     find par('v(dropped_d0p95) > vdd/2') at=62n
.meas tran dropped_d1p20     find par('v(dropped_d1p20) > vdd/2') at=62n
.meas tran dropped_spurious  param='max(dropped_d0p95, dropped_d1p20)'

* lead or lag overlapping each other or lock
.meas tran overlap_entry     max par('max(min(v(lead_d0p95), v(lag_d0p95)), min(v(lock_d0p95), max(v(lead_d0p95), v(lag_d0p95)))) > vdd/2') from=2n to=85n
.meas tran overlap_exit      max par('max(min(v(lead_drop), v(lag_drop)), min(v(lock_drop), max(v(lead_drop), v(lag_drop)))) > vdd/2') from=2n to=85n
.meas tran overlap_seen      param='max(overlap_entry, overlap_exit)'

.control
set num_threads=1
.endc

.end
