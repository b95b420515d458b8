* Ridcav supply power converting at 2 MS/s, mid-scale Cx

.param period=500n tick={period}
.param unit_cr={sw_cap_mim_ca*pow(2.3+sw_cap_mim_dw*1e6, 2)}
* rest 315 fF trimmed, sensor at half of the 1040 fF full scale above it
.param code={floor(315f/unit_cr+0.5)}
.param csensor={315f+520f}

.include fixture.spice
xdut VDD 0 VR1 VR2 CLK EXC SNS VOUT CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 TRIM CMP ridcav
.include ../ip/ridcav.spice

* supplies and pins
vvdd vdd_drv 0 {vdd}
vvr1 vr1_drv 0 0.35
vvr2 vr2_drv 0 1.25
vclk clk_drv 0 pulse({vdd} 0 {period/2} 1n 1n {period/2-1n} {period})
.include code_pins.spice

* two periods to settle, then ten averaged
.control
save v(vdd_drv) i(vvdd) v(VOUT)
tran 0.2n 6u 0 2n
let supply_power = -v(vdd_drv)*i(vvdd)
meas tran supply_w avg supply_power from=1u to=6u
let supply_mw = supply_w*1e3
meas tran vout_end find v(VOUT) at=6u
echo "supply_mw = $&supply_mw"
.endc
