Design notes
============

Each entry is a failure met while the converter was built, with what caused
it and what was changed. Entries up to the benches section were seen on
schematics with estimated wire loads, at the corner named. The later ones come
from the corner, crossing and mismatch runs and from the drawn core, whose
bias, op-amp and switch block are simulated extracted (capacitance only).

Bias and start-up
-----------------

Start-up stalled at tt and ss_cold
   The first start-up injected from the mirror gate into VBN, with its own
   gate pulled up from the mirror gate. As the mirror gate fell the injector
   lost its drive, while the standard-Vt core still carried only tens of nA
   and crept for microseconds. The injector now pulls the mirror gate to VSS
   through a low-Vt NMOS, and a weak 8 um long pull-down keeps it on until
   VBN is near its final value.

A low-Vt core started by itself
   A core with low-Vt PMOS mirrors, and a smaller standard-Vt core, both
   started from leakage at ff_hot and at tt with the injector disconnected,
   so the planted start-up fault would have passed. The core now uses wide,
   long standard-Vt PMOS (16/2 um) and 4/2 um NMOS, which stay off through
   the 10 us ramp at every corner and at the five crossings.

A pull-up from VDD kicked the core on
   A pull-up for the injector's gate taken from VDD drew up to 56 nA of
   static current at ff_hot, and its gate capacitance coupled the rise of
   the start node into VBN, which started the core with the injector
   disconnected. The pull-up now comes from the mirror gate through a narrow
   low-Vt device, and its leakage is under 1 nA.

Supply power 1.3 mW at ff_hot
   The constant-gm current goes as 1/(mu R^2). On res_high_po the reference
   branch carried 6.0 uA at ss_cold, 8.0 uA at tt and 11.2 uA at ff_hot on
   the schematic, because the mobility falls with temperature and the
   resistor's corner moves the same way as the transistors'. The power bench
   read 0.53, 0.82 and 1.30 mW (1.33 mW on the extracted core at ff_hot),
   over the 1.1 mW that a battery budget needs at every corner. Three sizes
   were tried on the schematic with the degeneration on n+ diffusion
   (res_generic_nd), whose +1.4e-3/K coefficient works against the
   mobility:

   ============================  ===========================  ==================
   Degeneration                  Reference branch (uA)        Power (mW)
                                 ss_cold / tt / ff_hot        ss_cold / tt / ff_hot
   ============================  ===========================  ==================
   1 um wide, 70 um long         8.8 / 10.6 / 12.7            0.80 / 1.08 / 1.45
   0.5 um wide, 42 um long       7.3 / 8.2 / 9.1              0.66 / 0.84 / 1.05
   0.5 um wide, 44 um long       6.8 / 7.6 / 8.4              0.62 / 0.78 / 0.98
   ============================  ===========================  ==================

   The narrow resistor spreads less (1.24 to 1 against 1.43 to 1), because
   the diffusion's width bias follows the transistor corner. A 0.5 um wide
   44 um resistor reads 11.2 kohm at ff, 10.2 kohm at tt and 9.4 kohm at ss
   (typical resistor corner, 27 C), which cancels part of the transistors'
   spread. We took 44 um, drawn as two 22 um halves so that the bias keeps
   its width. At the five crossings the schematic draws at most 0.84 mW
   (ss_cold with low passives). The ss_cold tail rose from 109 to 127 uA, so
   4 MS/s settling there improved to 0.012% on the schematic, and the
   op-amp gain at ff_hot rose to 65.4 dB. With the bias extracted the power
   bench reads 0.61 to 1.00 mW over the three corners.

Op-amp
------

Input pair in triode at ff_hot
   With a standard-Vt mirror and second stage, the first-stage output sat at
   about 0.78 V, less than a saturation voltage below the tail, and the gain
   at ff_hot was 11 to 16 dB. Low-Vt NMOS for the mirror and second stage,
   with the pair's n-well on VDD, gave the pair back about 0.4 V of
   drain-source voltage.

Gain short at ff_hot and at ff, 1.62 V, 85 C
   The gain was 55 dB at ff_hot and 59.7 dB at the crossing, because the
   short pair had a low output resistance and the second stage was near the
   edge of saturation with OUT at 0.35 V. The pair went to 120/1.5 um and
   the second stage to 144/0.75 um, and the nulling resistor from about 1 to
   1.4 kohm to win back the phase margin that the larger pair cost.

Nulling resistor too large
   The first nulling resistor (2.3 kohm) put the left half-plane zero near
   the unity-gain frequency, and the open-loop crossing read over 200 MHz.
   It was resized together with the pair.

Switch network and trim array
-----------------------------

Non-overlap spread too wide
   The first phase generator, an RC delay on res_high_po and a MIM with
   plain receivers, gave 2.2 ns of non-overlap at ff_hot and 4.1 ns at
   ss_cold. The resistor and the MIM move in the same direction as the gate
   delays over the corners. Receivers with a weak long NMOS (0.42/0.5 um) and
   a strong PMOS now trip near VDD - abs(Vtp) on the rising ramp, which
   cancels part of the spread. The ratio is 1.36, and the three corners lie
   in 3.3 to 4.6 ns. Two crossings still fall outside 3 to 5 ns (see the
   open items).

PH1E led by too much at ss_cold
   The early phase led PH1 by 2.4 to 2.9 ns at ss_cold, because the PMOS of
   the 0.5/1 um driver was comparable to the delay resistor there and the PH1
   path had two more gates than the PH1E path. A 1/4 um driver, two more
   inverters on the PH1E path and a 12.5 um resistor give 1.1 to 1.7 ns at
   the three corners.

