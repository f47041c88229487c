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
* xnref has the cell tail's length and 0.26 of its width. Its current
* sets 13 pfet units in xpu, so band 0's 15 units carry about 0.24
* I_tail. With C_loop in dll_core it sets the loop gain, taken from the
* detector's charge per unit of skew with up and dn loaded as in
* dll_core, 1.7 to 2.2 times the held current: W 1.3 with 1.8 pF gives g
* from 0.114 a cycle at ss to 0.307 at ff (bench model), inside the
* bandwidth window of f_ref/100 to f_ref/20. At W 1.05 the static error
* that the leakage on vctrl leaves in band 0 at ss rose to 31 ps there.
xnref  pbias    vbn         vss    vss  sky130_fd_pr__nfet_01v8     w=1.3  l=0.5  ad=0.377 as=0.377 pd=3.18 ps=3.18 $ same L as the cell tail, W sets the loop gain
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
* alike. The source leg feeds the pump, the copy leg sets the sink
* current.
xws0   src_0    vss         vdd    vdd  sky130_fd_pr__pfet_01v8     w=2    l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58 $ group switch, drops a few mV
xps01  src_d    pbias       src_0  vdd  sky130_fd_pr__pfet_01v8_lvt w=1    l=2    ad=0.29  as=0.29  pd=2.58 ps=2.58 $ unit
xps02  src_d    pbias       src_0  vdd  sky130_fd_pr__pfet_01v8_lvt w=1    l=2    ad=0.29  as=0.29  pd=2.58 ps=2.58 $ unit
xps03  src_d    pbias       src_0  vdd  sky130_fd_pr__pfet_01v8_lvt w=1    l=2    ad=0.29  as=0.29  pd=2.58 ps=2.58 $ unit
xps04  src_d    pbias       src_0  vdd  sky130_fd_pr__pfet_01v8_lvt w=1    l=2    ad=0.29  as=0.29  pd=2.58 ps=2.58 $ unit
xps05  src_d    pbias       src_0  vdd  sky130_fd_pr__pfet_01v8_lvt w=1    l=2    ad=0.29  as=0.29  pd=2.58 ps=2.58 $ unit
xps06  src_d    pbias       src_0  vdd  sky130_fd_pr__pfet_01v8_lvt w=1    l=2    ad=0.29  as=0.29  pd=2.58 ps=2.58 $ unit
xps07  src_d    pbias       src_0  vdd  sky130_fd_pr__pfet_01v8_lvt w=1    l=2    ad=0.29  as=0.29  pd=2.58 ps=2.58 $ unit
xwsa   src_a    off_a       vdd    vdd  sky130_fd_pr__pfet_01v8     w=2    l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58 $ group switch, drops a few mV
xps08  src_d    pbias       src_a  vdd  sky130_fd_pr__pfet_01v8_lvt w=1    l=2    ad=0.29  as=0.29  pd=2.58 ps=2.58 $ unit
xwsb   src_b    off_b       vdd    vdd  sky130_fd_pr__pfet_01v8     w=2    l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58 $ group switch, drops a few mV
xps09  src_d    pbias       src_b  vdd  sky130_fd_pr__pfet_01v8_lvt w=1    l=2    ad=0.29  as=0.29  pd=2.58 ps=2.58 $ unit
xps10  src_d    pbias       src_b  vdd  sky130_fd_pr__pfet_01v8_lvt w=1    l=2    ad=0.29  as=0.29  pd=2.58 ps=2.58 $ unit
xwsc   src_c    off_c       vdd    vdd  sky130_fd_pr__pfet_01v8     w=2    l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58 $ group switch, drops a few mV
xps11  src_d    pbias       src_c  vdd  sky130_fd_pr__pfet_01v8_lvt w=1    l=2    ad=0.29  as=0.29  pd=2.58 ps=2.58 $ unit
xps12  src_d    pbias       src_c  vdd  sky130_fd_pr__pfet_01v8_lvt w=1    l=2    ad=0.29  as=0.29  pd=2.58 ps=2.58 $ unit
xps13  src_d    pbias       src_c  vdd  sky130_fd_pr__pfet_01v8_lvt w=1    l=2    ad=0.29  as=0.29  pd=2.58 ps=2.58 $ unit
xps14  src_d    pbias       src_c  vdd  sky130_fd_pr__pfet_01v8_lvt w=1    l=2    ad=0.29  as=0.29  pd=2.58 ps=2.58 $ unit
xps15  src_d    pbias       src_c  vdd  sky130_fd_pr__pfet_01v8_lvt w=1    l=2    ad=0.29  as=0.29  pd=2.58 ps=2.58 $ unit

