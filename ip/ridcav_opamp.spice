* Ridcav op-amp: two-stage Miller, PMOS input

.subckt ridcav_opamp VDD VSS INP INN OUT VBP VBN
* VBN is not used here. The port keeps the top level's pin-out.

* input stage, about 146 uA at tt
* The pair's n-well sits on VDD. Its body effect lifts the tail, which keeps
* the pair saturated above the mirror with the inputs at 0.35 V.
xm1 mirror INN tail VDD sky130_fd_pr__pfet_01v8_lvt w=120 l=1.5 nf=24 ad=17.4 as=18.85 pd=127 ps=137.5 ; low Vt for tail headroom at ss 1.62 V, long for gain at 85 C, about 0.4 pF on SNS
xm2 first INP tail VDD sky130_fd_pr__pfet_01v8_lvt w=120 l=1.5 nf=24 ad=17.4 as=18.85 pd=127 ps=137.5 ; matches xm1
xm3 mirror mirror VSS VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=2 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 ; low Vt keeps the pair's drains down, long for gain
xm4 first mirror VSS VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=2 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 ; matches xm3
xm5 tail VBP VDD VDD sky130_fd_pr__pfet_01v8 w=80 l=0.5 nf=40 ad=12.06 as=12.06 pd=95.26 ps=95.26 ; 40 VBP fingers for 146 uA at tt, 0.26 V above saturation at ss_cold

* output stage, about 262 uA at tt
xm6 OUT first VSS VSS sky130_fd_pr__nfet_01v8_lvt w=144 l=0.75 nf=24 ad=20.88 as=22.62 pd=151 ps=163.5 ; gm of 4.3 mS keeps the phase 1 second pole well above crossover, saturated at OUT 0.35 V
xm7 OUT VBP VDD VDD sky130_fd_pr__pfet_01v8 w=136 l=0.5 nf=68 ad=19.72 as=20.3 pd=155.7 ps=160.3 ; 68 VBP fingers for 262 uA at tt, saturated at OUT 1.29 V with a 1.62 V supply

* compensation
xr1 first miller VSS sky130_fd_pr__res_high_po w=1.41 l=5 ; 1.4 kohm puts the zero in the left half-plane, above GBW
xc1 miller OUT sky130_fd_pr__cap_mim_m3_1 w=17.5 l=17.5 ; three units make Cc = 1.87 pF at tt with 3 fF of wiring beside them, about 78 V/us with the 146 uA tail
xc2 miller OUT sky130_fd_pr__cap_mim_m3_1 w=17.5 l=17.5
xc3 miller OUT sky130_fd_pr__cap_mim_m3_1 w=17.5 l=17.5
.ends ridcav_opamp