Reset switch sized from a small test device
   The reset switch was first sized at 12 um from a 1 um test device. A wide
   device does better per micron, so 10 um (132 ohm at ss_cold) is enough,
   and the injection fell from 10.8 to 9.1 fF referred to Cx at tt.

Comparator and trim logic
-------------------------

Latch too slow at ss_cold
   With standard-Vt PMOS inputs the StrongARM latch took 7.5 to 8.4 ns to
   decide at ss_cold, and decided wrong once phase 1 moved INP. Its gates sit
   near 0.55 V, where pfet_01v8 has almost no overdrive. The inputs and the
   cross pair are now pfet_01v8_lvt, and the decision takes 1.25 ns.

Leakage with EN low at ff_hot
   The comparator drew 2 uA with EN low at ff_hot with a low-Vt latch tail,
   and 0.5 uA with 0.15 um logic devices. A standard-Vt tail and l=0.18 um on
   every logic gate bring it to about 10 nA static.

Systematic latch offset
   The SR latch's NOR inputs loaded the two latch outputs unequally, so a
   -1 mV input still decided high, more than 8 mV of offset at the latch.
   Equal inverters now buffer both outputs into a NAND SR latch, and +-0.05
   mV resolves at tt.

Low preamplifier gain at ff_hot
   With the pair's n-well on its sources the tail sat only 0.13 V above the
   drains and the gain fell to 4.3. Tying the well to VDD raised the source
   and gave a gain of 8.1 with the real bias.

Preamplifier tail too weak on the real bias
   A 12/1 um tail carried only 6.7 uA from VBP, which left the preamplifier
   outputs at 0.22 V. Three fingers that match the bias mirror's 2/0.5 um
   give 12.5 uA at tt.

Comparator offset above its budget
   A 14-sample mismatch run at tt gave 1.65 mV sigma against the 1.2 mV of
   the baseline budget. With the kit's matching constant for pfet_01v8_lvt a
   60 um2 pair alone would give 1.9 mV, so the budget's area was short. The
   pair is 240 um2 each. Of the rest, about 0.9 mV comes from the latch,
   where a larger latch slowed ss_cold to 2 ns without a clear gain. The
   baseline row still has room (8.9 fF worst of 18 samples against 20 fF),
   and we keep the design until the mismatch runs of every corner are in.

Kickback of the drawn comparator into VOUT
   The first drawn comparator met its own rows but missed trim_rounding by
   one code at ff_hot (31.9 and 20.75 LSB) and at tt (20.75 LSB). In the
   trim bench it moved VOUT by -2.07 mV at every search step against the
   schematic comparator, about 0.22 LSB. When the latch resets at CLK
   falling it pulls OA and OB down by 0.8 to 1.1 V, and the pair's
   gate-to-drain wiring carries part of that into VOUT just as the reset
   switch lets go of SNS, where it stays as charge. Scratch runs on the
   extracted netlist pinned it down:

   =======================================  ===============================
   Change to the extracted comparator       Shift against the schematic
   =======================================  ===============================
   none                                     -2.07 mV
   OA/OB to INP/INN capacitors removed      within 0.3 mV
   all CKB capacitance removed              -2.07 mV
   maximum time step 0.2 ns                 -2.07 mV
   all comparator capacitance removed       0 mV
   =======================================  ===============================

   Full-width drain strips beside the gates had put 12 fF between OA and
   INP. Contacting the pair over the middle fifth of each finger brings it
   to 3.3 fF, which fixed tt, but ff_hot still moved by -2.04 mV, and the
   schematic comparator itself keeps only 0.73 mV of the ideal 2.2 mV at
   the deciding step there. A 200 fF MIM capacitor from each of OA and OB
   to VSS (xc1, xc2) cuts the reset kick to -0.29 V, and trim_rounding
   holds at every corner. 100 fF a side left 0.52 mV at the deciding step
   and 200 fF 1.09 mV. The preamplifier's time constant grows to about
   25 ns, and OA and OB are back within 1 mV long before the next decision.
   Its Magic excess is 0.18 fF a unit (make mim, table under Layout).

Comparator layout
   The input pair is one row of eight finger pairs in the order ABBABAAB
   with a dummy at each end, which is common centroid and maps onto itself
   under the latch's mirror. The loads are the generator's own nine-leg
   serpentines, drawn as mirror images side by side. The latch is mirrored
   about its axis, with XA and XB between two VSS shields. Every XA and XB
   riser spans both tracks, so each net crosses the other twice on the same
   layers, and the two tracks are the same length (11.185 um). xml0 is two
   8 um fingers at the latch's ends, so CKB never enters the latch.
   From the extracted netlist (every capacitor on the net summed):

   ========  =========  =========  ===========
   Pair      First fF   Second fF  Difference
   ========  =========  =========  ===========
   XA / XB   8.121      8.119      0.002
   PA / PB   7.519      7.517      0.002
   OA / OB   20.720     20.727     0.007
   ========  =========  =========  ===========

   CKB couples 20 to 40 aF into PA, PB, XA and XB, only through the resets'
   own terminals, equal within 4 aF a side. CLK, CK and CKN show no
   coupling to them.

