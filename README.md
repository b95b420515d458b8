# Ridcav

Ridcav is a trimmed switched-capacitor capacitance-to-voltage converter in SKY130, a hard macro for a
wearable pressure-sensing patch. It reads a capacitive pressure sensor (a rest capacitance of 100 to
600 fF plus a 1040 fF full-scale change) once every 500 ns and delivers VOUT to the sampling capacitor
of an oversampled ADC on the same die. A two-phase charge amplifier stores the op-amp's offset on its
feedback capacitor CF, so that at the end of phase 2

    VOUT = VR1 + (Cx - CR) / CF x (VR2 - VR1)

with no offset term. CR is a 6-bit binary-weighted MIM array that an on-chip successive-approximation
search sets once in production, so that the full 0.8 V span is left for the signal. The Ridcav
datasheet in doc/ is written for the integrator: pins, timing, characteristics over the corners, the
power-up rule and the tester's trim procedure. A real-number SystemVerilog model of the converter
(rtl/ridcav_model.sv) serves system simulation.

## Block diagram

    CLK ──► switches ──PH1,PH1B,PH2,PH2B──► trim array ◄── CODE[5:0], TRIM
            (delay,    │                    │ (CR, half-unit capacitor)
             phases,   │                    ▼
             CF, reset)│
    VR2, VR1 ─────────►├──── EXC ──► sensor Cx ──► SNS ──┬──► op-amp (−) ──┬──► VOUT ──► ADC
                       │                                 │   (+) ◄── VR1   │
                       └───── CF and reset switch ───────┴─────────────────┘
    bias ──VBP,VBN──► op-amp, comparator            comparator (VOUT against VR1, on CLK, EN = TRIM) ──► CMP
                                                    trim logic (CMP in; CODE, TRIM, DONE out)

All five analog blocks (bias, op-amp, switch network, trim array and comparator) are drawn, placed
in one top cell with its supply ring and pins, and simulated from their extracted layouts, with the
wiring between them extracted from the top cell. The macro is 287 x 157 um and comes with its LEF.
The trim logic is RTL, synthesised and routed on its own.

## Results

Every figure below comes from one run of `bash .ci/run` in a fresh clone of commit dc82a8f on 2026-12-24,
with ../shared beside it and an empty HOME. It runs `make test`: the unit tests, then `signoff run` on
signoff/ridcav_core.toml, signoff/ridcav_macro.toml and signoff/ridcav.toml side by side. ridcav_core
and ridcav_macro ended in SIGNOFF PASS and ridcav in SIGNOFF OPEN, whose one failing item, the
project's row model_settling, stands in signoff/pending. All five planted faults were caught, and the
run took 52 min 14 s on 8 cores. Every
analog block is simulated from its extracted netlist (capacitance only) in every row, with the wiring
between the blocks extracted from the top cell, so view "extracted" holds for every bench of the converter. The model rows
compare the real-number model with that view; the logic rows run the RTL and its synthesised gates in
Icarus, and the flow rows read the routed block. Each corner column holds the worst value of the row at
that corner over its conditions and, where the row has them, its 16 fixed-seed mismatch samples. The
tables were written by `make results` (scripts/results_table.py) from that run's values.

