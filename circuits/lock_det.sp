* ------------------------------------------------------------------
* lock_det.sp   tap latches, window decode and guard latches
* ------------------------------------------------------------------

.subckt lock_det ck0 ph2 ph6 ph10 ck16 clear lead lag lock early dropped vdd vss

* tap capture on the ck0 rise
xmp1   tap2_a        ph2           vdd           vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.1218  as=0.2436  pd=1.13   ps=2.26   $ stage 1, two series pfets
xmp2   tap2_x        ck0           tap2_a        vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218  as=0.0609  pd=1.42   ps=0.71   $ stage 1 clock, minimum for ck0 load
xmn1   tap2_x        ph2           vss           vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218  as=0.1218  pd=1.42   ps=1.42   $ minimum
xmp3   tap2_y        ck0           vdd           vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218  as=0.1218  pd=1.42   ps=1.42   $ precharge, minimum
xmn2   tap2_y        tap2_x        tap2_b        vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436  as=0.1218  pd=2.26   ps=1.13   $ fast evaluate beats stage 3 at the clock rise
xmn3   tap2_b        ck0           vss           vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1218  as=0.2436  pd=1.13   ps=2.26   $ fast evaluate beats stage 3 at the clock rise
xmp4   tap2_z        tap2_y        vdd           vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436  as=0.2436  pd=2.26   ps=2.26   $ stage 3 pull-up
xmn4   tap2_z        tap2_y        tap2_m        vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218  as=0.0609  pd=1.42   ps=0.71   $ minimum, limits the dip at the clock rise
xmn5   tap2_m        ck0           vss           vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609  as=0.1218  pd=0.71   ps=1.42   $ minimum, limits the dip at the clock rise
xmp5   tap2          tap2_z        vdd           vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218  as=0.1218  pd=1.42   ps=1.42   $ low threshold rejects the dip on the dynamic node
xmn6   tap2          tap2_z        vss           vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436  as=0.2436  pd=2.26   ps=2.26   $ low threshold rejects the dip on the dynamic node
xmp6   tap6_a        ph6           vdd           vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.1218  as=0.2436  pd=1.13   ps=2.26   $ stage 1, two series pfets
xmp7   tap6_x        ck0           tap6_a        vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218  as=0.0609  pd=1.42   ps=0.71   $ stage 1 clock, minimum for ck0 load
xmn7   tap6_x        ph6           vss           vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218  as=0.1218  pd=1.42   ps=1.42   $ minimum
xmp8   tap6_y        ck0           vdd           vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218  as=0.1218  pd=1.42   ps=1.42   $ precharge, minimum
xmn8   tap6_y        tap6_x        tap6_b        vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436  as=0.1218  pd=2.26   ps=1.13   $ fast evaluate beats stage 3 at the clock rise
xmn9   tap6_b        ck0           vss           vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1218  as=0.2436  pd=1.13   ps=2.26   $ fast evaluate beats stage 3 at the clock rise
xmp9   tap6_z        tap6_y        vdd           vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436  as=0.2436  pd=2.26   ps=2.26   $ stage 3 pull-up
xmn10  tap6_z        tap6_y        tap6_m        vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218  as=0.0609  pd=1.42   ps=0.71   $ minimum, limits the dip at the clock rise
xmn11  tap6_m        ck0           vss           vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609  as=0.1218  pd=0.71   ps=1.42   $ minimum, limits the dip at the clock rise
xmp10  tap6          tap6_z        vdd           vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218  as=0.1218  pd=1.42   ps=1.42   $ low threshold rejects the dip on the dynamic node
xmn12  tap6          tap6_z        vss           vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436  as=0.2436  pd=2.26   ps=2.26   $ low threshold rejects the dip on the dynamic node
xmp11  tap10_a       ph10          vdd           vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.1218  as=0.2436  pd=1.13   ps=2.26   $ stage 1, two series pfets
xmp12  tap10_x       ck0           tap10_a       vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218  as=0.0609  pd=1.42   ps=0.71   $ stage 1 clock, minimum for ck0 load
xmn13  tap10_x       ph10          vss           vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218  as=0.1218  pd=1.42   ps=1.42   $ minimum
xmp13  tap10_y       ck0           vdd           vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218  as=0.1218  pd=1.42   ps=1.42   $ precharge, minimum
xmn14  tap10_y       tap10_x       tap10_b       vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436  as=0.1218  pd=2.26   ps=1.13   $ fast evaluate beats stage 3 at the clock rise
xmn15  tap10_b       ck0           vss           vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1218  as=0.2436  pd=1.13   ps=2.26   $ fast evaluate beats stage 3 at the clock rise
xmp14  tap10_z       tap10_y       vdd           vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436  as=0.2436  pd=2.26   ps=2.26   $ stage 3 pull-up
xmn16  tap10_z       tap10_y       tap10_m       vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218  as=0.0609  pd=1.42   ps=0.71   $ minimum, limits the dip at the clock rise
xmn17  tap10_m       ck0           vss           vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609  as=0.1218  pd=0.71   ps=1.42   $ minimum, limits the dip at the clock rise
xmp15  tap10         tap10_z       vdd           vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218  as=0.1218  pd=1.42   ps=1.42   $ low threshold rejects the dip on the dynamic node
xmn18  tap10         tap10_z       vss           vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436  as=0.2436  pd=2.26   ps=2.26   $ low threshold rejects the dip on the dynamic node
xmp16  ck16_sample_a ck16          vdd           vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.1218  as=0.2436  pd=1.13   ps=2.26   $ stage 1, two series pfets
xmp17  ck16_sample_x ck0           ck16_sample_a vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218  as=0.0609  pd=1.42   ps=0.71   $ stage 1 clock, minimum for ck0 load
xmn19  ck16_sample_x ck16          vss           vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218  as=0.1218  pd=1.42   ps=1.42   $ minimum
xmp18  ck16_sample_y ck0           vdd           vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218  as=0.1218  pd=1.42   ps=1.42   $ precharge, minimum
xmn20  ck16_sample_y ck16_sample_x ck16_sample_b vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436  as=0.1218  pd=2.26   ps=1.13   $ fast evaluate beats stage 3 at the clock rise
xmn21  ck16_sample_b ck0           vss           vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1218  as=0.2436  pd=1.13   ps=2.26   $ fast evaluate beats stage 3 at the clock rise
xmp19  ck16_sample_z ck16_sample_y vdd           vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436  as=0.2436  pd=2.26   ps=2.26   $ stage 3 pull-up
xmn22  ck16_sample_z ck16_sample_y ck16_sample_m vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218  as=0.0609  pd=1.42   ps=0.71   $ minimum, limits the dip at the clock rise
xmn23  ck16_sample_m ck0           vss           vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609  as=0.1218  pd=0.71   ps=1.42   $ minimum, limits the dip at the clock rise
xmp20  ck16_sample   ck16_sample_z vdd           vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218  as=0.1218  pd=1.42   ps=1.42   $ low threshold rejects the dip on the dynamic node
xmn24  ck16_sample   ck16_sample_z vss           vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436  as=0.2436  pd=2.26   ps=2.26   $ low threshold rejects the dip on the dynamic node

