* ------------------------------------------------------------------
* cp_sb.sp   replica-biased charge pump with presets and clamps
* ------------------------------------------------------------------

.subckt cp_sb up dn vctrl vbn band0 band1 preset_fast preset_slow rail vdd vss

* ------------------------------------------------------------------
* Band decode
* ------------------------------------------------------------------
xpda1  en_a     band0       vdd    vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58 $ static logic, minimum
xpda2  en_a     band1       vdd    vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58 $ static logic
xnda1  en_a     band0       da     vss  sky130_fd_pr__nfet_01v8     w=0.5  l=0.15 ad=0.145 as=0.075 pd=1.58 ps=0.79 $ series pair
xnda2  da       band1       vss    vss  sky130_fd_pr__nfet_01v8     w=0.5  l=0.15 ad=0.075 as=0.145 pd=0.79 ps=1.58 $ series pair
xpdb   en_b     band1       vdd    vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58 $ static logic
xndb   en_b     band1       vss    vss  sky130_fd_pr__nfet_01v8     w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ static logic
xpdc1  dc       band0       vdd    vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.145 as=0.29  pd=1.29 ps=2.58 $ series pair
xpdc2  en_c     band1       dc     vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29  as=0.145 pd=2.58 ps=1.29 $ series pair
xndc1  en_c     band0       vss    vss  sky130_fd_pr__nfet_01v8     w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ static logic
xndc2  en_c     band1       vss    vss  sky130_fd_pr__nfet_01v8     w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ static logic
xpia   off_a    en_a        vdd    vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58 $ static logic
xnia   off_a    en_a        vss    vss  sky130_fd_pr__nfet_01v8     w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ static logic
xpib   off_b    en_b        vdd    vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58 $ static logic
xnib   off_b    en_b        vss    vss  sky130_fd_pr__nfet_01v8     w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ static logic
xpic   off_c    en_c        vdd    vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58 $ static logic
xnic   off_c    en_c        vss    vss  sky130_fd_pr__nfet_01v8     w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ static logic

* ------------------------------------------------------------------
* Reference from the cell tail
* ------------------------------------------------------------------
* xnref has the cell tail's length and 0.32 of its width. Its current
* sets 13 pfet units in xpu, so band 0's 15 units carry about 0.3
* I_tail. The width centres the loop gain in its window: settling runs
* at W 1.25 gave 0.085 to 0.13 a cycle over the corners.
xnref  pbias    vbn         vss    vss  sky130_fd_pr__nfet_01v8     w=1.6  l=0.5  ad=0.464 as=0.464 pd=3.78 ps=3.78 $ same L as the cell tail, W sets the loop gain
xpu01  pbias    pbias       vdd    vdd  sky130_fd_pr__pfet_01v8_lvt w=1    l=2    ad=0.29  as=0.29  pd=2.58 ps=2.58 $ unit, long for output resistance and matching
xpu02  pbias    pbias       vdd    vdd  sky130_fd_pr__pfet_01v8_lvt w=1    l=2    ad=0.29  as=0.29  pd=2.58 ps=2.58 $ unit
xpu03  pbias    pbias       vdd    vdd  sky130_fd_pr__pfet_01v8_lvt w=1    l=2    ad=0.29  as=0.29  pd=2.58 ps=2.58 $ unit
xpu04  pbias    pbias       vdd    vdd  sky130_fd_pr__pfet_01v8_lvt w=1    l=2    ad=0.29  as=0.29  pd=2.58 ps=2.58 $ unit
xpu05  pbias    pbias       vdd    vdd  sky130_fd_pr__pfet_01v8_lvt w=1    l=2    ad=0.29  as=0.29  pd=2.58 ps=2.58 $ unit
xpu06  pbias    pbias       vdd    vdd  sky130_fd_pr__pfet_01v8_lvt w=1    l=2    ad=0.29  as=0.29  pd=2.58 ps=2.58 $ unit
xpu07  pbias    pbias       vdd    vdd  sky130_fd_pr__pfet_01v8_lvt w=1    l=2    ad=0.29  as=0.29  pd=2.58 ps=2.58 $ unit
xpu08  pbias    pbias       vdd    vdd  sky130_fd_pr__pfet_01v8_lvt w=1    l=2    ad=0.29  as=0.29  pd=2.58 ps=2.58 $ unit
xpu09  pbias    pbias       vdd    vdd  sky130_fd_pr__pfet_01v8_lvt w=1    l=2    ad=0.29  as=0.29  pd=2.58 ps=2.58 $ unit
xpu10  pbias    pbias       vdd    vdd  sky130_fd_pr__pfet_01v8_lvt w=1    l=2    ad=0.29  as=0.29  pd=2.58 ps=2.58 $ unit
xpu11  pbias    pbias       vdd    vdd  sky130_fd_pr__pfet_01v8_lvt w=1    l=2    ad=0.29  as=0.29  pd=2.58 ps=2.58 $ unit
xpu12  pbias    pbias       vdd    vdd  sky130_fd_pr__pfet_01v8_lvt w=1    l=2    ad=0.29  as=0.29  pd=2.58 ps=2.58 $ unit
xpu13  pbias    pbias       vdd    vdd  sky130_fd_pr__pfet_01v8_lvt w=1    l=2    ad=0.29  as=0.29  pd=2.58 ps=2.58 $ unit

