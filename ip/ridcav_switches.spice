* Ridcav switch network with its phase generator

.subckt ridcav_switches VDD VSS VR1 VR2 CLK EXC SNS VOUT PH1 PH1B PH2 PH2B

* clock input delay, about 4 ns on both edges
* The phases follow CLK late by this much, so VOUT is held for the ADC after CLK
* rises and phase 2 keeps its length. A balanced driver and receiver keep the
* rising and falling delays alike.
* Logic is 1 um NMOS and 2 um PMOS unless noted, with 4 um PMOS in the NOR stacks.
xdl1n clkd_n CLK VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdl1p clkd_n CLK VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrd0 clkd_n clkd_r VSS sky130_fd_pr__res_high_po w=0.35 l=40
xcd0 clkd_r VSS sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xdl2n clkd clkd_r VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdl2p clkd clkd_r VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* clock input
xin1n clkb clkd VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xin1p clkb clkd VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xin2n clki clkb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xin2p clki clkb VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* cross-coupled phase gates
xg1na ph1c clkb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xg1nb ph1c fb2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xg1pa ph1c_m clkb VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xg1pb ph1c fb2 ph1c_m VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xg2na ph2c clki VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xg2nb ph2c fb1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xg2pa ph2c_m clki VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xg2pb ph2c fb1 ph2c_m VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* early phase PH1E
* Four stages, as many as from ph1c to PH1, so PH1E and PH1 rise together.
xe1n ph1e_a ph1c VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xe1p ph1e_a ph1c VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xe2n ph1e_b ph1e_a VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xe2p ph1e_b ph1e_a VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xe3n ph1e_n ph1e_b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xe3p ph1e_n ph1e_b VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xe4n PH1E ph1e_n VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; drives the 10 um reset gate
xe4p PH1E ph1e_n VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* lead delay, about 1.3 ns
* The 1/4 um driver keeps its own resistance small against the 13 kohm resistor.
xd1n lead_a ph1c VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd1p lead_a ph1c VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrd1 lead_a lead_r VSS sky130_fd_pr__res_high_po w=0.35 l=12.5
xcd1 lead_r VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5
* The receivers after each RC switch near VDD - |Vtp| (weak long NMOS). A slow
* corner then trips earlier on the rising ramp, which offsets the resistor and MIM
* spread of about 1.7 to 1 between ss_cold and ff_hot.
xd2n ph1d lead_r VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xd2p ph1d lead_r VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* phase 1 held past PH1E
xg3na ph1s_n ph1c VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xg3nb ph1s_n ph1d VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xg3pa ph1s_m ph1c VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xg3pb ph1s_n ph1d ph1s_m VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xs1n ph1s ph1s_n VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs1p ph1s ph1s_n VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58

* phase 2 stages matching phase 1
xs2n ph2s_n ph2c VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs2p ph2s_n ph2c VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs3n ph2s ph2s_n VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs3p ph2s ph2s_n VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58

* output drivers
* 4/10 um for about 0.5 ns edges into 0.3 pF of trim gates and wiring plus the
* switch gates here; PHnB leads PHn by one stage.
xo1n PH1B ph1s VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xo1p PH1B ph1s VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xo2n ph1m ph1s VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xo2p ph1m ph1s VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xo3n PH1 ph1m VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xo3p PH1 ph1m VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xo4n PH2B ph2s VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xo4p PH2B ph2s VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xo5n ph2m ph2s VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xo5p ph2m ph2s VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xo6n PH2 ph2m VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xo6p PH2 ph2m VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* non-overlap delays
* About 33 kohm and 76 fF, for 3.3 to 4.6 ns over the corners.
xrd2 PH1B fb1_r VSS sky130_fd_pr__res_high_po w=0.35 l=32
xcd2 fb1_r VSS sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xf1n fb1 fb1_r VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xf1p fb1 fb1_r VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrd3 PH2B fb2_r VSS sky130_fd_pr__res_high_po w=0.35 l=32
xcd3 fb2_r VSS sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xf2n fb2 fb2_r VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xf2p fb2 fb2_r VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* reset switch
xrst VOUT PH1E SNS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 ; 132 ohm at ss_cold and 0.35 V; wider only adds injection

* CF
xcf1 SNS CFR sky130_fd_pr__cap_mim_m3_1 w=7.45 l=7.45 ; ten units of 115.9 fF at tt and 12 fF of SNS bus over the CFR plate make CF 1171 fF, for the 0.80 V span
xcf2 SNS CFR sky130_fd_pr__cap_mim_m3_1 w=7.45 l=7.45
xcf3 SNS CFR sky130_fd_pr__cap_mim_m3_1 w=7.45 l=7.45
xcf4 SNS CFR sky130_fd_pr__cap_mim_m3_1 w=7.45 l=7.45
xcf5 SNS CFR sky130_fd_pr__cap_mim_m3_1 w=7.45 l=7.45
xcf6 SNS CFR sky130_fd_pr__cap_mim_m3_1 w=7.45 l=7.45
xcf7 SNS CFR sky130_fd_pr__cap_mim_m3_1 w=7.45 l=7.45
xcf8 SNS CFR sky130_fd_pr__cap_mim_m3_1 w=7.45 l=7.45
xcf9 SNS CFR sky130_fd_pr__cap_mim_m3_1 w=7.45 l=7.45
xcf10 SNS CFR sky130_fd_pr__cap_mim_m3_1 w=7.45 l=7.45

* CF right plate
xcr1 CFR PH1 VR1 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 ; 350 ohm at ss_cold, 0.4 ns with CF
* Low-Vt gate: a standard-Vt one is off from about 0.72 to 1.0 V at ss_cold.
* The pair peaks near 500 ohm at ss_cold, 0.5 ns with CF.
xcrn CFR PH2 VOUT VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xcrp CFR PH2B VOUT VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9

* sensor drive
* 275 ohm to VR1 and 650 ohm to VR2 at ss_cold, into 2.1 pF of lead and sensor.
* At VR2 the NMOS is nearly off at ss_cold, so the PMOS carries the edge.
xex1 EXC PH2 VR1 VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=2 ad=0.725 as=1.45 pd=5.58 ps=11.16
xex2n EXC PH1 VR2 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xex2p EXC PH1B VR2 VDD sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74


.ends ridcav_switches
