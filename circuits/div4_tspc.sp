* ------------------------------------------------------------------
* div4_tspc.sp  TSPC divide-by-4 of the reference copy
* ------------------------------------------------------------------

.subckt div4_tspc ckref rst_n clk_div vdd vss

* two-stage Johnson counter on ckref
xmp1   first_a       clk_div_n     vdd           vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.1218  as=0.2436  pd=1.13   ps=2.26   $ stage 1, two series pfets
xmp2   first_x       ckref         first_a       vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436  as=0.1218  pd=2.26   ps=1.13   $ stage 1, two series pfets
xmn1   first_x       clk_div_n     vss           vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218  as=0.1218  pd=1.42   ps=1.42   $ minimum
xmp3   first_y       ckref         vdd           vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218  as=0.1218  pd=1.42   ps=1.42   $ precharge, minimum
xmn2   first_y       first_x       first_b       vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436  as=0.1218  pd=2.26   ps=1.13   $ fast evaluate beats stage 3 at the clock rise
xmn3   first_b       ckref         vss           vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1218  as=0.2436  pd=1.13   ps=2.26   $ fast evaluate beats stage 3 at the clock rise
xmp4   first_y       first_z       vdd           vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=4    ad=0.1218  as=0.1218  pd=1.42   ps=1.42   $ weak keeper, holds y through a stop high
xmp5   first_z       first_y       vdd           vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436  as=0.2436  pd=2.26   ps=2.26   $ stage 3 pull-up
xmn4   first_z       first_y       first_m       vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218  as=0.0609  pd=1.42   ps=0.71   $ minimum
xmn5   first_m       ckref         first_r       vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609  as=0.0609  pd=0.71   ps=0.71   $ minimum
xmn6   first_r       rst_n         vss           vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1218  as=0.2436  pd=1.13   ps=2.26   $ reset cut-off, 2x so the stack stays fast
xmp6   first_z       rst_n         vdd           vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218  as=0.1218  pd=1.42   ps=1.42   $ reset forces q low
xmp7   first_z       first         vdd           vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=4    ad=0.1218  as=0.1218  pd=1.42   ps=1.42   $ weak keeper, holds z through a stop low
xmn7   first_z       first         vss           vss  sky130_fd_pr__nfet_01v8 w=0.42 l=4    ad=0.1218  as=0.1218  pd=1.42   ps=1.42   $ weak keeper, holds z through a stop low
xmp8   first         first_z       vdd           vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436  as=0.2436  pd=2.26   ps=2.26   $ threshold below mid-rail rejects the dip on z, edges near equal
xmn8   first         first_z       vss           vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436  as=0.2436  pd=2.26   ps=2.26   $ threshold below mid-rail rejects the dip on z, edges near equal
xmp9   second_a      first         vdd           vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.1218  as=0.2436  pd=1.13   ps=2.26   $ stage 1, two series pfets
xmp10  second_x      ckref         second_a      vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436  as=0.1218  pd=2.26   ps=1.13   $ stage 1, two series pfets
xmn9   second_x      first         vss           vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218  as=0.1218  pd=1.42   ps=1.42   $ minimum
xmp11  second_y      ckref         vdd           vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218  as=0.1218  pd=1.42   ps=1.42   $ precharge, minimum
xmn10  second_y      second_x      second_b      vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436  as=0.1218  pd=2.26   ps=1.13   $ fast evaluate beats stage 3 at the clock rise
xmn11  second_b      ckref         vss           vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1218  as=0.2436  pd=1.13   ps=2.26   $ fast evaluate beats stage 3 at the clock rise
xmp12  second_y      second_z      vdd           vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=4    ad=0.1218  as=0.1218  pd=1.42   ps=1.42   $ weak keeper, holds y through a stop high
xmp13  second_z      second_y      vdd           vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436  as=0.2436  pd=2.26   ps=2.26   $ stage 3 pull-up
xmn12  second_z      second_y      second_m      vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218  as=0.0609  pd=1.42   ps=0.71   $ minimum
xmn13  second_m      ckref         second_r      vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609  as=0.0609  pd=0.71   ps=0.71   $ minimum
xmn14  second_r      rst_n         vss           vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1218  as=0.2436  pd=1.13   ps=2.26   $ reset cut-off, 2x so the stack stays fast
xmp14  second_z      rst_n         vdd           vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218  as=0.1218  pd=1.42   ps=1.42   $ reset forces q low
xmp15  second_z      second        vdd           vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=4    ad=0.1218  as=0.1218  pd=1.42   ps=1.42   $ weak keeper, holds z through a stop low
xmn15  second_z      second        vss           vss  sky130_fd_pr__nfet_01v8 w=0.42 l=4    ad=0.1218  as=0.1218  pd=1.42   ps=1.42   $ weak keeper, holds z through a stop low
xmp16  second        second_z      vdd           vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436  as=0.2436  pd=2.26   ps=2.26   $ threshold below mid-rail rejects the dip on z, edges near equal
xmn16  second        second_z      vss           vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436  as=0.2436  pd=2.26   ps=2.26   $ threshold below mid-rail rejects the dip on z, edges near equal

* output buffer, its first stage feeds the counter back
xmp17  clk_div_n     second        vdd           vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436  as=0.2436  pd=2.26   ps=2.26   $ 2x n
xmn17  clk_div_n     second        vss           vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218  as=0.1218  pd=1.42   ps=1.42   $ minimum
xmp18  clk_div       clk_div_n     vdd           vdd  sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872  as=0.4872  pd=3.94   ps=3.94   $ drives the logic clock and ref_mon
xmn18  clk_div       clk_div_n     vss           vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436  as=0.2436  pd=2.26   ps=2.26   $ drives the logic clock and ref_mon

* wire estimates
cw_first_a   first_a   vss 0.5f
cw_clk_div_n clk_div_n vss 0.5f
cw_first_x   first_x   vss 0.5f
cw_first_y   first_y   vss 0.5f
cw_first_b   first_b   vss 0.5f
cw_first_z   first_z   vss 0.5f
cw_first_m   first_m   vss 0.5f
cw_first_r   first_r   vss 0.5f
cw_first     first     vss 0.5f
cw_second_a  second_a  vss 0.5f
cw_second_x  second_x  vss 0.5f
cw_second_y  second_y  vss 0.5f
cw_second_b  second_b  vss 0.5f
cw_second_z  second_z  vss 0.5f
cw_second_m  second_m  vss 0.5f
cw_second_r  second_r  vss 0.5f
cw_second    second    vss 0.5f

.ends div4_tspc