Comparator layout failures
   The first guard ring ties put mcons 0.34 um apart, 0.17 um of space
   against 0.19 um, and the pitch is now 0.36 um. A full via1 pad on a
   reset's gate pad came 0.115 um from the drain strips. Moving it below
   the pad touched the metal1 that ties the ring to VSS, and LVS showed CKB
   shorted to VSS. The via now sits on the pad with the narrow metal1
   enclosure across. The pair's tap ring nsdm stood 0.365 um from the latch
   PMOS rings against 0.38 um, and moved up 0.1 um. TN and TAIL first left
   xme at one height and overlapped, and with TN moved up it ran through
   xmt's gate pads into VBP. xme and xmt are now placed so that TN crosses
   inside both diffusions. Nine 18.37 um legs read 164.85 um in Magic, so
   the legs are 18.5 um and read 166.02 um. The first MIM plates on OA and
   OB sat 0.3 um from the OA and OB metal3 runs against 1.2 um, and a west
   tab that missed the ring left one bottom plate open in LVS. The INP bus
   first ended under the OB run and the VSS strap met the resistor ring
   beside it, which put 0.124 fF between OA and OB. Both gate buses now run
   the full width and the strap meets the ring's far corner, 0.007 fF.

Comparator bench kick
   The first drawn comparator read 1.24 mV with no mismatch at ff_hot in
   the comparator bench, against 0.24 mV on the schematic. The bench's INP
   has 0.5 pF against VR1's 10 pF, so the decision kick (INP up 12.5 mV, VR1
   up 1.9 mV) was not common mode. The final drawing, whose pair is
   contacted over a fifth of each finger, reads 0.243 mV.

Mismatch draws follow the netlist
   Removing the cw_ lines moved the schematic's 16 samples at ff_hot from
   -4.26 to 2.24 mV to -2.26 to 4.74 mV, while the trip without mismatch
   stayed at 0.242 mV. The seeds are fixed, but which device gets which
   draw follows the order of the netlist, so worst-of-16 figures from two
   netlists compare different draws.

Logic stepping twice per period
   The adc_bridge on CLK had separate low and high thresholds. The band
   between them reads as unknown, and the logic counted 1 to x to 0 as two
   falling edges. Equal thresholds at vdd/2 fixed it.

Asynchronous reset that never fired
   d_cosim starts the logic's inputs at 0, so rst_n held low from t = 0 makes
   no edge and the registers stayed unknown. The benches pulse rst_n low from
   20 to 60 ns.

Benches
-------

Settling error was numerical
   With ngspice's default reltol of 1e-3 the settling bench read 0.037% of
   full scale at tt, the same at 2 and 4 MS/s. The two runs it compares
   (fast and ten times slower) differed by a nearly constant 0.1 to 0.3 mV,
   which is the simulator's tolerance, not settling. With reltol 1e-4 for
   every run the figure is 0.0014% at 2 MS/s and 0.026% at 4 MS/s, and the
   trim bench's calibration and search decks agree within 0.1 fF.

Second DC solution in the phase 2 loop bench
   With CLK held low, the first servo drove SNS to VR1 + VOUT - target. At
   Cx 1640 fF the operating point settled with SNS clamped near -0.7 V by
   the junctions on SNS, which turned the reset switch on (its gate at 0 V)
   and held VOUT at 0.23 V, so the loop gain was -155 dB. The servo's gain
   is now 0.25, so SNS stays within about 0.3 V of VR1 and the reset switch
   stays off.

The servo's inductor carried a current into the transient
   The servo was closed (1 ohm) in the operating point that starts the
   phase 2 transient. Its 1e12 H inductor then held the current of that
   operating point through the whole transient, and the conversion read
   VOUT near 0 V. The servo is now open (1e15 ohm) through the transient
   and closed only for the operating point that is held in phase 2.

ngspice control expressions
   In a ``let`` line of a .control block, ``>`` and ``<`` are taken as
   output and input redirection, so ``let flag = x > 1.5`` wrote a file
   named 1.5 and left the flag true. In ``if`` and ``while`` conditions they
   compare as expected (checked in a scratch deck), so only the ``let``
   lines needed ``gt`` and ``lt``. The kit's models also
   define a user function ``max`` of two arguments, so the benches take the
   largest element of a vector with ``vecmax``.

Corners, crossings and mismatch
-------------------------------

Full-scale step that never loaded EXC
   The settle bench and the trim command drove the 1040 fF step capacitor
   from a behavioural copy of the sensor's drive plate, so the EXC switches
   and the reference pins saw only the rest capacitance. Bench switches now
   move the step's drive plate from VR1 to the sensor lead's drive side.
   Before, on the first cut's schematic, settling read 0.0037% of full scale
   at worst (ff_hot) and 0.114% at 4 MS/s (ss_cold), and baseline 9.8 fF at
   worst. With the loaded EXC and the ADC reading of the next entry, still
   on schematics with estimated wire loads, settling reads 0.0016% (ff_hot)
   and 0.150% at 4 MS/s (ss_cold). On the extracted core (run of commit
   1be922e) settling is 0.0020% at worst and baseline 8.9 fF at worst.

VOUT held for only 0.2 ns after CLK
   PH2 fell 0.3 to 0.7 ns after CLK's 50% point, so the CF switch opened and
   VOUT moved while an ADC switch that opens a little late still sampled.
   An RC delay (res_high_po of 0.35 x 40 um and an 8 x 8 um MIM, between two
   balanced inverters) now delays both phase edges by 3.6 to 6.8 ns over the
   corners and crossings, so phase 2 keeps its 244 to 247 ns. The bench's
   ADC switch opens 1 ns after CLK's 50% point and settle, transfer and trim
   read the ADC's capacitor. VOUT holds within 0.1% of the span for 4.6 ns at
   worst (ff_hot), against the 2 ns of the vout_hold rows.