| Row | Figure | Limit | tt | ss_cold | ff_hot | Worst at | View | Status |
|---|---|---|---|---|---|---|---|---|
| settling_error | settle.error_pct_fs | <= 0.1 % FS | 0.0003766 | 0.0002434 | 0.001202 | ff_hot rate=2meg rest=100f | extracted | met |
| opamp_dc_gain | opamp.gain_db | >= 60 dB | 68.96 | 70.12 | 65.32 | ff_hot | extracted | met |
| phase_margin | loop.pm_deg | >= 55 deg | 71.08 | 77.11 | 64.24 | ff_hot code=0 cx=1640f phase=1 | extracted | met |
| baseline_error | trim.baseline_error_ff | <= 20 fF | 7.118 | 9.706 | 2.376 | ss_cold rest=100f sample 11 | extracted | met |
| nonlinearity | transfer.inl_pct_fs | <= 0.5 % FS | 0.007362 | 0.004914 | 0.01026 | ff_hot rest=100f | extracted | met |
| startup_time | startup.settle_us | <= 2 us | 0 | 0 | 0 | tt | extracted | met |
| supply_power | power.supply_mw | <= 1.1 mW | 0.7871 |  |  | tt | extracted | met |
| model_error | model.error_pct_fs | <= 0.25 % FS | 0.01404 |  |  | tt | model against extracted | met |
| span_typical | transfer.span_v | >= 0.792 and <= 0.808 V | 0.7965 |  |  | tt rest=600f | extracted | met |
| span | transfer.span_v | >= 0.66 and <= 0.94 V | 0.7965 | 0.6984 | 0.915 | ff_hot rest=100f | extracted | met |
| trim_logic_bench | logic.failures | <= 0 | 0 |  |  | tt | RTL and gates | met |
| trim_logic_reset | logic.unknown_outputs | <= 0 | 0 |  |  | tt | RTL and gates | met |
| trim_flow_violations | flow.violations | <= 0 | 0 |  |  | tt | routed gates | met |
| trim_flow_setup_slack | flow.setup_slack_ns | >= 0 ns | 1.916 |  |  | tt | routed gates | met |
| trim_flow_hold_slack | flow.hold_slack_ns | >= 0 ns | 0.2589 |  |  | tt | routed gates | met |
| input_noise | noise.input_ff_rms | <= 0.25 fF rms | 0.826 | 0.7874 | 0.9124 | ff_hot | extracted | missed (stretch) |
| settling_error_4msps | settle.error_pct_fs | <= 0.1 % FS | 0.002134 | 0.008735 | 0.001202 | ss_cold rate=4meg rest=600f | extracted | met (stretch) |
| cf_switch_ron | cfswitch.ron_max_ohm | <= 2000 ohm | 196.2 | 535.9 | 128.1 | ss_cold | extracted | met |
| supply_power_corners | power.supply_mw | <= 1.1 mW | 0.7871 | 0.6084 | 1.002 | ff_hot | extracted | met |
| startup_injector | startup.injector_pct | <= 1 % | 3.836e-05 | 2.55e-05 | 0.003931 | ff_hot | extracted | met |
| trim_rounding | trim.code_error | <= 0 | 0 | 0 | 0 | tt rest_lsb=31.9 | extracted | met |
| model_settling | model.settling_error_pct_fs | <= 0.5 % FS | 0.2033 | 0.9042 | 0.2117 | ss_cold | model against extracted | missed |
| stored_code | trim.residue_lsb | <= 0.65 LSB | 0.4712 | 0.1899 | 0.1133 | tt stored_rest=600f | extracted | met |
| vout_hold | hold.hold_ns | >= 2 ns | 5.79 | 8.732 | 4.421 | ff_hot | extracted | met |
| vout_hold_extremes | hold.hold_ns | >= 2 ns | 5.582 | 6.929 | 4.421 | ff_hot temp=85 vdd=1.98 | extracted | met |
| phase_nonoverlap | phases.nonoverlap_ns | >= 1.5 ns | 4.441 | 5.953 | 4.046 | ff_hot sample 2 | extracted | met |
| phase_nonoverlap_extremes | phases.nonoverlap_ns | >= 1.5 ns | 3.991 | 4.886 | 3.229 | ff_hot temp=-20 vdd=1.98 | extracted | met |
| reset_lead | phases.lead_ns | >= 0.5 ns | 1.703 | 2.369 | 1.374 | ff_hot sample 5 | extracted | met |
| reset_lead_extremes | phases.lead_ns | >= 0.5 ns | 1.519 | 1.875 | 1.204 | ff_hot temp=-20 vdd=1.98 | extracted | met |
| phase2_delay | phases.phase2_delay_ns | >= 8 ns | 11.83 | 16.18 | 9.913 | ff_hot sample 6 | extracted | met |
| phase2_delay_extremes | phases.phase2_delay_ns | >= 8 ns | 10.76 | 13.23 | 8.594 | ff_hot temp=-20 vdd=1.98 | extracted | met |
| trim_code_phase2_slack | flow.phase2_slack_ns | >= 0 ns | 1.916 |  |  | tt | routed gates | met |
| comparator_offset | comparator.offset_mv | <= 6 mV | 2.247 | 2.249 | 2.757 | ff_hot sample 13 | extracted | met |
| comparator_decision | comparator.decision_ns | <= 50 ns | 1.25 | 2.016 | 0.963 | ss_cold sample 13 | extracted | met |
| bias_startup | bias_startup.settle_us | <= 2 us | 0 | 0 | 0 | tt sample 1 | extracted | met |

