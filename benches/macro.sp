* Ridcav macro: one full-scale step on the whole extracted layout

.param rest=600f kstep=0
.param period=500n tick={period}
.param unit_cr={sw_cap_mim_ca*pow(2.3+sw_cap_mim_dw*1e6, 2)}
.param code={floor(rest/unit_cr+0.5)}
.param csensor={rest+kstep*1040f}

.include fixture.spice
xdut VDD 0 VR1 VR2 CLK EXC SNS VOUT CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 TRIM CMP ridcav

* supplies and pins
vvdd vdd_drv 0 {vdd}
vvr1 vr1_drv 0 0.35
vvr2 vr2_drv 0 1.25
vclk clk_drv 0 pulse({vdd} 0 {period/2} 1n 1n {period/2-1n} {period})
.include code_pins.spice

.control
save v(adc_c)
let sample = vector(2)

* the rest and full scale, each sampled by the ADC as the third period ends
tran 0.2n 1.52u 0 2n
meas tran v_rest find v(adc_c) at=1.502u
let sample[0] = v_rest
alterparam kstep = 1
reset
tran 0.2n 1.52u 0 2n
meas tran v_full find v(adc_c) at=1.502u
let sample[1] = v_full
let span = sample[1]-sample[0]
let rest_v = sample[0]
let full_v = sample[1]
echo "rest_v = $&rest_v"
echo "full_v = $&full_v"
echo "span_v = $&span"
.endc
