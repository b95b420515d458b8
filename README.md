# Ridcav

Ridcav is a trimmed switched-capacitor capacitance-to-voltage converter in SKY130, a hard macro for a
wearable pressure-sensing patch. It reads a capacitive pressure sensor (a rest capacitance of 100 to
600 fF plus a 1040 fF full-scale change) once every 500 ns and delivers VOUT to the sampling capacitor
of an oversampled ADC on the same die. A two-phase charge amplifier stores the op-amp's offset on its
feedback capacitor CF, so that at the end of phase 2

    VOUT = VR1 + (Cx - CR) / CF x (VR2 - VR1)

with no offset term. CR is a 6-bit binary-weighted MIM array that an on-chip successive-approximation
search sets once in production, so that the full 0.8 V span is left for the signal.

## Block diagram

    CLK ──► switches ──PH1,PH1B,PH2,PH2B──► trim array ◄── CODE[5:0], TRIM
            (phases,   │                    │ (CR, half-unit capacitor)
             CF, reset)│                    ▼
    VR2, VR1 ─────────►├──── EXC ──► sensor Cx ──► SNS ──┬──► op-amp (−) ──┬──► VOUT ──► ADC
                       │                                 │   (+) ◄── VR1   │
                       └───── CF and reset switch ───────┴─────────────────┘
    bias ──VBP,VBN──► op-amp, comparator            comparator (VOUT against VR1, on CLK, EN = TRIM) ──► CMP
                                                    trim logic (CMP in; CODE, TRIM, DONE out)

## Results

Every figure below comes from one run of `make test` (that is, `signoff run signoff/ridcav.toml`)
on commit 7ccb6d4 in a fresh clone on 2026-12-23, which ended in SIGNOFF OPEN. Every figure is from the
schematic view (hand-written SPICE with junction areas and estimated wire loads): no block is drawn yet,
and the model does not exist yet. Each corner column holds the worst value of the row at that corner,
over its conditions and, for baseline_error, over 16 fixed-seed mismatch samples. The table was written
by `make results` (scripts/results_table.py) from that run's values.

| Row | Figure | Limit | tt | ss_cold | ff_hot | Worst at | View | Status |
|---|---|---|---|---|---|---|---|---|
| settling_error | settle.error_pct_fs | <= 0.1 % FS | 0.001377 | 0.001001 | 0.003697 | ff_hot rate=2meg rest=600f | schematic | met |
| opamp_dc_gain | opamp.gain_db | >= 60 dB | 69.12 | 70.08 | 65.05 | ff_hot | schematic | met |
| phase_margin | loop.pm_deg | >= 55 deg | 76.56 | 79.81 | 71.38 | ff_hot code=0 cx=1640f phase=1 | schematic | met |
| baseline_error | trim.baseline_error_ff | <= 20 fF | 3.974 | 9.819 | 9.131 | ss_cold rest=315f sample 6 | schematic | met |
| nonlinearity | transfer.inl_pct_fs | <= 0.5 % FS | 0.005546 | 0.004689 | 0.00811 | ff_hot rest=600f | schematic | met |
| startup_time | startup.settle_us | <= 2 us | 0 | 0 | 0 | tt | schematic | met |
| supply_power | power.supply_mw | <= 1.1 mW | 0.7138 |  |  | tt | schematic | met |
| model_error | model.error_pct_fs | <= 0.25 % FS |  |  |  |  |  | not measured |
| span_typical | transfer.span_v | >= 0.792 and <= 0.808 V | 0.7988 |  |  | tt rest=600f | schematic | met |
| span | transfer.span_v | >= 0.66 and <= 0.94 V | 0.7988 | 0.699 | 0.9198 | ff_hot rest=100f | schematic | met |
| trim_logic_bench | logic.failures | <= 0 |  |  |  |  |  | not measured |
| trim_logic_reset | logic.unknown_outputs | <= 0 |  |  |  |  |  | not measured |
| trim_flow_violations | flow.violations | <= 0 |  |  |  |  |  | not measured |
| trim_flow_setup_slack | flow.setup_slack_ns | >= 0 ns |  |  |  |  |  | not measured |
| trim_flow_hold_slack | flow.hold_slack_ns | >= 0 ns |  |  |  |  |  | not measured |
| input_noise | noise.input_ff_rms | <= 0.25 fF rms | 0.8785 | 0.8245 | 0.968 | ff_hot | schematic | missed (stretch) |
| settling_error_4msps | settle.error_pct_fs | <= 0.1 % FS | 0.02629 | 0.1136 | 0.006741 | ss_cold rate=4meg rest=600f | schematic | missed (stretch) |
| cf_switch_ron | cfswitch.ron_max_ohm | <= 2000 ohm | 196.5 | 524.5 | 129.1 | ss_cold | schematic | met |
| startup_injector | startup.injector_pct | <= 1 % | 4.586e-06 | 5.926e-08 | 0.0006457 | ff_hot | schematic | met |
| trim_rounding | trim.residue_lsb | <= 0.65 LSB | 0.4503 | 0.4504 | 0.5502 | ff_hot rest_lsb=20.55 | schematic | met |
| stored_code | trim.residue_lsb | <= 0.65 LSB | 0.2425 | 0.05129 | 0.118 | tt stored_rest=600f | schematic | met |