* window decode
xmp21  tap10_n       tap10         vdd           vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436  as=0.2436  pd=2.26   ps=2.26   $ minimum, 2x n
xmn25  tap10_n       tap10         vss           vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218  as=0.1218  pd=1.42   ps=1.42   $ minimum
xmn26  window        tap2          vss           vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218  as=0.1218  pd=1.42   ps=1.42   $ minimum
xmn27  window        tap6          vss           vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218  as=0.1218  pd=1.42   ps=1.42   $ minimum
xmn28  window        tap10_n       vss           vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218  as=0.1218  pd=1.42   ps=1.42   $ minimum
xmp22  window        tap2          window_s1     vdd  sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654  as=0.1827  pd=3.1    ps=1.55   $ three in series
xmp23  window_s1     tap6          window_s2     vdd  sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.1827  as=0.1827  pd=1.55   ps=1.55   $ three in series
xmp24  window_s2     tap10_n       vdd           vdd  sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.1827  as=0.3654  pd=1.55   ps=3.1    $ three in series
xmn29  short         tap2          vss           vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218  as=0.1218  pd=1.42   ps=1.42   $ minimum
xmn30  short         tap6          vss           vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218  as=0.1218  pd=1.42   ps=1.42   $ minimum
xmn31  short         tap10         vss           vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218  as=0.1218  pd=1.42   ps=1.42   $ minimum
xmp25  short         tap2          short_s1      vdd  sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654  as=0.1827  pd=3.1    ps=1.55   $ three in series
xmp26  short_s1      tap6          short_s2      vdd  sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.1827  as=0.1827  pd=1.55   ps=1.55   $ three in series
xmp27  short_s2      tap10         vdd           vdd  sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.1827  as=0.3654  pd=1.55   ps=3.1    $ three in series
xmn32  long_n        tap2          vss           vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218  as=0.1218  pd=1.42   ps=1.42   $ minimum
xmn33  long_n        tap6          vss           vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218  as=0.1218  pd=1.42   ps=1.42   $ minimum
xmp28  long_n        tap2          long_n_s1     vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436  as=0.1218  pd=2.26   ps=1.13   $ two in series
xmp29  long_n_s1     tap6          vdd           vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.1218  as=0.2436  pd=1.13   ps=2.26   $ two in series