Rows from cf_switch_ron down are the project's own. Two rows are missed. The stretch row input_noise
gates nothing and stands in signoff/pending as out of reach for this scheme. The project's row
model_settling holds the real-number model to 0.5% of full scale of the transistors partway into phase 2;
it misses at ss_cold, 30 ns after CLK falling, where VOUT turns from slewing to linear settling, and
stands in signoff/pending after three recorded attempts (design notes). From 60 ns on the model is within
0.21% at every corner. Noise is an estimate from .noise in each phase, because ngspice has no periodic
noise analysis. The records too long for CI (linearity in 1 fF steps and a trim at every rest from 100
to 600 fF, at each corner's parameters) run on the model with the parameters of this run's model bench
and are kept in the Model records, written by `make records-from-signoff`. All of them are met.

The span expected in silicon is 0.7977 to 0.7978 V at tt (0.7965 to 0.7966 V extracted), about
0.700 V at ss_cold (0.6984 V) and 0.916 V at ff_hot (0.9150 V). It is the extracted span corrected
for the 1.8 fF of MIM excess that Magic counts in CF and silicon does not build (see Drawn blocks).
The span fell by 2 mV at tt when the estimated wire loads gave way to the drawn ones, because the
top's wiring puts 3.0 fF between SNS and VOUT, in parallel with CF (design notes, EXC beside SNS).

The drawn blocks have their own configuration, signoff/ridcav_core.toml, with short rows on each block
alone. The same run gave DRC with no error (KLayout's deck and Magic's rules), an LVS match for all five
cells and these rows:

| Row | Figure | Limit | tt | ss_cold | ff_hot | Worst at | View | Status |
|---|---|---|---|---|---|---|---|---|
| core_opamp_gain | opamp.gain_db | >= 60 dB | 68.96 | 70.12 | 65.32 | ff_hot | extracted | met |
| core_bias_startup | bias_startup.settle_us | <= 2 us | 0 | 0 | 0 | tt | extracted | met |
| core_nonoverlap | phases.nonoverlap_ns | >= 1.5 ns | 4.515 | 6.105 | 4.078 | ff_hot | extracted | met |
| core_trim_msb | trim_array.msb_error_lsb | <= 0.15 LSB | 0.0007291 | 0.0006102 | 0.0008729 | ff_hot | extracted | met |
| core_comparator_offset | comparator.offset_mv | <= 6 mV | 0.247 | 0.2489 | 0.2428 | ss_cold | extracted | met |
| core_comparator_decision | comparator.decision_ns | <= 50 ns | 1.18 | 1.74 | 0.95 | ss_cold | extracted | met |

The whole macro has its own configuration, signoff/ridcav_macro.toml. The same run gave DRC with no
error on the top cell with its five blocks (KLayout's deck on one thread and Magic's rules), an LVS
match against build/lvs/ridcav.spice, the extraction, a LEF that signoff's lef check accepts, the
planted top fault caught by LVS, and this row on the flat extracted macro:

| Row | Figure | Limit | tt | ss_cold | ff_hot | Worst at | View | Status |
|---|---|---|---|---|---|---|---|---|
| macro_span | macro.span_v | >= 0.792 and <= 0.808 V | 0.7964 |  |  | tt | extracted | met |

## Drawn blocks

![The five drawn blocks: ridcav_bias, ridcav_comparator, ridcav_opamp, ridcav_switches and ridcav_trim_array](doc/layout_blocks.png)

| Cell | Size (um) | Area (um2) | Matching |
|---|---|---|---|
| ridcav_bias | 27.0 x 25.7 | 693 | 1:4 NMOS pair interdigitated with dummies, PMOS mirror A B B A with dummies, the diffusion resistor in two equal halves |
| ridcav_opamp | 64.0 x 63.5 | 4063 | input pair in common centroid over two rows (ABBA / BAAB) with end dummies, NMOS mirror ABBAABBA with dummies, Cc as one 3 x 1 array |
| ridcav_switches | 163.1 x 58.4 | 9515 | CF as a 5 x 2 array inside a ring of 18 dummy units, the two non-overlap RC delays drawn alike |
| ridcav_trim_array | 95.6 x 43.1 | 4118 | 16 x 4 CR units inside a ring of 44 dummies tied to VR1, bits 4 and 5 split point-symmetric about the centre, the smaller bits and the half unit in the middle |
| ridcav_comparator | 67.9 x 71.6 | 4861 | input pair ABBABAAB with end dummies, loads as mirrored serpentines, the latch mirrored about its axis with equal cross-over tracks |

The picture is made by `make figures` (scripts/layout_png.py). Each block is drawn by its own klayout.db
script in layout/, which places the kit's Magic device generators' output and draws every wire, on a
shared module for layers, rings, terminals and MIM units. On SNS the extraction adds 6.3 fF to VSS,
1.9 fF to VOUT and 0.4 fF to PH1E in the switch block, and 44 fF in the op-amp (mostly the input pair's
own gate-to-source and drain overlap). Another 13.8 fF lies between SNS and CF's other plate, from the
SNS bus over the CFR plate, and adds to CF itself. In the trim array the extraction puts 21.1 fF between
SNS and the bottom plates (0.331 fF a unit for every bit, which scales the bits alike), 4.1 fF to VR1 and
5.9 fF to VSS, and nothing to the phases or the gates. The comparator's node pairs (XA and XB, PA and PB,
OA and OB) are equal within 0.007 fF in its extracted netlist (design notes).

