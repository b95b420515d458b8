* Ridcav op-amp open-loop gain at both ends of the output range

xbias VDD 0 VBP VBN ridcav_bias
xamp VDD 0 VR1 INN OUT VBP VBN ridcav_opamp

* supply and reference pins, as in the converter's fixture
vvdd vdd_drv 0 {vdd}
rvdd vdd_drv VDD 1
vvr1 vr1_drv 0 0.35
rvr1 vr1_drv VR1 100
cvr1 VR1 0 10p

* phase 2 load: CF in series with SNS, and the ADC's sampling capacitor
cload OUT 0 0.9p
radc OUT adc 200
cadc adc 0 0.5p

* DC servo: holds OUT at the target through INN and opens above 1 Hz, where
* the 1 F capacitor takes over INN and the test signal drives it alone
vtarget target 0 0.35
bservo servo_drive 0 v=v(VR1)+v(OUT)-v(target)
lservo servo_drive INN 1e9
cinject INN test 1
vtest test 0 dc 0 ac 1

* copy of the tail device xm5 at the tail's voltage, for its saturation voltage
etail tail_copy 0 xamp.tail 0 1
xtail_copy tail_copy VBP VDD VDD sky130_fd_pr__pfet_01v8 w=50 l=0.5 nf=25 ad=7.54 as=7.54 pd=59.54 ps=59.54

.control
save v(OUT) v(VDD) v(xamp.tail)

* output at 0.35 V
op
let vsd_tail = v(VDD) - v(xamp.tail)
let vdsat_tail = abs(@m.xtail_copy.msky130_fd_pr__pfet_01v8[vdsat])
let tail_margin_v = vsd_tail - vdsat_tail
let vout_low_v = v(OUT)
print tail_margin_v vout_low_v
ac dec 20 10 1g
meas ac gain_db_low find vdb(OUT) at=10
meas ac ugf_hz when vdb(OUT)=0 fall=1
let gain_db = gain_db_low
let ugf_mhz = ugf_hz / 1e6
print gain_db ugf_mhz

* output at 1.29 V
alter vtarget dc = 1.29
op
let vout_high_v = v(OUT)
print vout_high_v
ac dec 20 10 1k
meas ac gain_db_high find vdb(OUT) at=10
let gain_db = gain_db_high
print gain_db

.endc

.end