* ------------------------------------------------------------------
* Band-scaled pfet units
* ------------------------------------------------------------------
* Groups of 7 (always on), 1 (band < 3), 2 (band < 2) and 5 (band 0)
* units give 15, 10, 8 and 7 units for bands 0 to 3, close to the
* inverse of the line's node capacitance. Band 1 has one unit less than
* that, because its forced lead step reached 0.195 T a cycle at ff.
* Move units between groups to retune the band weights, in both legs
* alike. The source leg feeds the pump, the copy leg feeds the sink
* mirror.
xws0   src_0    vss         vdd    vdd  sky130_fd_pr__pfet_01v8     w=2    l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58 $ group switch, drops a few mV
xps01  ps       pbias       src_0  vdd  sky130_fd_pr__pfet_01v8_lvt w=1    l=2    ad=0.29  as=0.29  pd=2.58 ps=2.58 $ unit
xps02  ps       pbias       src_0  vdd  sky130_fd_pr__pfet_01v8_lvt w=1    l=2    ad=0.29  as=0.29  pd=2.58 ps=2.58 $ unit
xps03  ps       pbias       src_0  vdd  sky130_fd_pr__pfet_01v8_lvt w=1    l=2    ad=0.29  as=0.29  pd=2.58 ps=2.58 $ unit
xps04  ps       pbias       src_0  vdd  sky130_fd_pr__pfet_01v8_lvt w=1    l=2    ad=0.29  as=0.29  pd=2.58 ps=2.58 $ unit
xps05  ps       pbias       src_0  vdd  sky130_fd_pr__pfet_01v8_lvt w=1    l=2    ad=0.29  as=0.29  pd=2.58 ps=2.58 $ unit
xps06  ps       pbias       src_0  vdd  sky130_fd_pr__pfet_01v8_lvt w=1    l=2    ad=0.29  as=0.29  pd=2.58 ps=2.58 $ unit
xps07  ps       pbias       src_0  vdd  sky130_fd_pr__pfet_01v8_lvt w=1    l=2    ad=0.29  as=0.29  pd=2.58 ps=2.58 $ unit
xwsa   src_a    off_a       vdd    vdd  sky130_fd_pr__pfet_01v8     w=2    l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58 $ group switch, drops a few mV
xps08  ps       pbias       src_a  vdd  sky130_fd_pr__pfet_01v8_lvt w=1    l=2    ad=0.29  as=0.29  pd=2.58 ps=2.58 $ unit
xwsb   src_b    off_b       vdd    vdd  sky130_fd_pr__pfet_01v8     w=2    l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58 $ group switch, drops a few mV
xps09  ps       pbias       src_b  vdd  sky130_fd_pr__pfet_01v8_lvt w=1    l=2    ad=0.29  as=0.29  pd=2.58 ps=2.58 $ unit
xps10  ps       pbias       src_b  vdd  sky130_fd_pr__pfet_01v8_lvt w=1    l=2    ad=0.29  as=0.29  pd=2.58 ps=2.58 $ unit
xwsc   src_c    off_c       vdd    vdd  sky130_fd_pr__pfet_01v8     w=2    l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58 $ group switch, drops a few mV
xps11  ps       pbias       src_c  vdd  sky130_fd_pr__pfet_01v8_lvt w=1    l=2    ad=0.29  as=0.29  pd=2.58 ps=2.58 $ unit
xps12  ps       pbias       src_c  vdd  sky130_fd_pr__pfet_01v8_lvt w=1    l=2    ad=0.29  as=0.29  pd=2.58 ps=2.58 $ unit
xps13  ps       pbias       src_c  vdd  sky130_fd_pr__pfet_01v8_lvt w=1    l=2    ad=0.29  as=0.29  pd=2.58 ps=2.58 $ unit
xps14  ps       pbias       src_c  vdd  sky130_fd_pr__pfet_01v8_lvt w=1    l=2    ad=0.29  as=0.29  pd=2.58 ps=2.58 $ unit
xps15  ps       pbias       src_c  vdd  sky130_fd_pr__pfet_01v8_lvt w=1    l=2    ad=0.29  as=0.29  pd=2.58 ps=2.58 $ unit

