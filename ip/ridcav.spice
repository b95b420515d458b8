* Ridcav top level: the five blocks wired as one converter

.include ridcav_wires.spice

* The core with the op-amp output OA kept apart from VOUT, so that the loop
* bench can open the loop there. ridcav below ties the two together.
.subckt ridcav_core VDD VSS VR1 VR2 CLK EXC SNS VOUT OA CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 TRIM CMP
xbias VDD VSS VBP VBN ridcav_bias
xamp VDD VSS VR1 SNS OA VBP VBN ridcav_opamp
xsw VDD VSS VR1 VR2 CLK EXC SNS VOUT PH1 PH1B PH2 PH2B ridcav_switches
xarr VDD VSS VR1 VR2 SNS PH1 PH1B PH2 PH2B CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 TRIM ridcav_trim_array
xcmp VDD VSS VOUT VR1 CLK TRIM CMP VBP ridcav_comparator

* wiring between the blocks, from the drawn top cell
xwires VDD VSS VR1 VR2 CLK EXC SNS VOUT CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 TRIM CMP PH1 PH1B PH2 PH2B VBP VBN ridcav_wires
.ends ridcav_core

.subckt ridcav VDD VSS VR1 VR2 CLK EXC SNS VOUT CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 TRIM CMP
xcore VDD VSS VR1 VR2 CLK EXC SNS VOUT VOUT CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 TRIM CMP ridcav_core
.ends ridcav
