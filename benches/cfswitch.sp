Ridcav CF switch on-resistance across the output range

xdut VDD 0 VR1 VR2 CLK EXC SNS VOUT PH1 PH1B PH2 PH2B ridcav_switches

* supplies and references
vvdd VDD 0 {vdd}
vvr1 vr1_drv 0 0.35
rvr1 vr1_drv VR1 100
cvr1 VR1 0 10p
vvr2 vr2_drv 0 1.25
rvr2 vr2_drv VR2 100
cvr2 VR2 0 10p

* clock held low for phase 2
vclk clk_drv 0 0
rclk clk_drv CLK 100

* loads as in the converter
cph1 PH1 0 0.3p
cph1b PH1B 0 0.3p
cph2 PH2 0 0.3p
cph2b PH2B 0 0.3p
cexc EXC 0 0.5p

* test signal on SNS, VOUT swept
* VOUT is held by an ideal source, so the AC current through CF reaches it only
* through the switch, and the switch conductance is Re(I(VOUT) / V(CFR)).
vsns SNS 0 dc 0.35 ac 1
vout VOUT 0 dc 0.34

* reference leg, a plain 500 ohm measured the same way
vref_in ref_in 0 dc 0.35 ac 1
cref ref_in ref_m 1.17p
cref_m ref_m 0 40f
rref ref_m ref_out 500
cref_out ref_out 0 50f
vref_out ref_out 0 dc 0.8

.control
save v(xdut.cfr) i(vout) v(ref_m) i(vref_out)
let ron_max = 0
let at_max = 0
let bad = 0
let vv = 0.34
while vv < 1.2951
  alter vout dc = vv
  ac lin 1 1meg 1meg
  let g = real(i(vout) / v(xdut.cfr))
  let gref = real(i(vref_out) / v(ref_m))
  if abs(gref * 500 - 1) > 0.01
    let bad = 1
  end
  if g > 0
    if 1 / g > ron_max
      let ron_max = 1 / g
      let at_max = vv
    end
  else
    let bad = 1
  end
  destroy
  let vv = vv + 0.01
end

* a failed step leaves no figure
if bad = 0
  let ron_max_ohm = ron_max
  let ron_max_vout_v = at_max
  print ron_max_ohm ron_max_vout_v
else
  echo "cfswitch: reference leg or switch conductance out of range, no figure"
end

.endc

.end
