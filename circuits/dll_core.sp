* ------------------------------------------------------------------
* dll_core.sp   analog top of the 16-phase DLL
* ------------------------------------------------------------------

.subckt dll_core ref
+ ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7
+ ph8 ph9 ph10 ph11 ph12 ph13 ph14 ph15
+ clk_div ref_lost lead lag lock early dropped clear rail
+ band0 band1 preset_fast preset_slow vdd vss

* ------------------------------------------------------------------
* Reference and line
* ------------------------------------------------------------------

xrx    ref refp refn ckref vdd vss ref_rx

xline  refp refn
+ t0p t0n t1p t1n t2p t2n t3p t3n t4p t4n t5p t5n
+ t6p t6n t7p t7n t8p t8n t9p t9n t10p t10n t11p t11n
+ t12p t12n t13p t13n t14p t14n t15p t15n t16p t16n
+ vbp vbn band0 band1 vdd vss vcdl

* ------------------------------------------------------------------
* Phase buffers
* ------------------------------------------------------------------

* ph[k] is tap k for k = 1 to 15, ph[0] is tap 16 (ck16)
xbuf0  t0p t0n ck0 vbn vdd vss phase_buf
xbuf1  t1p t1n ph1 vbn vdd vss phase_buf
xbuf2  t2p t2n ph2 vbn vdd vss phase_buf
xbuf3  t3p t3n ph3 vbn vdd vss phase_buf
xbuf4  t4p t4n ph4 vbn vdd vss phase_buf
xbuf5  t5p t5n ph5 vbn vdd vss phase_buf
xbuf6  t6p t6n ph6 vbn vdd vss phase_buf
xbuf7  t7p t7n ph7 vbn vdd vss phase_buf
xbuf8  t8p t8n ph8 vbn vdd vss phase_buf
xbuf9  t9p t9n ph9 vbn vdd vss phase_buf
xbuf10 t10p t10n ph10 vbn vdd vss phase_buf
xbuf11 t11p t11n ph11 vbn vdd vss phase_buf
xbuf12 t12p t12n ph12 vbn vdd vss phase_buf
xbuf13 t13p t13n ph13 vbn vdd vss phase_buf
xbuf14 t14p t14n ph14 vbn vdd vss phase_buf
xbuf15 t15p t15n ph15 vbn vdd vss phase_buf
xbuf16 t16p t16n ph0 vbn vdd vss phase_buf

* ------------------------------------------------------------------
* Detector, PFD, pump, bias
* ------------------------------------------------------------------

xdet   ck0_local ph2 ph6 ph10 ck16_local clear lead lag lock early dropped vdd vss lock_det
xpfd   ck0_local ck16_local lead lag lock up dn vdd vss pfd_dyn
xpump  up dn vctrl vbn band0 band1 preset_fast preset_slow rail vdd vss cp_sb
xbias  vctrl vbp vbn vdd vss bias_rep

* Loop capacitor, bottom plate on vdd so that vctrl follows a supply step
xcloop vctrl vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30       $ 1.82 pF at tt, sets the loop gain with cp_sb's reference; at 2.6 pF the presets settled too slowly for the calibration's end reads in the model

* ------------------------------------------------------------------
* Divider and reference monitor
* ------------------------------------------------------------------

* The TSPC divider starts by itself, so its reset is held off here.
xdiv   ckref vdd clk_div vdd vss div4_tspc
xmon   clk_div ref_lost vdd vss ref_mon

* ------------------------------------------------------------------
* Lane load replica on ck0
* ------------------------------------------------------------------

