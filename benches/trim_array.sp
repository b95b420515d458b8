* Ridcav trim array alone: charge that each bit puts on SNS in phase 2

xarr VDD 0 VR1 VR2 SNS PH1 PH1B PH2 PH2B CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 TRIM ridcav_trim_array
.include ../ip/ridcav_trim_array.spice

* supplies and references as in the converter's fixture
vvdd vdd_drv 0 {vdd}
rvdd vdd_drv VDD 1
vvr1 vr1_drv 0 0.35
rvr1 vr1_drv VR1 100
cvr1 VR1 0 10p
vvr2 vr2_drv 0 1.25
rvr2 vr2_drv VR2 100
cvr2 VR2 0 10p

* SNS held at VR1, and the charge through that source integrated on 1 F
* The integrator follows the simulator's own charge, where a measured integral
* of the current spikes was off by up to 0.1 LSB.
vsns SNS vr1_drv 0
fcharge 0 charge vsns 1
ccharge charge 0 1
rcharge charge 0 1e15

* phases of a 500 ns period, 3 ns apart, phase 2 from 250 ns
vph1 PH1 0 pulse({vdd} 0 247n 1n 1n 252n 500n)
vph1b PH1B 0 pulse(0 {vdd} 247n 1n 1n 252n 500n)
vph2 PH2 0 pulse(0 {vdd} 250n 1n 1n 246n 500n)
vph2b PH2B 0 pulse({vdd} 0 250n 1n 1n 246n 500n)

* one code a period, set 100 ns into phase 1: 0, 1, 2, 4, 8, 16, 32, 63, then
* code 0 with TRIM high, whose half unit falls from VR2 to VR1 in phase 2
vcode0 CODE0 0 pwl(0 0 600n 0 601n {vdd} 1100n {vdd} 1101n 0 3600n 0 3601n {vdd} 4100n {vdd} 4101n 0)
vcode1 CODE1 0 pwl(0 0 1100n 0 1101n {vdd} 1600n {vdd} 1601n 0 3600n 0 3601n {vdd} 4100n {vdd} 4101n 0)
vcode2 CODE2 0 pwl(0 0 1600n 0 1601n {vdd} 2100n {vdd} 2101n 0 3600n 0 3601n {vdd} 4100n {vdd} 4101n 0)
vcode3 CODE3 0 pwl(0 0 2100n 0 2101n {vdd} 2600n {vdd} 2601n 0 3600n 0 3601n {vdd} 4100n {vdd} 4101n 0)
vcode4 CODE4 0 pwl(0 0 2600n 0 2601n {vdd} 3100n {vdd} 3101n 0 3600n 0 3601n {vdd} 4100n {vdd} 4101n 0)
vcode5 CODE5 0 pwl(0 0 3100n 0 3101n {vdd} 4100n {vdd} 4101n 0)
vtrim TRIM 0 pwl(0 0 4100n 0 4101n {vdd})

.control
save v(charge) v(VR1) v(VR2)
tran 0.2n 4.5u 0 0.5n

* charge from the middle of phase 1 to the middle of phase 2, period by period
meas tran start0 find v(charge) at=125n
meas tran end0 find v(charge) at=375n
meas tran start1 find v(charge) at=625n
meas tran end1 find v(charge) at=875n
meas tran start2 find v(charge) at=1125n
meas tran end2 find v(charge) at=1375n
meas tran start3 find v(charge) at=1625n
meas tran end3 find v(charge) at=1875n
meas tran start4 find v(charge) at=2125n
meas tran end4 find v(charge) at=2375n
meas tran start5 find v(charge) at=2625n
meas tran end5 find v(charge) at=2875n
meas tran start6 find v(charge) at=3125n
meas tran end6 find v(charge) at=3375n
meas tran start7 find v(charge) at=3625n
meas tran end7 find v(charge) at=3875n
meas tran start8 find v(charge) at=4125n
meas tran end8 find v(charge) at=4375n
let q0 = end0 - start0
let q1 = end1 - start1
let q2 = end2 - start2
let q3 = end3 - start3
let q4 = end4 - start4
let q5 = end5 - start5
let q6 = end6 - start6
let q7 = end7 - start7
let q8 = end8 - start8
meas tran vr2_level find v(VR2) at=375n
meas tran vr1_level find v(VR1) at=375n
let vstep = vr2_level - vr1_level

* each bit against code 0; the unit is the whole array's over 63
let c0 = (q1 - q0) / vstep
let c1 = (q2 - q0) / vstep
let c2 = (q3 - q0) / vstep
let c3 = (q4 - q0) / vstep
let c4 = (q5 - q0) / vstep
let c5 = (q6 - q0) / vstep
let unit = (q7 - q0) / vstep / 63
let unit_ff = unit * 1e15
let weight_b0 = c0 / unit
let weight_b1 = c1 / unit
let weight_b2 = c2 / unit
let weight_b3 = c3 / unit
let weight_b4 = c4 / unit
let weight_b5 = c5 / unit
let weight_half = (q0 - q8) / vstep / unit

* The MSB against 32 of the lower bits' units: its error is the step at the
* 31 to 32 carry.
let msb_error_lsb = abs(c5 - 32 * (c0 + c1 + c2 + c3 + c4) / 31) / unit
print unit_ff weight_b0 weight_b1 weight_b2 weight_b3 weight_b4 weight_b5 weight_half
print msb_error_lsb
.endc

.end