Every MIM capacitor is drawn with metal4 only over a row of two via3 cuts at one edge of its top plate.
Magic's extraction for the kit counts metal4 over a top plate as capacitance to the bottom plate, which
is not there in silicon. With the generator's full metal4 plate that excess was 4.7% of a CF unit and
4.4% of a Cc unit. Drawn this way it is 0.18 fF a unit (`make mim`, table in the design notes), 1.8 fF of
the extracted CF. CF is sized from the kit's model plus the wiring outside the devices, so the span
expected in silicon is the extracted span times CF extracted / (CF extracted - 1.8 fF), 0.7977 V at tt
against 0.7965 V extracted. At ss_cold and ff_hot the correction takes CF at the kit's high and low
MIM values with the wiring unscaled, so those two are estimates. With Cc as drawn the worst phase margin is 64.2 deg
(ff_hot, phase 1, Cx 1640 fF, run on dc82a8f). The redraw took 84 fF of Cc that was never there and about 1.9 deg of
margin, and the bias's lower current at ff_hot about 3.7 deg more.

## The macro

![The Ridcav macro, 287.0 x 157.0 um; SNS carries 110.8 fF in its extraction, 13.7 fF of it between the blocks](doc/layout_macro.png)

The top cell `ridcav` (layout/ridcav.py) places the five blocks in a 287.0 x 157.0 um outline. The
switch block and the trim array form the top row, with CF's SNS bus and the array's SNS spine facing
each other across a channel; the op-amp is mirrored below it with its inputs and output facing the
channel, and the comparator and bias sit west of the op-amp. SNS is a 1 um metal4 bridge between the
two buses and a drop down the channel to the op-amp and to its pin. The phases and the trim lines run
north of both top blocks, away from SNS. VSS is a ring on metal4 with VDD on metal5 over it, strapped
into each block's own rails. Pins: CODE0 to CODE5, TRIM, VR1 and VR2 on the north side, SNS, VOUT,
EXC and CMP on the south side, and CLK on the west side (datasheet, Macro).

In the flat extraction of the macro SNS carries 110.8 fF, of which 13.7 fF is the wiring between the
blocks; the rest lies inside the op-amp, the switch block and the array. `make wires` extracts the top
cell's own shapes with the blocks left out and writes the wire loads that every bench simulates,
ip/ridcav_wires.spice; they replaced estimates of 60 fF on SNS and 40 fF on each phase (design notes,
Wire loads from the drawing).

