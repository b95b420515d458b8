* Ridcav VOUT hold time after CLK rises, at both ends of the output range

.param period=500n tick={period}
.param unit_cr={sw_cap_mim_ca*pow(2.3+sw_cap_mim_dw*1e6, 2)}
.param rest=600f kstep=10
.param code={floor(rest/unit_cr+0.5)}
.param csensor={rest+kstep*104f}

.include fixture.spice
xdut VDD 0 VR1 VR2 CLK EXC SNS VOUT CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 TRIM CMP ridcav
.include ../ip/ridcav.spice

* supplies and pins
vvdd vdd_drv 0 {vdd}
vvr1 vr1_drv 0 0.35
vvr2 vr2_drv 0 1.25
vclk clk_drv 0 pulse({vdd} 0 {period/2} 1n 1n {period/2-1n} {period})
.include code_pins.spice

* VOUT must stay within 0.1% of the 0.8 V span of its value at CLK's 50% point
.control
save v(VOUT)
let band = 0.0008
let hold_ns = 1
let steps = vector(2)
let steps[0] = 10
let steps[1] = 0
let k = 0
dowhile k lt 2
  let kstep_now = steps[k]
  alterparam kstep = $&kstep_now
  reset
  tran 0.1n 1.52u 0 0.5n
  meas tran vclk_edge find v(VOUT) at=1.5005u
  let upper = vclk_edge + band
  let lower = vclk_edge - band
  meas tran t_up when v(VOUT)=$&upper cross=1 td=1.5005u
  meas tran t_down when v(VOUT)=$&lower cross=1 td=1.5005u
  let moved = t_up
  if t_down lt moved
    let moved = t_down
  end
  let held = (moved - 1.5005u)*1e9
  echo "vout_at_edge_v = $&vclk_edge"
  echo "held_ns = $&held"
  if k eq 0
    let hold_ns = held
  else
    if held lt hold_ns
      let hold_ns = held
    end
  end
  let k = k+1
end
echo "hold_ns = $&hold_ns"
.endc

.end
