# Ridcav datasheet

Ridcav is a capacitance-to-voltage converter for a capacitive pressure sensor, delivered as a hard
macro in SKY130 with its trim logic in SystemVerilog. It converts the sensor once every clock period
(2 MS/s) into a voltage for the sampling capacitor of an oversampled ADC on the same die. A 6-bit
capacitor array, set once by an on-chip trim at the tester, cancels the sensor's rest capacitance, so
the whole 0.8 V output span is left for the 1040 fF change that carries the pressure signal.

## How it works

The converter is a single-ended switched-capacitor charge amplifier with offset storage. The sensor
Cx sits between the drive pin EXC and the sense pin SNS, which is the op-amp's inverting input.

- Phase 1 (CLK high). The reset switch shorts VOUT to SNS, so SNS settles at VR1 plus the op-amp's
  offset and the feedback capacitor CF stores that offset. EXC is at VR2 and every plate of the trim
  array CR is at VR1.
- Phase 2 (CLK low). EXC falls to VR1, the CR units whose CODE bit is set rise to VR2, and CF closes
  the loop from SNS to VOUT. The charge that Cx and CR move lands on CF.

At the end of phase 2

    VOUT = VR1 + (Cx - CR) / CF x (VR2 - VR1)

and the op-amp's offset cancels, because SNS is at the same voltage at the end of both phases. VOUT is
valid at CLK rising, where the ADC samples it. With VR2 - VR1 = 0.9 V and CF = 1170 fF, 1040 fF of
sensor change gives 0.8 V.

    CLK ──► switches ──PH1,PH1B,PH2,PH2B──► trim array ◄── CODE[5:0], TRIM
            (delay,    │                    │ (CR, half-unit capacitor)
             phases,   │                    ▼
             CF, reset)│
    VR2, VR1 ─────────►├──── EXC ──► sensor Cx ──► SNS ──┬──► op-amp (−) ──┬──► VOUT ──► ADC
                       │                                 │   (+) ◄── VR1   │
                       └───── CF and reset switch ───────┴─────────────────┘
    bias ──VBP,VBN──► op-amp, comparator            comparator (VOUT against VR1, on CLK, EN = TRIM) ──► CMP
                                                    trim logic (CMP in; CODE, TRIM, DONE out)

CR holds 63 units of 12.0 fF in binary-weighted groups (0 to 756 fF at tt). The trim logic runs a
successive-approximation search on CODE with the sensor at rest, comparing VOUT with VR1 at the end of
each phase 2. While TRIM is high a half-unit capacitor is driven like the sensor, which adds half an LSB
to Cx, so the search rounds to the nearest code instead of truncating. The tester stores the code,
which then drives CODE through the logic's static inputs.

## Pins

| Pin | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| VR1 | reference input | 0.35 V. Output rest level, op-amp input common mode and comparator reference |
| VR2 | reference input | 1.25 V. Sensor drive level |
| CLK | input | conversion clock, 50% duty. High is phase 1, low is phase 2 |
| EXC | output | sensor drive plate, VR2 in phase 1 and VR1 in phase 2 |
| SNS | analog input | sensor sense plate |
| VOUT | output | converter output, valid at CLK rising, 0.34 to 1.29 V |
| CODE0 to CODE5 | input | CR code, from the trim logic |
| TRIM | input | high during the trim search, from the trim logic. Enables the comparator and the half unit |
| CMP | output | comparator decision, 1 when VOUT is above VR1 at CLK rising, held for the period, 0 while TRIM is low |

The trim logic, module ridcav_trim, is synthesised into the digital part of the chip:

| Port | Direction | Description |
|---|---|---|
| clk | input | the converter's CLK. The logic acts on its falling edge |
| rst_n | input | asynchronous reset, active low |
| start | input | starts one search at the next CLK falling edge. Ignored until reset once DONE is high |
| cmp | input | the macro's CMP |
| code_static[5:0] | input | the stored code, which drives CODE outside a search |
| code[5:0] | output | to CODE0 to CODE5. The search register while TRIM or DONE is high, code_static otherwise |
| trim | output | to TRIM |
| done | output | high from the end of a search until reset |