xwc0   cpy_0    vss         vdd    vdd  sky130_fd_pr__pfet_01v8     w=2    l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58 $ group switch, drops a few mV
xpc01  copy_d   pbias       cpy_0  vdd  sky130_fd_pr__pfet_01v8_lvt w=1    l=2    ad=0.29  as=0.29  pd=2.58 ps=2.58 $ unit
xpc02  copy_d   pbias       cpy_0  vdd  sky130_fd_pr__pfet_01v8_lvt w=1    l=2    ad=0.29  as=0.29  pd=2.58 ps=2.58 $ unit
xpc03  copy_d   pbias       cpy_0  vdd  sky130_fd_pr__pfet_01v8_lvt w=1    l=2    ad=0.29  as=0.29  pd=2.58 ps=2.58 $ unit
xpc04  copy_d   pbias       cpy_0  vdd  sky130_fd_pr__pfet_01v8_lvt w=1    l=2    ad=0.29  as=0.29  pd=2.58 ps=2.58 $ unit
xpc05  copy_d   pbias       cpy_0  vdd  sky130_fd_pr__pfet_01v8_lvt w=1    l=2    ad=0.29  as=0.29  pd=2.58 ps=2.58 $ unit
xpc06  copy_d   pbias       cpy_0  vdd  sky130_fd_pr__pfet_01v8_lvt w=1    l=2    ad=0.29  as=0.29  pd=2.58 ps=2.58 $ unit
xpc07  copy_d   pbias       cpy_0  vdd  sky130_fd_pr__pfet_01v8_lvt w=1    l=2    ad=0.29  as=0.29  pd=2.58 ps=2.58 $ unit
xwca   cpy_a    off_a       vdd    vdd  sky130_fd_pr__pfet_01v8     w=2    l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58 $ group switch, drops a few mV
xpc08  copy_d   pbias       cpy_a  vdd  sky130_fd_pr__pfet_01v8_lvt w=1    l=2    ad=0.29  as=0.29  pd=2.58 ps=2.58 $ unit
xwcb   cpy_b    off_b       vdd    vdd  sky130_fd_pr__pfet_01v8     w=2    l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58 $ group switch, drops a few mV
xpc09  copy_d   pbias       cpy_b  vdd  sky130_fd_pr__pfet_01v8_lvt w=1    l=2    ad=0.29  as=0.29  pd=2.58 ps=2.58 $ unit
xpc10  copy_d   pbias       cpy_b  vdd  sky130_fd_pr__pfet_01v8_lvt w=1    l=2    ad=0.29  as=0.29  pd=2.58 ps=2.58 $ unit
xwcc   cpy_c    off_c       vdd    vdd  sky130_fd_pr__pfet_01v8     w=2    l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58 $ group switch, drops a few mV
xpc11  copy_d   pbias       cpy_c  vdd  sky130_fd_pr__pfet_01v8_lvt w=1    l=2    ad=0.29  as=0.29  pd=2.58 ps=2.58 $ unit
xpc12  copy_d   pbias       cpy_c  vdd  sky130_fd_pr__pfet_01v8_lvt w=1    l=2    ad=0.29  as=0.29  pd=2.58 ps=2.58 $ unit
xpc13  copy_d   pbias       cpy_c  vdd  sky130_fd_pr__pfet_01v8_lvt w=1    l=2    ad=0.29  as=0.29  pd=2.58 ps=2.58 $ unit
xpc14  copy_d   pbias       cpy_c  vdd  sky130_fd_pr__pfet_01v8_lvt w=1    l=2    ad=0.29  as=0.29  pd=2.58 ps=2.58 $ unit
xpc15  copy_d   pbias       cpy_c  vdd  sky130_fd_pr__pfet_01v8_lvt w=1    l=2    ad=0.29  as=0.29  pd=2.58 ps=2.58 $ unit

