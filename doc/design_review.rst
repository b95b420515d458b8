Design review
=============

The plan was reviewed before any circuit was drawn. Each finding below was
worked as a concrete failing case, and the plan was changed before design
started. The last column names the row, bench or run in this project that
covers the finding now. A second round of cases, found later by reading the
plan and the specification, follows in its own table.

First round
-----------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A standard-Vt transmission gate from CF to VOUT is off from about
       0.72 to 1.0 V at ss, 1.62 V, -20 C, so settling, linearity and phase
       margin fail there.
     - high
     - A transmission gate of low-Vt devices (nfet_01v8_lvt 20/0.15 and
       pfet_01v8_lvt, sized in the switch block), shown below 2 kohm over
       0.34 to 1.29 V instead of a bootstrapped NMOS.
     - Row cf_switch_ron (bench cfswitch) at every corner; transfer INL
       (row nonlinearity) at ss_cold.
   * - R2
     - The reset switch's resistance in series with up to 4.5 pF on SNS puts
       the phase 1 second pole too close to the crossover at ff_hot.
     - high
     - Reset switch NMOS only, at most 150 ohm; second stage near 270 uA;
       second pole counted with the switch.
     - Row phase_margin (bench loop) in phase 1 at Cx 1640 fF, codes 0 and
       63, every corner.
   * - R3
     - CF built from 100 small units misses the span row at the low MIM
       corner and lets VOUT reach 1.33 V.
     - medium
     - CF is 10 units of 117 fF.
     - Rows span and span_typical (bench transfer), which also prints the
       peak VOUT.
   * - R4
     - A standard-Vt PMOS pair at 0.35 V input leaves the tail no headroom
       at ss_cold.
     - high
     - pfet_01v8_lvt input pairs in the op-amp and the comparator's
       preamplifier.
     - Bench opamp prints the tail's Vsd - Vdsat (tail_margin_v) at every
       corner; row settling_error at ss_cold.
   * - R5
     - A start-up bench that compares the bias with its own final value
       passes a bias that never starts.
     - high
     - The reference is an operating point held in the conducting state; a
       bias that never gets there prints the remaining run time.
     - Row startup_time, the planted fault startup_injector_open, and the
       project row startup_injector.
   * - R6
     - A phase 2 loop bench with VOUT shorted to SNS at DC judges the loop
       at 0.35 V, not where the conversion settles.
     - medium
     - A servo, open above a fraction of a hertz, holds VOUT at the settled
       value of the same conversion, clamped to 0.35 to 1.29 V.
     - Bench loop, phase 2, every corner (prints vout_held_v). The extra run
       at ss_cold with VOUT held at 0.8 V (``signoff sim signoff/ridcav.toml
       loop --corner ss_cold --at phase=2 --at vforce=0.8``, extracted core,
       commit 1be922e) held VOUT at 0.795 V and gave 93 to 95 deg at both ends
       of Cx and CR, with the crossover at 9 to 14 MHz.
   * - R7
     - TRIM raised with the first trial leaves the half unit out of the MSB
       decision, so a rest just below the 32-unit carry ends one LSB off.
     - medium
     - TRIM rises one full period before the first trial.
     - RTL timing in ridcav_trim; row trim_rounding (carry, 0.45 and 0.55
       of an LSB) at every corner.
   * - R8
     - VR2 applied before VDD forward-biases the p+ diffusions of the VR2
       switches into their wells.
     - medium
     - Power-up rule: VR1 and VR2 at most VDD + 0.3 V.
     - Listed case (see the open items): one start-up run with VR2 first,
       printing the VR2 pin current.
   * - R9
     - The CI time estimate was low; the trim row alone is 144 runs.
     - medium
     - Trim bench capped at ten periods; planted faults on short rows only.
     - Time by bench, and the rows each bench serves, of a whole CI run, in
       the README.
   * - R10
     - The noise budget left out the op-amp noise sampled in phase 1.
     - medium (stretch)
     - Budget corrected.
     - Bench noise at Cx 100 and 1640 fF, every corner.
   * - R11
     - 4 MS/s misses at ss_cold with the first GBW target.
     - low (stretch)
     - GBW target 35 MHz at ss_cold where power allows.
     - Stretch row settling_error_4msps.
   * - R12
     - The phase 2 feedback factor range was wrong (every CR unit is always
       on SNS).
     - low
     - Range corrected to 0.26 to 0.44.
     - Bench loop, phase 2, codes 0 and 63.
   * - R13
     - The CR unit departs from the nominal 10 fF without saying so.
     - low
     - Unit 12.0 fF typical, recorded as a departure with its reason.
     - README and trim bench at ff_hot, rest 600 fF.