* decode registers on the next ck0 rise
xmp30  guard1_a      window        vdd           vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.1218  as=0.2436  pd=1.13   ps=2.26   $ stage 1, two series pfets
xmp31  guard1_x      ck0           guard1_a      vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218  as=0.0609  pd=1.42   ps=0.71   $ stage 1 clock, minimum for ck0 load
xmn34  guard1_x      window        vss           vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218  as=0.1218  pd=1.42   ps=1.42   $ minimum
xmp32  guard1_y      ck0           vdd           vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218  as=0.1218  pd=1.42   ps=1.42   $ precharge, minimum
xmn35  guard1_y      guard1_x      guard1_b      vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436  as=0.1218  pd=2.26   ps=1.13   $ fast evaluate beats stage 3 at the clock rise
xmn36  guard1_b      ck0           vss           vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1218  as=0.2436  pd=1.13   ps=2.26   $ fast evaluate beats stage 3 at the clock rise
xmp33  guard1_z      guard1_y      vdd           vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436  as=0.2436  pd=2.26   ps=2.26   $ stage 3 pull-up
xmn37  guard1_z      guard1_y      guard1_m      vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218  as=0.0609  pd=1.42   ps=0.71   $ minimum, limits the dip at the clock rise
xmn38  guard1_m      ck0           vss           vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609  as=0.1218  pd=0.71   ps=1.42   $ minimum, limits the dip at the clock rise
xmp34  guard1        guard1_z      vdd           vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218  as=0.1218  pd=1.42   ps=1.42   $ low threshold rejects the dip on the dynamic node
xmn39  guard1        guard1_z      vss           vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436  as=0.2436  pd=2.26   ps=2.26   $ low threshold rejects the dip on the dynamic node
xmp35  short_reg_a   short         vdd           vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.1218  as=0.2436  pd=1.13   ps=2.26   $ stage 1, two series pfets
xmp36  short_reg_x   ck0           short_reg_a   vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218  as=0.0609  pd=1.42   ps=0.71   $ stage 1 clock, minimum for ck0 load
xmn40  short_reg_x   short         vss           vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218  as=0.1218  pd=1.42   ps=1.42   $ minimum
xmp37  short_reg_y   ck0           vdd           vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218  as=0.1218  pd=1.42   ps=1.42   $ precharge, minimum
xmn41  short_reg_y   short_reg_x   short_reg_b   vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436  as=0.1218  pd=2.26   ps=1.13   $ fast evaluate beats stage 3 at the clock rise
xmn42  short_reg_b   ck0           vss           vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1218  as=0.2436  pd=1.13   ps=2.26   $ fast evaluate beats stage 3 at the clock rise
xmp38  short_reg_z   short_reg_y   vdd           vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436  as=0.2436  pd=2.26   ps=2.26   $ stage 3 pull-up
xmn43  short_reg_z   short_reg_y   short_reg_m   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218  as=0.0609  pd=1.42   ps=0.71   $ minimum, limits the dip at the clock rise
xmn44  short_reg_m   ck0           vss           vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609  as=0.1218  pd=0.71   ps=1.42   $ minimum, limits the dip at the clock rise
xmp39  short_reg     short_reg_z   vdd           vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218  as=0.1218  pd=1.42   ps=1.42   $ low threshold rejects the dip on the dynamic node
xmn45  short_reg     short_reg_z   vss           vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436  as=0.2436  pd=2.26   ps=2.26   $ low threshold rejects the dip on the dynamic node
xmp40  long_reg_n_a  long_n        vdd           vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.1218  as=0.2436  pd=1.13   ps=2.26   $ stage 1, two series pfets
xmp41  long_reg_n_x  ck0           long_reg_n_a  vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218  as=0.0609  pd=1.42   ps=0.71   $ stage 1 clock, minimum for ck0 load
xmn46  long_reg_n_x  long_n        vss           vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218  as=0.1218  pd=1.42   ps=1.42   $ minimum
xmp42  long_reg_n_y  ck0           vdd           vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218  as=0.1218  pd=1.42   ps=1.42   $ precharge, minimum
xmn47  long_reg_n_y  long_reg_n_x  long_reg_n_b  vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436  as=0.1218  pd=2.26   ps=1.13   $ fast evaluate beats stage 3 at the clock rise
xmn48  long_reg_n_b  ck0           vss           vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1218  as=0.2436  pd=1.13   ps=2.26   $ fast evaluate beats stage 3 at the clock rise
xmp43  long_reg_n_z  long_reg_n_y  vdd           vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436  as=0.2436  pd=2.26   ps=2.26   $ stage 3 pull-up
xmn49  long_reg_n_z  long_reg_n_y  long_reg_n_m  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218  as=0.0609  pd=1.42   ps=0.71   $ minimum, limits the dip at the clock rise
xmn50  long_reg_n_m  ck0           vss           vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609  as=0.1218  pd=0.71   ps=1.42   $ minimum, limits the dip at the clock rise
xmp44  long_reg_n    long_reg_n_z  vdd           vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218  as=0.1218  pd=1.42   ps=1.42   $ low threshold rejects the dip on the dynamic node
xmn51  long_reg_n    long_reg_n_z  vss           vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436  as=0.2436  pd=2.26   ps=2.26   $ low threshold rejects the dip on the dynamic node
xmp45  short_reg_n   short_reg     vdd           vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436  as=0.2436  pd=2.26   ps=2.26   $ minimum, 2x n
xmn52  short_reg_n   short_reg     vss           vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218  as=0.1218  pd=1.42   ps=1.42   $ minimum
xmp46  long_reg      long_reg_n    vdd           vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436  as=0.2436  pd=2.26   ps=2.26   $ minimum, 2x n
xmn53  long_reg      long_reg_n    vss           vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218  as=0.1218  pd=1.42   ps=1.42   $ minimum