* ------------------------------------------------------------------
* Sink and copy leg
* ------------------------------------------------------------------
* The copy leg repeats the source leg, the steering switches and the
* sink in series, with its middle node copy_out in place of vctrl. The
* amplifier below sets nbias so that copy_out sits at vctrl, so the
* source and sink devices of both legs see the drain voltages of the
* pump's own legs at any vctrl, and the sink current equals the source
* current.
xpse   ps       dn_off      src_d  vdd  sky130_fd_pr__pfet_01v8     w=2    l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58 $ source enable, drain side so the units keep their bias while off
xpce   copy_p   vss         copy_d vdd  sky130_fd_pr__pfet_01v8     w=2    l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58 $ always on, matches xpse
xpcr   copy_out vss         copy_p vdd  sky130_fd_pr__pfet_01v8_lvt w=0.5  l=0.35 ad=0.145 as=0.075 pd=1.58 ps=0.79 $ always on, matches xpsm
xncr   copy_out vdd         copy_n vss  sky130_fd_pr__nfet_01v8_lvt w=0.5  l=0.15 ad=0.145 as=0.075 pd=1.58 ps=0.79 $ always on, matches xnsm
xncs   copy_n   vdd         sink_c vss  sky130_fd_pr__nfet_01v8     w=4    l=0.15 ad=1.16  as=1.16  pd=8.58 ps=8.58 $ always on, matches xnse
xnsk0  sink_c   nbias       vss    vss  sky130_fd_pr__nfet_01v8     w=6    l=2    ad=1.74  as=1.74  pd=12.6 ps=12.6 $ long for matching, wide to stay saturated at the fast clamp at ss
xnse   ns       up_on       sink_d vss  sky130_fd_pr__nfet_01v8     w=4    l=0.15 ad=1.16  as=1.16  pd=8.58 ps=8.58 $ sink enable, drain side so nbias sees no step
xnsk1  sink_d   nbias       vss    vss  sky130_fd_pr__nfet_01v8     w=6    l=2    ad=1.74  as=1.74  pd=12.6 ps=12.6 $ matches xnsk0

* ------------------------------------------------------------------
* Switch enables
* ------------------------------------------------------------------
* The clamps and presets gate the pump currents with series switches at
* the drains of the source units and the sink (xpse, xnse), so the pulse
* path holds no static gate. A held preset blocks both legs, so the
* preset divider alone sets vctrl while a forced lead or lag is still
* latched in the detector. On the supply side the switches kicked pbias
* and nbias when they closed, and the first forced cycle after a preset
* fell short.
xpfr1  free_m   preset_fast vdd    vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29  as=0.145 pd=2.58 ps=1.29 $ nor, static control
xpfr2  free     preset_slow free_m vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.145 as=0.29  pd=1.29 ps=2.58 $ nor
xnfr1  free     preset_fast vss    vss  sky130_fd_pr__nfet_01v8     w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ nor
xnfr2  free     preset_slow vss    vss  sky130_fd_pr__nfet_01v8     w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ nor
xpue1  up_off   fast_ok     vdd    vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58 $ nand, static control
xpue2  up_off   free        vdd    vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58 $ nand
xnue1  up_off   fast_ok     ue     vss  sky130_fd_pr__nfet_01v8     w=0.5  l=0.15 ad=0.145 as=0.075 pd=1.58 ps=0.79 $ series pair
xnue2  ue       free        vss    vss  sky130_fd_pr__nfet_01v8     w=0.5  l=0.15 ad=0.075 as=0.145 pd=0.79 ps=1.58 $ series pair
xpue3  up_on    up_off      vdd    vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58 $ static logic
xnue3  up_on    up_off      vss    vss  sky130_fd_pr__nfet_01v8     w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ static logic
xpde1  dn_off   slow_ok     vdd    vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58 $ nand, static control
xpde2  dn_off   free        vdd    vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58 $ nand
xnde1  dn_off   slow_ok     de     vss  sky130_fd_pr__nfet_01v8     w=0.5  l=0.15 ad=0.145 as=0.075 pd=1.58 ps=0.79 $ series pair
xnde2  de       free        vss    vss  sky130_fd_pr__nfet_01v8     w=0.5  l=0.15 ad=0.075 as=0.145 pd=0.79 ps=1.58 $ series pair

* ------------------------------------------------------------------
* Switch drive
* ------------------------------------------------------------------
* The up and dn drivers are the same circuit with the same loads, apart
* from their output stages. An input inverter isolates the detector.
* From its output the true side runs through a pass gate and an
* inverter and the complement through two inverters, and a small latch
* on the outputs pulls the two crossings together. The pulse path holds
* no static gate, and each stage drives at least as much gate as wire,
* so the detector's reset overlap passes with several fF of wiring on
* every node.
*
* The output stages are skewed in opposite senses, up's with a weak
* pull-down and dn's with a weak pull-up. With equal stages the
* extracted pump lost source charge at the fast preset, 17.6 ps at tt in
* band 3. A weaker up pull-down moves the slow preset's error down more
* than the fast one's, and a weaker dn pull-up moves both up, so the
* two set the fast and slow presets' errors about equal.