## Macro

![The Ridcav macro, 287.0 x 157.0 um](layout_macro.png)

Ridcav is the hard macro `ridcav`, 287.0 x 157.0 um (0.045 mm2) with its origin at the lower-left
corner. A supply ring 3 um wide runs round the edge, VSS on metal4 with VDD on metal5 directly over it,
and the LEF gives the ring's north and south sides as the VDD and VSS pins. Connect VDD on metal5 and
VSS on metal4 at those sides. The macro uses li and metal1 to metal5 and obstructs all of them over its
area, so no chip route may cross it. Every signal pin is a wire of its own metal that reaches the
outline under the ring.

| Side | Pin | Metal | Position of the pin's centre (um) |
|---|---|---|---|
| West | CLK | metal2 | y = 113.48 |
| South | CMP | metal3 | x = 54.72 |
| South | SNS | metal3 | x = 177.30 |
| South | VOUT | metal3, 1.0 um wide | x = 179.20 |
| South | EXC | metal3 | x = 181.00 |
| North | VR1 | metal3 | x = 183.00 |
| North | VR2 | metal3 | x = 184.20 |
| North | CODE0 to CODE5 | metal3 | x = 189.17, 202.22, 215.27, 228.32, 241.37, 254.42 |
| North | TRIM | metal3 | x = 267.47 |
| Ring | VSS | metal4 | north and south sides |
| Ring | VDD | metal5 | north and south sides |

Signal pins are 0.4 um wide unless noted. SNS is the op-amp's inverting input and carries 110.8 fF
inside the macro in its extraction, 13.7 fF of it the wiring between the blocks. Keep the sensor's SNS
lead short and away from EXC, CLK and the digital routing: capacitance from EXC to SNS adds to Cx, and
capacitance from SNS to ground slows phase 2. Inside the macro EXC couples 0.15 fF into SNS.

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| VDD | 1.62 | 1.80 | 1.98 | V |
| Temperature | -20 | 27 | 85 | C |
| VR1 | | 0.35 | | V |
| VR2 | | 1.25 | | V |
| VR1, VR2 above VDD at any time | | | 0.3 | V |
| CLK frequency | | 2 | 4 | MHz |
| Sensor rest capacitance | 100 | | 600 | fF |
| Sensor change above rest (full scale) | | | 1040 | fF |
| Sensor lead, each side | | 200 ohm, 0.5 pF | | |
| Load on VOUT (ADC sampling capacitor through its switch) | | 0.5 pF, 200 ohm | | |
| VR1 and VR2 source | | 100 ohm, 10 pF at the pin | | |

Every figure below was simulated with the sources and loads of the typical column. The ADC's
sampling capacitor is reset to VR1 in phase 1 and connected to VOUT in phase 2.

## Timing

| Parameter | Min | Typ | Max | Unit | Note |
|---|---|---|---|---|---|
| CLK period | 250 | 500 | | ns | 50% duty; 250 ns is the 4 MS/s mode |
| CLK rising to the end of phase 2 (CF switch opens) | 4.5 | | 9.2 | ns | phase 2 keeps 240.6 to 246.0 ns |
| CLK falling to the start of phase 2 (PH2B falls) | 8.6 | | 17.2 | ns | phase 1 ends first, then the non-overlap |
| VOUT valid | | | | | at CLK rising |
| VOUT hold after CLK rising (50%), within 0.1% of the span | 2 | | | ns | 4.4 ns or more in simulation |
| ADC switch opens after CLK rising (50%) | | 1 | 2 | ns | |
| CODE and TRIM settled after CLK falling (50%) | | | 6 | ns | 4.08 ns in the routed logic at the slow corner and 1.36 ns at the fast, with a 5% derate. The flow holds them 2 ns ahead of the earliest phase 2 start |
| CMP valid after CLK rising | | 1.25 | 2.016 | ns | limit 50 ns; the logic reads CMP at the next CLK falling |
| CMP held | | | | | for the period, and 0 while TRIM is low |