Non-overlap outside 3 to 5 ns at the crossings
   On the schematic the non-overlap ran from 2.3 ns (ff, 1.98 V, -20 C,
   passives low) to 5.0 ns (ff_hot with passives high), and the PH1E lead
   from 0.76 to 1.6 ns. The spread is that of the RC delays (resistor and
   MIM move together by about 1.5 to 1) on top of the gates, a ratio of
   about two that no 3 to 5 ns window can hold. We left the generator as it
   is, because the phases only need to stay apart by more than two switch
   gate edges (about 0.5 ns each), and the extracted block's wiring lengthens
   the delays: the non-overlap is at least 3.3 ns and the lead at least
   1.2 ns there (ff_hot at -20 C and 1.98 V). The rows phase_nonoverlap
   (1.5 ns) and reset_lead (0.5 ns) hold these with 16 mismatch samples, and
   their _extremes rows at the ends of the supply and temperature ranges. The
   reset switch's 166 ohm at ss, 1.62 V, 85 C is above the 150 ohm of the
   phase 1 budget, but that budget was set by ff_hot, where the op-amp is
   fastest. At that crossing the phase margin is 77 deg and settling
   0.0018% (crossings table).

Comparator offset against its budget
   Sixteen samples at tt give 1.44 mV sigma (bias extracted, comparator on
   its schematic), and the worst of 48 samples over the corners is 3.2 mV at
   ff_hot. Instead of a larger latch we derived the budget again from the
   baseline row. Twenty femtofarads less half an LSB at the high MIM corner
   (7.2 fF) and 1.5 fF of noise leaves 11.3 fF, or 7.6 mV at the lowest gain
   of 0.67 mV/fF (ss_cold). The row comparator_offset allows 6 mV in every
   sample, and the baseline row's worst case is 8.9 fF.

Rounding row that passed a wrong half unit
   The rounding row judged the residue, which stays within 0.65 LSB whichever
   way a point 0.05 LSB from the boundary rounds. The row now holds the code
   itself, at 20.25 and 20.75 LSB and at the carry point (31.9 LSB). In a
   scratch copy with a full 2.3 um unit in place of the 1.58 um half unit, the
   search at tt ended at code 21 for the 20.25 LSB point (expected 20, residue
   0.75 LSB) and the row failed. The design as built ends at 20 (0.25 LSB).

Injector current read from a copy
   Device probes such as @m.xm7[id] name schematic devices, which the
   extracted bias no longer has. The start-up bench now reads the injector,
   its gate pull-up and the branch through copies of those devices at the
   bias's node voltages. The copies also carry their terminals' displacement
   current, so a maximum of the absolute current read 37 nA at tt, while the
   mean over whole clock periods gives the DC current of a few pA.

Layout
------

Off-grid cuts and edges
   Coordinates taken from the generated devices' outlines landed between the
   5 nm grid points, which both DRC decks flag. The drawing calls now snap
   every edge and cut centre to the grid.

Implant slots between islands
   Separate diffusion islands in one row each had their own implant, and the
   gaps between them were narrower than the implant spacing. One implant box
   now covers each row with its dummies.

Guard ring contacts at the corners
   With its contact options on, the generator put the op-amp's guard ring
   contacts too close together at the ring corners. The options are off and
   the script contacts the rings along each side.

Open mirror drains
   The first op-amp drawing left xm4's drains off the first bus, and LVS
   said so. They are strapped to it now.

CF larger than drawn
   On the first extracted core the span at tt was 0.7495 V against the
   0.792 V of span_typical. Magic extracted about 5.5 fF between the plates
   of every 7.5 um MIM unit on top of the model's own value, and the SNS bus
   over the merged CFR plate added more, 75 fF in all. The CF units were
   shrunk to 7.25 um, which put the extracted span at 0.7997 V. That was the
   wrong fix, as the next entry shows.

MIM excess that is not built
   Magic's sky130A tech orders the CAPM plane after metal5, so CAPM does not
   shield metal4 from metal3, and metal4 over a top plate is extracted as
   capacitance to the bottom plate. In silicon the top plate sits between
   the two and the model value already holds the device. With the
   generator's full metal4 plate a lone 7.25 um unit extracted 5.19 fF
   (4.7%) over its model value, a 17.5 um Cc unit 27.7 fF (4.4%), so the
   CF sized to that extraction would be about 52 fF small in silicon and
   the span about 0.836 V at tt. Every MIM is now drawn with metal4 only over
   a row of two via3 cuts inside one CAPM edge, and a 0.76 um lead runs from
   there past the bottom plate's edge, so no other metal4 crosses CAPM. The
   dummies' top plates are tied by a via3 in the metal3 gap beside them.
   make mim (scripts/mim_excess.py) draws one unit of each type the same
   way, extracts it alone and compares it with the kit's model at tt
   (2 fF/um2, 0.19 fF/um and a width bias of -0.025 um):

   ================  ============  ========  ============  ============
   Unit              w x l (um)    Model fF  Extracted fF  Excess fF (%)
   ================  ============  ========  ============  ============
   CF unit           7.45 x 7.45   115.90    116.08        0.180 (0.16)
   Cc unit           17.5 x 17.5   624.03    624.22        0.186 (0.03)
   delay xcd0        8 x 8         133.26    133.44        0.181 (0.14)
   delay xcd1        5 x 5         53.28     53.46         0.173 (0.33)
   delay xcd2, xcd3  6 x 6         75.94     76.12         0.177 (0.23)
   CR unit           2.3 x 2.3     12.08     12.23         0.150 (1.24)
   CR half unit      1.58 x 1.58   6.02      6.15          0.131 (2.18)
   kick xc1, xc2     9.8 x 9.8     198.53    198.71        0.183 (0.09)
   ================  ============  ========  ============  ============

   The first five lines are the output of make mim on commit 2653d97, the
   two CR lines of make mim on commit a1e0db1, and the last line of make mim
   on commit 4526fc3, which repeats the lines above it. The kit's width bias matters here: a 7.25 um unit is 109.9 fF at
   tt, not 110.6 fF. CF is now sized from the model plus the wiring outside
   the devices. Ten 7.45 um units and about 12 fF of SNS bus over the CFR
   plate make 1171 fF. The extracted core reads 1.8 fF more between CF's
   plates (1172.8 fF), so its span at tt is 0.7985 V where silicon should
   give 0.7997 V. Cc's three units carry 0.56 fF of the same excess, and the
   redraw took 84 fF of false Cc away, which costs about 1.9 deg of phase
   margin on the extracted core. The remaining excess moves no row.