* up
xpui   ui       up          vdd    vdd  sky130_fd_pr__pfet_01v8     w=6     l=0.15  ad=1.74  as=1.74  pd=12.6 ps=12.6 $ input inverter, drives both paths and their wire
xnui   ui       up          vss    vss  sky130_fd_pr__nfet_01v8     w=3     l=0.15  ad=0.87  as=0.87  pd=6.58 ps=6.58 $ input inverter
xpua1  ua1      ui          vdd    vdd  sky130_fd_pr__pfet_01v8     w=6     l=0.15  ad=1.74  as=1.74  pd=12.6 ps=12.6 $ complement side, as fast as the pass gate with its driver
xnua1  ua1      ui          vss    vss  sky130_fd_pr__nfet_01v8     w=3     l=0.15  ad=0.87  as=0.87  pd=6.58 ps=6.58 $ complement side
xnub0  ui       vdd         ub1    vss  sky130_fd_pr__nfet_01v8     w=1.5   l=0.15  ad=0.435 as=0.435 pd=3.58 ps=3.58 $ pass gate, stands in for one inverter delay
xpub0  ui       vss         ub1    vdd  sky130_fd_pr__pfet_01v8     w=3     l=0.15  ad=0.87  as=0.87  pd=6.58 ps=6.58 $ pass gate
xput   up_t     ub1         vdd    vdd  sky130_fd_pr__pfet_01v8     w=6     l=0.15  ad=1.74  as=1.74  pd=12.6 ps=12.6 $ sharp rising edge on the switch gates and their wire
xnut   up_t     ub1         vss    vss  sky130_fd_pr__nfet_01v8     w=1     l=0.15  ad=0.29  as=0.29  pd=2.58 ps=2.58 $ a sixth of xput, sized on the extracted pump at every corner
xpuc   up_c     ua1         vdd    vdd  sky130_fd_pr__pfet_01v8     w=6     l=0.15  ad=1.74  as=1.74  pd=12.6 ps=12.6 $ as xput
xnuc   up_c     ua1         vss    vss  sky130_fd_pr__nfet_01v8     w=1     l=0.15  ad=0.29  as=0.29  pd=2.58 ps=2.58 $ as xnut
xpuk1  up_t     up_c        vdd    vdd  sky130_fd_pr__pfet_01v8     w=1.2   l=0.15  ad=0.348 as=0.348 pd=2.98 ps=2.98 $ latch, a fifth of the output stage, aligns the crossing
xnuk1  up_t     up_c        vss    vss  sky130_fd_pr__nfet_01v8     w=0.6   l=0.15  ad=0.174 as=0.174 pd=1.78 ps=1.78 $ latch
xpuk2  up_c     up_t        vdd    vdd  sky130_fd_pr__pfet_01v8     w=1.2   l=0.15  ad=0.348 as=0.348 pd=2.98 ps=2.98 $ latch
xnuk2  up_c     up_t        vss    vss  sky130_fd_pr__nfet_01v8     w=0.6   l=0.15  ad=0.174 as=0.174 pd=1.78 ps=1.78 $ latch

* dn, same devices
xpdi   di       dn          vdd    vdd  sky130_fd_pr__pfet_01v8     w=6     l=0.15  ad=1.74  as=1.74  pd=12.6 ps=12.6 $ as xpui
xndi   di       dn          vss    vss  sky130_fd_pr__nfet_01v8     w=3     l=0.15  ad=0.87  as=0.87  pd=6.58 ps=6.58 $ as xnui
xpdn1  da1      di          vdd    vdd  sky130_fd_pr__pfet_01v8     w=6     l=0.15  ad=1.74  as=1.74  pd=12.6 ps=12.6 $ as xpua1
xndn1  da1      di          vss    vss  sky130_fd_pr__nfet_01v8     w=3     l=0.15  ad=0.87  as=0.87  pd=6.58 ps=6.58 $ as xnua1
xndb0  di       vdd         db1    vss  sky130_fd_pr__nfet_01v8     w=1.5   l=0.15  ad=0.435 as=0.435 pd=3.58 ps=3.58 $ as xnub0
xpdb0  di       vss         db1    vdd  sky130_fd_pr__pfet_01v8     w=3     l=0.15  ad=0.87  as=0.87  pd=6.58 ps=6.58 $ as xpub0
xpdt   dn_t     db1         vdd    vdd  sky130_fd_pr__pfet_01v8     w=3     l=0.15  ad=0.87  as=0.87  pd=6.58 ps=6.58 $ two thirds of xndt, sized on the extracted pump at every corner
xndt   dn_t     db1         vss    vss  sky130_fd_pr__nfet_01v8     w=4.5   l=0.15  ad=1.3   as=1.3   pd=9.58 ps=9.58 $ sharp falling edge on the switch gates and their wire
xpdc   dn_c     da1         vdd    vdd  sky130_fd_pr__pfet_01v8     w=3     l=0.15  ad=0.87  as=0.87  pd=6.58 ps=6.58 $ as xpdt
xndc   dn_c     da1         vss    vss  sky130_fd_pr__nfet_01v8     w=4.5   l=0.15  ad=1.3   as=1.3   pd=9.58 ps=9.58 $ as xndt
xpdk1  dn_t     dn_c        vdd    vdd  sky130_fd_pr__pfet_01v8     w=1.2   l=0.15  ad=0.348 as=0.348 pd=2.98 ps=2.98 $ as xpuk1
xndk1  dn_t     dn_c        vss    vss  sky130_fd_pr__nfet_01v8     w=0.6   l=0.15  ad=0.174 as=0.174 pd=1.78 ps=1.78 $ as xnuk1
xpdk2  dn_c     dn_t        vdd    vdd  sky130_fd_pr__pfet_01v8     w=1.2   l=0.15  ad=0.348 as=0.348 pd=2.98 ps=2.98 $ as xpuk2
xndk2  dn_c     dn_t        vss    vss  sky130_fd_pr__nfet_01v8     w=0.6   l=0.15  ad=0.174 as=0.174 pd=1.78 ps=1.78 $ as xnuk2