The delay and phase 2 length come from the phases bench in the sign-off run named under electrical
characteristics, over the corners, 16 mismatch samples and the supply and temperature ends.

One conversion, as the ADC sees it:

    CLK   ‾‾‾‾‾‾‾‾‾‾‾‾\____________________________/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\_____
            phase 1   :         phase 2            : phase 1
    VOUT  ── at VR1 ──:/‾‾‾ settles to VR1 + (Cx - CR)/CF x 0.9 V ‾‾‾\__ back to VR1
    ADC      reset    : tracks VOUT                ^ samples here (switch opens 1 to 2 ns after CLK rises)
    CODE  may change here                           CMP decided here, read by the logic at the next CLK falling

## Electrical characteristics

Every figure below comes from one sign-off run, `bash .ci/run` in a fresh clone of commit dc82a8f on 2026-12-24, with ../shared beside it and an empty HOME. signoff/ridcav_core.toml and signoff/ridcav_macro.toml ended in SIGNOFF PASS, and signoff/ridcav.toml in SIGNOFF OPEN with one open item, the model's settling row (open items below). The corners are tt (1.80 V, 27 C), ss_cold (ss, 1.62 V,
-20 C, resistors and capacitors high) and ff_hot (ff, 1.98 V, 85 C, low). Min and max cover the three
corners, the row's conditions and, where marked, 16 fixed-seed mismatch samples at each corner. Typ is
the worst value at tt. The view says what was simulated: "extracted" is the five drawn blocks from their
layouts (capacitance only), with the wiring between them extracted from the top cell.

| Parameter | Conditions | Min | Typ | Max | Unit | Limit | View |
|---|---|---|---|---|---|---|---|
| Output span for 1040 fF | rests 100 and 600 fF | 0.6984 | 0.7965 | 0.915 | V | >= 0.66 and <= 0.94 | extracted |
| Nonlinearity, end-point line | 11 points over the full change | 0.004834 | 0.007362 | 0.01026 | % FS | <= 0.5 | extracted |
| Settling error, full-scale step, 2 MS/s | rests 100 and 600 fF | 0.0001432 | 0.0003766 | 0.001202 | % FS | <= 0.1 | extracted |
| Settling error, full-scale step, 4 MS/s | rests 100 and 600 fF | 0.000226 | 0.002134 | 0.008735 | % FS | <= 0.1 (stretch) | extracted |
| Baseline error after trim, referred to Cx | rests 100, 315 and 600 fF, 16 samples | 0.003264 | 7.118 | 9.706 | fF | <= 20 | extracted |
| Input-referred noise, estimate from .noise | Cx 100 and 1640 fF | 0.622 | 0.826 | 0.9124 | fF rms | <= 0.25 (stretch) | extracted |
| Supply power | 2 MS/s, mid-scale Cx | 0.6084 | 0.7871 | 1.002 | mW | <= 1.1 | extracted |
| Bias start-up after a 10 us supply ramp |  | 0 | 0 | 0 | us | <= 2 | extracted |
| Op-amp DC gain | VOUT 0.35 and 1.29 V | 65.32 | 68.96 | 70.5 | dB | >= 60 | extracted |
| Loop-gain phase margin in the converter | each phase, Cx 100 and 1640 fF, code 0 and 63 | 64.24 | 71.08 | 102 | deg | >= 55 | extracted |
| VOUT hold after CLK rising | both ends of the output range, supply and temperature ends | 4.421 | 5.582 | 8.732 | ns | >= 2 | extracted |
| Phase non-overlap | 16 samples, supply and temperature ends | 3.229 | 3.991 | 6.423 | ns | >= 1.5 | extracted |
| Comparator offset | 16 samples | 0.243 | 2.247 | 2.757 | mV | <= 6 | extracted |
| Comparator decision after CLK rising | overdrive below 0.5 mV, 16 samples | 0.88 | 1.25 | 2.016 | ns | <= 50 | extracted |
| CF switch on-resistance | worst over VOUT 0.34 to 1.29 V | 128.1 | 196.2 | 535.9 | ohm | <= 2000 | extracted |
| Stored code residue | 600 fF rest, code on code_static after reset | 0.1133 | 0.4712 | 0.4712 | LSB | <= 0.65 | extracted |
| Model against transistors | Cx sweep at rests 100 and 600 fF, tt only | 0.01404 | 0.01404 | 0.01404 | % FS | <= 0.25 | model against extracted |
| Model against transistors in phase 2 | full-scale step, 30 to 125.5 ns after CLK falling | 0.2033 | 0.2033 | 0.9042 | % FS | <= 0.5 | model against extracted |