xwc0   cpy_0    vss         vdd    vdd  sky130_fd_pr__pfet_01v8     w=2    l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58 $ group switch, drops a few mV
xpc01  nbias    pbias       cpy_0  vdd  sky130_fd_pr__pfet_01v8_lvt w=1    l=2    ad=0.29  as=0.29  pd=2.58 ps=2.58 $ unit
xpc02  nbias    pbias       cpy_0  vdd  sky130_fd_pr__pfet_01v8_lvt w=1    l=2    ad=0.29  as=0.29  pd=2.58 ps=2.58 $ unit
xpc03  nbias    pbias       cpy_0  vdd  sky130_fd_pr__pfet_01v8_lvt w=1    l=2    ad=0.29  as=0.29  pd=2.58 ps=2.58 $ unit
xpc04  nbias    pbias       cpy_0  vdd  sky130_fd_pr__pfet_01v8_lvt w=1    l=2    ad=0.29  as=0.29  pd=2.58 ps=2.58 $ unit
xpc05  nbias    pbias       cpy_0  vdd  sky130_fd_pr__pfet_01v8_lvt w=1    l=2    ad=0.29  as=0.29  pd=2.58 ps=2.58 $ unit
xpc06  nbias    pbias       cpy_0  vdd  sky130_fd_pr__pfet_01v8_lvt w=1    l=2    ad=0.29  as=0.29  pd=2.58 ps=2.58 $ unit
xpc07  nbias    pbias       cpy_0  vdd  sky130_fd_pr__pfet_01v8_lvt w=1    l=2    ad=0.29  as=0.29  pd=2.58 ps=2.58 $ unit
xwca   cpy_a    off_a       vdd    vdd  sky130_fd_pr__pfet_01v8     w=2    l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58 $ group switch, drops a few mV
xpc08  nbias    pbias       cpy_a  vdd  sky130_fd_pr__pfet_01v8_lvt w=1    l=2    ad=0.29  as=0.29  pd=2.58 ps=2.58 $ unit
xwcb   cpy_b    off_b       vdd    vdd  sky130_fd_pr__pfet_01v8     w=2    l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58 $ group switch, drops a few mV
xpc09  nbias    pbias       cpy_b  vdd  sky130_fd_pr__pfet_01v8_lvt w=1    l=2    ad=0.29  as=0.29  pd=2.58 ps=2.58 $ unit
xpc10  nbias    pbias       cpy_b  vdd  sky130_fd_pr__pfet_01v8_lvt w=1    l=2    ad=0.29  as=0.29  pd=2.58 ps=2.58 $ unit
xwcc   cpy_c    off_c       vdd    vdd  sky130_fd_pr__pfet_01v8     w=2    l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58 $ group switch, drops a few mV
xpc11  nbias    pbias       cpy_c  vdd  sky130_fd_pr__pfet_01v8_lvt w=1    l=2    ad=0.29  as=0.29  pd=2.58 ps=2.58 $ unit
xpc12  nbias    pbias       cpy_c  vdd  sky130_fd_pr__pfet_01v8_lvt w=1    l=2    ad=0.29  as=0.29  pd=2.58 ps=2.58 $ unit
xpc13  nbias    pbias       cpy_c  vdd  sky130_fd_pr__pfet_01v8_lvt w=1    l=2    ad=0.29  as=0.29  pd=2.58 ps=2.58 $ unit
xpc14  nbias    pbias       cpy_c  vdd  sky130_fd_pr__pfet_01v8_lvt w=1    l=2    ad=0.29  as=0.29  pd=2.58 ps=2.58 $ unit
xpc15  nbias    pbias       cpy_c  vdd  sky130_fd_pr__pfet_01v8_lvt w=1    l=2    ad=0.29  as=0.29  pd=2.58 ps=2.58 $ unit

* ------------------------------------------------------------------
* Sink mirror
* ------------------------------------------------------------------
xnsk0  nbias    nbias       vss    vss  sky130_fd_pr__nfet_01v8     w=2    l=2    ad=0.58  as=0.58  pd=4.58 ps=4.58 $ long for output resistance, low vgs keeps sink headroom
xnsk1  ns       nbias       vss    vss  sky130_fd_pr__nfet_01v8     w=2    l=2    ad=0.58  as=0.58  pd=4.58 ps=4.58 $ matches xnsk0

* ------------------------------------------------------------------
* Switch drive
* ------------------------------------------------------------------
* The up and dn drivers are the same circuit with the same loads, and
* each ends in a complementary pair forced to cross by a weak latch.
* Steering then happens at the crossings, whatever the switch
* thresholds, so the up and dn pulses come out equally wide.

