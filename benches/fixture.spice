* Ridcav bench fixture: pins, sensor and ADC load around the top cell
* The deck places xdut and drives the ideal nodes vdd_drv, vr1_drv, vr2_drv, clk_drv,
* trim_drv and code0_drv to code5_drv, and sets csensor and the clock period tick.

* supplies and references
rvdd vdd_drv VDD 1
rvr1 vr1_drv VR1 100
cvr1 VR1 0 10p
rvr2 vr2_drv VR2 100
cvr2 VR2 0 10p

* clock and static pins
rclk clk_drv CLK 100
rtrim trim_drv TRIM 1k
rcode0 code0_drv CODE0 1k
rcode1 code1_drv CODE1 1k
rcode2 code2_drv CODE2 1k
rcode3 code3_drv CODE3 1k
rcode4 code4_drv CODE4 1k
rcode5 code5_drv CODE5 1k

* sensor, each side through its lead
cexc EXC 0 0.5p
rexc EXC exc_s 200
csns SNS 0 0.5p
rsns SNS sns_s 200
cx exc_s sns_s {csensor}

* ADC sampling capacitor on VOUT in phase 2
* Its switch opens 1 ns after CLK's rising 50% point (CLK has 1 ns edges from
* 0), so the sample is read at 2 ns into the period, before the reset to VR1
* closes at 3 ns.
.model adc_sw sw vt={vdd/2} vh=0.05 ron=1 roff=1e12
vadc_sample adc_sample 0 pulse(0 {vdd} {tick/2+1n} 1n 1n {tick/2-1n} {tick})
vadc_reset adc_reset 0 pulse(0 {vdd} 2.5n 1n 1n {tick/2-4n} {tick})
radc VOUT adc_a 200
sadc_in adc_a adc_c adc_sample 0 adc_sw
sadc_rst adc_c vr1_drv adc_reset 0 adc_sw
cadc adc_c 0 0.5p

* comparator output into the trim logic's input
ccmp CMP 0 10f