* ck16 leaves the macro as ph0 and carries a lane load. ck0 gets the same
* load here, wire included, so the PFD aligns two equally loaded buffers.
rck1   ck0  ck1r sky130_fd_pr__res_generic_m2 w=0.14 l=50   $ 50 um of met2
rck2   ck1r ck2r sky130_fd_pr__res_generic_m2 w=0.14 l=50   $ 50 um of met2
rck3   ck2r ck3r sky130_fd_pr__res_generic_m2 w=0.14 l=50   $ 50 um of met2
cck0   ck0  vss  5f                                          $ met2 estimate, 0.2 fF/um
cck1   ck1r vss  10f                                         $ met2 estimate
cck2   ck2r vss  10f                                         $ met2 estimate
cck3   ck3r vss  5f                                          $ met2 estimate
xckn0  vss  ck3r vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ sampler clock nfet
xckpa0 vdd  ck3r vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ sampler clock pfet
xckpb0 vdd  ck3r vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ sampler clock pfet
xckn1  vss  ck3r vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ sampler clock nfet
xckpa1 vdd  ck3r vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ sampler clock pfet
xckpb1 vdd  ck3r vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ sampler clock pfet
xckn2  vss  ck3r vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ sampler clock nfet
xckpa2 vdd  ck3r vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ sampler clock pfet
xckpb2 vdd  ck3r vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ sampler clock pfet
xckn3  vss  ck3r vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ sampler clock nfet
xckpa3 vdd  ck3r vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ sampler clock pfet
xckpb3 vdd  ck3r vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ sampler clock pfet

* ------------------------------------------------------------------
* Local clocks of the detector and PFD
* ------------------------------------------------------------------

* ck0 and ck16 each reach lock_det and pfd_dyn through one local buffer
* beside their phase buffers. Every other phase carries a copy of that
* buffer's first inverter, so all 17 phase buffers see the same load.
xlocal0  ck0 ck0_local  vdd vss local_buf
xlocal16 ph0 ck16_local vdd vss local_buf

* first inverter of local_buf on ph1 to ph15
xdn1  spare1  ph1  vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xdp1  spare1  ph1  vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xdn2  spare2  ph2  vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xdp2  spare2  ph2  vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xdn3  spare3  ph3  vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xdp3  spare3  ph3  vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xdn4  spare4  ph4  vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xdp4  spare4  ph4  vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xdn5  spare5  ph5  vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xdp5  spare5  ph5  vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xdn6  spare6  ph6  vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xdp6  spare6  ph6  vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xdn7  spare7  ph7  vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xdp7  spare7  ph7  vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xdn8  spare8  ph8  vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xdp8  spare8  ph8  vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xdn9  spare9  ph9  vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xdp9  spare9  ph9  vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xdn10 spare10 ph10 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xdp10 spare10 ph10 vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xdn11 spare11 ph11 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xdp11 spare11 ph11 vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xdn12 spare12 ph12 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xdp12 spare12 ph12 vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xdn13 spare13 ph13 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xdp13 spare13 ph13 vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xdn14 spare14 ph14 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xdp14 spare14 ph14 vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xdn15 spare15 ph15 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xdp15 spare15 ph15 vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58

* ck0_local clocks the detector's latches (nfet 9.66 um, pfet 7.14 um),
* where ck16_local meets one latch input (nfet 0.42 um, pfet 0.84 um).
* Gates on ck16_local make up the difference, so both local buffers
* carry the same load into the PFD.
xbaln vss ck16_local vss vss sky130_fd_pr__nfet_01v8 w=9.24 l=0.15 ad=2.68 as=2.68 pd=19.1 ps=19.1   $ detector clock less its ck16 input
xbalp vdd ck16_local vdd vdd sky130_fd_pr__pfet_01v8 w=6.3  l=0.15 ad=1.83 as=1.83 pd=13.2 ps=13.2   $ detector clock less its ck16 input

* ------------------------------------------------------------------
* Wire estimates
* ------------------------------------------------------------------

cw_refp  refp  vss 3f
cw_refn  refn  vss 3f
cw_ckref ckref vss 3f
cw_vctrl vctrl vss 2f   $ keeps vss-referenced load on vctrl far below 0.6 % of C_loop
cw_vbp   vbp   vss 20f  $ runs along all 18 cells
cw_vbn   vbn   vss 20f  $ runs along all 18 cells
cw_up    up    vss 2f
cw_dn    dn    vss 2f
cw_ck0_local  ck0_local  vss 4f   $ to the detector and PFD
cw_ck16_local ck16_local vss 4f   $ same route length as ck0_local

.ends dll_core