Split of the layout script
   The first split of the bias moved xm8's via stack 0.1 um low, because the
   shared terminal finder returns boxes and the old code read the pad's
   bottom edge where it meant the centre. A KLayout XOR of the old and new
   GDS showed it, and the split now draws the same shapes as before.

Implant slot under the bias resistor
   The bias's diffusion resistor halves left a psdm gap narrower than
   0.38 um against xm8's guard ring, which KLayout's deck flagged. A psdm
   box now fills the gap, clear of the resistor's own nsdm.

Trim array floorplan
   The array is a grid of 16 by 4 CR units at a 3.9 um column pitch inside a
   ring of 44 dummies tied to VR1. Bits 4 and 5 are split point-symmetric
   about the centre, and bits 0 to 3 and the half unit sit in the middle.
   Four unit rows face two gaps, so SNS is two metal4 bus lines joined by a
   spine on the west edge, where its pin meets CF's SNS bus. Each bottom
   plate has a metal3 tab into the channel on its far side, and one metal2
   track a unit runs under the plates to a metal1 bus a bit between the grid
   and the gate row. The extracted array puts 31.1 fF of wiring on SNS:
   21.1 fF to the bottom plates (0.331 fF a unit, equal for every bit, of
   which 0.15 fF is the MIM excess above), 4.1 fF to VR1 and 5.9 fF to VSS,
   and nothing to the phases, gate nodes or code lines.

Trim array gate row too tight
   The first gate row had a 1.4 um column pitch with its risers 0.5 um off
   each column centre. A via1 pad then sat 0.125 um from the next column's
   riser, and two pads on one track 0.12 um apart, so KLayout flagged 87
   m1.2 errors and Magic 397 met1.2. The risers now sit 0.48 um off centre at
   a 1.45 um pitch, which leaves 0.17 um between pads. Bit 5's plate drop
   also left its switch through a via1 at the middle of the drain strip,
   whose pad left a 0.11 um notch under the riser's jog. The via now sits at
   the strip's bottom end.

Trim array bench
   The array's own bench (benches/trim_array.sp) first read each bit's
   charge with meas integ of the SNS source current, and the weights moved
   by up to 0.1 LSB with the time step. A current-controlled source into
   1 F now integrates the charge, and the weights no longer depend on the
   step. The 32-unit bit reads within 0.001 LSB of 32 units of the lower
   bits at every corner (row core_trim_msb).

Trim range on the drawn array
   The range is judged at ff_hot on the kit's model value. The bench's
   offset there is 13.3 fF, so a 600 fF rest needs 613.3 fF against
   63 x 9.872 = 621.9 fF in the array, 0.87 LSB to spare. The array's real
   wiring adds about 11 fF, so silicon should trim to about code 61, and
   Magic's excess adds 9.5 fF more, which is why the extracted runs end at
   code 60. No change was needed. In one of the 16 samples at ff_hot and
   600 fF the comparator rejected the code 60 trial with VOUT 4.32 mV above
   VR1, which is that sample's comparator offset, and the trim ended at 59
   with 11.5 fF of baseline error, inside its row.

Stored code residue at tt
   With the array drawn, stored_code reads 0.48 LSB at tt against 0.11 LSB
   before, still inside 0.65 LSB. Nothing got worse. The extracted unit is
   12.34 fF, so the 600 fF rest and its 10.9 fF offset sit at 49.5 units,
   right on a rounding boundary, where the stored code leaves half an LSB
   by construction. With the schematic array's 12.01 fF unit the same rest
   sat at 50.9 units.

Trim bench slower on the drawn blocks
   A trim run takes 88 s of CPU on average with the array and the
   comparator extracted, against 49 s on their schematics, and the whole
   CI went from 34 to 52 minutes (README, CI time). We have not yet split
   the cost between the two blocks' parasitic capacitors.

Planted faults on drawn blocks
   The start-up fault first changed only the bias schematic. Once the bias
   was simulated from its layout, the faulted copy no longer matched its
   layout, the extraction failed and the run crashed, which is no catch. The
   fault now leaves the injector's drain open in the schematic and in the
   layout alike, and startup_time reads 6 us (the rest of the run) at every
   corner. The CR unit fault met the same end once the array was drawn, so
   its patch turns the missing unit's site into a dummy tied to VR1 and the
   fault rebuilds the layout. On a patched copy the array still matches,
   with 31 units on bit 5, and model_error reads 0.71% at the 600 fF rest,
   the missing unit's 7.3 fF at code 51.

