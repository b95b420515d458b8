* Ridcav trim array CR and the half-unit capacitor

.subckt ridcav_trim_array VDD VSS VR1 VR2 SNS PH1 PH1B PH2 PH2B CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 TRIM

* Logic is 0.5/1 um inverters and 1/1 um NAND gates. A bit's plate goes to VR2
* on PH2 and CODEk, and to VR1 on PH1 or while CODEk is low, so the code acts in
* phase 2 only and the plate floats in the non-overlap gap.
* Switches are scaled for a time constant near 1 ns at ss_cold. The TG PMOS carries
* VR2 (about 10.7 kohm um at ss_cold); the NMOS beside it is nearly off there.
* The unit is 12.0 fF typical, not the nominal 10 fF, because 63 units of 10 fF
* reach only 514 fF at the low MIM corner.

* bit 0, 1 unit
xb0i1n code0_n CODE0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xb0i1p code0_n CODE0 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb0i2n code0_b code0_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xb0i2p code0_b code0_n VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb0g1na up0_n PH2 up0_m VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb0g1nb up0_m code0_b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb0g1pa up0_n PH2 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb0g1pb up0_n code0_b VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb0i3n up0 up0_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xb0i3p up0 up0_n VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb0g2na dn0 PH1B dn0_m VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb0g2nb dn0_m code0_b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb0g2pa dn0 PH1B VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb0g2pb dn0 code0_b VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb0pu bot0 up0_n VR2 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xb0nu bot0 up0 VR2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xb0nd bot0 dn0 VR1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc0_1 SNS bot0 sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3

* bit 1, 2 units
xb1i1n code1_n CODE1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xb1i1p code1_n CODE1 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb1i2n code1_b code1_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xb1i2p code1_b code1_n VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb1g1na up1_n PH2 up1_m VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb1g1nb up1_m code1_b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb1g1pa up1_n PH2 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb1g1pb up1_n code1_b VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb1i3n up1 up1_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xb1i3p up1 up1_n VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb1g2na dn1 PH1B dn1_m VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb1g2nb dn1_m code1_b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb1g2pa dn1 PH1B VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb1g2pb dn1 code1_b VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb1pu bot1 up1_n VR2 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xb1nu bot1 up1 VR2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xb1nd bot1 dn1 VR1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc1_1 SNS bot1 sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3
xc1_2 SNS bot1 sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3

* bit 2, 4 units
xb2i1n code2_n CODE2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xb2i1p code2_n CODE2 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb2i2n code2_b code2_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xb2i2p code2_b code2_n VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb2g1na up2_n PH2 up2_m VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb2g1nb up2_m code2_b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb2g1pa up2_n PH2 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb2g1pb up2_n code2_b VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb2i3n up2 up2_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xb2i3p up2 up2_n VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb2g2na dn2 PH1B dn2_m VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb2g2nb dn2_m code2_b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb2g2pa dn2 PH1B VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb2g2pb dn2 code2_b VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb2pu bot2 up2_n VR2 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb2nu bot2 up2 VR2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xb2nd bot2 dn2 VR1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc2_1 SNS bot2 sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3
xc2_2 SNS bot2 sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3
xc2_3 SNS bot2 sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3
xc2_4 SNS bot2 sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3

* bit 3, 8 units
xb3i1n code3_n CODE3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xb3i1p code3_n CODE3 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb3i2n code3_b code3_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xb3i2p code3_b code3_n VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb3g1na up3_n PH2 up3_m VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb3g1nb up3_m code3_b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb3g1pa up3_n PH2 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb3g1pb up3_n code3_b VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb3i3n up3 up3_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xb3i3p up3 up3_n VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb3g2na dn3 PH1B dn3_m VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb3g2nb dn3_m code3_b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb3g2pa dn3 PH1B VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb3g2pb dn3 code3_b VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb3pu bot3 up3_n VR2 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb3nu bot3 up3 VR2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xb3nd bot3 dn3 VR1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc3_1 SNS bot3 sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3
xc3_2 SNS bot3 sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3
xc3_3 SNS bot3 sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3
xc3_4 SNS bot3 sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3
xc3_5 SNS bot3 sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3
xc3_6 SNS bot3 sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3
xc3_7 SNS bot3 sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3
xc3_8 SNS bot3 sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3

