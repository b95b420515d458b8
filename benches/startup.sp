* Ridcav bias start-up on a 10 us supply ramp

.param period=500n
.param unit_cr={sw_cap_mim_ca*pow(2.3+sw_cap_mim_dw*1e6, 2)}
.param code={floor(315f/unit_cr+0.5)}
.param csensor=315f

.include fixture.spice
xdut VDD 0 VR1 VR2 CLK EXC SNS VOUT CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 TRIM CMP ridcav
.include ../ip/ridcav.spice

* supplies and references ramp together, and their DC values serve the reference point
vvdd vdd_drv 0 dc {vdd} pwl(0 0 10u {vdd})
vvr1 vr1_drv 0 dc 0.35 pwl(0 0 10u 0.35)
vvr2 vr2_drv 0 dc 1.25 pwl(0 0 10u 1.25)

* clock from the start, its swing following the supply
vclock clock_unit 0 dc 1 pulse(1 0 {period/2} 1n 1n {period/2-1n} {period})
bclk clk_drv 0 v=v(vdd_drv)*v(clock_unit)
bclkn clkn_drv 0 v=v(vdd_drv)-v(clk_drv)
.include code_pins.spice

* Reference: the operating point at full supply, with the multiplier held in
* its conducting state whatever the start-up does. The nodeset has no hold on
* the ramp, which begins with every source at 0.
.nodeset v(xdut.xcore.xbias.mirror)=0.6 v(xdut.xcore.VBN)=0.7

.control
* The injector's current after start-up is far too small to show on a node,
* so it is read from the devices, which only the schematic netlist names this way.
save v(xdut.xcore.xbias.degeneration)
+ @m.xdut.xcore.xbias.xm2.msky130_fd_pr__nfet_01v8[id]
+ @m.xdut.xcore.xbias.xm7.msky130_fd_pr__nfet_01v8_lvt[id]
+ @m.xdut.xcore.xbias.xm9.msky130_fd_pr__pfet_01v8_lvt[id]
op
let reference_v = v(xdut.xcore.xbias.degeneration)
print reference_v

tran 2n 16u 0 5n

* The branch current is read as the drop across the multiplier's resistor, so
* the ratio to the reference needs no resistor value.
let error = abs(v(xdut.xcore.xbias.degeneration) / op1.reference_v - 1)
let outside = error gt 0.01
let last_outside = vecmax(time * outside)
let settle_us = (last_outside - 10u + abs(last_outside - 10u)) / 2 * 1e6
print settle_us

* start-up current: injector and the pull-up of its gate, against the branch
let injector_i = abs(@m.xdut.xcore.xbias.xm7.msky130_fd_pr__nfet_01v8_lvt[id])
let pullup_i = abs(@m.xdut.xcore.xbias.xm9.msky130_fd_pr__pfet_01v8_lvt[id])
let branch_i = abs(@m.xdut.xcore.xbias.xm2.msky130_fd_pr__nfet_01v8[id])
meas tran injector_a max injector_i from=12u to=16u
meas tran pullup_a max pullup_i from=12u to=16u
meas tran branch_a find branch_i at=16u
let injector_pct = (injector_a + pullup_a) / branch_a * 100
print injector_pct

.endc

.end