* second guard on the ck0 fall
xmn54  guard2_a      guard1        vss           vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609  as=0.1218  pd=0.71   ps=1.42   $ minimum
xmn55  guard2_x      ck0           guard2_a      vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218  as=0.0609  pd=1.42   ps=0.71   $ stage 1 clock, minimum
xmp47  guard2_x      guard1        vdd           vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436  as=0.2436  pd=2.26   ps=2.26   $ pull-up matched to the nfet stack
xmn56  guard2_y      ck0           vss           vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218  as=0.1218  pd=1.42   ps=1.42   $ predischarge, minimum
xmp48  guard2_y      guard2_x      guard2_b      vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436  as=0.1218  pd=2.26   ps=1.13   $ evaluate, two series pfets
xmp49  guard2_b      ck0           vdd           vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.1218  as=0.2436  pd=1.13   ps=2.26   $ evaluate, two series pfets
xmn57  guard2_z      guard2_y      vss           vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218  as=0.1218  pd=1.42   ps=1.42   $ stage 3 pull-down
xmp50  guard2_z      guard2_y      guard2_m      vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218  as=0.0609  pd=1.42   ps=0.71   $ minimum, limits the bump at the clock fall
xmp51  guard2_m      ck0           vdd           vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.0609  as=0.1218  pd=0.71   ps=1.42   $ minimum, limits the bump at the clock fall
xmp52  guard2        guard2_z      vdd           vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436  as=0.2436  pd=2.26   ps=2.26   $ high threshold rejects the bump on the dynamic node
xmn58  guard2        guard2_z      vss           vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218  as=0.1218  pd=1.42   ps=1.42   $ high threshold rejects the bump on the dynamic node

