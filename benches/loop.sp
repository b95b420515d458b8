* Ridcav loop gain inside the converter, CLK held in one phase

.param phase=1 cx=1640f code=63
* vforce > 0 holds VOUT there in phase 2 instead of at the settled value
.param vforce=0
.param csensor={cx}
.param period=500n tick={period}

.include fixture.spice
xdut VDD 0 VR1 VR2 CLK EXC SNS VOUT OA CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 TRIM CMP ridcav_core
.include ../ip/ridcav.spice

* supplies and pins
vvdd vdd_drv 0 {vdd}
vvr1 vr1_drv 0 0.35
vvr2 vr2_drv 0 1.25
vclk clk_drv 0 pulse({vdd} 0 {period/2} 1n 1n {period/2-1n} {period})
.include code_pins.spice
vphase phase_flag 0 {phase}
vforce force_flag 0 {vforce}

* Tian probe at the op-amp output: OA drives, VOUT is the network
vprobe OA VOUT dc 0 ac 0
iprobe 0 OA dc 0 ac 0

* Phase 2 DC servo. With CLK held low nothing sets the charge on SNS, so
* this loop sets it such that VOUT sits at the settled value of the same
* conversion. The inductor opens it above a fraction of a hertz. The series
* resistor keeps it open in phase 1 and through the transient, and is
* closed only for the phase 2 operating point. Its gain is kept low so that SNS
* never leaves VR1 by more than about 0.3 V: a full-volt swing there turned
* the reset switch on and gave a second DC solution with VOUT near 0.2 V.
vtarget target 0 0.35
bservo servo_drive 0 v=v(VR1)+0.25*(v(VOUT)-v(target))
rservo servo_drive servo_mid 1e15
lservo servo_mid SNS 1e12

.control
save v(VOUT) v(OA) v(SNS) v(phase_flag) v(force_flag) i(vprobe)
op
let in_phase2 = v(phase_flag) gt 1.5

* settled VOUT of this conversion, then hold CLK low there
if in_phase2
  tran 0.2n 1u
  meas tran vsettled find v(VOUT) at=999n
  let vhold = vsettled
  if vhold lt 0.35
    let vhold = 0.35
  end
  if vhold gt 1.29
    let vhold = 1.29
  end
  if v(force_flag)[0] gt 0
    let vhold = v(force_flag)[0]
  end
  echo "vout_settled_v = $&vsettled"
  alter @vclk[pulse] = [ 0 0 0 1n 1n 1u 2u ]
  alter vtarget dc = vhold
  alter rservo = 1
  op
  let vheld = v(VOUT)
  echo "vout_held_v = $&vheld"
end

* voltage injection, then current injection
alter vprobe ac = 1
alter iprobe ac = 0
ac dec 40 1k 10g
let vx1 = v(OA)
let i1 = i(vprobe)
set first_sweep = $curplot
alter vprobe ac = 0
alter iprobe ac = 1
ac dec 40 1k 10g
let vx2 = v(OA)
let i2 = i(vprobe)
let loopgain = -1/(1-1/(2*({$first_sweep}.i1*vx2-{$first_sweep}.vx1*i2)+{$first_sweep}.vx1+i2))
let gain_db = db(loopgain)
let phase_deg = 180/pi*cph(loopgain)
meas ac fc_hz when gain_db=0 fall=1
meas ac phase_at_fc find phase_deg at=$&fc_hz
meas ac dc_loop_db find gain_db at=1k
let pm = 180+phase_at_fc
let fc_mhz = fc_hz/1e6
echo "pm_deg = $&pm"
echo "crossover_mhz = $&fc_mhz"
echo "loop_gain_1khz_db = $&dc_loop_db"

* curve for the datasheet
set wr_singlescale
set wr_vecnames
wrdata loop_gain.txt gain_db phase_deg

.endc
