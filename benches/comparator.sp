* Ridcav trim comparator: trip point and decision time on a slow ramp across VR1

.param period=500n
.param ramp_mv=10
.param periods=40

xbias VDD 0 VBP VBN ridcav_bias
xcmp VDD 0 INP VR1 CLK EN CMP VBP ridcav_comparator

* supply, reference and clock as in the converter's fixture
vvdd vdd_drv 0 {vdd}
rvdd vdd_drv VDD 1
vvr1 vr1_drv 0 0.35
rvr1 vr1_drv VR1 100
cvr1 VR1 0 10p
vclk clk_drv 0 pulse({vdd} 0 {period/2} 1n 1n {period/2-1n} {period})
rclk clk_drv CLK 100
ven en_drv 0 {vdd}
ren en_drv EN 1k

* VOUT ramps from VR1 - 10 mV to VR1 + 10 mV, 0.5 mV a period
vinp inp_drv 0 pwl(0 {0.35-ramp_mv*1e-3} {periods*period} {0.35+ramp_mv*1e-3})
rinp inp_drv INP 200
cinp INP 0 0.5p
ccmp CMP 0 10f
vflags half_flag 0 {vdd/2}
vperiod period_flag 0 {period}

.control
save v(CMP) v(INP) v(VR1) v(CLK) v(half_flag) v(period_flag)
tran 1n 20u 0 2n
let half = v(half_flag)[0]
let per = v(period_flag)[0]

* the first decision high: the CLK edge before CMP rises
meas tran cmp_rise when v(CMP)=$&half rise=1 td=1u
let edge_index = floor(cmp_rise/per)
let edge = edge_index*per+0.5e-9
let edge_before = edge-per
meas tran high_v find v(INP) at=$&edge
meas tran low_v find v(INP) at=$&edge_before
meas tran vr1_v find v(VR1) at=$&edge

* the trip lies between the last low decision and the first high one
let trip_v = (high_v + low_v)/2
let offset_mv = abs(trip_v - vr1_v)*1e3
let signed_offset_mv = (trip_v - vr1_v)*1e3
let decision_ns = (cmp_rise - edge)*1e9
print offset_mv signed_offset_mv decision_ns
.endc

.end
