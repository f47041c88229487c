* ------------------------------------------------------------------
* ref_rx.sp   reference receiver at 200 and 100 MHz
* ------------------------------------------------------------------
* Three receivers run side by side from their own supplies: 200 MHz,
* 100 MHz, and 200 MHz on a supply 20 mV high for the supply step
* figure. Each refp/refn pair drives a stage 0 input pair stand-in.

.param step_v = 0.02

vdd    vdd    0      {vdd}
vddh   vddh   0      {vdd+step_v}

* ammeters
vi_f   vdd    vdd_f  0
vi_s   vdd    vdd_s  0
vi_h   vddh   vdd_h  0

* reference sources, 100 ps edges through 1 kohm
vsf    srcf   0      pulse(0 {vdd}        0.2n 0.1n 0.1n 2.4n 5n)
vss_   srcs   0      pulse(0 {vdd}        0.2n 0.1n 0.1n 4.9n 10n)
vsh    srch   0      pulse(0 {vdd+step_v} 0.2n 0.1n 0.1n 2.4n 5n)
rsf    srcf   reff   1k
rss    srcs   refs   1k
rsh    srch   refh   1k

* receivers
xrf    reff   pf  nf  ckf  vdd_f  0  ref_rx
xrs    refs   ps  ns  cks  vdd_s  0  ref_rx
xrh    refh   ph  nh  ckh  vdd_h  0  ref_rx

* stage 0 input pair stand-ins
xlpf   df1    pf   tf   0  sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.29 pd=4.58 ps=2.29
xlnf   df2    nf   tf   0  sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.29 pd=4.58 ps=2.29
rlf1   vdd    df1  10k
rlf2   vdd    df2  10k
rtf    tf     0    20k
xlps   ds1    ps   ts   0  sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.29 pd=4.58 ps=2.29
xlns   ds2    ns   ts   0  sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.29 pd=4.58 ps=2.29
rls1   vdd    ds1  10k
rls2   vdd    ds2  10k
rts    ts     0    20k
xlph   dh1    ph   th   0  sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.29 pd=4.58 ps=2.29
xlnh   dh2    nh   th   0  sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.29 pd=4.58 ps=2.29
rlh1   vddh   dh1  10k
rlh2   vddh   dh2  10k
rth    th     0    20k

* divider clock inputs
cckf   ckf    0    3f
ccks   cks    0    3f
cckh   ckh    0    3f

.tran 2p 40n 0 4p

* ------------------------------------------------------------------
* 200 MHz
* ------------------------------------------------------------------
.meas tran f_in_r   when v(reff)='vdd/2' rise=4
.meas tran f_in_f   when v(reff)='vdd/2' fall=4
.meas tran f_p_r    when v(pf)='vdd/2'   rise=4
.meas tran f_n_f    when v(nf)='vdd/2'   fall=4
.meas tran f_p_f    when v(pf)='vdd/2'   fall=4
.meas tran f_n_r    when v(nf)='vdd/2'   rise=4
.meas tran f_x_r    find v(pf) when v(pf)=v(nf) rise=4
.meas tran f_x_f    find v(pf) when v(pf)=v(nf) fall=4
.meas tran f_ck_r   when v(ckf)='vdd/2'  rise=4
.meas tran f_ck_f   when v(ckf)='vdd/2'  fall=4
.meas tran f_i      avg i(vi_f) from=20n to=40n

* ------------------------------------------------------------------
* 100 MHz
* ------------------------------------------------------------------
.meas tran s_p_r    when v(ps)='vdd/2'   rise=2
.meas tran s_n_f    when v(ns)='vdd/2'   fall=2
.meas tran s_p_f    when v(ps)='vdd/2'   fall=2
.meas tran s_n_r    when v(ns)='vdd/2'   rise=2
.meas tran s_x_r    find v(ps) when v(ps)=v(ns) rise=2
.meas tran s_x_f    find v(ps) when v(ps)=v(ns) fall=2
.meas tran s_ck_r   when v(cks)='vdd/2'  rise=2
.meas tran s_ck_f   when v(cks)='vdd/2'  fall=2
.meas tran s_i      avg i(vi_s) from=20n to=40n

* ------------------------------------------------------------------
* 200 MHz, supply 20 mV high
* ------------------------------------------------------------------
.meas tran h_in_r   when v(refh)='(vdd+step_v)/2' rise=4
.meas tran h_in_f   when v(refh)='(vdd+step_v)/2' fall=4
.meas tran h_p_r    when v(ph)='(vdd+step_v)/2'   rise=4
.meas tran h_p_f    when v(ph)='(vdd+step_v)/2'   fall=4

* ------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------
.meas tran cross_min_v       param='min(min(f_x_r,f_x_f),min(s_x_r,s_x_f))'
.meas tran cross_max_v       param='max(max(f_x_r,f_x_f),max(s_x_r,s_x_f))'
.meas tran skew_ps           param='1e12*max(max(abs(f_p_r-f_n_f),abs(f_p_f-f_n_r)),max(abs(s_p_r-s_n_f),abs(s_p_f-s_n_r)))'
.meas tran delay_ps          param='1e12*0.5*(f_p_r-f_in_r+f_p_f-f_in_f)'
.meas tran supply_step_ps    param='1e12*abs(0.5*(h_p_r-h_in_r+h_p_f-h_in_f)-0.5*(f_p_r-f_in_r+f_p_f-f_in_f))'
.meas tran ckref_duty_200_pct param='100*(f_ck_f-f_ck_r)/5n'
.meas tran ckref_duty_100_pct param='100*(s_ck_f-s_ck_r)/10n'
.meas tran supply_200_ua     param='1e6*f_i'
.meas tran supply_100_ua     param='1e6*s_i'

.control
set num_threads=1
.endc

.end