* ------------------------------------------------------------------
* Steering switches
* ------------------------------------------------------------------
* up_t and dn_t are high while up or dn is asserted. Each driver output
* carries one nfet and one pfet switch gate, real or dummy, so the four
* edges have the same shape. At W 0.5 the switches' gate charge, moved by
* every edge, sets less fixed charge than at W 1 and 2 (design failures
* section 16.11). The pfet pair then drops enough at the fast clamp at ss
* to take the source leg's current from 28.5 to 24.6 uA in band 0, and the
* copy leg's switches follow them, so the legs still match.
xnsm   vctrl    up_t        ns     vss  sky130_fd_pr__nfet_01v8_lvt w=0.5  l=0.15 ad=0.145 as=0.075 pd=1.58 ps=0.79 $ lvt conducts at the slow clamp at ss, narrow for little gate charge
xnsd   vdum     up_c        ns     vss  sky130_fd_pr__nfet_01v8_lvt w=0.5  l=0.15 ad=0.145 as=0.075 pd=1.58 ps=0.79 $ matches xnsm
xpsm   vctrl    dn_c        ps     vdd  sky130_fd_pr__pfet_01v8_lvt w=0.5  l=0.35 ad=0.145 as=0.075 pd=1.58 ps=0.79 $ lvt conducts at the fast clamp at ss, narrow for little gate charge
xpsd   vdum     dn_t        ps     vdd  sky130_fd_pr__pfet_01v8_lvt w=0.5  l=0.35 ad=0.145 as=0.075 pd=1.58 ps=0.79 $ matches xpsm
xpul   vdum     up_t        vdum   vdd  sky130_fd_pr__pfet_01v8_lvt w=0.5  l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ gate load, as xpsm
xpucl  vdum     up_c        vdum   vdd  sky130_fd_pr__pfet_01v8_lvt w=0.5  l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ gate load, as xpsd
xndl   vdum     dn_t        vdum   vss  sky130_fd_pr__nfet_01v8_lvt w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ gate load, as xnsd
xndcl  vdum     dn_c        vdum   vss  sky130_fd_pr__nfet_01v8_lvt w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ gate load, as xnsm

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
xnot   ot       nbias       vss    vss  sky130_fd_pr__nfet_01v8     w=6    l=2    ad=1.74  as=1.74  pd=12.6 ps=12.6 $ equal to the pump current, scales with band
xcdum  vdum   vss    sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pF holds vdum through an unbalanced pulse