* gate
* A held preset blocks both switches, so the preset divider alone sets
* vctrl while a forced lead or lag is still latched in the detector.
xpfr1  free_m   preset_fast vdd    vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29  as=0.145 pd=2.58 ps=1.29 $ nor, static control
xpfr2  free     preset_slow free_m vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.145 as=0.29  pd=1.29 ps=2.58 $ nor
xnfr1  free     preset_fast vss    vss  sky130_fd_pr__nfet_01v8     w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ nor
xnfr2  free     preset_slow vss    vss  sky130_fd_pr__nfet_01v8     w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ nor
xpg1   up_n     up          vdd    vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58 $ nand, same as dn side
xpg2   up_n     fast_ok     vdd    vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58 $ nand
xpg7   up_n     free        vdd    vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58 $ nand
xng1   up_n     up          ug     vss  sky130_fd_pr__nfet_01v8     w=1.5  l=0.15 ad=0.435 as=0.22  pd=3.58 ps=1.79 $ stack of three, 3x
xng2   ug       fast_ok     ug2    vss  sky130_fd_pr__nfet_01v8     w=1.5  l=0.15 ad=0.22  as=0.22  pd=1.79 ps=1.79 $ stack of three
xng7   ug2      free        vss    vss  sky130_fd_pr__nfet_01v8     w=1.5  l=0.15 ad=0.22  as=0.435 pd=1.79 ps=3.58 $ stack of three
xpg4   dn_n     dn          vdd    vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58 $ nand, same as up side
xpg5   dn_n     slow_ok     vdd    vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58 $ nand
xpg8   dn_n     free        vdd    vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58 $ nand
xng4   dn_n     dn          dg     vss  sky130_fd_pr__nfet_01v8     w=1.5  l=0.15 ad=0.435 as=0.22  pd=3.58 ps=1.79 $ stack of three, 3x
xng5   dg       slow_ok     dg2    vss  sky130_fd_pr__nfet_01v8     w=1.5  l=0.15 ad=0.22  as=0.22  pd=1.79 ps=1.79 $ stack of three
xng8   dg2      free        vss    vss  sky130_fd_pr__nfet_01v8     w=1.5  l=0.15 ad=0.22  as=0.435 pd=1.79 ps=3.58 $ stack of three

* up split
xpua1  ua1      up_n        vdd    vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58 $ balanced inverter
xnua1  ua1      up_n        vss    vss  sky130_fd_pr__nfet_01v8     w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ balanced inverter
xpua2  ua2      ua1         vdd    vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58 $ balanced inverter
xnua2  ua2      ua1         vss    vss  sky130_fd_pr__nfet_01v8     w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ balanced inverter
xnub0  up_n     vdd         ub1    vss  sky130_fd_pr__nfet_01v8     w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ pass gate, stands in for one inverter delay
xpub0  up_n     vss         ub1    vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58 $ pass gate
xpub2  ub2      ub1         vdd    vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58 $ balanced inverter
xnub2  ub2      ub1         vss    vss  sky130_fd_pr__nfet_01v8     w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ balanced inverter
xpuk1  ua2      ub2         vdd    vdd  sky130_fd_pr__pfet_01v8     w=0.42 l=0.3  ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak latch, aligns the pair
xnuk1  ua2      ub2         vss    vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.3  ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak latch
xpuk2  ub2      ua2         vdd    vdd  sky130_fd_pr__pfet_01v8     w=0.42 l=0.3  ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak latch
xnuk2  ub2      ua2         vss    vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.3  ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak latch
xput   up_t     ua2         vdd    vdd  sky130_fd_pr__pfet_01v8     w=2    l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58 $ sharp edge on the switch gates
xnut   up_t     ua2         vss    vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58 $ sharp edge on the switch gates
xpuc   up_c     ub2         vdd    vdd  sky130_fd_pr__pfet_01v8     w=2    l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58 $ as xput
xnuc   up_c     ub2         vss    vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58 $ as xnut