Second round
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - The trim logic and the tester's stored code both want the CODE pins.
       After a power cycle, a reset clears the search register, so a part
       trimmed to code 50 for a 600 fF rest converts at code 0 and clips,
       while every row still passes.
     - high
     - The logic takes the stored code on code_static and drives CODE from
       the search register only while TRIM or DONE is high. One driver
       reaches CODE at any time.
     - Row stored_code: at every corner a reset with no search, the stored
       code for a 600 fF rest on code_static, then a conversion at rest and
       one stepped by 1040 fF, residue within 0.65 LSB. Unit tests of the
       trim bench fail when a search ran or CODE differs from the stored
       code.
   * - S2
     - settling_error and model_error are required on extracted
       transistors, but this configuration judges schematics. Layout
       capacitance on SNS and in the op-amp could take settling over 0.1%
       with the schematic row still passing.
     - high
     - A configuration of kind analog must run settle (2 MS/s, both rests,
       every corner) and the model comparison on the converter with the
       extracted core. Both stay open until then.
     - Open item extracted_rows; the core is not drawn yet (open item
       core_layout).

Review of the first cut
-----------------------

The first converter on transistors was read netlist by netlist and bench by
bench, and its waveforms of one full-scale conversion were read at tt and
ss_cold. The findings below came with a scratch simulation each.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - The settle bench and the trim command drove the 1040 fF step
       capacitor from a behavioural copy of the sensor's drive plate, so
       EXC, the sensor lead and the VR2 and VR1 pins never carried the
       1640 fF of full scale.
     - medium
     - Bench switch elements move the step capacitor's drive plate from VR1
       to the sensor lead's drive side, so the IP's own EXC switches carry
       the whole Cx.
     - Rows settling_error (both rests, every corner), settling_error_4msps
       and the trim rows; figures before and after in the design notes.
   * - F2
     - The comparator's offset was 1.65 mV sigma at tt against a 1.2 mV
       budget, and unknown at ss_cold and ff_hot.
     - medium
     - A bench of bias and comparator with VOUT ramped across VR1. The
       budget is derived again from the baseline row (see the design
       notes), which leaves 6 mV for every sample.
     - Rows comparator_offset and comparator_decision, 16 fixed-seed
       samples at every corner.
   * - F3
     - The phase generator was only checked in scratch runs: 2.5 ns of
       non-overlap and a 0.9 ns PH1E lead at ff 1.98 V -20 C, and the reset
       switch at 166 ohm at ss 1.62 V 85 C.
     - medium
     - The case is harmless. The phases need only to stay apart by more
       than two switch-gate edges, and phase margin and settling at those
       crossings are met (design notes, crossings table).
     - Rows phase_nonoverlap, reset_lead and their _extremes rows (16
       samples at every corner, also at the supply and temperature ends);
       make crossings.
   * - F4
     - make run printed nothing for about 1.5 minutes.
     - low
     - It prints the trim's result and then each conversion as ngspice
       reaches it.
     - make run in a clean clone.
   * - F5
     - Phase 2 settling at ss_cold is limited by the feedback factor, so
       every femtofarad on SNS slows it.
     - low (stretch)
     - SNS is kept short in the drawn switch block and op-amp, and its
       extracted capacitance is stated in the README.
     - Row settling_error_4msps on the extracted core.
   * - F6
     - PH2 fell 0.3 to 0.7 ns after CLK's 50% point, so VOUT moved by 25 to
       39 mV within 0.5 ns and an ADC switch opening a little late would
       sample an error of 3 to 4% of full scale.
     - high
     - An RC delay at the clock input (res_high_po and a MIM with balanced
       inverters) delays both phase edges by 3.6 to 6.8 ns, so phase 2
       keeps its length. The fixture's ADC switch opens 1 ns after CLK's
       50% point, and settle, transfer and trim read the ADC's capacitor.
     - Rows vout_hold and vout_hold_extremes (at least 2 ns); the hold time
       in the README.
   * - F7
     - The rounding row passed for any half unit from 0 to 1.45 LSB, a
       full unit in its place included.
     - medium
     - The row holds the code itself, at 0.25 LSB on either side of the
       20.5 LSB rounding boundary, with the carry point kept.
     - Row trim_rounding (figure trim.code_error); a scratch run with a
       full unit in place of the half unit fails it (design notes).