* ------------------------------------------------------------------
* Sink amplifier
* ------------------------------------------------------------------
* A single stage with xnsk0 as its second stage, Miller compensated
* across xnsk0 with a series resistor. Without the resistor the loop
* rang for over 40 ns after a vctrl ramp at tt. The resistor is a pass
* gate, because the kit's poly resistor on the capacitor's floating node
* overflowed its voltage term while ngspice searched for an operating
* point. The tail comes from the
* comparator bias and not from nbias, so the loop starts with nbias at
* either rail.
xnma   amp_d    copy_out    amp_t  vss  sky130_fd_pr__nfet_01v8_lvt w=4    l=1    ad=1.16  as=0.58  pd=8.58 ps=4.29 $ lvt for input range down to the fast clamp at ss
xnmb   nbias    vctrl       amp_t  vss  sky130_fd_pr__nfet_01v8_lvt w=4    l=1    ad=1.16  as=0.58  pd=8.58 ps=4.29 $ matches xnma
xpma   amp_d    amp_d       vdd    vdd  sky130_fd_pr__pfet_01v8_lvt w=2    l=2    ad=0.58  as=0.58  pd=4.58 ps=4.58 $ long load for gain
xpmb   nbias    amp_d       vdd    vdd  sky130_fd_pr__pfet_01v8_lvt w=2    l=2    ad=0.58  as=0.58  pd=4.58 ps=4.58 $ matches xpma
xnmt   amp_t    cbn         vss    vss  sky130_fd_pr__nfet_01v8     w=4    l=2    ad=1.16  as=1.16  pd=8.58 ps=8.58 $ four times xncb, about 16 uA, for bandwidth
xcmc   nbias  comp  sky130_fd_pr__cap_mim_m3_1 w=11 l=11 $ about 0.25 pF
xrzn   comp     vdd         copy_out vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5  ad=0.122 as=0.122 pd=1.42 ps=1.42 $ with xrzp 13 to 19 kohm over the vctrl range at ss, moves the zero into the left half plane
xrzp   comp     vss         copy_out vdd sky130_fd_pr__pfet_01v8_lvt w=1    l=0.5  ad=0.29  as=0.29  pd=2.58 ps=2.58 $ carries the upper vctrl range, where xrzn runs out of gate drive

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
xpft   ft       cbp         vdd    vdd  sky130_fd_pr__pfet_01v8_lvt w=8    l=2    ad=2.32  as=2.32  pd=16.6 ps=16.6 $ four times xpcp, about 16 uA, trips inside 4 ns at ss through the drawn wire
xpfa   fa       vctrl       ft     vdd  sky130_fd_pr__pfet_01v8_lvt w=2    l=0.5  ad=0.58  as=0.29  pd=4.58 ps=2.29 $ lvt keeps the tail saturated, 1 um2 for about 5 mV offset
xpfb   fb       divf        ft     vdd  sky130_fd_pr__pfet_01v8_lvt w=2    l=0.5  ad=0.58  as=0.29  pd=4.58 ps=2.29 $ matches xpfa
xnfa   fa       fa          vss    vss  sky130_fd_pr__nfet_01v8     w=2    l=0.5  ad=0.58  as=0.58  pd=4.58 ps=4.58 $ mirror load, short so fb swings wide
xnfb   fb       fa          vss    vss  sky130_fd_pr__nfet_01v8     w=2    l=0.5  ad=0.58  as=0.58  pd=4.58 ps=4.58 $ matches xnfa
xpfi   fast_hit fb          vdd    vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58 $ unskewed, so fb need not swing far before fast_hit rises
xnfi   fast_hit fb          vss    vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58 $ strong pulldown
xpfo   fast_ok  fast_hit    vdd    vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58 $ restoring inverter
xnfo   fast_ok  fast_hit    vss    vss  sky130_fd_pr__nfet_01v8     w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ restoring inverter