Top cell floorplan
   The switch block's phase generator and CF array make a 163 um long
   strip, so it sets the macro's width with the trim array east of it. The
   array's SNS spine faces CF's SNS bus across an 8 um channel, and the
   op-amp is mirrored below the channel with its inputs and output facing
   it. SNS is a 1 um metal4 bridge from CF's bus to the spine, and a drop
   down the channel to the op-amp's inverting input and on to the SNS pin.
   The comparator and the bias sit west of the op-amp under the switch
   block, the phases and the trim lines run in a channel north of both top
   blocks, and CODE, TRIM, VR1 and VR2 leave north, SNS, VOUT, EXC and CMP
   south, and CLK west. The outline is 287 x 157 um, and the blocks fill
   52% of it. The corner under the trim array, about 95 x 95 um, is empty.

Bias VSS strap that missed its ring
   The first strap to the bias ran along y = -3.81 um in the bias's own
   frame, 0.7 um below the end of its NMOS guard ring's metal1, so it
   landed on nothing. LVS still matched, because every block taps the
   substrate. signoff's lvs flagged xm8 as reaching its net only through the
   substrate, and the VSS continuity check (scripts/vss_continuity.py) found
   the bias apart from the other four blocks. The strap now lands on the
   ring's west side, at y = -1.0 um.

Metal3 landings and a via pad in the top cell
   Via stacks from metal1 to metal4 and metal5 left 0.37 um metal3 landings
   of 0.14 um2 against the 0.24 um2 minimum area (11 KLayout and 33 Magic
   errors). The top cell's stacks now draw a 0.5 um landing. The VBN stack
   inside the bias sat 0.13 um from the next drain finger and moved 0.5 um
   along the gate bar.

EXC beside SNS
   In the first channel EXC ran on metal3 1.9 um from the SNS drop for about
   90 um, and the extracted wiring put 1.2 fF from EXC into SNS, which adds
   to the sensor as a fixed part of Cx. The drop now runs next to the op-amp
   with VOUT between it and EXC, and EXC to SNS is 0.15 fF. SNS to VOUT is
   3.0 fF now, in parallel with CF, which lowers the span by about 0.26%.
   In the clean-clone run on dc82a8f span_typical read 0.7965 V at tt,
   against 0.7985 V on the estimated wire loads in the run on 84ad828, and
   the model bench's CF at tt rose from 1170.5 to 1173.7 fF.

Wire loads from the drawing
   ``make wires`` extracts the top cell's own shapes with the blocks left
   out (build/gds/ridcav_wiring.gds, written by layout/ridcav.py) and writes
   ip/ridcav_wires.spice, with every coupling between two nets kept. On SNS
   it gives 13.7 fF, against 60 fF in the estimate it replaced. The flat
   extraction of the whole macro puts 110.8 fF on SNS, and the leaves' own
   extractions 97.4 fF on their SNS ports, which leaves 13.3 fF, so the two
   ways of taking the top's wiring agree within 0.4 fF. The phases carry 17
   to 31 fF each (40 fF estimated), VOUT 31 fF (40 fF), VBP 14 fF and VBN
   12 fF (30 and 20 fF). The VDD ring over the VSS ring adds 260 fF of supply
   decoupling.

Ring pins of the abstract
   Magic makes a pin of the labelled metal only, up to its first contact,
   and puts the rest under obstruction. With one label on the west side of
   each ring, the LEF's VDD and VSS were that side alone. A label on each
   side gives the north and south sides as pins. Magic also draws pwell
   around taps 5 nm past the implant, which made a block's abstract taller
   than its GDS, so ``make lef`` hands Magic the GDS cell's box.

Model and logic
---------------

Model 0.7% off the transistors
   The first model bench gave 0.43% of full scale at rest 100 fF and 0.72%
   at 600 fF at tt, against 0.25%. The model's slope was 0.6% steeper than
   the transistors', and its CR unit came out at 11.93 fF against the
   12.00 fF that the trim bench measures. The calibration raised TRIM at CLK
   falling in the period of the 1040 fF step, as the logic does. PH1 is
   still high for a few nanoseconds after that edge while the reset switch
   has already let go of SNS, so the half unit's plate went to VR2 and
   moved part of a half unit into the step's conversion. The step read high,
   and CF and the unit low. TRIM now rises in the middle of the next
   phase 1, while the reset holds SNS, and the model is within 0.014% at tt
   and 0.072% at ff_hot. In a real trim the same kick falls on the period
   before the first trial, whose decision nobody reads.

Half unit not exactly half
   The model bench measures the half unit at 0.51 of the CR unit at tt,
   0.54 at ss_cold and 0.47 at ff_hot, because the MIM edge term weighs
   more on the small square. Together with the comparator's own offset
   (0.25 to 0.74 mV without mismatch) this moves the search's rounding
   point by up to 0.12 LSB. In the model records 55 of 501 trims at ff_hot
   and 8 at ss_cold end one code off the nearest, and the worst baseline
   is still 7.4 fF against 20 fF.

Planted model and logic faults
   The model fault leaves one unit out of the 32-unit bit. The model takes
   its unit from a conversion at code 32, so its unit is 3% low while the
   lower bits keep their weight. A scratch run of the model bench at tt
   with the patch applied read 0.37% at rest 100 fF and 0.77% at 600 fF.
   The logic fault keeps the bit on trial when CMP is 0. The logic
   testbench then failed 168 of its 200 checks, every trim running to
   code 0 or 63.