* dn split, same devices
xpdn1  da1      dn_n        vdd    vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58 $ as xpua1
xndn1  da1      dn_n        vss    vss  sky130_fd_pr__nfet_01v8     w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as xnua1
xpdn2  da2      da1         vdd    vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58 $ as xpua2
xndn2  da2      da1         vss    vss  sky130_fd_pr__nfet_01v8     w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as xnua2
xndb0  dn_n     vdd         db1    vss  sky130_fd_pr__nfet_01v8     w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as xnub0
xpdb0  dn_n     vss         db1    vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58 $ as xpub0
xpdb2  db2      db1         vdd    vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58 $ as xpub2
xndb2  db2      db1         vss    vss  sky130_fd_pr__nfet_01v8     w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as xnub2
xpdk1  da2      db2         vdd    vdd  sky130_fd_pr__pfet_01v8     w=0.42 l=0.3  ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as xpuk1
xndk1  da2      db2         vss    vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.3  ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as xnuk1
xpdk2  db2      da2         vdd    vdd  sky130_fd_pr__pfet_01v8     w=0.42 l=0.3  ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as xpuk2
xndk2  db2      da2         vss    vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.3  ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as xnuk2
xpdt   dn_t     da2         vdd    vdd  sky130_fd_pr__pfet_01v8     w=2    l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58 $ as xput
xndt   dn_t     da2         vss    vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58 $ as xnut
xpdc   dn_c     db2         vdd    vdd  sky130_fd_pr__pfet_01v8     w=2    l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58 $ as xpuc
xndc   dn_c     db2         vss    vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58 $ as xnuc

* ------------------------------------------------------------------
* Steering switches
* ------------------------------------------------------------------
* up_t and dn_t are high while up or dn is asserted. Each driver output
* carries one nfet and one pfet switch gate, real or dummy, so the four
* edges have the same shape.
xnsm   vctrl    up_t        ns     vss  sky130_fd_pr__nfet_01v8_lvt w=1    l=0.15 ad=0.29  as=0.145 pd=2.58 ps=1.29 $ lvt conducts with vctrl at the slow clamp
xnsd   vdum     up_c        ns     vss  sky130_fd_pr__nfet_01v8_lvt w=1    l=0.15 ad=0.29  as=0.145 pd=2.58 ps=1.29 $ matches xnsm
xpsm   vctrl    dn_c        ps     vdd  sky130_fd_pr__pfet_01v8_lvt w=2    l=0.35 ad=0.58  as=0.29  pd=4.58 ps=2.29 $ lvt conducts with vctrl at the fast clamp
xpsd   vdum     dn_t        ps     vdd  sky130_fd_pr__pfet_01v8_lvt w=2    l=0.35 ad=0.58  as=0.29  pd=4.58 ps=2.29 $ matches xpsm
xpul   vdum     up_t        vdum   vdd  sky130_fd_pr__pfet_01v8_lvt w=2    l=0.35 ad=0.58  as=0.58  pd=4.58 ps=4.58 $ gate load, as xpsm
xpucl  vdum     up_c        vdum   vdd  sky130_fd_pr__pfet_01v8_lvt w=2    l=0.35 ad=0.58  as=0.58  pd=4.58 ps=4.58 $ gate load, as xpsd
xndl   vdum     dn_t        vdum   vss  sky130_fd_pr__nfet_01v8_lvt w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58 $ gate load, as xnsd
xndcl  vdum     dn_c        vdum   vss  sky130_fd_pr__nfet_01v8_lvt w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58 $ gate load, as xnsm

* ------------------------------------------------------------------
* Dummy node follower
* ------------------------------------------------------------------
* vdum holds the off current sources at vctrl, so no charge is shared
* when a switch closes. The lvt pair keeps the follower working down to
* the fast clamp level at the slow corner.
xnoa   oa       vctrl       ot     vss  sky130_fd_pr__nfet_01v8_lvt w=4    l=1    ad=1.16  as=0.58  pd=8.58 ps=4.29 $ lvt for input range, long for gain and offset
xnob   vdum     vdum        ot     vss  sky130_fd_pr__nfet_01v8_lvt w=4    l=1    ad=1.16  as=0.58  pd=8.58 ps=4.29 $ matches xnoa
xpoa   oa       oa          vdd    vdd  sky130_fd_pr__pfet_01v8_lvt w=2    l=2    ad=0.58  as=0.58  pd=4.58 ps=4.58 $ long load for gain
xpob   vdum     oa          vdd    vdd  sky130_fd_pr__pfet_01v8_lvt w=2    l=2    ad=0.58  as=0.58  pd=4.58 ps=4.58 $ matches xpoa
xnot   ot       nbias       vss    vss  sky130_fd_pr__nfet_01v8     w=2    l=2    ad=0.58  as=0.58  pd=4.58 ps=4.58 $ equal to the pump current, scales with band
xcdum  vdum   vss    sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pF holds vdum through an unbalanced pulse