* Slow side: out sb rises when vctrl is above the slow clamp tap
xnst   st       cbn         vss    vss  sky130_fd_pr__nfet_01v8     w=4    l=2    ad=1.16  as=1.16  pd=8.58 ps=8.58 $ four times xncb, about 16 uA, as xpft
xnsa   sa       vctrl       st     vss  sky130_fd_pr__nfet_01v8     w=2    l=0.5  ad=0.58  as=0.29  pd=4.58 ps=2.29 $ 1 um2 for about 5 mV offset
xnsb   sb       divs        st     vss  sky130_fd_pr__nfet_01v8     w=2    l=0.5  ad=0.58  as=0.29  pd=4.58 ps=2.29 $ matches xnsa
xpsa   sa       sa          vdd    vdd  sky130_fd_pr__pfet_01v8     w=2    l=0.5  ad=0.58  as=0.58  pd=4.58 ps=4.58 $ mirror load, short so sb swings wide
xpsb   sb       sa          vdd    vdd  sky130_fd_pr__pfet_01v8     w=2    l=0.5  ad=0.58  as=0.58  pd=4.58 ps=4.58 $ matches xpsa
xpsi   slow_ok  sb          vdd    vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58 $ restoring, sb low sits well below its threshold
xnsi   slow_ok  sb          vss    vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58 $ pulldown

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
* Fast level divider
* ------------------------------------------------------------------
* 40 units of about 1 kohm give 45 mV a unit at 1.8 V, and the largest
* tap resistance of 10 kohm settles 1.5 pF to 2 mV inside 100 ns.
* A level is retuned by moving its connection below. Only the fast
* preset and its clamp tap hang from this divider.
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
xr23   div23  div22  vss  sky130_fd_pr__res_high_po_0p69 l=1
xr24   div24  div23  vss  sky130_fd_pr__res_high_po_0p69 l=1
xr25   div25  div24  vss  sky130_fd_pr__res_high_po_0p69 l=1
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
* Slow level chain
* ------------------------------------------------------------------
* The slow preset hangs from a diode copy of the cell load, so the
* load's overdrive at that preset, and with it each band's slow end,
* holds over temperature and supply. The wide diode runs near weak
* inversion, where its drop falls fastest with temperature. The preset
* sits 23 units up the 32-unit chain and the clamp tap one unit above
* it, and the tap's 7 kohm settles as the fast divider does. The tap
* keeps band 3's slow end under 20 ns at ss, so that a 50 MHz reference
* still fails calibration.
xs01   sl01     vss      vss  sky130_fd_pr__res_high_po_0p69 l=1 $ unit
xs02   sl02     sl01     vss  sky130_fd_pr__res_high_po_0p69 l=1
xs03   sl03     sl02     vss  sky130_fd_pr__res_high_po_0p69 l=1
xs04   sl04     sl03     vss  sky130_fd_pr__res_high_po_0p69 l=1
xs05   sl05     sl04     vss  sky130_fd_pr__res_high_po_0p69 l=1
xs06   sl06     sl05     vss  sky130_fd_pr__res_high_po_0p69 l=1
xs07   sl07     sl06     vss  sky130_fd_pr__res_high_po_0p69 l=1
xs08   sl08     sl07     vss  sky130_fd_pr__res_high_po_0p69 l=1
xs09   sl09     sl08     vss  sky130_fd_pr__res_high_po_0p69 l=1
xs10   sl10     sl09     vss  sky130_fd_pr__res_high_po_0p69 l=1
xs11   sl11     sl10     vss  sky130_fd_pr__res_high_po_0p69 l=1
xs12   sl12     sl11     vss  sky130_fd_pr__res_high_po_0p69 l=1
xs13   sl13     sl12     vss  sky130_fd_pr__res_high_po_0p69 l=1
xs14   sl14     sl13     vss  sky130_fd_pr__res_high_po_0p69 l=1
xs15   sl15     sl14     vss  sky130_fd_pr__res_high_po_0p69 l=1
xs16   sl16     sl15     vss  sky130_fd_pr__res_high_po_0p69 l=1
xs17   sl17     sl16     vss  sky130_fd_pr__res_high_po_0p69 l=1
xs18   sl18     sl17     vss  sky130_fd_pr__res_high_po_0p69 l=1
xs19   sl19     sl18     vss  sky130_fd_pr__res_high_po_0p69 l=1
xs20   sl20     sl19     vss  sky130_fd_pr__res_high_po_0p69 l=1
xs21   sl21     sl20     vss  sky130_fd_pr__res_high_po_0p69 l=1
xs22   sl22     sl21     vss  sky130_fd_pr__res_high_po_0p69 l=1
xs23   vsp      sl22     vss  sky130_fd_pr__res_high_po_0p69 l=1
xs24   divs     vsp      vss  sky130_fd_pr__res_high_po_0p69 l=1
xs25   sl25     divs     vss  sky130_fd_pr__res_high_po_0p69 l=1
xs26   sl26     sl25     vss  sky130_fd_pr__res_high_po_0p69 l=1
xs27   sl27     sl26     vss  sky130_fd_pr__res_high_po_0p69 l=1
xs28   sl28     sl27     vss  sky130_fd_pr__res_high_po_0p69 l=1
xs29   sl29     sl28     vss  sky130_fd_pr__res_high_po_0p69 l=1
xs30   sl30     sl29     vss  sky130_fd_pr__res_high_po_0p69 l=1
xs31   sl31     sl30     vss  sky130_fd_pr__res_high_po_0p69 l=1
xs32   slow_top sl31     vss  sky130_fd_pr__res_high_po_0p69 l=1
xpsl01 slow_top slow_top vdd    vdd  sky130_fd_pr__pfet_01v8_lvt w=2    l=0.35 ad=0.35 as=0.35 pd=2.35 ps=2.35 $ load's L, 24 fingers of W 2 near weak inversion
xpsl02 slow_top slow_top vdd    vdd  sky130_fd_pr__pfet_01v8_lvt w=2    l=0.35 ad=0.35 as=0.35 pd=2.35 ps=2.35
xpsl03 slow_top slow_top vdd    vdd  sky130_fd_pr__pfet_01v8_lvt w=2    l=0.35 ad=0.35 as=0.35 pd=2.35 ps=2.35
xpsl04 slow_top slow_top vdd    vdd  sky130_fd_pr__pfet_01v8_lvt w=2    l=0.35 ad=0.35 as=0.35 pd=2.35 ps=2.35
xpsl05 slow_top slow_top vdd    vdd  sky130_fd_pr__pfet_01v8_lvt w=2    l=0.35 ad=0.35 as=0.35 pd=2.35 ps=2.35
xpsl06 slow_top slow_top vdd    vdd  sky130_fd_pr__pfet_01v8_lvt w=2    l=0.35 ad=0.35 as=0.35 pd=2.35 ps=2.35
xpsl07 slow_top slow_top vdd    vdd  sky130_fd_pr__pfet_01v8_lvt w=2    l=0.35 ad=0.35 as=0.35 pd=2.35 ps=2.35
xpsl08 slow_top slow_top vdd    vdd  sky130_fd_pr__pfet_01v8_lvt w=2    l=0.35 ad=0.35 as=0.35 pd=2.35 ps=2.35
xpsl09 slow_top slow_top vdd    vdd  sky130_fd_pr__pfet_01v8_lvt w=2    l=0.35 ad=0.35 as=0.35 pd=2.35 ps=2.35
xpsl10 slow_top slow_top vdd    vdd  sky130_fd_pr__pfet_01v8_lvt w=2    l=0.35 ad=0.35 as=0.35 pd=2.35 ps=2.35
xpsl11 slow_top slow_top vdd    vdd  sky130_fd_pr__pfet_01v8_lvt w=2    l=0.35 ad=0.35 as=0.35 pd=2.35 ps=2.35
xpsl12 slow_top slow_top vdd    vdd  sky130_fd_pr__pfet_01v8_lvt w=2    l=0.35 ad=0.35 as=0.35 pd=2.35 ps=2.35
xpsl13 slow_top slow_top vdd    vdd  sky130_fd_pr__pfet_01v8_lvt w=2    l=0.35 ad=0.35 as=0.35 pd=2.35 ps=2.35
xpsl14 slow_top slow_top vdd    vdd  sky130_fd_pr__pfet_01v8_lvt w=2    l=0.35 ad=0.35 as=0.35 pd=2.35 ps=2.35
xpsl15 slow_top slow_top vdd    vdd  sky130_fd_pr__pfet_01v8_lvt w=2    l=0.35 ad=0.35 as=0.35 pd=2.35 ps=2.35
xpsl16 slow_top slow_top vdd    vdd  sky130_fd_pr__pfet_01v8_lvt w=2    l=0.35 ad=0.35 as=0.35 pd=2.35 ps=2.35
xpsl17 slow_top slow_top vdd    vdd  sky130_fd_pr__pfet_01v8_lvt w=2    l=0.35 ad=0.35 as=0.35 pd=2.35 ps=2.35
xpsl18 slow_top slow_top vdd    vdd  sky130_fd_pr__pfet_01v8_lvt w=2    l=0.35 ad=0.35 as=0.35 pd=2.35 ps=2.35
xpsl19 slow_top slow_top vdd    vdd  sky130_fd_pr__pfet_01v8_lvt w=2    l=0.35 ad=0.35 as=0.35 pd=2.35 ps=2.35
xpsl20 slow_top slow_top vdd    vdd  sky130_fd_pr__pfet_01v8_lvt w=2    l=0.35 ad=0.35 as=0.35 pd=2.35 ps=2.35
xpsl21 slow_top slow_top vdd    vdd  sky130_fd_pr__pfet_01v8_lvt w=2    l=0.35 ad=0.35 as=0.35 pd=2.35 ps=2.35
xpsl22 slow_top slow_top vdd    vdd  sky130_fd_pr__pfet_01v8_lvt w=2    l=0.35 ad=0.35 as=0.35 pd=2.35 ps=2.35
xpsl23 slow_top slow_top vdd    vdd  sky130_fd_pr__pfet_01v8_lvt w=2    l=0.35 ad=0.35 as=0.35 pd=2.35 ps=2.35
xpsl24 slow_top slow_top vdd    vdd  sky130_fd_pr__pfet_01v8_lvt w=2    l=0.35 ad=0.35 as=0.35 pd=2.35 ps=2.35

.ends cp_sb
