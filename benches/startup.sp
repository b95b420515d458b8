* Ridcav bias start-up on a 10 us supply ramp

.param period=500n tick={period}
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
.include code_pins.spice

* Reference: the operating point at full supply, with the multiplier held in
* its conducting state whatever the start-up does. The nodeset has no hold on
* the ramp, which begins with every source at 0.
.nodeset v(xdut.xcore.xbias.mirror)=0.6 v(xdut.xcore.VBN)=0.7

* Copies of the injector xm7, its gate pull-up xm9 and the branch device xm2,
* each at its own terminal voltages in the bias, with a source that reads its
* current. The injector's current after start-up is far too small to show on a node.
binj_d inj_d 0 v=v(xdut.xcore.xbias.mirror)
binj_g inj_g 0 v=v(xdut.xcore.xbias.start)
vinj_i inj_d inj_dm 0
xinj_copy inj_dm inj_g 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
bpull_s pull_s 0 v=v(xdut.xcore.xbias.mirror)
bpull_g pull_g 0 v=v(xdut.xcore.VBN)
bpull_d pull_d 0 v=v(xdut.xcore.xbias.start)
bpull_b pull_b 0 v=v(VDD)
vpull_i pull_d pull_dm 0
xpull_copy pull_dm pull_g pull_s pull_b sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
bbranch_d branch_d 0 v=v(xdut.xcore.xbias.mirror)
bbranch_s branch_s 0 v=v(xdut.xcore.xbias.degeneration)
vbranch_i branch_d branch_dm 0
xbranch_copy branch_dm pull_g branch_s 0 sky130_fd_pr__nfet_01v8 w=16 l=2 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74

.control
save v(xdut.xcore.xbias.degeneration) i(vinj_i) i(vpull_i) i(vbranch_i)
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
* The copies carry their terminals' displacement currents too, which average
* out over whole clock periods, so the DC currents are means over 12 to 16 us.
meas tran injector_a avg i(vinj_i) from=12u to=16u
meas tran pullup_a avg i(vpull_i) from=12u to=16u
meas tran branch_a avg i(vbranch_i) from=12u to=16u
let injector_pct = (abs(injector_a) + abs(pullup_a)) / abs(branch_a) * 100
print injector_pct

.endc

.end