* ------------------------------------------------------------------
* Comparator bias
* ------------------------------------------------------------------
* The clamps take a few uA of their own from a kit resistor, so their
* speed holds in every band and with vbn at the floor.
xrcb   vdd    cbn    vss  sky130_fd_pr__res_xhigh_po_0p35 l=50 $ about 290 kohm, 4 uA
xncb   cbn      cbn         vss    vss  sky130_fd_pr__nfet_01v8     w=1    l=2    ad=0.29  as=0.29  pd=2.58 ps=2.58 $ long for matching with the tails
xncp   cbp      cbn         vss    vss  sky130_fd_pr__nfet_01v8     w=1    l=2    ad=0.29  as=0.29  pd=2.58 ps=2.58 $ copies xncb into the pfet diode
xpcp   cbp      cbp         vdd    vdd  sky130_fd_pr__pfet_01v8_lvt w=2    l=2    ad=0.58  as=0.58  pd=4.58 ps=4.58 $ pfet diode for the fast tail

* ------------------------------------------------------------------
* Clamp comparators
* ------------------------------------------------------------------
* Fast side: out fb falls when vctrl is below the fast clamp tap. The
* pfet pair puts its gate charge on the vdd-referenced tail, not on vss.
xpft   ft       cbp         vdd    vdd  sky130_fd_pr__pfet_01v8_lvt w=2    l=2    ad=0.58  as=0.58  pd=4.58 ps=4.58 $ copy of xpcp, about 4 uA
xpfa   fa       vctrl       ft     vdd  sky130_fd_pr__pfet_01v8_lvt w=1    l=1    ad=0.29  as=0.145 pd=2.58 ps=1.29 $ lvt keeps the tail saturated, 1 um2 for about 5 mV offset
xpfb   fb       divf        ft     vdd  sky130_fd_pr__pfet_01v8_lvt w=1    l=1    ad=0.29  as=0.145 pd=2.58 ps=1.29 $ matches xpfa
xnfa   fa       fa          vss    vss  sky130_fd_pr__nfet_01v8     w=1    l=1    ad=0.29  as=0.29  pd=2.58 ps=2.58 $ mirror load
xnfb   fb       fa          vss    vss  sky130_fd_pr__nfet_01v8     w=1    l=1    ad=0.29  as=0.29  pd=2.58 ps=2.58 $ matches xnfa
xpfi   fast_hit fb          vdd    vdd  sky130_fd_pr__pfet_01v8     w=0.42 l=0.3  ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak pullup, fb high sits below vdd
xnfi   fast_hit fb          vss    vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58 $ strong pulldown
xpfo   fast_ok  fast_hit    vdd    vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58 $ restoring inverter
xnfo   fast_ok  fast_hit    vss    vss  sky130_fd_pr__nfet_01v8     w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ restoring inverter

* Slow side: out sb rises when vctrl is above the slow clamp tap
xnst   st       cbn         vss    vss  sky130_fd_pr__nfet_01v8     w=1    l=2    ad=0.29  as=0.29  pd=2.58 ps=2.58 $ copy of xncb, about 4 uA
xnsa   sa       vctrl       st     vss  sky130_fd_pr__nfet_01v8     w=1    l=1    ad=0.29  as=0.145 pd=2.58 ps=1.29 $ 1 um2 for about 5 mV offset
xnsb   sb       divs        st     vss  sky130_fd_pr__nfet_01v8     w=1    l=1    ad=0.29  as=0.145 pd=2.58 ps=1.29 $ matches xnsa
xpsa   sa       sa          vdd    vdd  sky130_fd_pr__pfet_01v8     w=1    l=1    ad=0.29  as=0.29  pd=2.58 ps=2.58 $ mirror load
xpsb   sb       sa          vdd    vdd  sky130_fd_pr__pfet_01v8     w=1    l=1    ad=0.29  as=0.29  pd=2.58 ps=2.58 $ matches xpsa
xpsi   slow_ok  sb          vdd    vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58 $ strong pullup, sb low sits above vss
xnsi   slow_ok  sb          vss    vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.3  ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak pulldown

* rail = not fast_ok or not slow_ok
xprl1  rail     fast_ok     vdd    vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58 $ nand, drives one latch input
xprl2  rail     slow_ok     vdd    vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58 $ nand
xnrl1  rail     fast_ok     rl     vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29  as=0.145 pd=2.58 ps=1.29 $ series pair
xnrl2  rl       slow_ok     vss    vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.145 as=0.29  pd=1.29 ps=2.58 $ series pair