Model settled twice as fast as the transistors
   The model's phase 2 time constant was 1 / (2 pi GBW beta), with GBW the
   op-amp bench's open-loop crossover. That is 28.5 MHz at Cx 1640 fF at tt,
   where the loop bench's phase 2 crossover is 15.0 MHz. The phase 2
   switches also close 12.4 ns after CLK falling at tt and 17.1 ns at
   ss_cold, against the model's 5 ns default, and VOUT holds 6.0 ns after
   CLK rising, against 2 ns. The model bench compared settled values only,
   so nothing saw it. The bench now runs the loop deck in phase 2 at both
   ends of Cx, takes the delay, the slew rate and the hold from the
   calibration's full-scale step, and fits the lag, the end of slewing and
   the time-constant scale to that step. The row model_settling compares
   VOUT partway into phase 2 on the sweep's own full-scale steps, which the
   fit never sees.

Model settling missed 30 ns after CLK falling
   The row model_settling compares VOUT at 30, 60, 120 and 125.5 ns after
   CLK falling on the sweep's full-scale steps at both rests. At 30 ns VOUT
   is still turning from slewing to linear settling, and the model missed
   there. Each attempt was run on the model bench at the three corners
   (worst point, % FS):

   ================================================  ======  =======  ======
   Model                                             tt      ss_cold  ff_hot
   ================================================  ======  =======  ======
   1. slew, then one exponential; lag, slew end and  0.589   0.512    0.254
      time-constant scale fitted to the calibration
      step at Cx 1454 fF (previous core)
   1. the same on the current core                   0.651   1.340    0.794
   2. the terms fitted on two calibration steps      0.157   0.963    0.239
      (code 0 at 1070 fF, code 63 at 1830 fF at tt),
      linear in Cx between them
   3. as 2, with a second, faster exponential that   0.315   0.764    0.236
      leaves the slew at the slew's slope
   ================================================  ======  =======  ======

   The waveforms of the first model showed its tail time constant right at
   1140 fF (9.80 ns against 9.74 ns at tt) but 0.35 ns late, too fast at
   1640 fF, and a sudden turn from 66 to 38 V/us where the transistors take
   3 to 5 ns. The delay to the switches and the slew rate hardly move with
   Cx, so neither explains it. The second calibration step took the worst
   of tt and ff_hot inside the row, and the corner exponential halved the
   fit's rms error at tt and ss_cold. The committed model is the third.
   From 60 ns on every corner is within 0.24%, and the 4 MS/s sample within
   0.05%. At ss_cold the 30 ns instant falls in the turn itself, where the
   model's form leaves 0.5 to 0.9% even on its own calibration waveforms, so
   the row stays open. A carry of the corner time constant linearly down to
   Cx 100 fF first turned it negative and the model read 118.6% at ff_hot.
   The terms are now held beyond the two calibration steps.
   With the trim array and the comparator extracted (signoff run on
   84ad828) the third model reads 0.278, 0.903 and 0.220% at tt, ss_cold
   and ff_hot, and from 60 ns on within 0.22%. The 30 ns figure at ss_cold
   falls in the same turn, at rest 600 fF.

Hold not measurable on the sweep
   The sweep's runs end 5 ns after CLK rising, but VOUT holds for 6 ns at tt
   and 9 ns at ss_cold. The hold is taken from the calibration run, which
   goes on past the step's period.

Phase 2 taken to start 4.5 ns after CLK falling
   The delay from CLK rising to the end of phase 2 (4.5 to 9.4 ns) had been
   taken for the start of phase 2 too. After CLK falls, phase 1 ends first
   and then the non-overlap runs, so PH2B falls 8.9 ns (ff, 1.98 V, -20 C)
   to 17.8 ns (ss_cold, mismatch) after CLK. PH2B falls one stage ahead of
   PH2 and closes the CF pair's PMOS, so phase 2 starts there. The phases
   bench now prints that delay, and the rows phase2_delay and
   phase2_delay_extremes keep it at 8 ns or more.

CODE and TRIM had no constraint against phase 2
   The flow only required CODE and TRIM 20 ns before CLK rises. A virtual
   clock, CLK delayed by the 8 ns phase 2 start, now captures them with a
   2 ns margin for the array's inverters and wiring. An output delay of a
   period less the budget on CLK's falling edge did not work, because paths
   from code_static and rst_n launched at CLK rising were then captured half
   a period early and read -64.9 ns. The slow corner's worst arrival is
   4.08 ns, a slack of 1.92 ns.

Logic bench corner cases copied by hand
   The logic testbench had the ss_cold and ff_hot offsets swapped, the half
   unit at exactly half a unit and no comparator offset, so it expected
   code 61 at ff_hot and 600 fF where the part trims to 62. It now includes
   the parameters that the model bench measured at each corner, written by
   make records (scripts/logic_corners.py). It expects the floor of rest,
   offset and half unit less the comparator offset (referred to Cx with
   CF / (VR2 - VR1)), over the unit.

Stretch rows
------------

