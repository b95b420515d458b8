* Ridcav phase generator: non-overlap, PH1E lead and delay after CLK

.param period=500n
.param code=63

xsw VDD 0 VR1 VR2 CLK EXC SNS VOUT PH1 PH1B PH2 PH2B ridcav_switches
xarr VDD 0 VR1 VR2 SNS PH1 PH1B PH2 PH2B CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 TRIM ridcav_trim_array
.include ../ip/ridcav_trim_array.spice

* wiring between the blocks, from the drawn top cell; the bias lines and CMP are
* absent here and sit on ground
xwires VDD 0 VR1 VR2 CLK EXC SNS VOUT CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 TRIM 0 PH1 PH1B PH2 PH2B 0 0 ridcav_wires
.include ../ip/ridcav_wires.spice

* supplies, references and clock as in the converter's fixture
vvdd vdd_drv 0 {vdd}
rvdd vdd_drv VDD 1
vvr1 vr1_drv 0 0.35
rvr1 vr1_drv VR1 100
cvr1 VR1 0 10p
vvr2 vr2_drv 0 1.25
rvr2 vr2_drv VR2 100
cvr2 VR2 0 10p
vclk clk_drv 0 pulse({vdd} 0 {period/2} 1n 1n {period/2-1n} {period})
rclk clk_drv CLK 100

* sensor, op-amp output and the code pins
cexc EXC 0 0.5p
cx EXC SNS 1p
csns SNS 0 1.5p
vamp amp_drv 0 0.6
ramp amp_drv VOUT 200
vcode code_drv 0 {vdd}
rcode0 code_drv CODE0 1k
rcode1 code_drv CODE1 1k
rcode2 code_drv CODE2 1k
rcode3 code_drv CODE3 1k
rcode4 code_drv CODE4 1k
rcode5 code_drv CODE5 1k
vtrim TRIM 0 0
vhalf half_flag 0 {vdd/2}

.control
save v(CLK) v(PH1) v(PH1B) v(PH2) v(PH2B) v(xsw.PH1E) v(half_flag)
tran 0.05n 0.6u 0 0.2n
let half = v(half_flag)[0]

* CLK falling at 250 ns: phase 1 ends, phase 2 starts
* The block starts from its operating point with CLK high, which is the state
* that phase 1 settles to, so the first period serves.
meas tran clk_fall when v(CLK)=$&half fall=1 td=200n
meas tran ph1e_fall when v(xsw.PH1E)=$&half fall=1 td=200n
meas tran ph1_fall when v(PH1)=$&half fall=1 td=200n
meas tran ph1b_rise when v(PH1B)=$&half rise=1 td=200n
meas tran ph2_rise when v(PH2)=$&half rise=1 td=200n
meas tran ph2b_fall when v(PH2B)=$&half fall=1 td=200n

* CLK rising at 500 ns: phase 2 ends, phase 1 starts
meas tran clk_rise when v(CLK)=$&half rise=1 td=450n
meas tran ph2_fall when v(PH2)=$&half fall=1 td=450n
meas tran ph2b_rise when v(PH2B)=$&half rise=1 td=450n
meas tran ph1_rise when v(PH1)=$&half rise=1 td=450n
meas tran ph1b_fall when v(PH1B)=$&half fall=1 td=450n

let gap_12 = ph2_rise - ph1_fall
if ph2b_fall - ph1_fall lt gap_12
  let gap_12 = ph2b_fall - ph1_fall
end
if ph2_rise - ph1b_rise lt gap_12
  let gap_12 = ph2_rise - ph1b_rise
end
if ph2b_fall - ph1b_rise lt gap_12
  let gap_12 = ph2b_fall - ph1b_rise
end
let gap_21 = ph1_rise - ph2_fall
if ph1b_fall - ph2_fall lt gap_21
  let gap_21 = ph1b_fall - ph2_fall
end
if ph1_rise - ph2b_rise lt gap_21
  let gap_21 = ph1_rise - ph2b_rise
end
if ph1b_fall - ph2b_rise lt gap_21
  let gap_21 = ph1b_fall - ph2b_rise
end
let nonoverlap_ns = gap_12*1e9
if gap_21 lt gap_12
  let nonoverlap_ns = gap_21*1e9
end

let lead = ph1_fall - ph1e_fall
if ph1b_rise - ph1e_fall lt lead
  let lead = ph1b_rise - ph1e_fall
end
let lead_ns = lead*1e9

* PH2 and PH2B open the CF switch this long after CLK rises
let delay = ph2_fall - clk_rise
if ph2b_rise - clk_rise lt delay
  let delay = ph2b_rise - clk_rise
end
let delay_ns = delay*1e9

* PH2B falls one stage ahead of PH2 rising, and either edge closes a phase 2 switch
* (the CF pair's PMOS on PH2B, its NMOS, EXC's and the trim array's on PH2), so phase 2
* starts at the earlier one. CODE and TRIM must be settled by then.
let phase2_delay = ph2_rise - clk_fall
if ph2b_fall - clk_fall lt phase2_delay
  let phase2_delay = ph2b_fall - clk_fall
end
let phase2_delay_ns = phase2_delay*1e9
let ph2_rise_delay_ns = (ph2_rise - clk_fall)*1e9
let ph2b_fall_delay_ns = (ph2b_fall - clk_fall)*1e9
let phase2_ns = (ph2_fall - ph2_rise)*1e9
let gap_12_ns = gap_12*1e9
let gap_21_ns = gap_21*1e9
print nonoverlap_ns lead_ns delay_ns phase2_ns gap_12_ns gap_21_ns
print phase2_delay_ns ph2_rise_delay_ns ph2b_fall_delay_ns
.endc

.end