* lock, lead and lag
* lock is guard1 and guard2, so it rises on the ck0 fall but drops with guard1
* on the ck0 rise, and lead and lag (gated by lock_n) never overlap it.
xmp53  lock_n        guard1        vdd           vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436  as=0.2436  pd=2.26   ps=2.26   $ minimum ratio 1:1 for a NAND2
xmp54  lock_n        guard2        vdd           vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436  as=0.2436  pd=2.26   ps=2.26   $ minimum ratio 1:1 for a NAND2
xmn59  lock_n        guard1        lock_n_s1     vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436  as=0.1218  pd=2.26   ps=1.13   $ two in series
xmn60  lock_n_s1     guard2        vss           vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1218  as=0.2436  pd=1.13   ps=2.26   $ two in series
xmp55  lock          lock_n        vdd           vdd  sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872  as=0.4872  pd=3.94   ps=3.94   $ drives the PFD and synchroniser
xmn61  lock          lock_n        vss           vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436  as=0.2436  pd=2.26   ps=2.26   $ drives the PFD and synchroniser
xmp56  lead_n        short_reg     vdd           vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218  as=0.1218  pd=1.42   ps=1.42   $ minimum
xmp57  lead_n        long_reg_n    vdd           vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218  as=0.1218  pd=1.42   ps=1.42   $ minimum
xmp58  lead_n        lock_n        vdd           vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218  as=0.1218  pd=1.42   ps=1.42   $ minimum
xmn62  lead_n        short_reg     lead_n_s1     vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436  as=0.1218  pd=2.26   ps=1.13   $ three in series
xmn63  lead_n_s1     long_reg_n    lead_n_s2     vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1218  as=0.1218  pd=1.13   ps=1.13   $ three in series
xmn64  lead_n_s2     lock_n        vss           vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1218  as=0.2436  pd=1.13   ps=2.26   $ three in series
xmp59  lead          lead_n        vdd           vdd  sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872  as=0.4872  pd=3.94   ps=3.94   $ drives the PFD and synchroniser
xmn65  lead          lead_n        vss           vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436  as=0.2436  pd=2.26   ps=2.26   $ drives the PFD and synchroniser
xmp60  lag_n         long_reg      vdd           vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218  as=0.1218  pd=1.42   ps=1.42   $ minimum
xmp61  lag_n         short_reg_n   vdd           vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218  as=0.1218  pd=1.42   ps=1.42   $ minimum
xmp62  lag_n         lock_n        vdd           vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218  as=0.1218  pd=1.42   ps=1.42   $ minimum
xmn66  lag_n         long_reg      lag_n_s1      vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436  as=0.1218  pd=2.26   ps=1.13   $ three in series
xmn67  lag_n_s1      short_reg_n   lag_n_s2      vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1218  as=0.1218  pd=1.13   ps=1.13   $ three in series
xmn68  lag_n_s2      lock_n        vss           vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1218  as=0.2436  pd=1.13   ps=2.26   $ three in series
xmp63  lag           lag_n         vdd           vdd  sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872  as=0.4872  pd=3.94   ps=3.94   $ drives the PFD and synchroniser
xmn69  lag           lag_n         vss           vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436  as=0.2436  pd=2.26   ps=2.26   $ drives the PFD and synchroniser

* early flag
xmp64  early_n       ck16_sample   vdd           vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436  as=0.2436  pd=2.26   ps=2.26   $ minimum, 2x n
xmn70  early_n       ck16_sample   vss           vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218  as=0.1218  pd=1.42   ps=1.42   $ minimum
xmp65  early         early_n       vdd           vdd  sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872  as=0.4872  pd=3.94   ps=3.94   $ drives the synchroniser
xmn71  early         early_n       vss           vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436  as=0.2436  pd=2.26   ps=2.26   $ drives the synchroniser