Review of the drawn core, model and logic
-----------------------------------------

The landing with the drawn core, the model, the logic and the datasheet was
read as a whole (README, datasheet, every netlist, most benches, the logic,
the flow, the configurations, the design notes and the model records), and
its whole CI was run in a clean clone. Scratch runs at that review covered
the power bench at ss_cold and ff_hot, the model bench at ss_cold and
ff_hot, and lone MIM units extracted with Magic.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - G1
     - Magic's extraction counts metal4 over a MIM top plate as coupling to
       the bottom plate, about 5.2 fF a 7.25 um CF unit, and CF had been
       shrunk to that extraction. The built CF would then be about 52 fF
       smaller and the span about 0.836 V at tt and 0.954 V at ff_hot,
       outside span_typical and span. Cc carried 88 fF of the same excess.
     - high
     - Every MIM device is drawn with metal4 only where its contacts need
       it, CF is sized from the kit's model plus the wiring outside the
       devices, and the excess that remains for each unit type is recorded.
     - The MIM table in the design notes (make mim); rows span_typical and
       span on the redrawn core; the span expected in silicon in the
       README; row phase_margin with Cc as drawn.
   * - G2
     - The model settled about twice as fast as the transistors, from a
       time constant built on the op-amp's open-loop crossover, and held
       VOUT for a fixed 2 ns. model_error samples only settled values, so
       nothing saw it.
     - medium
     - The model takes its settling from runs that the model bench makes at
       each corner (phase 2 loop crossover against Cx, slew, the phase 2
       delay and the hold), and is compared with the transistors partway
       into phase 2.
     - Row model_settling at every corner, still open at ss_cold (0.76%
       of full scale 30 ns after CLK falling, three attempts in the design
       notes); the settling curve of both views in the model records and
       the datasheet.
   * - G3
     - The power bench read 0.82 mW at tt and 1.33 mW at ff_hot, and the
       datasheet gave the typical value alone.
     - medium
     - The bias degeneration is n+ diffusion, whose temperature coefficient
       and width bias move against the transistors, so the bias current
       spreads 1.25 to 1 instead of 1.9 to 1 (design notes).
     - Row supply_power_corners (at most 1.1 mW at every corner); the
       datasheet's power line with minimum, typical and maximum.
   * - G4
     - The datasheet put CODE and TRIM within 3 ns of CLK falling while the
       routed logic's slow report had CODE[5] at 4.06 ns, nothing held
       them against the start of phase 2, and the tester's 15 mV window is
       22 fF at the lowest span.
     - low
     - The flow captures CODE and TRIM on a virtual clock at the earliest
       phase 2 start less a 2 ns margin. The phases bench proves that
       start, 8 ns or more after CLK falls. The tester's window is computed
       from each part's span.
     - Rows trim_code_phase2_slack, phase2_delay and phase2_delay_extremes;
       the datasheet's timing table and trim procedure.
   * - G5
     - The logic testbench had the offsets of ss_cold and ff_hot swapped,
       the half unit at exactly half a unit and no comparator offset, so it
       expected code 61 where the part trims to 62.
     - low
     - The testbench includes the parameters that the model bench measured
       at each corner, written by make records with its generator.
     - Row trim_logic_bench with benches/logic_corners.svh.

Review of the whole-macro plan
------------------------------

