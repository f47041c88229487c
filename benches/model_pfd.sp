* ------------------------------------------------------------------
* model_pfd.sp   PFD reset overlap and loop capacitor
* ------------------------------------------------------------------

.include $ROOT/benches/vbn_load.sp

.param edge   = 80p
.param period = 5n
.param quiet  = 2n

vdd vdd 0 {vdd}

* ------------------------------------------------------------------
* Inputs through 500 ohm, rising together, then ckfb 200 ps late
* ------------------------------------------------------------------

vck0  src0  0 pulse(0 {vdd} {quiet} {edge} {edge} {period/2-edge} {period})
vck16 src16 0 pwl(0 0 {quiet} 0 {quiet+edge} {vdd} {quiet+period/2} {vdd} {quiet+period/2+edge} 0
+ {quiet+period} 0 {quiet+period+edge} {vdd} {quiet+1.5*period} {vdd} {quiet+1.5*period+edge} 0
+ {quiet+2*period+200p} 0 {quiet+2*period+200p+edge} {vdd} {quiet+2.5*period} {vdd} {quiet+2.5*period+edge} 0)
rck0  src0  ck0  500
rck16 src16 ck16 500
cck0  ck0   0 5f
cck16 ck16  0 5f

* local buffers with lock_det's clock load, as in dll_core
xlocal0  ck0  ck0_local  vdd 0 local_buf
xlocal16 ck16 ck16_local vdd 0 local_buf
xgn0  0   ck0_local  0   0   sky130_fd_pr__nfet_01v8 w=9.66 l=0.15 ad=2.8  as=2.8  pd=19.9 ps=19.9
xgp0  vdd ck0_local  vdd vdd sky130_fd_pr__pfet_01v8 w=7.14 l=0.15 ad=2.07 as=2.07 pd=14.9 ps=14.9
xgn16 0   ck16_local 0   0   sky130_fd_pr__nfet_01v8 w=9.66 l=0.15 ad=2.8  as=2.8  pd=19.9 ps=19.9
xgp16 vdd ck16_local vdd vdd sky130_fd_pr__pfet_01v8 w=7.14 l=0.15 ad=2.07 as=2.07 pd=14.9 ps=14.9
cw_ck0_local  ck0_local  0 4f
cw_ck16_local ck16_local 0 4f

* ------------------------------------------------------------------
* PFD released, loaded by the pump
* ------------------------------------------------------------------

vlock lock 0 {vdd}
vlead lead 0 0
vlag  lag  0 0
xpfd ck0_local ck16_local lead lag lock up dn vdd 0 pfd_dyn
cw_up up 0 2f
cw_dn dn 0 2f
vctl vctrl 0 {vdd/2}
vb0  band0 0 0
vb1  band1 0 0
vfo  free_fast 0 0
vso  free_slow 0 0
xpump up dn vctrl vbn band0 band1 free_fast free_slow rail vdd 0 cp_sb
xbias vctrl vbp vbn vdd 0 bias_rep
xload vbp vbn vdd 0 vbn_load
crail rail 0 2f

* ------------------------------------------------------------------
* Loop capacitor as placed in dll_core
* ------------------------------------------------------------------

vcl cl_top 0 dc {vdd/2} ac 1
$CLOOP

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
ac lin 1 1meg 1meg
let c_loop = -imag(i(vcl))/(2*pi*1e6)
print c_loop
tran 5p 16n 0 5p
let up = v(up)
let dn = v(dn)
wrdata pfd.txt up dn
.endc

.end
