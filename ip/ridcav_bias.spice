* Ridcav bias: constant-gm beta multiplier with start-up

.subckt ridcav_bias VDD VSS VBP VBN

* beta multiplier, K = 4, about 7.6 uA a branch at tt
xm1 VBN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; moderate inversion at 7.6 uA, long for supply rejection
xm2 mirror VBN degeneration VSS sky130_fd_pr__nfet_01v8 w=16 l=2 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 ; four fingers of xm1, K = 4
* The degeneration is n+ diffusion rather than res_high_po, so the constant-gm current
* spreads 1.25 to 1 over the corners instead of 1.9 to 1 and ff_hot keeps inside the power
* budget. Its +1.4e-3/K coefficient works against the mobility's fall with temperature, and
* at 0.5 um its width bias, which follows the transistor corner, raises R at ff and lowers
* it at ss.
xr1a degeneration fold VSS sky130_fd_pr__res_generic_nd w=0.5 l=22 ; with xr1b about 10 kohm at tt, which sets 7.6 uA
xr1b fold VSS VSS sky130_fd_pr__res_generic_nd w=0.5 l=22 ; the second half, so the bias keeps its width
xm3 VBN mirror VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=2 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 ; standard Vt leaks little in the zero-current state, wide to save headroom
xm4 mirror mirror VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=2 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 ; matches xm3 and leaves xm2 0.3 V at ss 1.62 V

* VBP branch
* The op-amp and comparator mirrors hang on this branch rather than on the
* core, so their gate load and kickback stay out of the multiplier's loop.
* A mirror of the same finger (pfet_01v8, 2 um by 0.5 um) carries about 3.7 uA
* at tt, 3.2 uA at ss_cold and 4.2 uA at ff_hot.
xm5 VBP VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; copy of xm1, 7.6 uA
xm6 VBP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 ; two unit fingers of the VBP mirrors

* start-up
* While VBN is low, xm9 lifts start to the mirror gate and xm7 then pulls the
* mirror gate down, which turns on xm4 and xm3. Once running, the mirror gate
* sits below VBN, so xm9 is off with no static path and xm8 holds start low.
xm7 mirror start VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; injector, low Vt so it pulls the mirror gate far enough at ss 1.62 V
xm8 start VBN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; weak, so injection lasts until VBN is near its final value
xm9 start VBN mirror VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; narrow, so it leaks under 1 nA once off and kicks VBN little
.ends ridcav_bias