The plan to draw the trim array, the comparator and a top cell was read by
a fresh reviewer with the specification, the rest of the plan, the signoff
notes, the command's rules for drawn layouts and the project as it stood.
The review worked cases by reading, with no simulation or layout tool, and
stopped at five faults. Nothing of the plan had been built.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - The top cell could not pass LVS against ip/ridcav.spice, whose
       ridcav_core holds plain wire capacitors and not the leaf
       subcircuits, and a drawn block's schematic kept its estimated cw_
       capacitors inside the subcircuit that its layout is matched against.
     - high
     - Two views of the top, one simulated with generated wire loads and
       one for LVS with no C element. A drawn block's schematic loses its
       cw_ lines when its layout lands.
     - The trim array and the comparator lost their cw_ lines with their
       layouts. Their lvs items pass in signoff/ridcav_core.toml, and
       signoff/ridcav.toml simulates their extracted netlists. The top cell
       (layout/ridcav.py) is matched against build/lvs/ridcav.spice, which
       make writes from ip/ridcav.spice's leaf instances with no C element
       (scripts/lvs_netlist.py); the simulated top instantiates the
       generated wire loads, ip/ridcav_wires.spice. ``signoff extract`` on
       signoff/ridcav_macro.toml matched before the first whole run, and
       its lvs and pex items pass in the clean-clone run on dc82a8f.
   * - M2
     - The fault cr_msb_unit_missing changed the schematic only, so with
       the array drawn its faulted copy would no longer match the layout
       and the run would crash, which is no catch.
     - high
     - The patch also draws the missing unit as a dummy tied to VR1 in the
       array's layout script, and the fault rebuilds the layout.
     - The faults item of signoff/ridcav.toml, caught in the clean-clone
       run on 84ad828. On a patched copy the array's extraction matched,
       with 31 units on bit 5, and model_error read 0.71% at the 600 fF
       rest.
   * - M3
     - A VSS strap left out between blocks is invisible to LVS, because
       every block taps the substrate and Magic joins those nets.
     - medium
     - The planted top fault breaks VDD or moves a pin, and VSS continuity
       is a 'tool:' item with a small connectivity check over metal and
       vias.
     - The fault top_comparator_vdd_strap_missing of
       signoff/ridcav_macro.toml leaves out the comparator's VDD strap and
       is caught by lvs in the clean-clone run on dc82a8f. VSS continuity is
       a 'tool:' item on signoff/pending; its stand-in,
       scripts/vss_continuity.py, runs in the unit tests on the drawn top
       (pass) and on a copy with the switch block's strap left out (fail).
       It also found a real miss, the bias's first strap (design notes).
   * - M4
     - The 45-minute CI limit left one minute, and extracting the trim
       array and comparator slows the benches that hold them.
     - medium
     - The configurations run side by side (scripts/signoff_all.sh), and
       the CI time is recorded by bench and by configuration.
     - The README's CI time section, from the clean-clone run on 84ad828:
       52 minutes, over the 30-minute aim, because the trim bench's runs
       take 88 s of CPU with both blocks extracted against 49 s before.
       The trim bench is still to be made cheaper.
   * - M5
     - comparator_offset had 1.7 mV of room, and an interdigitated latch
       leaves its two cross-over wires on different layers, 0.7 to 1.3 fF
       apart, which adds 1.7 to 3 mV.
     - medium
     - The latch is drawn mirror-symmetric about its axis, with a dummy
       crossing so that both cross-overs see the same layers.
     - The node pairs in the design notes (within 0.007 fF), and
       comparator_offset on the extracted comparator, 2.76 mV worst at
       ff_hot in the run on 84ad828.
   * - M6
     - Top wiring taken from a flat extraction counts the leaf wiring
       twice and turns coupling into SNS into capacitance to ground.
     - low
     - The top's own wiring comes from an extraction with the blocks as
       black boxes, or the flat total less the leaves'.
     - ``make wires`` extracts the top's own shapes with the blocks left
       out. Its SNS figure, 13.7 fF, is within 0.4 fF of the flat macro's
       110.8 fF less the leaves' 97.4 fF (design notes, Wire loads from the
       drawing). A unit test fails when the committed loads differ from the
       drawing.
   * - M7
     - The LEF would not be built in CI, so the lef check would find no
       file.
     - low
     - lef joins all.
     - ``make all`` writes build/lef/ridcav.lef with Magic, and the lef
       item of signoff/ridcav_macro.toml passes in the clean-clone run on
       dc82a8f.
