* Ridcav input-referred noise, an estimate from .noise in each phase
* ngspice has no periodic noise analysis, so each phase is held in turn and
* its noise referred to the sensor: phase 1 noise on SNS is frozen as charge
* on all of SNS, phase 2 noise at VOUT is referred by the gain.

.param cx=100f code=8
.param csensor={cx}
.param period=500n tick={period}
.param unit_cr={sw_cap_mim_ca*pow(2.3+sw_cap_mim_dw*1e6, 2)}
* CF from its ten MIM units alone; the drawn switch block adds about 75 fF of
* fringe and wiring between SNS and CFR, which this referral leaves out (6% low).
.param cf_total={10*sw_cap_mim_ca*pow(7.25+sw_cap_mim_dw*1e6, 2)}
* SNS: sensor, lead pad, CF, the whole CR array, and 150 fF of wiring and op-amp input
.param csns_total={cx+0.5p+cf_total+63.5*unit_cr+150f}

.include fixture.spice
xdut VDD 0 VR1 VR2 CLK EXC SNS VOUT CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 TRIM CMP ridcav
.include ../ip/ridcav.spice

* supplies and pins
vvdd vdd_drv 0 {vdd}
vvr1 vr1_drv 0 0.35
vvr2 vr2_drv 0 1.25
vclk clk_drv 0 pulse({vdd} 0 {period/2} 1n 1n {period/2-1n} {period})
.include code_pins.spice
vcsns csns_flag 0 {csns_total}
* .noise wants an input source with an AC value; only output noise is used
vnoise_ref noise_ref 0 dc 0 ac 1
rnoise_ref noise_ref 0 1k
vcf cf_flag 0 {cf_total}

* phase 2 DC servo, as in the loop bench; opened in phase 1
vtarget target 0 0.35
bservo servo_drive 0 v=v(VR1)+0.25*(v(VOUT)-v(target))
rservo servo_drive servo_mid 1e15
lservo servo_mid SNS 1e12

.control
save v(VOUT) v(SNS) v(csns_flag) v(cf_flag)
* low end of Cx at its trimmed code, then full scale above the highest rest
foreach point 1 2
  if $point eq 1
    alterparam cx = 100f
    alterparam code = 8
  else
    alterparam cx = 1640f
    alterparam code = 50
  end
  reset

  * phase 1: noise on SNS, frozen when the reset opens
  op
  let csns = v(csns_flag)
  let cf = v(cf_flag)
  set csns_f = "$&csns"
  set cf_f = "$&cf"
  noise v(SNS) vnoise_ref dec 20 1k 10g
  let vn1 = onoise_total
  let n1 = 1e15*vn1*$csns_f/0.9
  set n1_f = "$&n1"

  * phase 2: output noise with CLK held low at the settled VOUT
  tran 0.2n 1u
  meas tran vsettled find v(VOUT) at=999n
  let vhold = vsettled
  if vhold lt 0.35
    let vhold = 0.35
  end
  if vhold gt 1.29
    let vhold = 1.29
  end
  alter @vclk[pulse] = [ 0 0 0 1n 1n 1u 2u ]
  alter vtarget dc = vhold
  alter rservo = 1
  op
  noise v(VOUT) vnoise_ref dec 20 1k 10g
  let vn2 = onoise_total
  let n2 = 1e15*vn2*$cf_f/0.9

  let total = sqrt($n1_f^2+n2^2)
  echo "phase1_ff_rms = $n1_f"
  echo "phase2_ff_rms = $&n2"
  echo "input_ff_rms = $&total"
end

.endc