* ------------------------------------------------------------------
* Preset switches
* ------------------------------------------------------------------
xppfi  pf_n     preset_fast vdd    vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58 $ static control
xnpfi  pf_n     preset_fast vss    vss  sky130_fd_pr__nfet_01v8     w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ static control
xnpf   vctrl    preset_fast vfp    vss  sky130_fd_pr__nfet_01v8     w=2    l=0.3  ad=0.58  as=0.58  pd=4.58 ps=4.58 $ 2x min L cuts off leakage at 125 C
xppf   vctrl    pf_n        vfp    vdd  sky130_fd_pr__pfet_01v8_lvt w=4    l=0.35 ad=1.16  as=1.16  pd=8.58 ps=8.58 $ lvt conducts at the slow preset, where the nfet is weak
xppsi  ps_n     preset_slow vdd    vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58 $ static control
xnpsi  ps_n     preset_slow vss    vss  sky130_fd_pr__nfet_01v8     w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ static control
xnps   vctrl    preset_slow vsp    vss  sky130_fd_pr__nfet_01v8     w=2    l=0.3  ad=0.58  as=0.58  pd=4.58 ps=4.58 $ as xnpf
xpps   vctrl    ps_n        vsp    vdd  sky130_fd_pr__pfet_01v8_lvt w=4    l=0.35 ad=1.16  as=1.16  pd=8.58 ps=8.58 $ as xppf

* ------------------------------------------------------------------
* Level divider
* ------------------------------------------------------------------
* 40 units of about 1 kohm give 45 mV a unit at 1.8 V, and the largest
* tap resistance of 10 kohm settles 1.5 pF to 2 mV inside 100 ns.
* A level is retuned by moving its connection below.
xr01   div01  vss    vss  sky130_fd_pr__res_high_po_0p69 l=1 $ unit
xr02   div02  div01  vss  sky130_fd_pr__res_high_po_0p69 l=1
xr03   div03  div02  vss  sky130_fd_pr__res_high_po_0p69 l=1
xr04   div04  div03  vss  sky130_fd_pr__res_high_po_0p69 l=1
xr05   div05  div04  vss  sky130_fd_pr__res_high_po_0p69 l=1
xr06   div06  div05  vss  sky130_fd_pr__res_high_po_0p69 l=1
xr07   div07  div06  vss  sky130_fd_pr__res_high_po_0p69 l=1
xr08   div08  div07  vss  sky130_fd_pr__res_high_po_0p69 l=1
xr09   div09  div08  vss  sky130_fd_pr__res_high_po_0p69 l=1
xr10   div10  div09  vss  sky130_fd_pr__res_high_po_0p69 l=1
xr11   div11  div10  vss  sky130_fd_pr__res_high_po_0p69 l=1
xr12   div12  div11  vss  sky130_fd_pr__res_high_po_0p69 l=1
xr13   div13  div12  vss  sky130_fd_pr__res_high_po_0p69 l=1
xr14   divf   div13  vss  sky130_fd_pr__res_high_po_0p69 l=1
xr15   vfp    divf   vss  sky130_fd_pr__res_high_po_0p69 l=1
xr16   div16  vfp    vss  sky130_fd_pr__res_high_po_0p69 l=1
xr17   div17  div16  vss  sky130_fd_pr__res_high_po_0p69 l=1
xr18   div18  div17  vss  sky130_fd_pr__res_high_po_0p69 l=1
xr19   div19  div18  vss  sky130_fd_pr__res_high_po_0p69 l=1
xr20   div20  div19  vss  sky130_fd_pr__res_high_po_0p69 l=1
xr21   div21  div20  vss  sky130_fd_pr__res_high_po_0p69 l=1
xr22   div22  div21  vss  sky130_fd_pr__res_high_po_0p69 l=1
xr23   vsp    div22  vss  sky130_fd_pr__res_high_po_0p69 l=1
xr24   divs   vsp    vss  sky130_fd_pr__res_high_po_0p69 l=1
xr25   div25  divs   vss  sky130_fd_pr__res_high_po_0p69 l=1
xr26   div26  div25  vss  sky130_fd_pr__res_high_po_0p69 l=1
xr27   div27  div26  vss  sky130_fd_pr__res_high_po_0p69 l=1
xr28   div28  div27  vss  sky130_fd_pr__res_high_po_0p69 l=1
xr29   div29  div28  vss  sky130_fd_pr__res_high_po_0p69 l=1
xr30   div30  div29  vss  sky130_fd_pr__res_high_po_0p69 l=1
xr31   div31  div30  vss  sky130_fd_pr__res_high_po_0p69 l=1
xr32   div32  div31  vss  sky130_fd_pr__res_high_po_0p69 l=1
xr33   div33  div32  vss  sky130_fd_pr__res_high_po_0p69 l=1
xr34   div34  div33  vss  sky130_fd_pr__res_high_po_0p69 l=1
xr35   div35  div34  vss  sky130_fd_pr__res_high_po_0p69 l=1
xr36   div36  div35  vss  sky130_fd_pr__res_high_po_0p69 l=1
xr37   div37  div36  vss  sky130_fd_pr__res_high_po_0p69 l=1
xr38   div38  div37  vss  sky130_fd_pr__res_high_po_0p69 l=1
xr39   div39  div38  vss  sky130_fd_pr__res_high_po_0p69 l=1
xr40   vdd    div39  vss  sky130_fd_pr__res_high_po_0p69 l=1