The span follows CF's absolute value. At tt it is 0.7965 V extracted and 0.7977 V expected in silicon,
because Magic's extraction counts 1.8 fF between CF's plates that the MIM units do not build (the
design notes' MIM table). Supply power is 1.002 mW at most, at ff_hot, and 0.608 mW at least, at
ss_cold.

The trim logic, in the same run: its self-checking testbench around the model found no failure in 200
checks, and the reset test found no unknown output on the RTL or the synthesised gates. Through the
kit's OpenROAD flow (sky130hd, clocked at 100 ns, 2.5 times the 4 MS/s period) it routes with no DRC or
antenna violation in a 60 x 60 um block. CODE and TRIM must settle 2 ns ahead of a phase 2 start
8 ns after CLK falls. They arrive 4.08 ns after CLK falls at the slow corner and 1.36 ns after it at
the fast, a worst slack of 1.92 ns. The worst hold slack is 0.26 ns over the slow and fast corners
with a 5% derate. The kit's fast Liberty stops at 1.95 V, 30 mV
below the top of the supply range.

## Power-up

VR1 and VR2 must never exceed VDD by more than 0.3 V, so they are applied with VDD or after it. The
transmission gates that connect EXC and the CR plates to VR2 have p+ diffusions on VR2 in n-wells on
VDD. With VR2 up and VDD still low, those diffusions forward-bias into the n-wells and back-feed VDD
through them.

The case was simulated with VR2 at 1.25 V from the start and VDD and VR1 ramped over 10 us (`make
vr2-first`'s bench on commit 308c1ce, core extracted). VR2 drew a peak of 2.4 mA at ss_cold, 2.8 mA at tt and
3.5 mA at ff_hot through its 100 ohm source, and VDD was back-fed by the same current. Once VDD was up
the VR2 current fell below 1 nA and conversions were normal. The simulation says nothing about
latch-up or the stress on the junctions, so the rule stands and the case is listed as open below.

The bias block starts by itself within the supply ramp. With VDD, VR1 and VR2 ramped together over
10 us, the bias current is within 1% of its final value at the end of the ramp at every corner
(startup_time in the table above).

## Trim at the tester

The trim is done once for each part, with the sensor at rest, at any supply and temperature in the
operating range. The clock must run at its normal frequency, and the sensor must not move for the
whole search. Inputs to the logic (rst_n, start) should change while CLK is high and at least 20 ns
before it falls, because the logic has no synchroniser.

| Step | Action | Time |
|---|---|---|
| 1 | Apply VDD, then VR1 and VR2, and start CLK at 2 MHz. Leave the sensor at rest | settled 2 us after the supply ramp |
| 2 | Drive rst_n low, then high again | at least one CLK period low |
| 3 | Raise start | while CLK is high |
| 4 | Wait. TRIM rises at the next CLK falling edge, six trials follow from the MSB down, one a period, and at the eighth falling edge TRIM falls and DONE rises | 8 periods (4 us) from step 3 |
| 5 | Lower start. Read CODE[5:0] and DONE. DONE must be 1, otherwise repeat from step 2 | |
| 6 | Store the code in the chip's non-volatile memory | |
| 7 | Drive code_static[5:0] from the stored code, and reset the logic (rst_n low, then high). CODE now follows code_static, and start stays low in the field | one CLK period |
| 8 | Check. Take the part's span S, the change of VOUT at CLK rising between the sensor at rest and at full-scale pressure (1040 fF above rest). With the sensor at rest, VOUT at CLK rising must lie within 20 fF x S / 1040 fF of VR1, the baseline error referred to VOUT with this part's own span: 13.5 mV at the lowest span of 0.700 V, 15.4 mV at 0.8 V. A tester that cannot apply full-scale pressure uses 13.5 mV, which never passes a part outside 20 fF | one period |

After a power cycle in the field only step 7 is needed: the logic comes out of reset with CODE driven by
code_static and never starts a search by itself.

## Real-number model

rtl/ridcav_model.sv models the converter for system simulation. Its ports follow the macro's pins,
with reals for the analog ones (volts, and the sensor as cx_ff in femtofarads), and it includes the
comparator deciding on CLK rising. VOUT at the end of phase 2 is

    VOUT = VR1 + (Cx + Coffset + Chalf - CODE x Cunit) / CF x (VR2 - VR1) / (1 + 1 / (A beta))

where beta is CF over the total capacitance on SNS and A is the op-amp's DC
gain at that output level. VOUT settles towards this level through phase 2. It stays at VR1 until the
phase 2 switches close and a short lag has passed, slews at the measured slew rate, and then follows two
exponentials that start with the slew's slope: the loop's time constant tau, and a faster one of a
few nanoseconds for the turn, because the transistors turn from slewing to linear settling over 3 to 5 ns. Tau is a
fitted scale times 1 / (2 pi fc), where fc is the phase 2 loop crossover, taken linear in beta between
loop runs at Cx of 100 and 1640 fF. VOUT is held for the measured hold time after CLK rising.

The parameters come from simulations of the blocks at the same corner (the model bench). Conversions at
codes 0 and 32, a 1040 fF step and a conversion with TRIM high give CF, the CR unit, the half unit and
the offset referred to Cx. The op-amp bench gives A, and the comparator bench its offset and delay. Two
phase 2 runs of the loop deck give fc. The calibration's full-scale step gives the delay to the phase 2
switches and the hold. Two more full-scale steps, at code 0 (Cx 1070 fF) and at code 63, give the slew
rate, and a least-squares fit to each from 20 to 100 ns after CLK falling gives the lag, the end of
slewing, the scale of tau and the turn's time constant. The model takes each of these terms linear in Cx between the
two steps. None of the waveforms that the rows compare against is fitted.

The model bench's parameters at the three corners, from that run's model bench (signoff run on commit
dc82a8f, five blocks extracted with the drawn top's wire loads), and the model against the transistors:

| Parameter | ss_cold | tt | ff_hot | Unit |
|---|---|---|---|---|
| CF | 1339.0 | 1173.7 | 1020.9 | fF |
| CR unit | 14.775 | 12.336 | 10.202 | fF |
| Half unit | 8.380 | 6.785 | 5.541 | fF |
| Offset referred to Cx | 8.57 | 11.03 | 13.34 | fF |
| Op-amp DC gain, VOUT 0.35 V / 1.29 V | 70.5 / 70.1 | 69.0 / 70.0 | 65.3 / 67.4 | dB |
| Phase 2 loop crossover, Cx 100 / 1640 fF | 22.7 / 15.1 | 23.5 / 15.4 | 22.8 / 14.7 | MHz |
| CLK falling to the phase 2 switches | 16.6 | 12.0 | 10.0 | ns |
| Slew rate, code 0 / code 63 step | 52.1 / 55.9 | 66.7 / 65.7 | 79.8 / 71.0 | V/us |
| VOUT hold after CLK rising | 8.71 | 5.85 | 4.44 | ns |
| Comparator offset, no mismatch | 0.25 | 0.25 | 0.24 | mV |
| Comparator decision after CLK rising | 1.74 | 1.18 | 0.95 | ns |
| Model against transistors, Cx sweep | 0.0079 | 0.0140 | 0.0484 | % FS |
| Model against transistors, 30 ns after CLK falling | 0.904 | 0.203 | 0.202 | % FS |
| Model against transistors, 60 to 125.5 ns after CLK falling | 0.100 | 0.068 | 0.212 | % FS |

The fitted lag, end of slewing, scale of tau and turn time constant are in the model records.

The specification's row holds the model within 0.25% of full scale of the transistors over the Cx sweep
at tt. Through phase 2 the model is within 0.21% of full scale of the transistors from 60 ns after CLK falling at
every corner, the 4 MS/s sample included. At 30 ns, while VOUT is still turning from slewing to linear
settling, it is off by up to 0.90%, which misses the project's 0.5% row at ss_cold (open item
below). The other SNS capacitance (600 fF, mostly the sensor lead) is a fixed estimate, because it only
enters the loop-gain and settling terms. The model records, written by `make records`, hold
nonlinearity in 1 fF steps, a trim at every rest from 100 to 600 fF and the settling terms at each
corner's parameters.

![Model and transistors through phase 2](curve_model_settling.png)

VOUT of the model and of the transistors (five blocks extracted) through phase 2 of a full-scale step at tt,
from the model bench's own runs.

## Curves

The curves are made by `make curves` (scripts/datasheet_curves.py) from simulations of the converter
with the five blocks extracted. Each picture names its run at the bottom.

![VOUT against Cx at the trimmed code](curve_transfer.png)

VOUT at the ADC's sample against Cx, from the rest to the rest plus 1040 fF, at the code that a trim
gives. The span follows CF's absolute value, which moves with the MIM corner (0.698 V at ss_cold,
0.915 V at ff_hot).

![Settling after a full-scale step](curve_settling.png)

A full-scale step of Cx at 2 MS/s with a 600 fF rest. The step is applied in phase 1, and VOUT settles
through phase 2 to within 0.003% of full scale by the ADC's sample.

![Loop gain in each phase](curve_loop_gain.png)

Loop gain inside the converter, with CLK held in each phase, at both ends of Cx at tt. Phase 1 (unity
feedback through the reset switch) has the higher crossover; phase 2 has a feedback factor of 0.26 to
0.44.

![The drawn blocks](layout_blocks.png)

The five drawn blocks: bias (27.0 x 25.7 um), comparator (67.9 x 71.6 um), op-amp (64.0 x 63.5 um),
switch network with CF (163.1 x 58.4 um) and trim array (95.6 x 43.1 um). The macro that places them
is under Macro above.

## Open items

Every row of the specification is met in the run named under electrical characteristics, except one
stretch row. These items are open or limited:

- Input-referred noise misses its stretch row of 0.25 fF rms: the estimate is 0.62 to 0.91 fF rms,
  and the row is out of reach for this scheme.
  About half of the phase 1 noise power on SNS lies above 100 MHz, and five changes of size gave at
  best 8% less, so the row needs a different scheme rather than a resize.
- Noise is an estimate from .noise in each phase, because ngspice has no periodic noise analysis.
- VR2 applied before VDD back-feeds VDD (2.4 to 3.5 mA in simulation) and is forbidden by the
  power-up rule.
- Every block is simulated from its layout with capacitance only, and the wiring between the blocks
  from the top cell's extraction with capacitance only.
- The trim logic's timing uses the kit's fast Liberty at 1.95 V, 30 mV below the top of the supply
  range, and one set of extraction rules for both corners.
- The model's settling misses the project's 0.5% row 30 ns after CLK falling at ss_cold, and the model
  takes the capacitance on SNS other than Cx, CF and CR as a fixed 600 fF.