4 MS/s missed at ss_cold
   At 4 MS/s the settling error at ss_cold with a 600 fF rest was 0.32% of
   full scale on the extracted core, and 0.35% and 0.33% at the crossings
   ss 1.62 V 85 C and ff_hot with passives high. The waveform showed the same
   error at every conversion, not a slow recovery from the step. It is the
   op-amp's linear settling in phase 2 (a time constant of about 18 ns and
   about 114 ns left before the ADC samples), while phase 1 and EXC settle
   in about 40 ns. Five changes were tried on the schematic at ss_cold, rest
   600 fF, where the unchanged design read 0.21%:

   ============================================  ========  ===================================
   Change                                        4 MS/s    Cost
   ============================================  ========  ===================================
   non-overlap resistors 32 um to 20 um long     0.198%    non-overlap 1.6 ns at ff 1.98 V -20 C
   EXC switches three times wider                0.200%    none seen
   Cc from three units to two                    0.006%    phase margin 56.4 deg at ff_hot
   Cc units 17.5 x 13.75 um (Cc 21% lower)       0.033%    phase margin 62.7 deg at ff_hot
   tail 100 to 160 uA (xm5 25 to 40 fingers)     0.021%    phase margin 70.9 deg, 0.82 mW at tt
   ============================================  ========  ===================================

   The longer phase 2 cannot help against an 18 ns time constant, so the
   op-amp must be faster. Less Cc costs phase margin in phase 1 at ff_hot,
   and more first-stage current costs little margin, because the phase 1
   second pole is set by the output stage. We took the 160 uA tail. On the
   extracted core it reads 0.031% at ss_cold and 0.058% and 0.059% at the
   two crossings, with a phase margin of 69.6 deg at ff_hot. It costs DC
   gain, because the pair and the mirror lose output resistance with
   current: 63.1 dB at ff_hot (64.9 dB before) and 61.0 dB at ff 1.62 V
   85 C (62.8 dB), and 0.1 mW at tt. A 128 uA tail (32 fingers) gave
   0.104% at ss_cold and 0.14% at ss 1.62 V 85 C, so it was not enough.

Open
----

Noise above the stretch row
   The noise estimate is 0.59 to 1.03 fF rms on the extracted core against
   the stretch row's 0.25 fF, worst at ff_hot with Cx 1640 fF (0.91 fF before
   the tail went to 160 uA), and 0.62 to 0.91 fF with the diffusion bias
   resistor, which lowers the current at ff_hot. A split by device at ff_hot, Cx 1640 fF, on
   the schematic put 194 uV rms on SNS in phase 1, which is 0.83 fF through
   the 3.9 pF on SNS. The op-amp's mirror gave 29% of the power, the input
   pair 19%, the second stage and the nulling resistor 20% and the bias
   block, through VBP, 17%. About half of that power lies above 100 MHz,
   well past the 53 MHz crossover, so the phase 1 bandwidth does not set
   it. These changes were tried on the schematic at ff_hot, where the design
   read 0.95 fF:

   ============================================  ========  ===================================
   Change                                        Noise     Cost
   ============================================  ========  ===================================
   Cc doubled (six units)                        0.88 fF   settling 0.18% at 2 MS/s, ss_cold
   Cc four times (twelve units)                  0.87 fF   settling slower still
   Cc doubled and the mirror 4 um long           1.09 fF   none measured
   Cc doubled and the tail doubled               1.19 fF   0.89 mW, gain 61.6 dB
   reset switch 3 um wide instead of 10 um       0.89 fF   phase margin 64.8 deg
   ============================================  ========  ===================================

   The row needs about 14 times less noise power. That takes a different
   scheme (band-limiting SNS in phase 1, a filtered VBP and a lower-noise
   mirror together), not a change of size, so the row stands as a miss.

.. crossings table, written by make crossings (scripts/crossings_table.py)

Values from make crossings' command with -j 5 on commit 1bac22b (2026-12-23). Each cell is the worst value of the row at that crossing, without mismatch.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - ss_hot_lowv
     - ff_hot_lowv
     - ff_cold_highv
     - ss_cold_lowrc
     - ff_hot_highrc
   * - baseline_error_nominal
     - <= 20 fF
     - 6.471
     - 2.228
     - 4.49
     - 3.464
     - 6.771
   * - bias_startup_nominal
     - <= 2 us
     - 0
     - 0
     - 0
     - 0
     - 0
   * - cf_switch_ron
     - <= 2000 ohm
     - 343.1
     - 204.4
     - 119.2
     - 535.6
     - 128.1
   * - comparator_decision_nominal
     - <= 50 ns
     - 1.19
     - 0.87
     - 0.53
     - 1.19
     - 0.63
   * - comparator_offset_nominal
     - <= 6 mV
     - 0.2487
     - 0.2472
     - 0.2434
     - 0.2492
     - 0.242
   * - opamp_dc_gain
     - >= 60 dB
     - 66.75
     - 63.51
     - 69.69
     - 69.5
     - 66.67
   * - opamp_tail_margin
     - >= 0 V
     - 0.3366
     - 0.4743
     - 0.6967
     - 0.2156
     - 0.8165
   * - phase_margin
     - >= 55 deg
     - 74.02
     - 62.79
     - 67.32
     - 67.09
     - 73.59
   * - phase_nonoverlap_nominal
     - >= 1.5 ns
     - 6.415
     - 4.245
     - 3.223
     - 4.427
     - 6.226
   * - reset_lead_nominal
     - >= 0.5 ns
     - 2.541
     - 1.605
     - 1.201
     - 1.837
     - 2.021
   * - settling_error
     - <= 0.1 % FS
     - 0.0013
     - 0.001526
     - 0.0007624
     - 0.0003267
     - 0.000872
   * - settling_error_4msps
     - <= 0.1 % FS
     - 0.03645
     - 0.01112
     - 0.0005445
     - 0.0003267
     - 0.06004
   * - startup_injector
     - <= 1 %
     - 8.624e-05
     - 0.0002308
     - 4.02e-05
     - 1.985e-05
     - 0.02115
   * - startup_time
     - <= 2 us
     - 0
     - 0
     - 0
     - 0
     - 0
   * - stored_code
     - <= 0.65 LSB
     - 0.1711
     - 0.2254
     - 0.1017
     - 0.3508
     - 0.4691
   * - trim_rounding
     - <= 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - vout_hold
     - >= 2 ns
     - 7.482
     - 4.548
     - 4.437
     - 5.886
     - 6.954

No row is missed at a crossing.

.. end of crossings table
