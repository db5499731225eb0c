=============================================
isard-telemetry converter: plan review record
=============================================

1. Findings
===========

Each finding below is a case that was worked through the plan before design work, with only the requirements and the plan at hand, and that failed.
The table gives the case, its severity, the fix now in the plan, and the test or run that covers it.
Where no test covers a finding yet, the reason is given and the item stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 28 27

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - At ss_cold with vcm at 0.75 V a pfet_01v8 input pair sits below threshold, so fine decisions take microseconds and the SR latch keeps a stale bit.
     - high
     - pfet_01v8_lvt input pair and vcm at 0.6 V. The decision-time budget holds at ss_cold and ss_hot.
     - ``comparator`` bench (``decision_ns`` for 0.5 LSB: 55 ns at ss_cold, 49 ns at ss_hot, schematic), run with ``signoff sim`` outside CI and recorded in the comparator datasheet. ``convert`` and ``trim`` at ss_cold in CI.
   * - R2
     - At ss_cold the plain top-plate NMOS cannot return the top plate to vcm after a 1.5 V input step within the track phase, and its conductance during tracking gives HD2 near -50 dBc.
     - high
     - vcm at 0.6 V, the DAC at mid-code before each track phase (top-plate step limited to about 0.65 V), switch sized for that step at ss_cold, and the sampling edge inside calibration.
     - ``convert`` inputs alternate low and high at every corner. ``track`` contains sample_driver. The ``model`` bench measures the input network's tracking time constant at three levels on rising and falling ramps and prints the tracking term's HD2 at every corner (-95.7 dBc at tt, ``make model-records`` runs, design notes, section 5).
   * - R3
     - Six complementary trim bits cannot give both a 1 mV step at ff_hot and a 25 mV range at ss_cold, and code 32 left half a step of imbalance.
     - high
     - Eight complementary bits and one fixed unit on lat_n, so code 128 is balanced. Majority of three, 51 cycles.
     - ``trim_span`` bench with the project's rows ``trim_step`` and ``trim_range`` at every corner. ``calibration_cycles`` row.
   * - R4
     - The boost capacitor was charged only by track, which is low through reset and calibration, so the first conversion reads near zero.
     - high
     - The clock booster runs from clk from the supply ramp on.
     - ``convert`` starts from a supply ramp with its first input near full scale. ``gate_startup`` row.
   * - R5
     - The first frame after calibration registered an unconverted code and pulsed valid.
     - medium
     - valid is raised only when the code register loads at cycle 11 of a frame that started at cycle 0, so no code comes before a whole frame has converted. A separate flag register changed no output and was left out.
     - Icarus sequencer test (no valid before one whole frame after cal_done). ``convert`` checks the first code.
   * - R6
     - With vin at 1.5 V in track, vg reaches about 3 to 3.5 V and the cascode of the pull-down sees up to 2.3 V drain to source.
     - medium
     - The rule is gate oxide at most vdd and conducting Vds at most vdd. The cascode off-state Vds is the one recorded exception.
     - ``track`` prints the largest oxide voltage, conducting Vds and the cascode's off-state Vds. The figures still exceed the rule in short transients, which stands in ``signoff/pending``.
   * - R7
     - SNDR terms were not referred to the input through the top-plate attenuation, and were taken at the wrong corner.
     - medium
     - Every term referred through the attenuation at its worst corner (ff_hot, low capacitance).
     - The ``model`` bench prints the attenuation (0.936 at ff_hot to 0.962 at ss_hot) and each term referred to the input at every corner; the comparator term is 160 uV at ff_hot, the largest (design notes, section 5).
   * - R8
     - At ff_hot the DC budget summed to 3.13 LSB with uncalibrated injection and a 2 mV trim residual.
     - high
     - Injection is inside calibration and the residual target is 1 mV at ff_hot.
     - ``convert`` at ff_hot. ``trim`` residual at ff_hot.
   * - R9
     - The model's agreement run compared a noiseless transistor run with a model that lacked injection, leakage and kickback.
     - medium
     - The agreement run has noise and mismatch off and takes its offset terms from block benches at the corner.
     - The ``convert`` bench runs the model with noise and mismatch off beside its transistor run, takes the trimmed offset (sampled injection included) from a trim pass and the hold drift from its tracking run at the corner, and prints agreement_lsb: 0 LSB at ss_cold and ss_hot, 1 LSB at tt and ff_hot in the clean-clone CI run of commit ee3ffa9.
   * - R10
     - The CPU budget left out the model bench.
     - medium
     - Recounted, drawn cells get short rows, faults aim at short benches.
     - CPU time of each bench and CI wall time in the design notes.