* ------------------------------------------------------------------
* Wire estimates
* ------------------------------------------------------------------
cw_en_a      en_a      vss  0.5f
cw_da        da        vss  0.5f
cw_en_b      en_b      vss  0.5f
cw_dc        dc        vss  0.5f
cw_en_c      en_c      vss  0.5f
cw_off_a     off_a     vss  0.5f
cw_off_b     off_b     vss  0.5f
cw_off_c     off_c     vss  0.5f
cw_pbias     pbias     vss  2f
cw_src_0     src_0     vss  0.5f
cw_ps        ps        vss  0.5f
cw_src_a     src_a     vss  0.5f
cw_src_b     src_b     vss  0.5f
cw_src_c     src_c     vss  0.5f
cw_cpy_0     cpy_0     vss  0.5f
cw_nbias     nbias     vss  1f
cw_cpy_a     cpy_a     vss  0.5f
cw_cpy_b     cpy_b     vss  0.5f
cw_cpy_c     cpy_c     vss  0.5f
cw_ns        ns        vss  0.5f
cw_up_n      up_n      vss  0.5f
cw_fast_ok   fast_ok   vss  1f
cw_free      free      vss  1f
cw_free_m    free_m    vss  0.3f
cw_ug2       ug2       vss  0.3f
cw_dg2       dg2       vss  0.3f
cw_ug        ug        vss  0.5f
cw_dn_n      dn_n      vss  0.5f
cw_slow_ok   slow_ok   vss  1f
cw_dg        dg        vss  0.5f
cw_ua1       ua1       vss  0.5f
cw_ua2       ua2       vss  0.5f
cw_ub1       ub1       vss  0.5f
cw_ub2       ub2       vss  0.5f
cw_up_t      up_t      vss  1f
cw_up_c      up_c      vss  1f
cw_da1       da1       vss  0.5f
cw_da2       da2       vss  0.5f
cw_db1       db1       vss  0.5f
cw_db2       db2       vss  0.5f
cw_dn_t      dn_t      vss  1f
cw_dn_c      dn_c      vss  1f
cw_vdum      vdum      vss  2f
cw_oa        oa        vss  0.5f
cw_ot        ot        vss  0.5f
cw_cbn       cbn       vss  1f
cw_cbp       cbp       vss  1f
cw_ft        ft        vss  0.5f
cw_fa        fa        vss  0.5f
cw_fb        fb        vss  0.5f
cw_divf      divf      vss  0.3f
cw_fast_hit  fast_hit  vss  0.5f
cw_st        st        vss  0.5f
cw_sa        sa        vss  0.5f
cw_sb        sb        vss  0.5f
cw_divs      divs      vss  0.3f
cw_rl        rl        vss  0.5f
cw_pf_n      pf_n      vss  0.5f
cw_vfp       vfp       vss  0.3f
cw_ps_n      ps_n      vss  0.5f
cw_vsp       vsp       vss  0.3f
cw_div01     div01     vss  0.3f
cw_div02     div02     vss  0.3f
cw_div03     div03     vss  0.3f
cw_div04     div04     vss  0.3f
cw_div05     div05     vss  0.3f
cw_div06     div06     vss  0.3f
cw_div07     div07     vss  0.3f
cw_div08     div08     vss  0.3f
cw_div09     div09     vss  0.3f
cw_div10     div10     vss  0.3f
cw_div11     div11     vss  0.3f
cw_div12     div12     vss  0.3f
cw_div13     div13     vss  0.3f
cw_div16     div16     vss  0.3f
cw_div17     div17     vss  0.3f
cw_div18     div18     vss  0.3f
cw_div19     div19     vss  0.3f
cw_div20     div20     vss  0.3f
cw_div21     div21     vss  0.3f
cw_div22     div22     vss  0.3f
cw_div25     div25     vss  0.3f
cw_div26     div26     vss  0.3f
cw_div27     div27     vss  0.3f
cw_div28     div28     vss  0.3f
cw_div29     div29     vss  0.3f
cw_div30     div30     vss  0.3f
cw_div31     div31     vss  0.3f
cw_div32     div32     vss  0.3f
cw_div33     div33     vss  0.3f
cw_div34     div34     vss  0.3f
cw_div35     div35     vss  0.3f
cw_div36     div36     vss  0.3f
cw_div37     div37     vss  0.3f
cw_div38     div38     vss  0.3f
cw_div39     div39     vss  0.3f

.ends cp_sb