signoff/ridcav_macro.toml signs off the whole macro: DRC with KLayout's deck and Magic's full rules,
LVS against build/lvs/ridcav.spice (the leaf blocks wired as in ip/ridcav.spice, written by make),
extraction, the LEF, one full-scale step on the extracted macro at tt (row macro_span) and a planted
top fault, the comparator's VDD strap left out, which LVS must catch. LVS cannot see a VSS strap left
out, because every block taps the substrate, so scripts/vss_continuity.py (`make vss`) requires every
VSS label in the macro on one net over metal and vias; it is a 'tool:' item on signoff/pending.

## CI time

The run took 52 min 14 s on 8 cores, over the specification's aim of 30 minutes. The three
configurations run side by side (scripts/signoff_all.sh): ridcav_core and ridcav_macro on two cores
each, and ridcav on eight, which sets the time. Wall time is the configuration's whole `signoff run`,
its faults included; row time is the CPU time of its rows' simulations alone (`make results`,
scripts/cpu_time.py):

| Configuration | Wall time (min) | Row time (CPU min) |
|---|---|---|
| ridcav_core | 1.4 | 3 |
| ridcav_macro | 1.2 | 1 |
| ridcav | 51.9 | 321 |

The macro's configuration runs for 1.2 minutes beside the others: DRC of the whole macro on one thread
with KLayout and Magic (15 s), its flat extraction, the LEF check, one full-scale step on the extracted
macro (the spec item, 67 s) and the top fault, which rebuilds every layout (7 s). By bench, a command bench gives
the CPU time of its simulations or tools and a deck gives the span from its deck file to the end of its
log, which is close to CPU time because every ngspice run has one thread and no more runs than cores
were started. The last column is the same table from the clean-clone run on 84ad828, with the
estimated wire loads between the blocks:

| Bench | Rows | Runs | Time (s) | Before (s), run on 84ad828 |
|---|---|---|---|---|
| bias_startup | bias_startup | 48 | 28 | 24 |
| cfswitch | cf_switch_ron | 3 | 13 | 15 |
| comparator | comparator_offset, comparator_decision | 48 | 526 | 571 |
| flow | trim_flow_violations, trim_flow_setup_slack, trim_flow_hold_slack, trim_code_phase2_slack | 1 | 79 | 86 |
| hold | vout_hold, vout_hold_extremes | 15 | 966 | 737 |
| logic | trim_logic_bench, trim_logic_reset | 1 | 57 | 59 |
| loop | phase_margin | 24 | 614 | 716 |
| model | model_error, model_settling | 3 | 1724 | 1383 |
| noise | input_noise | 3 | 195 | 207 |
| opamp | opamp_dc_gain | 3 | 5 | 6 |
| phases | phase_nonoverlap, phase_nonoverlap_extremes, reset_lead, reset_lead_extremes, phase2_delay, phase2_delay_extremes | 60 | 470 | 453 |
| power | supply_power, supply_power_corners | 3 | 231 | 213 |
| settle | settling_error, settling_error_4msps | 12 | 1435 | 1613 |
| startup | startup_time, startup_injector | 3 | 391 | 423 |
| transfer | nonlinearity, span_typical, span | 6 | 1005 | 1109 |
| trim | baseline_error, trim_rounding, stored_code | 156 | 11517 | 13688 |
| all |  | 389 | 19257 | 21305 |

The trim bench is 60% of the row time. Its runs take 74 s of CPU on average, against 88 s in the run
on 84ad828 with the estimated wire loads. We have not traced the difference; the drawn wiring is the
smaller of the two (13.7 against 60 fF on SNS, 17 to 31 against 40 fF on each phase).

## Ports

| Pin | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| VR1 | reference | 0.35 V: output rest level, op-amp input common mode, comparator reference |
| VR2 | reference | 1.25 V: sensor drive level; VR2 - VR1 = 0.9 V |
| CLK | input | 2 MS/s; high is phase 1 (reset and offset storage), low is phase 2 (conversion) |
| EXC | output | sensor drive plate, VR2 in phase 1 and VR1 in phase 2 |
| SNS | inout | sensor sense plate, the op-amp's inverting input |
| VOUT | output | valid at CLK rising and held for at least 2 ns after it, 0.34 to 1.29 V |
| CODE0 to CODE5 | input | trim code from the trim logic (search result, or the stored code after reset) |
| TRIM | input | high during the search; adds half a unit to Cx so that the search rounds |
| CMP | output | comparator decision, 1 when VOUT is above VR1, held for the period |

