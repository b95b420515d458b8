* Ridcav trim comparator: preamplifier, StrongARM latch and SR latch

.subckt ridcav_comparator VDD VSS INP INN CLK EN OUT VBP

* enable and gated latch clock
* Logic gates use l=0.18 throughout, because 0.15 um devices leaked 0.5 uA at ff_hot with EN low.
xmen1 ENB EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.18 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; light load
xmen2 ENB EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.18 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; light load
xmna1 CKN CLK VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.18 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; drives one inverter
xmna2 CKN EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.18 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; drives one inverter
xmna3 CKN CLK NA VSS sky130_fd_pr__nfet_01v8 w=1 l=0.18 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; stacked pair, twice the single width
xmna4 NA EN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.18 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; stacked pair, twice the single width
xmck1 CK CKN VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.18 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; taper of about 2
xmck2 CK CKN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.18 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; taper of about 2
xmck3 CKB CK VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.18 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; drives the latch tail and resets, about 40 fF
xmck4 CKB CK VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.18 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; edges of about 0.2 ns into 40 fF

* preamplifier
xmt TN VBP VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.5 nf=3 ad=1.16 as=1.16 pd=9.16 ps=9.16 ; three VBP fingers of the bias mirror, 11 uA at tt
xme TAIL ENB TN VDD sky130_fd_pr__pfet_01v8 w=4 l=0.18 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; enable, a few mV drop
* The pair's n-well stays on VDD. With the well on the sources the pair kept only 0.13 V
* from source to drain at ff_hot, and the gain fell to 4.3.
xm1 OA INP TAIL VDD sky130_fd_pr__pfet_01v8_lvt w=160 l=1.5 nf=8 ad=23.2 as=29 pd=162.3 ps=202.9 ; 240 um2, pair offset sigma 1 mV, weak inversion
xm2 OB INN TAIL VDD sky130_fd_pr__pfet_01v8_lvt w=160 l=1.5 nf=8 ad=23.2 as=29 pd=162.3 ps=202.9 ; matched to xm1
xr1 OA VSS VSS sky130_fd_pr__res_high_po w=0.69 l=166 ; 73 kohm, output common mode 0.35 to 0.59 V, gain 6.5 to 8
xr2 OB VSS VSS sky130_fd_pr__res_high_po w=0.69 l=166 ; matched to xr1
* The latch's reset at CLK falling kicks OA and OB by up to 1 V, and the pair's gate-drain
* coupling carries part of that to VOUT just as the reset switch lets go of SNS. xc1 and xc2
* cut the swing, which the drawn pair's wiring had made worth 0.2 LSB of trim at ff_hot.
xc1 OA VSS sky130_fd_pr__cap_mim_m3_1 w=9.8 l=9.8 ; 200 fF at tt, preamplifier time constant about 25 ns
xc2 OB VSS sky130_fd_pr__cap_mim_m3_1 w=9.8 l=9.8 ; matched to xc1

* StrongARM latch, decides on CLK rising
* lvt inputs, because a standard-Vt pair with its gates at 0.55 V took 8 ns to decide at ss_cold.
xml0 SL CKB VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.18 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 ; standard Vt, leaks little with EN low
xml1 PA OA SL VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=0.5 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74 ; 16 um2, its own 3.9 mV sigma is 0.5 mV at INP
xml2 PB OB SL VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=0.5 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74 ; matched to xml1
xml3 XA XB PA VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; lvt minimum length
xml4 XB XA PB VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; matched to xml3
xml5 XA XB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.18 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; regenerative pair, twice the reset width
xml6 XB XA VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.18 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; matched to xml5
xmr1 PA CKB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.18 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; reset within 250 ns, small kick
xmr2 PB CKB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.18 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; reset within 250 ns, small kick
xmr3 XA CKB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.18 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; reset within 250 ns, small kick
xmr4 XB CKB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.18 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; reset within 250 ns, small kick

* SR latch, cleared while EN is low
* XA and XB see equal loads. Unequal NOR inputs on them shifted the latch threshold by more than 8 mV.
xmia1 SN XA VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.18 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; light load on XA
xmia2 SN XA VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.18 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; light load on XA
xmib1 RN XB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.18 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; equal to xmia1
xmib2 RN XB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.18 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; equal to xmia2
xmq1 Q SN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.18 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; latch, light load
xmq2 Q QB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.18 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; latch, light load
xmq3 Q SN Q1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.18 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; stack of two
xmq4 Q1 QB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.18 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; stack of two
xmb1 QB RN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.18 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; latch, light load
xmb2 QB Q VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.18 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; latch, light load
xmb3 QB EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.18 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; clear
xmb4 QB RN B1 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.18 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; stack of three
xmb5 B1 Q B2 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.18 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; stack of three
xmb6 B2 EN VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.18 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; stack of three

* output driver
xmo1 OUT QB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.18 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; CMP wire and logic input, about 30 fF
xmo2 OUT QB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.18 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; CMP wire and logic input, about 30 fF

.ends ridcav_comparator