* sticky dropped flag, cleared while clear is high
* arm_set follows lock through two inverters, so drop_set can't pulse as lock rises.
xmp66  lock_int      lock_n        vdd           vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436  as=0.2436  pd=2.26   ps=2.26   $ minimum, 2x n
xmn72  lock_int      lock_n        vss           vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218  as=0.1218  pd=1.42   ps=1.42   $ minimum
xmp67  lock_late_n   lock_int      vdd           vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436  as=0.2436  pd=2.26   ps=2.26   $ minimum, 2x n
xmn73  lock_late_n   lock_int      vss           vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218  as=0.1218  pd=1.42   ps=1.42   $ minimum
xmn74  arm_set       lock_late_n   vss           vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218  as=0.1218  pd=1.42   ps=1.42   $ minimum
xmn75  arm_set       clear         vss           vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218  as=0.1218  pd=1.42   ps=1.42   $ minimum
xmp68  arm_set       lock_late_n   arm_set_s1    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436  as=0.1218  pd=2.26   ps=1.13   $ two in series
xmp69  arm_set_s1    clear         vdd           vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.1218  as=0.2436  pd=1.13   ps=2.26   $ two in series
xmn76  armed         clear         vss           vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218  as=0.1218  pd=1.42   ps=1.42   $ minimum
xmn77  armed         armed_n       vss           vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218  as=0.1218  pd=1.42   ps=1.42   $ minimum
xmp70  armed         clear         armed_s1      vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436  as=0.1218  pd=2.26   ps=1.13   $ two in series
xmp71  armed_s1      armed_n       vdd           vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.1218  as=0.2436  pd=1.13   ps=2.26   $ two in series
xmn78  armed_n       arm_set       vss           vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218  as=0.1218  pd=1.42   ps=1.42   $ minimum
xmn79  armed_n       armed         vss           vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218  as=0.1218  pd=1.42   ps=1.42   $ minimum
xmp72  armed_n       arm_set       armed_n_s1    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436  as=0.1218  pd=2.26   ps=1.13   $ two in series
xmp73  armed_n_s1    armed         vdd           vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.1218  as=0.2436  pd=1.13   ps=2.26   $ two in series
xmn80  drop_set      armed_n       vss           vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218  as=0.1218  pd=1.42   ps=1.42   $ minimum
xmn81  drop_set      lock_int      vss           vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218  as=0.1218  pd=1.42   ps=1.42   $ minimum
xmn82  drop_set      clear         vss           vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218  as=0.1218  pd=1.42   ps=1.42   $ minimum
xmp74  drop_set      armed_n       drop_set_s1   vdd  sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654  as=0.1827  pd=3.1    ps=1.55   $ three in series
xmp75  drop_set_s1   lock_int      drop_set_s2   vdd  sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.1827  as=0.1827  pd=1.55   ps=1.55   $ three in series
xmp76  drop_set_s2   clear         vdd           vdd  sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.1827  as=0.3654  pd=1.55   ps=3.1    $ three in series
xmn83  drop          clear         vss           vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218  as=0.1218  pd=1.42   ps=1.42   $ minimum
xmn84  drop          drop_n        vss           vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218  as=0.1218  pd=1.42   ps=1.42   $ minimum
xmp77  drop          clear         drop_s1       vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436  as=0.1218  pd=2.26   ps=1.13   $ two in series
xmp78  drop_s1       drop_n        vdd           vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.1218  as=0.2436  pd=1.13   ps=2.26   $ two in series
xmn85  drop_n        drop_set      vss           vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218  as=0.1218  pd=1.42   ps=1.42   $ minimum
xmn86  drop_n        drop          vss           vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218  as=0.1218  pd=1.42   ps=1.42   $ minimum
xmp79  drop_n        drop_set      drop_n_s1     vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436  as=0.1218  pd=2.26   ps=1.13   $ two in series
xmp80  drop_n_s1     drop          vdd           vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.1218  as=0.2436  pd=1.13   ps=2.26   $ two in series
xmp81  dropped       drop_n        vdd           vdd  sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872  as=0.4872  pd=3.94   ps=3.94   $ drives the synchroniser
xmn87  dropped       drop_n        vss           vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436  as=0.2436  pd=2.26   ps=2.26   $ drives the synchroniser

