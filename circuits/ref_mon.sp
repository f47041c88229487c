* ------------------------------------------------------------------
* ref_mon.sp    reference loss monitor on clk_div edges
* ------------------------------------------------------------------

.subckt ref_mon clk_div ref_lost vdd vss

* edge pulse delay
xmp1   clk_div_n     clk_div       vdd           vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436  as=0.2436  pd=2.26   ps=2.26   $ 2x n
xmn1   clk_div_n     clk_div       vss           vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218  as=0.1218  pd=1.42   ps=1.42   $ minimum
xmp2   delay1        clk_div       vdd           vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=1    ad=0.1218  as=0.1218  pd=1.42   ps=1.42   $ long channel sets the pulse width
xmn2   delay1        clk_div       vss           vss  sky130_fd_pr__nfet_01v8 w=0.42 l=1    ad=0.1218  as=0.1218  pd=1.42   ps=1.42   $ long channel sets the pulse width
xmp3   delay2        delay1        vdd           vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=1    ad=0.1218  as=0.1218  pd=1.42   ps=1.42   $ long channel sets the pulse width
xmn3   delay2        delay1        vss           vss  sky130_fd_pr__nfet_01v8 w=0.42 l=1    ad=0.1218  as=0.1218  pd=1.42   ps=1.42   $ long channel sets the pulse width
xmp4   delay3        delay2        vdd           vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=1    ad=0.1218  as=0.1218  pd=1.42   ps=1.42   $ long channel sets the pulse width
xmn4   delay3        delay2        vss           vss  sky130_fd_pr__nfet_01v8 w=0.42 l=1    ad=0.1218  as=0.1218  pd=1.42   ps=1.42   $ long channel sets the pulse width
xmp5   delay4        delay3        vdd           vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=1    ad=0.1218  as=0.1218  pd=1.42   ps=1.42   $ long channel sets the pulse width
xmn5   delay4        delay3        vss           vss  sky130_fd_pr__nfet_01v8 w=0.42 l=1    ad=0.1218  as=0.1218  pd=1.42   ps=1.42   $ long channel sets the pulse width
xmp6   delay5        delay4        vdd           vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=1    ad=0.1218  as=0.1218  pd=1.42   ps=1.42   $ long channel sets the pulse width
xmn6   delay5        delay4        vss           vss  sky130_fd_pr__nfet_01v8 w=0.42 l=1    ad=0.1218  as=0.1218  pd=1.42   ps=1.42   $ long channel sets the pulse width

* ramp reset on either edge
xmn7   ramp          clk_div       rise_s        vss  sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58    as=0.29    pd=4.58   ps=2.29   $ discharges 0.5 pF in a few edges
xmn8   rise_s        delay5        vss           vss  sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.29    as=0.58    pd=2.29   ps=4.58   $ discharges 0.5 pF in a few edges
xmn9   ramp          clk_div_n     fall_s        vss  sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58    as=0.29    pd=4.58   ps=2.29   $ discharges 0.5 pF in a few edges
xmn10  fall_s        delay4        vss           vss  sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.29    as=0.58    pd=2.29   ps=4.58   $ discharges 0.5 pF in a few edges

* ramp, about 0.4 us to the trip point
xr1    vdd        ramp       vss  sky130_fd_pr__res_xhigh_po_0p35 l=87  $ about 0.64 Mohm, 2.8 uA at most
xc1    ramp       vss        sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ about 0.53 pF

* Schmitt trigger
xmp7   upper         ramp          vdd           vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.5  ad=0.0609  as=0.1218  pd=0.71   ps=1.42   $ long channel limits crowbar on the slow ramp
xmp8   running       ramp          upper         vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.5  ad=0.1218  as=0.0609  pd=1.42   ps=0.71   $ long channel limits crowbar on the slow ramp
xmp9   upper         running       vss           vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.5  ad=0.1218  as=0.1218  pd=1.42   ps=1.42   $ feedback sets the falling threshold
xmn11  lower         ramp          vss           vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5  ad=0.0609  as=0.1218  pd=0.71   ps=1.42   $ long channel limits crowbar on the slow ramp
xmn12  running       ramp          lower         vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5  ad=0.1218  as=0.0609  pd=1.42   ps=0.71   $ long channel limits crowbar on the slow ramp
xmn13  lower         running       vdd           vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.5  ad=0.2436  as=0.2436  pd=2.26   ps=2.26   $ feedback raises the rising threshold
xmp10  ref_lost      running       vdd           vdd  sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872  as=0.4872  pd=3.94   ps=3.94   $ drives the logic reset
xmn14  ref_lost      running       vss           vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436  as=0.2436  pd=2.26   ps=2.26   $ drives the logic reset

* wire estimates
cw_clk_div_n clk_div_n vss 0.5f
cw_delay1    delay1    vss 0.5f
cw_delay2    delay2    vss 0.5f
cw_delay3    delay3    vss 0.5f
cw_delay4    delay4    vss 0.5f
cw_delay5    delay5    vss 0.5f
cw_ramp      ramp      vss 0.5f
cw_rise_s    rise_s    vss 0.5f
cw_fall_s    fall_s    vss 0.5f
cw_upper     upper     vss 0.5f
cw_running   running   vss 0.5f
cw_lower     lower     vss 0.5f

.ends ref_mon
