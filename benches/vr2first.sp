* Ridcav power-up with VR2 applied before VDD, a listed case against the power-up rule

.param period=500n tick={period}
.param csensor=315f

.include fixture.spice
xdut VDD 0 VR1 VR2 CLK EXC SNS VOUT CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 TRIM CMP ridcav
.include ../ip/ridcav.spice

* VR2 is up from the start while VDD and VR1 ramp over 10 us
vvdd vdd_drv 0 pwl(0 0 10u {vdd})
vvr1 vr1_drv 0 pwl(0 0 10u 0.35)
vvr2 vr2_drv 0 1.25
vclock clock_unit 0 pulse(1 0 {period/2} 1n 1n {period/2-1n} {period})
bclk clk_drv 0 v=v(vdd_drv)*v(clock_unit)
vtrim trim_drv 0 0
vcode0 code0_drv 0 0
vcode1 code1_drv 0 0
vcode2 code2_drv 0 0
vcode3 code3_drv 0 0
vcode4 code4_drv 0 0
vcode5 code5_drv 0 0

.tran 2n 12u 0 5n
.meas tran vr2_peak_a max par('abs(i(vvr2))') from=0 to=10u
.meas tran vr2_peak_ma param='vr2_peak_a*1e3'
.meas tran vdd_backfeed_a max par('i(vvdd)') from=0 to=10u
.meas tran vdd_backfeed_ma param='vdd_backfeed_a*1e3'
.meas tran vr2_final_a find par('abs(i(vvr2))') at=12u
.meas tran vr2_final_ua param='vr2_final_a*1e6'
.end