* wire estimates
cw_tap2_a        tap2_a        vss 0.5f
cw_tap2_x        tap2_x        vss 0.5f
cw_tap2_y        tap2_y        vss 0.5f
cw_tap2_b        tap2_b        vss 0.5f
cw_tap2_z        tap2_z        vss 0.5f
cw_tap2_m        tap2_m        vss 0.5f
cw_tap2          tap2          vss 0.5f
cw_tap6_a        tap6_a        vss 0.5f
cw_tap6_x        tap6_x        vss 0.5f
cw_tap6_y        tap6_y        vss 0.5f
cw_tap6_b        tap6_b        vss 0.5f
cw_tap6_z        tap6_z        vss 0.5f
cw_tap6_m        tap6_m        vss 0.5f
cw_tap6          tap6          vss 0.5f
cw_tap10_a       tap10_a       vss 0.5f
cw_tap10_x       tap10_x       vss 0.5f
cw_tap10_y       tap10_y       vss 0.5f
cw_tap10_b       tap10_b       vss 0.5f
cw_tap10_z       tap10_z       vss 0.5f
cw_tap10_m       tap10_m       vss 0.5f
cw_tap10         tap10         vss 0.5f
cw_ck16_sample_a ck16_sample_a vss 0.5f
cw_ck16_sample_x ck16_sample_x vss 0.5f
cw_ck16_sample_y ck16_sample_y vss 0.5f
cw_ck16_sample_b ck16_sample_b vss 0.5f
cw_ck16_sample_z ck16_sample_z vss 0.5f
cw_ck16_sample_m ck16_sample_m vss 0.5f
cw_ck16_sample   ck16_sample   vss 0.5f
cw_tap10_n       tap10_n       vss 0.5f
cw_window        window        vss 0.5f
cw_window_s1     window_s1     vss 0.5f
cw_window_s2     window_s2     vss 0.5f
cw_short         short         vss 0.5f
cw_short_s1      short_s1      vss 0.5f
cw_short_s2      short_s2      vss 0.5f
cw_long_n        long_n        vss 0.5f
cw_long_n_s1     long_n_s1     vss 0.5f
cw_guard1_a      guard1_a      vss 0.5f
cw_guard1_x      guard1_x      vss 0.5f
cw_guard1_y      guard1_y      vss 0.5f
cw_guard1_b      guard1_b      vss 0.5f
cw_guard1_z      guard1_z      vss 0.5f
cw_guard1_m      guard1_m      vss 0.5f
cw_guard1        guard1        vss 0.5f
cw_short_reg_a   short_reg_a   vss 0.5f
cw_short_reg_x   short_reg_x   vss 0.5f
cw_short_reg_y   short_reg_y   vss 0.5f
cw_short_reg_b   short_reg_b   vss 0.5f
cw_short_reg_z   short_reg_z   vss 0.5f
cw_short_reg_m   short_reg_m   vss 0.5f
cw_short_reg     short_reg     vss 0.5f
cw_long_reg_n_a  long_reg_n_a  vss 0.5f
cw_long_reg_n_x  long_reg_n_x  vss 0.5f
cw_long_reg_n_y  long_reg_n_y  vss 0.5f
cw_long_reg_n_b  long_reg_n_b  vss 0.5f
cw_long_reg_n_z  long_reg_n_z  vss 0.5f
cw_long_reg_n_m  long_reg_n_m  vss 0.5f
cw_long_reg_n    long_reg_n    vss 0.5f
cw_short_reg_n   short_reg_n   vss 0.5f
cw_long_reg      long_reg      vss 0.5f
cw_guard2_a      guard2_a      vss 0.5f
cw_guard2_x      guard2_x      vss 0.5f
cw_guard2_y      guard2_y      vss 0.5f
cw_guard2_b      guard2_b      vss 0.5f
cw_guard2_z      guard2_z      vss 0.5f
cw_guard2_m      guard2_m      vss 0.5f
cw_guard2        guard2        vss 0.5f
cw_lock_n        lock_n        vss 0.5f
cw_lock_n_s1     lock_n_s1     vss 0.5f
cw_lead_n        lead_n        vss 0.5f
cw_lead_n_s1     lead_n_s1     vss 0.5f
cw_lead_n_s2     lead_n_s2     vss 0.5f
cw_lag_n         lag_n         vss 0.5f
cw_lag_n_s1      lag_n_s1      vss 0.5f
cw_lag_n_s2      lag_n_s2      vss 0.5f
cw_early_n       early_n       vss 0.5f
cw_lock_int      lock_int      vss 0.5f
cw_lock_late_n   lock_late_n   vss 0.5f
cw_arm_set       arm_set       vss 0.5f
cw_arm_set_s1    arm_set_s1    vss 0.5f
cw_armed         armed         vss 0.5f
cw_armed_n       armed_n       vss 0.5f
cw_armed_s1      armed_s1      vss 0.5f
cw_armed_n_s1    armed_n_s1    vss 0.5f
cw_drop_set      drop_set      vss 0.5f
cw_drop_set_s1   drop_set_s1   vss 0.5f
cw_drop_set_s2   drop_set_s2   vss 0.5f
cw_drop          drop          vss 0.5f
cw_drop_n        drop_n        vss 0.5f
cw_drop_s1       drop_s1       vss 0.5f
cw_drop_n_s1     drop_n_s1     vss 0.5f

.ends lock_det