* bit 4, 16 units
xb4i1n code4_n CODE4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xb4i1p code4_n CODE4 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb4i2n code4_b code4_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xb4i2p code4_b code4_n VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb4g1na up4_n PH2 up4_m VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb4g1nb up4_m code4_b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb4g1pa up4_n PH2 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb4g1pb up4_n code4_b VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb4i3n up4 up4_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xb4i3p up4 up4_n VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb4g2na dn4 PH1B dn4_m VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb4g2nb dn4_m code4_b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb4g2pa dn4 PH1B VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb4g2pb dn4 code4_b VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb4pu bot4 up4_n VR2 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
xb4nu bot4 up4 VR2 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xb4nd bot4 dn4 VR1 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xc4_1 SNS bot4 sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3
xc4_2 SNS bot4 sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3
xc4_3 SNS bot4 sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3
xc4_4 SNS bot4 sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3
xc4_5 SNS bot4 sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3
xc4_6 SNS bot4 sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3
xc4_7 SNS bot4 sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3
xc4_8 SNS bot4 sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3
xc4_9 SNS bot4 sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3
xc4_10 SNS bot4 sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3
xc4_11 SNS bot4 sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3
xc4_12 SNS bot4 sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3
xc4_13 SNS bot4 sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3
xc4_14 SNS bot4 sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3
xc4_15 SNS bot4 sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3
xc4_16 SNS bot4 sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3

* bit 5, 32 units
xb5i1n code5_n CODE5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xb5i1p code5_n CODE5 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb5i2n code5_b code5_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xb5i2p code5_b code5_n VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb5g1na up5_n PH2 up5_m VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb5g1nb up5_m code5_b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb5g1pa up5_n PH2 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb5g1pb up5_n code5_b VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb5i3n up5 up5_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xb5i3p up5 up5_n VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb5g2na dn5 PH1B dn5_m VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb5g2nb dn5_m code5_b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb5g2pa dn5 PH1B VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb5g2pb dn5 code5_b VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb5pu bot5 up5_n VR2 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xb5nu bot5 up5 VR2 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb5nd bot5 dn5 VR1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xc5_1 SNS bot5 sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3
xc5_2 SNS bot5 sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3
xc5_3 SNS bot5 sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3
xc5_4 SNS bot5 sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3
xc5_5 SNS bot5 sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3
xc5_6 SNS bot5 sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3
xc5_7 SNS bot5 sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3
xc5_8 SNS bot5 sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3
xc5_9 SNS bot5 sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3
xc5_10 SNS bot5 sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3
xc5_11 SNS bot5 sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3
xc5_12 SNS bot5 sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3
xc5_13 SNS bot5 sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3
xc5_14 SNS bot5 sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3
xc5_15 SNS bot5 sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3
xc5_16 SNS bot5 sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3
xc5_17 SNS bot5 sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3
xc5_18 SNS bot5 sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3
xc5_19 SNS bot5 sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3
xc5_20 SNS bot5 sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3
xc5_21 SNS bot5 sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3
xc5_22 SNS bot5 sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3
xc5_23 SNS bot5 sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3
xc5_24 SNS bot5 sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3
xc5_25 SNS bot5 sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3
xc5_26 SNS bot5 sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3
xc5_27 SNS bot5 sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3
xc5_28 SNS bot5 sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3
xc5_29 SNS bot5 sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3
xc5_30 SNS bot5 sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3
xc5_31 SNS bot5 sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3
xc5_32 SNS bot5 sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3

* half unit, 6 fF
* Driven like the sensor while TRIM is high (VR2 in phase 1, VR1 in phase 2), and
* held at VR1 otherwise.
xhi1n trim_n TRIM VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xhi1p trim_n TRIM VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhi2n trim_b trim_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xhi2p trim_b trim_n VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhg1na hup_n PH1 hup_m VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhg1nb hup_m trim_b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhg1pa hup_n PH1 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhg1pb hup_n trim_b VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhi3n hup hup_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xhi3p hup hup_n VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhg2na hdn PH2B hdn_m VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhg2nb hdn_m trim_b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhg2pa hdn PH2B VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhg2pb hdn trim_b VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhpu both hup_n VR2 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xhnu both hup VR2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhnd both hdn VR1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xch SNS both sky130_fd_pr__cap_mim_m3_1 w=1.58 l=1.58

.ends ridcav_trim_array