The trim logic (rtl/ridcav_trim.sv) has the ports clk, rst_n, start, cmp, code_static[5:0], code[5:0],
trim and done. Its code output is the search register while TRIM or DONE is high and code_static
otherwise, so that a part that is power-cycled in the field converts with the code that the tester
stored.

## Timing

The phases follow CLK through an RC delay, so phase 2 ends 4.5 to 9.2 ns after CLK rises over the
corners, mismatch and the supply and temperature ends (phases bench of the run above), and keeps its
length (240.6 to 246.0 ns at 2 MS/s). After CLK falls, phase 1 ends first and the non-overlap follows, so
phase 2 starts 8.6 to 17.2 ns after CLK falls (rows phase2_delay and phase2_delay_extremes, at least
8 ns). VOUT is therefore held after CLK rises: it stays within 0.1%
of the span for at least 4.4 ns after CLK's 50% point in the run above (rows vout_hold, against 2 ns).
The ADC's sampling switch should open within 2 ns of CLK's 50% point; the benches open it 1 ns after.
The comparator decides on CLK rising itself, while VOUT is held. CODE may change at CLK falling, because
the code acts only in phase 2. The trim logic's flow captures CODE and TRIM on a virtual clock 8 ns after
CLK falls, less a 2 ns margin for the array's inverters and wiring, so they must settle within 6 ns of
CLK falling (row trim_code_phase2_slack).

## Design

| Quantity | Value |
|---|---|
| CF | 10 MIM units of 7.45 x 7.45 um (115.9 fF each on the kit's model at tt) and about 12 fF of wiring, 1171 fF at tt |
| CR unit | 2.30 x 2.30 um MIM, 12.0 fF at tt (14.4 fF high, 9.9 fF low) |
| Half unit (TRIM) | 1.58 x 1.58 um MIM, 6.0 fF at tt |
| Op-amp | two-stage Miller, pfet_01v8_lvt input pair of 120/1.5 um, 146 uA tail, 262 uA second stage at tt, Cc 1.87 pF with a 1.4 kohm nulling resistor |
| Bias | constant-gm beta multiplier (K = 4) on an n+ diffusion resistor (res_generic_nd, 0.5 x 44 um in two halves), 7.6 uA a branch at tt and 6.8 to 8.4 uA over the corners, with start-up |
| Clock delay | res_high_po 0.35 x 40 um and an 8 x 8 um MIM between balanced inverters |
| Reset switch | nfet_01v8 10/0.15 um on the early phase PH1E |
| CF to VOUT switch | transmission gate of nfet_01v8_lvt 20/0.15 um and pfet_01v8_lvt 40/0.35 um |
| Comparator | pfet_01v8_lvt preamplifier of 160/1.5 um (gain 6.5 to 8), StrongARM latch on CLK rising, SR latch |

Two choices depart from the specification's description, each for a stated reason:

- The CR unit is 12.0 fF rather than the nominal 10 fF. 63 units of 10 fF reach only 514 fF at the low
  MIM corner, which cannot cancel a 600 fF rest plus the reset switch's injection (7 to 11 fF referred to
  Cx).
- The switch from CF to VOUT is a low-Vt transmission gate rather than a bootstrapped NMOS. A
  standard-Vt gate is off from about 0.72 to 1.0 V at ss, 1.62 V, -20 C. The low-Vt pair stays below
  2 kohm over the whole output range at every corner, which the project's row cf_switch_ron checks, and
  it keeps a defined DC state for the loop benches.

The trim takes eight periods. TRIM rises at the first CLK falling edge with start high, one period ahead
of the MSB trial, so the half-unit capacitor is charged in the phase 1 before it. Each trial code is
applied at CLK falling, the comparator decides at CLK rising, and the logic reads CMP at the next CLK
falling. After the last bit, TRIM falls and DONE rises, and the tester reads CODE and stores it for
code_static. VR1 and VR2 must never exceed VDD by more than 0.3 V, so they are applied with or after
VDD (with VR2 first the VR2 pin back-feeds VDD with a few milliamperes, see `make vr2-first` and the
datasheet).