2. Second review
================

A second reading of the plan raised one more case.
It is kept here with the state of the design at the time of this record.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 28 27

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - The DC and strike rows are held to the extracted core, but the plan simulates each extracted cell only on its own, and a drawn cell loses its wire-load estimates. Once drawn, convert and strike would run on schematics with neither estimated nor extracted parasitics, so unequal latch-node capacitance, sgate coupling or extra pull-down resistance in the layout would go unseen.
     - high
     - convert and strike must instantiate the extracted netlists of all four drawn cells, built in the same CI run, and fail when one is missing. Estimated wire loads stay wherever a schematic is still simulated.
     - Not built yet, because no cell is drawn. The rule stands in the pending rows of the four layouts and of the extracted-core rows.

3. Review of the remaining work
===============================

A third reading covered the layout and the model still to come, looking for what breaks at the limits: simulation cost, budgets, faults that cannot be caught, and orderings that force rework.
Its findings and the repairs of the first circuit's review are kept below with the runs that cover them.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 28 27

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - A trim array drawn finger by finger would add over 1,000 transistors to every converter bench, and convert, strike and power would run three to four times longer.
     - high
     - Each bit's units as a few wide fingers a side (bit 7 as eight 6.72 um fingers) and, since the second cut, every driver as one finger (the first cut had up to four, 152 transistors in all), 76 transistors in all. The trim array was drawn and extracted first.
     - ``signoff run signoff/trim_array.toml`` (76 extracted transistors, LVS match). Four full convert runs side by side: 918 to 938 s with the extracted cells against 778 to 790 s on the schematics (design notes, section 2.7).
   * - L2
     - The model bench, its fault, two more faults and four cell configurations would take CI near 40 minutes before extraction slows anything, and the trim bench alone took about 100 CPU-minutes.
     - high
     - The trim bench measures the trimmed offset in one pass of 12 decisions after the calibration and the untrimmed one in a pass of 24 decisions inside the calibration, with wider passes only when the offset lies outside. Its breakpoints lie on decision cycles only; the converter benches take a breakpoint every 8 ns. The circuit fault aims at input_switch_on (three short track runs), the logic fault at the logic bench. The first whole CI run on the extracted core, before these changes, did not finish in two hours. The capacitor array is one kit capacitor a bit (about 2000 fewer equations), the converter benches use device bypass, and each trim driver is one finger (76 extracted transistors instead of 152). CI is still above 30 minutes, listed in ``signoff/pending`` (ci_time).
     - Run times on the extracted core and the clean-clone CI runs of commit 53f692d (54 minutes, exit 0) and of commit c084109 with the model bench and its fault (81 minutes, exit 0, every configuration SIGNOFF PASS) and of commit ee3ffa9 (20 minutes, exit 0) in the design notes, section 6.
   * - L3
     - A planted model fault of one unit missing from a bit, or of doubled comparator noise, lands within about 0.5 dB of the 55 dB row, and model_agreement cannot see either, because it runs with noise off and reads the same capacitances as the model.
     - high
     - The planted model fault moves two of bit 2's four units to the dummy in the array's generator. The model reads the array from its AC runs, so by its own arithmetic the SNDR falls to 51.42 dB, 3.6 dB below the row, in the block-only model bench. (The first planted fault crossed the bottom plates of bits 3 and 2 in the core netlist and was caught by model_agreement; it needed the model bench's own converter run, which moved to the convert bench.)
     - ``signoff sim`` of the ``model`` bench at tt on a patched copy: sndr_db 51.42. The faults stage of the clean-clone CI run of commit ee3ffa9: 51.27 to 51.48 dB at the four corners.
   * - L4
     - The trim range was sized before the drawn array's latch-node wiring existed, and 4 sigma of the untrimmed offset needed 31 to 38 mV against 30.6 mV.
     - medium
     - A 12 fF bus estimate went on each latch node of the trim array's schematic before resizing. The input pair grew to 10/2 um (sigma from the pair 3.4 mV) and the range rose to 39.4 mV at ss_cold with the estimate. The drawn, interleaved array carries about 20 fF a node.
     - ``trim_span`` and the 16-sample ``trim`` row at every corner in CI, ``make offset-64`` outside CI, both on the extracted comparator and trim array.
   * - L5
     - The flow script deletes and rewrites build/flow, so a power bench reading the routed sequencer from there finds nothing in a clean clone, or reads it while the flow bench deletes it, since benches run side by side.
     - medium
     - The flow script takes its work folder from its caller, and the power bench runs its own flow in its run folder beside its ngspice run, then OpenSTA on the routed netlist with its parasitics under the sequencer's testbench activity.
     - ``power`` at tt: 2.74 uW for the sequencer from the routed netlist, the flow finishing in 3.4 minutes beside a 12.5-minute transient (``signoff sim``, design notes, section 2.9). ``flow`` in CI keeps build/flow.
   * - P1
     - Only the capacitor array carried wire estimates, so the nets between cells and the schematic cells ran without wiring.
     - medium
     - Estimates from the floor plan on every net between cells (vg, sgate, top, latch nodes, bottom plates, clock and the sequencer's lines) in the converter netlist, and on the trim array's latch-node buses while it had no layout. The four drawn cells carry their extracted wiring.
     - ``convert``, ``strike``, ``power`` and ``track`` with the netlist's estimates and the extracted cells.
   * - P2
     - The track bench showed gate-oxide voltages of 2.2 to 2.4 V and conducting Vds up to 1.94 V.
     - medium
     - Cause found: at track start the plates at 0 V charge toward vin within a few ns and lift the top plate by about 1 V faster than the top-plate switch can hold it, while the MSB plate, already at vin, floats until vg has boosted. The MSB ground switch then sees 2.27 V on its oxide. A top-plate switch four times wider brought it only to 2.18 V.
     - ``track``, with the figures and the attempts in the design notes. Still above the rule, listed in ``signoff/pending``.
   * - P3
     - The eight DC inputs never reached the two end codes.
     - medium
     - Inputs at the centres of codes 1023, 0, 862, 139, 733, 291, 612 and 470.
     - ``convert`` at every corner.
   * - P4
     - The strike bench never struck vg at its most sensitive instants.
     - high
     - Strike times swept over one frame on both nodes (``make strike-sweep``). The binding bench strikes the sampling instant with the nanoseconds around it, the release of track, a decision edge, a DAC update and both levels of each node, and prints each node's worst code error.
     - ``strike`` at tt and ss_hot, 250 and 500 fC; sweep results in the design notes.
   * - P5
     - The untrimmed offset sigma was 7.8 to 9.5 mV against the 6 mV budget.
     - high
     - Input pair from 4 to 20 um2 a device, as L4.
     - The 16-sample ``trim`` row at every corner: 8.8 mV of sigma at tt on the extracted cells in the clean-clone CI run, still above the budget, because the longer pair lets the latch devices count for more. Listed in ``signoff/pending``; ``make offset-64`` is in place and not run yet.
   * - P6
     - The blocks had not been run at the crossings of the specification's ranges.
     - medium
     - ``make crossings`` runs each block's shortest bench at ss_cold, ff at 1.62 V and 105 C, and ss and ff with the passives at the opposite extreme.
     - Results in the design notes.
   * - P7
     - The drawn gate generator's boost nodes carry about 30 fF each, so at ss_cold Cboot reached only 1.46 V by the first track phase, and the start-up took 49 cycles against 12.
     - high
     - Both pump capacitors 10 x 10 um instead of 8 x 8 um.
     - ``track`` at every corner on the drawn cells: 1.32 to 1.35 cycles; ``signoff run signoff/gate_generator.toml``.

4. Review of the second stage
=============================

A fourth reading covered the second stage of the plan (margins, the whole macro drawn, modes and views), looking for what breaks in ordinary operation, at limits and mode changes, and against the budgets.
Its findings are kept below with the state of the design and the runs that cover them.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 28 27

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - Three copies of a hardened register written every cycle from one vote are merged by synthesis into one flop, so the routed sequencer has no redundancy while an RTL fault-injection bench still reports none wrong; about 100 more flops would take the sequencer near 8 uW.
     - high
     - Copies in modules kept through synthesis, a flop count in the flow script, only the trim code and cal_done triplicated, power budgeted first.
     - Not built yet: the hardened registers and their fault-injection bench are later work, listed in ``signoff/pending``.
   * - M2
     - A short fixed dither sequence for averaging lands on different LSB fractions at each corner (a 0.78 LSB step at ff_hot with four levels), and an 8-bit add wraps at code 255.
     - high
     - Only 16-level sequences of consecutive trim codes, clamped at 0 and 255; the row is monotonicity and the largest step over a 1/16 LSB sweep.
     - Not built yet: the averaging mode is later work, listed in ``signoff/pending``.
   * - M3
     - A plate that floats in its break-before-make gap while other plates move is pushed beyond the rails, at the DAC reset, at track start and after every bit resolved to 0; the top plate jumps about 1 V at track start.
     - high
     - The DAC reset, the top-plate switch's closing and the track start on three edges; the sequencer moves plates going down at the clock edge and plates going up at clk_late from the new track timing cell; the input switches turn on over 190 to 555 ns; a 2.5 um top-plate switch; the reference and ground switches matched so that every plate makes at once at track end.
     - ``stress_margin`` row of the convert bench at every corner, and the track bench's top_rise_v and top_low_v: the top plate rises at most 0.05 V at track start and stays between -0.142 and 1.345 V at track end (``signoff sim``, design notes, section 2.10). The row is not met yet (-0.49 to -0.52 V): plates held through their switches are dragged below ground at the DAC reset. Listed in ``signoff/pending``.
   * - M4
     - CI near 78 minutes: converter runs in both the convert and model benches, eleven delay chains, a model fault that reruns the converter, and the drawn cells still to add.
     - medium
     - convert runs the model's block runs beside its converter run and prints agreement_lsb; the model bench keeps block runs only; one track timing cell for the eleven bit switches (350 transistors instead of 466); a model fault that the block runs see; every bench prints its CPU time.
     - The clean-clone CI run of commit ee3ffa9: 20 minutes on 8 cores, spec stage 17 minutes and faults 2 minutes (design notes, section 6). Striking two nodes in one frame is not done, because it would fail the strike rows while both vg strikes near the sampling instant corrupt a code.
   * - M5
     - Moving the agreement figure to the convert bench without moving the lock leaves model_agreement with no figure; faults aimed at schematics escape once their cells are drawn.
     - medium
     - The lock's model_agreement reads convert.agreement_lsb, copied with the bench change; the model fault is an array slip that the block-only model bench sees (51.42 dB by the model's arithmetic and in a ``signoff sim`` of a patched copy). Faults in drawn cells come with the drawn bit switch and array.
     - ``signoff lock`` and the faults stage of CI. The drawn-cell half is later work.
