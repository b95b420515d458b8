* Ridcav settling after a full-scale Cx step, against the same sequence clocked ten times slower

.param rate=2meg rest=600f
.param period={1/rate} tscale=1
.param unit_cr={sw_cap_mim_ca*pow(2.3+sw_cap_mim_dw*1e6, 2)}
.param code={floor(rest/unit_cr+0.5)}
.param csensor={rest}
.param tick={period*tscale}

.include fixture.spice
xdut VDD 0 VR1 VR2 CLK EXC SNS VOUT CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 TRIM CMP ridcav
.include ../ip/ridcav.spice

* supplies and pins
vvdd vdd_drv 0 {vdd}
vvr1 vr1_drv 0 0.35
vvr2 vr2_drv 0 1.25
vclk clk_drv 0 pulse({vdd} 0 {tick/2} 1n 1n {tick/2-1n} {tick})
.include code_pins.spice
vtick tick_flag 0 {tick}

* Full-scale step: 1040 fF whose drive plate is switched to the sensor lead's
* drive side in periods 3 to 5 and rests at VR1 otherwise, so EXC and the
* reference pins carry the whole Cx. It switches in the middle of phase 1,
* while the reset holds SNS.
.model step_sw sw vt=0.5 vh=0.05 ron=1 roff=1e12
vstep step_on 0 pwl(0 0 {3.25*tick} 0 {3.25*tick+1n} 1 {6.25*tick} 1 {6.25*tick+1n} 0)
vstep_off step_off 0 pwl(0 1 {3.25*tick} 1 {3.25*tick+1n} 0 {6.25*tick} 0 {6.25*tick+1n} 1)
sstep_lead step_plate exc_s step_on 0 step_sw
sstep_rest step_plate VR1 step_off 0 step_sw
cstep step_plate sns_s 1040f

.control
save v(adc_c) v(tick_flag) v(VOUT) v(CLK)
let nsamples = 9
let fast = vector(nsamples)
let slow = vector(nsamples)

* fast run
op
let tk = v(tick_flag)
let tstop = 9.2*tk
let tmax = tk/250
tran 0.2n $&tstop 0 $&tmax
let tk = v(tick_flag)[0]
let k = 0
dowhile k lt nsamples
  let at_time = (k+1)*tk+2e-9
  meas tran vsample find v(adc_c) at=$&at_time
  let fast[k] = vsample
  let k = k+1
end

* curves for the datasheet: periods 3 and 6 up to just past their samples, 500 points a period
set fast_plot = $curplot
set wr_singlescale
set wr_vecnames
setplot new
let time_up = {$fast_plot}.tk*(3+vector(551)/500)
setscale time_up
let vout = interpolate({$fast_plot}.v(VOUT))
let clk = interpolate({$fast_plot}.v(CLK))
let adc = interpolate({$fast_plot}.v(adc_c))
wrdata settle_up.txt vout clk adc
setplot new
let time_down = {$fast_plot}.tk*(6+vector(551)/500)
setscale time_down
let vout = interpolate({$fast_plot}.v(VOUT))
let clk = interpolate({$fast_plot}.v(CLK))
let adc = interpolate({$fast_plot}.v(adc_c))
wrdata settle_down.txt vout clk adc
setplot $fast_plot

* the same sequence, ten times slower
alterparam tscale=10
reset
op
let tk = v(tick_flag)
let tstop = 9.2*tk
let tmax = tk/250
tran 2n $&tstop 0 $&tmax
let tk = v(tick_flag)[0]
let k = 0
dowhile k lt nsamples
  let at_time = (k+1)*tk+2e-9
  meas tran vsample find v(adc_c) at=$&at_time
  let slow[k] = vsample
  let k = k+1
end

* error of every conversion after the first, as a share of the span
let span = slow[5]-slow[2]
let err = abs(fast-slow)
let up = vecmax(err[3,5])
let down = vecmax(err[6,8])
let worst = vecmax(err[1,8])
let error_pct = 100*worst/span
let up_pct = 100*up/span
let down_pct = 100*down/span
echo "span_v = $&span"
echo "error_up_pct_fs = $&up_pct"
echo "error_down_pct_fs = $&down_pct"
echo "error_pct_fs = $&error_pct"
print fast slow

* both runs' samples for the datasheet
setplot new
let period_number = vector(nsamples)
setscale period_number
let fast_v = fast
let slow_v = slow
wrdata settle_samples.txt fast_v slow_v

.endc