## Taking the IP

| What | Where | Made by |
|---|---|---|
| GDS of the macro | build/gds/ridcav.gds, top cell `ridcav` with the five block cells | `make` |
| LEF abstract | build/lef/ridcav.lef | `make` (`make lef`) |
| SPICE for simulation | ip/ridcav.spice (subcircuit `ridcav`), which includes ip/ridcav_wires.spice, with the blocks in ip/ridcav_*.spice | committed |
| SPICE for LVS | build/lvs/ridcav.spice, the leaf blocks wired with no capacitor | `make` |
| Extracted netlist | build/extracted/ridcav.spice, flat, capacitance only | `signoff extract signoff/ridcav_macro.toml ridcav` |
| Real-number model | rtl/ridcav_model.sv with the trim logic rtl/ridcav_trim.sv | committed |

Only the GDS and the LEF are needed to place the macro. The model is for system simulation of the
converter with its ADC, and the datasheet gives its parameters at each corner.

## Using the project

    make             # the trim logic (Icarus image and a generic Yosys synthesis), the blocks' and the macro's GDS,
                     # the macro's LVS schematic and its LEF
    make run         # one trim at tt on the extracted core, then conversions across the Cx range; writes build/run/vout_vs_cx.png
    make test        # unit tests, then `signoff run` on signoff/ridcav_core.toml, signoff/ridcav_macro.toml and
                     # signoff/ridcav.toml side by side, then prints signoff/pending
    make lef         # the macro's LEF abstract, build/lef/ridcav.lef, written by Magic from its GDS
    make results     # the README's tables from the last signoff runs
    make crossings   # each block's shortest bench once at the crossings; writes its table into doc/design_notes.rst
    make mim         # one unit of each MIM type drawn and extracted alone, against the kit's model
    make figures     # the pictures of the drawn blocks and of the macro
    make wires       # the wiring between the blocks, extracted from the top cell into ip/ridcav_wires.spice
    make vss         # VSS as one net over metal and vias in the top cell
    make curves      # the datasheet's curves (VOUT against Cx, settling, loop gain) from runs on the extracted core
    make records     # linearity in 1 fF steps, a trim at every rest and the phase 2 settling, on the model with each
                     # corner's parameters; also writes the logic testbench's corner cases
    make records-from-signoff  # the same, from the model bench folders of the last whole signoff run
    make flow        # the trim logic through the stock OpenROAD flow, into build/flow

`make run` prints the trimmed code for a 315 fF rest, then VOUT for Cx from the rest to the rest plus
1040 fF in steps of 104 fF, each as it is simulated.

The project needs `signoff`, the sign-off command installed on the machine (`signoff help`), with
ngspice (with its Icarus co-simulation library), Icarus Verilog, Yosys, OpenROAD with
OpenROAD-flow-scripts under FLOW_HOME, Magic, netgen, KLayout with its
Python module ($PYTHON_EXE; CI installs the klayout package from PyPI where that module is missing) and
the SKY130 kit under PDK_ROOT. `make run` also installs matplotlib into build/venv for its plot. The
last line of a signoff run decides: only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything
that failed is on the list of open items, signoff/pending, which `make test` prints.

| Folder | Contents |
|---|---|
| ip | the five blocks and the top level, hand-written SPICE, and the wire loads generated from the top cell |
| layout | one klayout.db script a drawn block, the top cell's script and their shared module (layers, Magic's device generators, rings, MIM units) |
| rtl | the trim logic and the converter's real-number model, SystemVerilog |
| flow | the trim logic's OpenROAD-flow-scripts configuration, constraints and driver script |
| benches | the benches (ngspice decks; the trim, model, logic and flow benches as Python commands around ngspice, Icarus and the flow; the model's and the logic's testbenches) and the crossing corners |
| signoff | the sign-off configurations, the locked limits and the open items |
| tests | unit tests of the project's own measurement and report code, their inputs in tests/cases, planted faults in tests/faults |
| doc | datasheet, design review, design notes, the model records, the curves and the layout picture |
| scripts | `make run`, the results, crossings and model record tables, the curves, the layout pictures, the LVS schematic, the wire loads, the LEF's Magic script and the VSS continuity check |
