* ------------------------------------------------------------------
* vcdl.sp   sixteen-stage delay line with input and dummy stages
* ------------------------------------------------------------------

.subckt vcdl inp inn t0p t0n t1p t1n t2p t2n t3p t3n t4p t4n t5p t5n t6p t6n t7p t7n 
+ t8p t8n t9p t9n t10p t10n t11p t11n t12p t12n t13p t13n t14p t14n t15p t15n t16p t16n vbp vbn band0 band1 vdd vss

* ------------------------------------------------------------------
* Stages
* ------------------------------------------------------------------

* Stage 0 turns the CMOS drive into the line swing
xs0  inp  inn  t0p  t0n  vbp vbn band0 band1 vdd vss vcdl_cell

* Counted stages
xs1  t0p  t0n  t1p  t1n  vbp vbn band0 band1 vdd vss vcdl_cell
xs2  t1p  t1n  t2p  t2n  vbp vbn band0 band1 vdd vss vcdl_cell
xs3  t2p  t2n  t3p  t3n  vbp vbn band0 band1 vdd vss vcdl_cell
xs4  t3p  t3n  t4p  t4n  vbp vbn band0 band1 vdd vss vcdl_cell
xs5  t4p  t4n  t5p  t5n  vbp vbn band0 band1 vdd vss vcdl_cell
xs6  t5p  t5n  t6p  t6n  vbp vbn band0 band1 vdd vss vcdl_cell
xs7  t6p  t6n  t7p  t7n  vbp vbn band0 band1 vdd vss vcdl_cell
xs8  t7p  t7n  t8p  t8n  vbp vbn band0 band1 vdd vss vcdl_cell
xs9  t8p  t8n  t9p  t9n  vbp vbn band0 band1 vdd vss vcdl_cell
xs10 t9p  t9n  t10p t10n vbp vbn band0 band1 vdd vss vcdl_cell
xs11 t10p t10n t11p t11n vbp vbn band0 band1 vdd vss vcdl_cell
xs12 t11p t11n t12p t12n vbp vbn band0 band1 vdd vss vcdl_cell
xs13 t12p t12n t13p t13n vbp vbn band0 band1 vdd vss vcdl_cell
xs14 t13p t13n t14p t14n vbp vbn band0 band1 vdd vss vcdl_cell
xs15 t14p t14n t15p t15n vbp vbn band0 band1 vdd vss vcdl_cell
xs16 t15p t15n t16p t16n vbp vbn band0 band1 vdd vss vcdl_cell

* Dummy stage loading tap 16
xs17 t16p t16n d17p d17n vbp vbn band0 band1 vdd vss vcdl_cell

* ------------------------------------------------------------------
* Dummy stage load
* ------------------------------------------------------------------

* The outputs of stage 17 see what a tap sees: one input device of a
* following stage as a gate capacitor (source and drain on vss), one
* phase buffer input device, and the tap wire estimate below.
xm_ldp vss d17p vss vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.3 ad=0.435 as=0.435 pd=3.58 ps=3.58
xm_ldn vss d17n vss vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.3 ad=0.435 as=0.435 pd=3.58 ps=3.58
xm_lbp vss d17p vss vss sky130_fd_pr__nfet_01v8 w=2.4 l=0.3 ad=0.696 as=0.696 pd=5.38 ps=5.38
xm_lbn vss d17n vss vss sky130_fd_pr__nfet_01v8 w=2.4 l=0.3 ad=0.696 as=0.696 pd=5.38 ps=5.38

* ------------------------------------------------------------------
* Wire estimates
* ------------------------------------------------------------------

* Tap wires run from one stage to the next and to its phase buffer
cw_t0p  t0p  vss 2f
cw_t0n  t0n  vss 2f
cw_t1p  t1p  vss 2f
cw_t1n  t1n  vss 2f
cw_t2p  t2p  vss 2f
cw_t2n  t2n  vss 2f
cw_t3p  t3p  vss 2f
cw_t3n  t3n  vss 2f
cw_t4p  t4p  vss 2f
cw_t4n  t4n  vss 2f
cw_t5p  t5p  vss 2f
cw_t5n  t5n  vss 2f
cw_t6p  t6p  vss 2f
cw_t6n  t6n  vss 2f
cw_t7p  t7p  vss 2f
cw_t7n  t7n  vss 2f
cw_t8p  t8p  vss 2f
cw_t8n  t8n  vss 2f
cw_t9p  t9p  vss 2f
cw_t9n  t9n  vss 2f
cw_t10p t10p vss 2f
cw_t10n t10n vss 2f
cw_t11p t11p vss 2f
cw_t11n t11n vss 2f
cw_t12p t12p vss 2f
cw_t12n t12n vss 2f
cw_t13p t13p vss 2f
cw_t13n t13n vss 2f
cw_t14p t14p vss 2f
cw_t14n t14n vss 2f
cw_t15p t15p vss 2f
cw_t15n t15n vss 2f
cw_t16p t16p vss 2f
cw_t16n t16n vss 2f
cw_d17p d17p vss 2f
cw_d17n d17n vss 2f

* Bias and band rails span 18 stages
cw_vbp   vbp   vss 10f
cw_vbn   vbn   vss 10f
cw_band0 band0 vss 8f
cw_band1 band1 vss 8f

.ends vcdl
