* Ridcav transfer over the full Cx range at the trimmed code

.param rest=600f kstep=0
.param period=500n tick={period}
.param unit_cr={sw_cap_mim_ca*pow(2.3+sw_cap_mim_dw*1e6, 2)}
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
vcodeflag code_flag 0 {code}

.control
save v(adc_c) v(code_flag)
let npoints = 11
let vout_k = vector(npoints)
let cx_k = vector(npoints)

* one conversion set for each Cx, sampled by the ADC as the third period ends
let k = 0
dowhile k lt npoints
  alterparam kstep = $&k
  reset
  tran 0.2n 1.52u 0 2n
  meas tran vsample find v(adc_c) at=1.502u
  let vout_k[k] = vsample
  let cx_k[k] = @cx[capacitance]
  let k = k+1
end
let trimcode = v(code_flag)[0]

* end-point line
let span = vout_k[10]-vout_k[0]
let line = vout_k[0]+span*vector(npoints)/10
let deviation = abs(vout_k-line)
let inl = 100*vecmax(deviation)/span
let peak = vecmax(vout_k)
echo "code = $&trimcode"
echo "span_v = $&span"
echo "vout_peak_v = $&peak"
echo "inl_pct_fs = $&inl"
print vout_k deviation

* curve for the datasheet
setplot new
let cx = cx_k
setscale cx
let vout = vout_k
set wr_singlescale
set wr_vecnames
wrdata transfer_curve.txt vout

.endc