The rows trim_logic_*, trim_flow_* and model_error have no bench yet and stand in signoff/pending, as do
the two stretch rows that are missed. settling_error is met here on schematics, but the specification asks
for it on extracted transistors, so it stays open (extracted_rows in signoff/pending) until the core is
drawn. cf_switch_ron, startup_injector, trim_rounding and stored_code are
the project's own rows. Noise is an estimate from .noise in each phase, because ngspice has no periodic
noise analysis.

The same run took 10 min 45 s on 8 cores and 78.8 CPU minutes in all (user time of `bash .ci/run`). By
bench (`make results`, scripts/cpu_time.py), the trim command gives the CPU time of its simulations and
a deck gives the span from its deck file to the end of its log, which is close to CPU time because
every ngspice run has one thread and the load average stayed near 8 on the 8 cores:

| Bench | Rows | Runs | Time (s) |
|---|---|---|---|
| cfswitch | cf_switch_ron | 3 | 5 |
| loop | phase_margin | 24 | 137 |
| noise | input_noise | 3 | 56 |
| opamp | opamp_dc_gain | 3 | 1 |
| power | supply_power | 1 | 15 |
| settle | settling_error, settling_error_4msps | 12 | 284 |
| startup | startup_time, startup_injector | 3 | 73 |
| transfer | nonlinearity, span_typical, span | 6 | 259 |
| trim | baseline_error, trim_rounding, stored_code | 156 | 3883 |
| all | | 211 | 4714 |

## Ports

| Pin | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| VR1 | reference | 0.35 V: output rest level, op-amp input common mode, comparator reference |
| VR2 | reference | 1.25 V: sensor drive level; VR2 - VR1 = 0.9 V |
| CLK | input | 2 MS/s; high is phase 1 (reset and offset storage), low is phase 2 (conversion) |
| EXC | output | sensor drive plate, VR2 in phase 1 and VR1 in phase 2 |
| SNS | inout | sensor sense plate, the op-amp's inverting input |
| VOUT | output | valid at CLK rising, 0.34 to 1.29 V |
| CODE0 to CODE5 | input | trim code from the trim logic (search result, or the stored code after reset) |
| TRIM | input | high during the search; adds half a unit to Cx so that the search rounds |
| CMP | output | comparator decision, 1 when VOUT is above VR1, held for the period |

The trim logic (rtl/ridcav_trim.sv) has the ports clk, rst_n, start, cmp, code_static[5:0], code[5:0],
trim and done. Its code output is the search register while TRIM or DONE is high and code_static
otherwise, so that a part that is power-cycled in the field converts with the code that the tester
stored.

## Design

| Quantity | Value |
|---|---|
| CF | 10 MIM units of 7.5 x 7.5 um, 1170 fF at tt (1338 fF high, 1016 fF low) |
| CR unit | 2.30 x 2.30 um MIM, 12.0 fF at tt (14.4 fF high, 9.9 fF low) |
| Half unit (TRIM) | 1.58 x 1.58 um MIM, 6.0 fF at tt |
| Op-amp | two-stage Miller, pfet_01v8_lvt input pair of 120/1.5 um, 100 uA tail, 270 uA second stage, Cc 1.87 pF with a 1.4 kohm nulling resistor |
| Bias | constant-gm beta multiplier (K = 4) on res_high_po, about 8 uA a branch, with start-up |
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
VDD (with VR2 first the VR2 pin draws 2.8 mA at tt, see `make vr2-first`).

## Using the project

    make           # builds the trim logic from source (Icarus image and a generic Yosys synthesis)
    make run       # one trim at tt, then conversions across the Cx range; prints the code and VOUT, writes build/run/vout_vs_cx.png
    make test      # unit tests, then `signoff run signoff/ridcav.toml` whole, then prints signoff/pending
    make results   # the two tables below from the last signoff run

`make run` prints the trimmed code for a 315 fF rest and VOUT for Cx from the rest to the rest plus
1040 fF in steps of 104 fF.

The project needs `signoff`, the sign-off command installed on the machine (`signoff help`), with
ngspice (with its Icarus co-simulation library), Icarus Verilog, Yosys and the SKY130 kit under
PDK_ROOT. `make run` also installs matplotlib into build/venv for its plot. The last line of a signoff
run decides: only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the
list of open items, signoff/pending, which `make test` prints.

| Folder | Contents |
|---|---|
| ip | the five blocks and the top level, hand-written SPICE |
| rtl | the trim logic, SystemVerilog |
| benches | the benches (ngspice decks, and the trim search as a Python command around ngspice and Icarus) |
| signoff | the sign-off configuration, the locked limits and the open items |
| tests | unit tests of the project's own measurement code, their inputs in tests/cases, planted faults in tests/faults |
| doc | design review and design notes |
| scripts | `make run` and the generator of the results table |
