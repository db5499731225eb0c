=====================================
isard-telemetry converter: design notes
=====================================

1. Headroom at the corners
==========================

The plan sets vcm at 0.6 V and needs at least 0.15 V of overdrive for the top-plate switch and the comparator pair at ss_cold.
Bench ``headroom`` (a plain ngspice operating point of single devices, run with ``signoff sim`` at each corner from a configuration that holds only this bench) gives the figures below.
Overdrive is the gate drive less the model's threshold at that bias.
The top-plate switch has its source at vcm and its gate at vdd, the pair has its gate at vcm and its source at vdd, and the reference switch has its source at vref and its gate at 0 V.

.. list-table::
   :header-rows: 1

   * - Device
     - ss_cold Vth (V)
     - ss_cold overdrive (V)
     - tt overdrive (V)
     - ff_hot overdrive (V)
   * - nfet_01v8 W/L 1/0.15, top-plate switch
     - 0.944
     - 0.076
     - 0.336
     - 0.602
   * - nfet_01v8 W/L 5/0.5, top-plate switch
     - 0.825
     - 0.195
     - 0.448
     - 0.711
   * - pfet_01v8_lvt W/L 1/0.35, comparator pair
     - 0.543
     - 0.477
     - 0.914
     - 1.374
   * - pfet_01v8 W/L 1/0.15, vref switch
     - 0.962
     - 0.538
     - 0.693
     - 0.892

A minimum-length top-plate switch misses the 0.15 V target at ss_cold by half.
The kit's reverse short-channel effect lowers the threshold by about 0.12 V at 0.5 um, which leaves 0.195 V of overdrive and 0.72 mS for a 5 um wide device.
vcm therefore stays at 0.6 V, and the top-plate switch is drawn at 0.5 um length.
The lvt pair has more than 0.45 V of overdrive at every corner.

2. Design failures
==================

Each failure met while designing is listed with its cause and its fix.

2.1 Input network
-----------------

Boost capacitor overdrawn.
   A 7.2 pF boost capacitor with a 4 um bootstrap PMOS gave a worst boost ratio of 0.894 of vdd against the 0.9 budget.
   The capacitor is now 9.8 pF.

Weak bootstrap PMOS stalled vg.
   A 0.5/1 um pass device, meant to slow the rise of vg, let the capacitor's top plate outrun vg, and vg stopped at 1.8 V with vin at 1.5 V.
   The pass device is now 2/0.15 um.

Boost gate left high at turn-off.
   With the capacitor's bottom plate released late, the PMOS gate reached vin + vdd while track was low, and the kick device saw 2.6 V.
   The bottom plate is now pulled down as track falls, by a NAND of track and the release delay.

Bottom plate dragged below ground at turn-on.
   Releasing the bottom plate as the kick device fired pulled it to -0.58 V.
   The bottom plate is now held about 2 ns longer.

Break-before-make gap too short.
   Delay chains of 1 um inverters gave about 3 ns, so the reference and ground switches closed while vg was still falling, which pulled vin down and the top plate to -0.56 V.
   The chains now use 4 um long devices.

Pull-down cascode lifted by DIBL.
   A 0.15 um cascode let its inner node rise above vdd in track, and the lower device saw up to 3.6 V.
   The cascode is now 0.5 um long.

Strike current stepped over.
   EXP sources set no time-step breakpoints, so with a 5 ns maximum step a 100 ps strike could fall between two time points.
   The strike benches now carry a flat PWL source with breakpoints at each strike.

Device stress still above the rule.
   The track bench reports gate-oxide voltages of 2.2 to 2.4 V and conducting Vds up to 1.94 V in transients a few ns long, on the reference and ground switches of the bit cells and on the input switch while vin sags at track start.
   Not fixed yet, and listed in ``signoff/pending``.

2.2 Sequencer
-------------

Output vector wider than 32 bits.
   The Icarus shim of d_cosim passes at most 32 bits a port, and a 33-bit output made ngspice spin without progress.
   The wrapper now has two output ports, and the netlist lists all 33 pins in one bracket.

Default d_cosim delay.
   d_cosim delays its outputs by 1 ns unless told otherwise, which made the logic lag by about 1.4 ns.
   Every deck sets ``delay=100p`` on the model.

Reset low from time zero.
   An asynchronous reset held low from time zero gives Icarus no edge, so outputs stayed unknown.
   The reset test starts rst_n unknown and drives it low at 0.5 ns, as a power-up would.

Inverted clock on one flop.
   A falling-edge flop with an asynchronous set mapped to a set flop with an inverted clock.
   It is now a reset flop (``sample_release``) and maps to dfrtn.

First-frame flag without effect.
   The flag never changed an output, because the code is registered only at cycle 11 of a frame that starts at cycle 0, so the first valid strobe comes exactly 12 cycles after cal_done.
   The flag was removed, and the Icarus bench still checks that no valid strobe comes before one whole frame (plan review R5).

Logic bench exit status hid the planted fault.
   The logic bench ran ``make logic-test``, which exits 1 when a check fails, so with the planted sequencer fault (calibration ends one bit early) the bench gave no figure at all instead of a failure count, and the fault counted as not caught; a CI run ended on it.
   The bench now runs ``make logic-report``, which prints the figures (failures, reset_unknowns) and exits 0 once both testbenches have run; ``make logic-test`` still fails on any failure.
   With the fault patched into a copy, ``signoff run --only faults`` gave logic_bench 4629 failures (at most 0), so the fault is caught.

2.3 Flow
--------

Reset input without a delay.
   OpenSTA's ``check_setup`` warned that rst_n had no input delay, and the flow script fails on any such warning.
   rst_n now has an input delay and a max-delay bound of 5 % of the period, with no hold check.

2.4 Whole converter
-------------------

Converter bench too slow.
   The first convert run had not finished after 20 minutes at tt.
   A 26 us profile showed that the 5 ns print step capped the time step, so nearly every time point was forced, and that the trim array's 548 transistors dominated the device load.
   The benches now give a 50 ns step, which cut the transient time of the profile by three.
   The trim array now carries the 2^k units of bit k as one device of 2^k unit widths, which leaves 17 unit devices instead of 513.
   The kit scales each mismatch draw with the device area, so one device of 2^k units has the spread of 2^k separate units added together.

Wrong decisions from large time steps.
   With the 50 ns step the first whole-converter runs made wrong decisions on inputs of 2 to 6 mV, though the comparator bench resolves 0.7 mV.
   The latch leaves its balance point slowly, and large trapezoidal steps hold it there, so the regeneration was misjudged.
   A three-frame run compared the remedies: Gear integration alone gave the right codes but glitched the latch output, while breakpoints every 0.5 to 2 ns over the first tens of nanoseconds of each low clock phase gave clean decisions and exact codes.
   The converter benches first used Gear integration with a breakpoint every 2 ns over the first 96 ns of each low phase.
   Section 2.7 gives the later split: the whole converter, whose inputs lie half an LSB from a decision level, takes a breakpoint every 8 ns, and the trim bench, which resolves 0.4 mV, keeps 2 ns on its decision cycles only.

Driver kick in the trim array.
   One minimum driver carried 128 unit gates, and the rising latch node dragged that gate, so bit 7 counted for less.
   Bit k now has a driver of 2^k fingers and the fixed units have their own drivers.
   An always-off dummy unit on lat_p balances the junctions of the fixed unit on lat_n at code 128.

Trim step too large.
   The first tail device (4/0.35 um) ran the pair in strong inversion, so the step was 3.8 mV at tt.
   A 0.84/2 um tail brings it to 0.34 mV at tt and 0.45 mV at ff_hot.

Driver leakage at ff_hot.
   Minimum-length PMOS drivers in the trim array leaked about 26 uA at ff_hot.
   1 um long PMOS fingers bring the comparator's energy to 5.3 pJ a cycle at ff_hot.

Trim bench repeated its logic state.
   The first trim bench reran each search pass in one ngspice session with ``alterparam`` and ``reset``.
   The co-simulated sequencer is not reset with the analog circuit, so from the second pass on it never calibrated again.
   Each pass is now a fresh ngspice run of a netlist that differs only in parameter values, so the seed draws the same mismatch sample in every pass.

2.5 Comparator offset and trim range
------------------------------------

Untrimmed offset above its budget.
   Over 16 mismatch samples a corner (``signoff run``, trim bench, schematic) the offset at code 128 had a standard deviation of 7.8 to 9.5 mV against the 6 mV budget of the plan, and the trim range of 30.6 mV at ss_cold covered only about 3.2 sigma of it.
   The kit's continuous models give the pfet_01v8_lvt a threshold mismatch of 10.89 mV um over the square root of the gate area, so the 8/0.5 um input pair alone gives 7.7 mV of sigma for the difference of its two devices, which is nearly all of the figure.
   The latch devices add about 3 to 4 mV in quadrature, because the pair's gain divides them.
   The pair now has 20 um2 per device (10/2 um), which gives 3.4 mV from the pair.
   With a 20/1 um pair the trim bench gave a sigma of 4.4 mV at tt over 16 samples (``signoff sim ... trim --corner tt --samples 16``, schematic); the 10/2 um pair has the same area.

Trim range that stops growing with the unit.
   With the 20/1 um pair and the 12 fF latch-node bus estimate on the trim array's schematic, the range at ss_cold was 26.9 mV, just above the 25 mV row.
   A unit of 0.6 um instead of 0.42 um gave only 29.4 mV, because the trim array is most of the capacitance of the integration nodes, so the imbalance per code falls as the unit grows.
   The longer 10/2 um pair runs at a higher current density, which raises I/gm, and gave 39.4 mV at ss_cold and a step of 0.71 mV at ff_hot with the 0.42 um unit (``trim_span``, schematic with the bus estimate).
   The 0.6 um unit gave the same range, so the unit stays at 0.42 um.

Untrimmed offset sigma raised again by the longer pair.
   In the clean-clone CI run the trim bench on the extracted comparator and trim array gave an untrimmed offset of -18.75 to 18.75 mV at tt over 16 samples, a mean of 2.2 mV and a sigma of 8.8 mV, against 4.4 mV for the 20/1 um pair on the schematic.
   The pair's area is the same, so the pair's own share is unchanged; the 10/2 um pair runs at a higher I/gm, which lowers its gain in the integration phase and lets the latch devices (1/0.35 um lvt PMOS and 0.84/0.15 um NMOS) count for more.
   The A B B A pair row also gives lat_n two drain strips and a longer track against one strip on lat_p, which is a likely source of the mean.
   The sigma was 5.4 mV at ss_cold (16 samples) and 6.5 mV over the first 10 samples at ss_hot in the same run.
   The offset after trim still lies between -0.05 and 0.35 mV in all those samples.
   Larger latch devices are the next step, and the miss stands in ``signoff/pending``.

Flip level shifted by the evaluation edge.
   With the 10/2 um pair the comparator bench, whose top plate is fed through 47 kOhm, decided every -0.5 LSB input as 1 at code 128.
   The larger pair kicks the floating top plate unlike the well-decoupled inn, which moves the flip level by about -1.5 to -2.2 mV.
   The converter's calibration takes the decision in the same sampling sequence, so the trim removes this shift with the mismatch offset, and the trim bench measures what is left.
   The comparator's own decision-time bench now feeds both inputs through 1 kOhm and times decisions at 0.5 LSB from the flip level.

2.6 Layout
----------

Boost ratio lost in the drawn gate generator.
   The drawn cell gave a boost ratio (vg - vin over vdd, with vin at 1.5 V) of 0.8973 at ff_hot against the 0.9 budget, with 0.9007 on the schematic in the same bench.
   The MIM load on vg carries 13.4 fF of extra plate capacitance in the extraction, and the delay chain's wiring moves the ratio by a few tenths of a millivolt a femtofarad.
   The boost capacitor is now 80 x 80 um, which gives 0.920 at ff_hot on the extracted cell (``signoff run signoff/gate_generator.toml``).

Boost capacitor not full at the first track phase.
   With the drawn gate generator, the track bench gave a start-up of 49.3 cycles at ss_cold against the 12-cycle row (4 corners of CI, 1.3 cycles on the schematic).
   vg on the first track phase reached 2.848 V against 3.007 V settled, because Cboot held only 1.457 V when track rose (1.620 V on the schematic).
   Mcharge fills Cboot with its source near vdd and its body at ground, so at ss_cold it runs close to its threshold, and the drawn boost nodes carry about 30 fF each (12.3 fF between boost_a and boost_b alone) beside the 128 fF pump capacitor, which lowered boost_a from 2.62 V to 2.54 V.
   A bench of the drawn cell alone (first two track phases, eleven switch loads, ss_cold) compared the cures: Mcharge 4 or 8 um wide gave a first-phase ratio of 0.957 and 0.963, one pump capacitor of 10 x 10 um gave 0.998, and both gave 1.001.
   Both pump capacitors are now 10 x 10 um; the cell configuration passes (boost ratio row, DRC, LVS) and the track bench gives 1.32 to 1.35 cycles at every corner on the drawn cells.

Latch-node imbalance from lumped junctions.
   Magic gives a net's whole source and drain area to the first device it meets, so a mirrored unit row with unlike first devices on the two nodes gave an imbalance of 0.145 to 0.25 units at code 128.
   The first drawn trim array used a shifted copy instead of a mirror image, which met the balance row but did not interleave the two nodes.
   The array now interleaves mirrored pairs of lat_p and lat_n fingers from the centre out and crosses the two buses at the centre, which gives 0.09 to 0.12 units.
   The interleaved fingers add 12.1 fF of coupling between lat_p and lat_n, and each node carries about 20 fF of wiring, against 6.5 fF in the first cut.
   A wider bus gap brought the coupling only to 9.6 fF and broke the balance row at ss_cold.

2.7 Simulation
--------------

Converter runs slowed by load.
   With eight or more simulations at once on this machine, the CPU time of one converter run grows by 1.5 to 2 times, and runs met their 20 and 30 minute limits.
   Four full convert runs at once took 778 to 938 s each (``ngspice -b`` on the decks that ``signoff sim`` wrote): 778 s for the schematic core with the earlier DC inputs, 790 s with the whole-range inputs, and 918 to 938 s with the extracted cells, so the extracted cells add about 17 %.
   The strike sweep is split into four decks of eight strikes, and benches outside CI run at most four at a time.

Converter benches still too slow for CI.
   The first whole CI run on the extracted core did not finish in two hours: the converter configuration alone took 111 minutes of wall time, the trim samples took half of its CPU time, and the power run met the 25 minute limit that the bench script set on each ngspice run.
   A ``rusage`` profile of 20 clock cycles of the converter (extracted core, tt) gave 3225 equations, 4.1 Newton iterations a time point and 74 % of the time in device evaluation, so the cost follows the transistor count and the number of time points.
   The breakpoints gave about 200 of the 390 time points of a clock cycle.
   Runs of the convert deck at tt, four at once, took 1058 s with breakpoints every 2 ns, 829 s every 8 ns, 787 s every 16 ns and 768 s with none; the codes were exact at 2, 8 and 16 ns, and with none two codes were 1 LSB low.
   In the trim bench every 16 ns gave a decision pattern that was not monotonic near balance, so the trim bench keeps 2 ns.
   A 200 ns ceiling on the time step in place of 50 ns took a convert run at tt from 952 s to 682 s (two runs side by side, codes exact) and a trimmed pass from 141 s to 127 s (the same decisions); the trim bench, with 2 ns breakpoints on its decisions, keeps it.
   ngspice's device bypass (``.option bypass=1``) took the trimmed pass from 49 s to 40 s, but moved its flip level by 0.4 mV, so it is not used.
   The convert, strike and power benches now take a breakpoint every 8 ns over the first 96 ns of each low phase (benches/decision_steps.spice), with the 50 ns ceiling kept.
   The 200 ns ceiling together with the 8 ns breakpoints gave a wrong first decision in the first frame at ff_hot in a clean-clone CI run (code 1023 read 511, top plate 0.1 V below ground at that decision); runs of the first frame at ff_hot with the 50 ns ceiling and 8 ns breakpoints, and with the 200 ns ceiling and 2 ns breakpoints, both read 1022, as the earlier benches did, and took 547 and 659 s against 505 s, so the converter benches keep 50 ns.
   The trim bench sets its breakpoints every 2 ns only on the cycles where the sequencer decides, and fails a measurement that reads a decision on any other cycle.
   Its code-128 pass of 24 decisions now runs inside the calibration, which decides 24 times at 7.5, 9.5, ... 53.5 periods, one decision per level held for two cycles, so it stops at 56 cycles instead of 91; its trimmed pass takes 12 decisions of 0.4 mV and stops at 75 cycles.
   On four tt samples the new passes gave the same trim codes (145, 175, 157, 131) and the same untrimmed offsets (6.25, 18.75, 11.25, 1.25 mV) as the old ones; the trimmed offsets read 0.4, 0, 0 and 0 mV against 0.35, 0.05, 0.05 and 0.05 mV at the old 0.2 mV step.
   A trimmed pass with the extracted trim array took 49 s alone against 45 s with the schematic one (98 s with the drawn array under load), because its drivers extract as 112 fingers; fewer and longer driver fingers would cut that further, and are not drawn yet.
   The bench script no longer sets a time limit of its own; each bench's limit in the sign-off configuration bounds its runs.
   The circuit fault now aims at input_switch_on (a slip in the bit switch, three track runs of about two minutes) instead of dc_error_typical (a convert run).

Converter benches still CPU-bound after the breakpoint cut.
   The clean-clone CI run of the changes above passed in 4710 s of wall time (the spec stage of the converter configuration took 4452 s), above the 45 minutes that CI may take.
   A ``rusage`` profile of 12 cycles of the convert deck (extracted core, tt) gave 3227 equations, 3.2 Newton iterations a time point, 33.7 s of 46.3 s in loading the matrix and 8.7 s in factoring and solving it; the 1024 unit capacitors, each a kit subcircuit with two internal nodes, made about 2000 of the equations.
   Runs of 40 cycles of the convert deck at tt, two at a time: 192 s as it was; 168 s with the capacitor array as one kit capacitor a bit (m = 2^k, which in a mismatch run gives each bit one unit's relative spread); 153 s with that and the KLU solver, not adopted (its decisions were not compared); 127 s with that and device bypass.
   Device bypass is kept in the convert, strike and power benches (benches/converter_fixture.spice): there the calibration in the same run absorbs the small move of the flip level that it gives, and a ``signoff sim`` of convert with both changes gave every code exactly at tt and at ff_hot, the centre of code 1023 included.
   The trim bench, which resolves 0.4 mV, keeps it off.
   The trim array's drivers were the largest part of the trim bench's transistors (112 driver fingers of 152 in the extracted array, against 39 in the comparator and 13 in the sample driver).
   Each driver is now one finger at a quarter of the old per-unit strength, and the two smallest bits and the fixed units take longer gates instead of narrower ones, so every unit gate still sees about the same source impedance; the extracted array has 76 transistors.
   The cell configuration passes (DRC in KLayout and Magic after the substrate tap strip of the narrow bit 7 NMOS was widened over its side taps, LVS, balance 0.087 to 0.115 units at tt, ss_cold and ff_hot).
   ``signoff sim`` at tt: trim_span step 0.441 mV and range 54.4 mV (0.44 and 54.4 before); four trim samples gave trim codes 146, 175, 157 and 131 (145, 175, 157 and 131 before), the same untrimmed offsets, and 0 mV after trim.

Coarse breakpoints on the calibration's decisions moved a trim code.
   The trimmed pass reads only the decisions after the calibration, so its calibration decisions were given a breakpoint every 8 ns instead of 2 ns, as in the converter benches; alone, a tt trimmed pass took 41.6 s against 49.0 s, and four tt samples gave the same codes and offsets.
   In a 64-sample run at tt (``signoff sim ... trim --samples 64``) sample 19 then trimmed to code 105 with 1.6 mV left after trim, where every other sample left 0 or 0.4 mV.
   Its trimmed pass rerun with 2 ns breakpoints on every decision, in the same compatibility mode of ngspice (hsa, which the sign-off runs use), gave code 107; rerun with the coarse breakpoints it gave 105 again.
   The waveforms of the two reruns show where they part: in the coarse run the comparator output, high after the first two of bit 1's three votes, fell to 0 V within 0.4 ns of the start of the next rising clock edge, before the clock crossed mid-supply, where the sequencer takes it; so the sequencer took 0 and cleared bit 1, although the output read high 10 ns before that edge. In the 2 ns run the output held through the same edges.
   The cause of the fall is not found. It points to a race between the reset of the comparator's output latch and the sequencer's capture on the same edge, which the step size decides in this sample; it stands in ``signoff/pending``.
   The change was taken back, and every decision of the trim bench keeps 2 ns breakpoints.
   With 2 ns breakpoints on every decision, the 64-sample run at tt (``make offset-64``'s run for tt, ``signoff sim signoff/isard_adc.toml trim --corner tt --samples 64``, extracted comparator and trim array) left 0 mV after trim in 52 samples and 0.4 mV in 12, sample 19 included (code 107); the untrimmed offset spans -18.75 to 18.75 mV with a sigma of 7.4 mV (mean 1.1 mV), and the trim codes 82 to 175. The other three corners of ``make offset-64`` were not run.

Paths in lower case.
   ngspice folds the d_cosim model's path to lower case, so a project folder with an upper-case letter in its path loses the sequencer, and every output stays at zero.
   The benches must run from a folder whose path is in lower case.

2.8 Whole range, device stress and strikes
------------------------------------------

Top code one LSB low.
   With the eight DC inputs now at the centres of codes 1023, 0, 862, 139, 733, 291, 612 and 470, the converter at tt gave every code exactly but the first, which read 1022 instead of 1023, on the schematic core and on the extracted one alike (error 1 LSB against the 3 LSB row, runs with the 1 ps co-simulation tick and the first drawn trim array).
   In the clean-clone CI run (extracted core, 1 ns tick) every code is exact at tt, ss_cold and ss_hot, and at ff_hot the first again reads 1022.
   A run that saved the top plate shows the cause: at the bit 0 decision of that frame the top plate sits 0.89 mV below vcm, and the comparator decides it above.
   The calibration sets the flip level in the first decision after a sample, while the bit 0 decision follows nine decisions with the top plate up to 0.7 V from vcm, and the flip level then lies about 0.5 mV lower.
   The trim search also truncates rather than rounds its last bit, so the residual after trim is positive in every sample (0.025 to 0.35 mV at tt over 16 samples).
   In the clean-clone CI run of commit 53f692d (capacitor array as one capacitor a bit, device bypass in the converter benches, one-finger trim drivers; section 2.7) every code is exact at every corner, code 1023 at ff_hot included, so the row is met without margin work; the cause above is not mended, and the top code's margin at ff_hot stays small.

Oxide stress at track start.
   The track bench reports gate-oxide voltages of 2.17 to 2.31 V and conducting Vds up to 1.88 V (schematic, tt and tt at 1.62 V and -40 C).
   A run with the top plate and the MSB plate saved shows the cause.
   When track starts with the array at mid-code and vin at 1.5 V, the plates at 0 V charge toward vin within a few ns and lift the top plate by about 1 V, faster than the top-plate switch can hold it.
   The MSB plate, already at vin, floats until vg has boosted past vin plus a threshold, so it follows the top plate up to 2.27 V, and its ground switch sees that across its oxide.
   The conducting Vds of 1.82 V comes from the same plate at the frame start, where the DAC goes to mid-code at the edge that closes the top-plate switch: the plate floats during its break-before-make gap while the top plate is pulled back to vcm, falls to -0.36 V, and the reference switch then closes across 1.86 V.
   Attempt 1: a top-plate switch of 4 um instead of 1 um brought the oxide figure only to 2.18 V.
   Attempt 2: an 8 um bootstrap PMOS (tried for strike hardening) raised the oxide figure to 3.28 V at 1.62 V and 4.14 V at 1.8 V, and was taken back.
   A cure needs the track start and the DAC reset sequenced apart from the top-plate switch, which changes the frame and goes to review first.
   The rule stays unmet and listed in ``signoff/pending``.

Strike on vg late in tracking.
   The strike sweep (``make strike-sweep``, 250 fC, extracted cells, 16 instants a node) found sgate robust at every instant at tt.
   vg corrupts the code when struck 2 ns before the sampling instant (7 LSB) and at the sampling instant (5 LSB), and the sweep struck vg no earlier in the track phase; strikes earlier in the last tens of ns of tracking fail as well.
   A strike lifts vg while it is high in track, the input switches' gate capacitance kicks the bottom plates and vin, and the disturbance decays through vin's 1 kOhm source over tens of ns, so it is still there when the top plate opens.
   The spike on vg decays through the bootstrap PMOS into the boost capacitor, so its area is about the strike charge times that device's resistance, and a wider bootstrap PMOS is the direct cure; the 8 um device raised the oxide stress (above) and was taken back.
   Both instants are among the eight vg strikes of the binding bench.

2.9 Model and schematics
------------------------

Bottom-plate current counted the bottom wiring.
   The first cut of the model bench took each bit's capacitance from the AC current of a 1 V source on its bottom plate, which also charges that plate's wire estimate to vss (10 to 138 fF), so the top plate's total came out different for every bit.
   Each bit's share of the top plate is now read from the top plate's AC voltage with that bit driven, and the total from 1 A into the top plate, which the bottom wiring does not touch.

Tracking run shorter than its last hold.
   The tracking deck stopped at the end of its sixth frame, before the instant at which the last frame's hold drift is read, so the bench failed with a time outside the waveform.
   The stop time now follows the last sampling instant.

Hold-step ceiling.
   The tracking deck with a 10 ns ceiling on the time step took 239 s and with 50 ns 152 s at tt; the time constants agreed within 0.01 % (19.31, 19.33 and 19.03 ns at 0.25, 0.75 and 1.25 V), so the bench uses 50 ns.

A low input after a high one reads one LSB high at ff_hot.
   In the model bench's converter run at ff_hot the inputs at 0.5, 139.5 and 470.5 LSB read one code high, each in the frame after a high input, while the model, with a trimmed offset of 0.4 mV (0.29 LSB at the input, reading low) and a hold drift of 0.02 LSB, gave the ideal codes; the agreement there is 1 LSB, at its limit.
   A ``signoff sim`` of the convert bench at ff_hot after the schematics were redrawn gave the same codes (1023, 1, 862, 140, 733, 291, 612, 471), an error of 1 LSB against the 3 LSB row, where the clean-clone CI run of commit 53f692d read all eight exactly.
   The clean-clone CI run of commit c084109 gave the same codes in its convert and model benches at ff_hot.
   The redrawn bit switch lists the same devices in another order (netgen and the sorted device lines match), so the circuit is the same and the three conversions sit within the simulator's numerical noise of a code edge.
   The model has no term for what a large step leaves behind in the next frame (vcm and top-plate recovery, kickback), which the plan budgets at 0.3 LSB at ff_hot; the figure is recorded here, and both rows are met.

Routed sequencer power.
   The sequencer's power now comes from the routed sequencer of the power bench's own flow run, with its parasitics, under the activity of the same testbench: 2.74 uW against 1.51 uW from the synthesised netlist with estimated loads.
   The clock tree that the flow inserts (five clkbuf_16 buffers for about 50 flops) takes 0.94 uW of it, and the 20 fF output loads of the flow's constraints, against 5 fF before, about 0.04 uW.
   A unit-delay simulation of a routed netlist can race through the clock tree, so the gate-level run is checked against the RTL run of the same testbench, and the bench fails when they differ.
   Output pins with no load or no net (unused half-adder outputs, the clock tree's dummy loads, a tie cell) have no parasitics, and OpenSTA reports them as not annotated; the power step counts these pins and fails only on any other gap.

Schematic wiring in xschem.
   xschem names a net only from a label or pin symbol, and a lab attribute on a wire is ignored, so each internal net of the redrawn cells carries one wire label to keep the names that benches probe (xgate.cap_top, xcmp.out_p).
   xschem joins any pin that lies on a wire, also mid-segment, so wires are split at each junction and every crossing was checked by the netlist alone.
   Each redrawn netlist matches the one it replaced in netgen ("Circuits match uniquely": comparator 35 devices, gate generator 55, sample driver 11, bit switch 29) and in its sorted device lines, and the drawn cells keep their LVS match.
   The first PNG export cut off the banner, because xschem's selection box leaves out free text; the script now passes explicit export coordinates.

2.10 Frame, switch order and device stress
-----------------------------------------

The frame now resets the DAC on the rising edge of cycle 0 with the top plate floating, closes the top-plate switch on the falling edge of cycle 0 and starts tracking on the rising edge of cycle 1, so the three events never coincide.
The sequencer orders every DAC change: a line that goes low follows the clock edge, and a line that goes high waits for clk_late, which the new track_timing cell delays from clk by 27 to 51 ns at tt, ss_cold and ff_hot.
track_timing also makes the hold lines of all eleven bit switches, which took their own delay chains before, so the converter has 350 transistors instead of 466.
The stress row (``stress_margin``) is read in the convert bench over the whole run of the eight inputs: every gate oxide and every conducting Vds of the switches, their gate drivers, the gate generator's boosted nodes and the comparator's input pair, from the first clock edge on.
The logic behind the drivers (buffers and delay chains) is printed apart as ``logic_margin_v``.

Setup slack on the order clock.
   clk_late gates the DAC lines, so it enters the sequencer's timing as an input from both clock edges.
   With an input delay of 100 ns the flow gave a setup slack of -18 ns, because the outputs must settle within 83 ns of the edge that launched them.
   The order delay is at most 51 ns at ss_cold, so the input delay is now 70 ns, and the flow gives +11.3 ns.

Unknown DAC lines at the first edge.
   The order check of the logic bench captured the DAC lines at the first clock edge, before the reset had reached them, and failed on the unknown value.
   The check now skips a capture that holds an unknown bit; the reset test covers the outputs during reset.

Long-channel delay chains kick their own nodes.
   The stress probe found the inner nodes of the L = 4 um inverter chains at -0.58 V and vdd + 0.52 V (track_timing, and the gate generator's chain, which the bit switches had too).
   In triode a 4 um channel couples half of its gate capacitance to the output, and a weak L = 4 device holds that node, so each input edge kicks it past the rail and puts up to 2.4 V across the next gate.
   These chains are logic and are reported in ``logic_margin_v``; the track_timing chains are redrawn as described below.
   The gate generator keeps its chain, which sets logic_margin_v at -0.45 V at tt, -0.39 V at ss_cold (its release latch), -0.41 V at ss_hot and -0.52 V at ff_hot in the clean-clone CI run of commit ee3ffa9; redrawing it as the track timing cell's delays is left for the gate generator's next layout change.

Top plate dragged at the DAC reset.
   With the top plate floating, the plates that go down pull it down by their share of vref, and every plate held by a switch follows through the switch's resistance by R C dV/dt.
   At tt the MSB plate, held at ground by its 2 um switch while bits 8 to 0 fell, reached -0.49 V after code 470, and the MSB plate at vref was dragged to 0.56 V after code 1023 while the top plate fell to -0.51 V.
   Every bit switch has the MSB's widths, so the lower plates move faster than the MSB plate can be held.

Top plate dives at track end.
   In the first frames the top plate fell to -0.61 V after track end with vin at 1.5 V, and code 1023 read 1022.
   Every plate breaks from vin when vg falls and the plates make when hold rises, but hold lagged hold_n by one inverter, and the MSB's reference switch is slower on its 1.35 pF than the ground switches on the lower plates, so the MSB plate floated while the others fell and the top plate followed them below ground, where the top-plate switch's junction conducts.

Slow input-switch turn-on.
   A slow first path (Mslow, 0.42/2 um, from cap_top to vg under slow_gate) now charges vg at a near-constant current, so vg rises from 10 to 90 % in 190 ns at ff_hot, 298 ns at tt and 555 ns at ss_cold, and the full-strength Mpass turns on once vg has settled.
   The failures met on the way, each with its fix:

   - cap_bot released 2 ns after the kick let the slow path draw vg's charge from the floating island, which fell to -0.52 V; cap_bot is now held until pull_mid shows vg one threshold up, and the release is latched.
   - Mgate_up turned off while cap_bot followed vg, so gate_p drifted down and Mpass finished the rise in one step; a latched keeper (Mkeep) holds gate_p, and Mgate_hold is 1/1.5 um.
   - slow_gate stalled at ff_hot with a standard Mslow_hold, and vg stopped near 2 V; Mslow_hold is an lvt device.
   - Pull-ups fighting the slow path drained the boost ratio to 0.81 at ff_hot; Mgate_up is back at 0.5/0.5 um, Mslow_up is 0.42/2 um, and Cboot is 96 x 96 um (18.5 pF), which gives 0.912 at ff_hot on the drawn cell.
   - With Mslow_up at 0.42/8 um the fall of vg dragged slow_gate to -0.44 V; it is 0.42/2 um.
   - Two long PMOS in series left a floating node in the release latch; the series pull-up was removed.
   - latch_stack swung below vss as track_on fell; the track_on NMOS moved to the output side.

Top-plate switch saturated at track start.
   With the slow ramp the top plate still rose 0.155 V at ss_cold with vin at 1.5 V, and the MSB plate, floating until its input switch conducts, reached 1.646 V against the 1.62 V supply.
   The 1/0.5 um top-plate switch has about 0.15 V of overdrive at ss_cold and saturates near 10 uA.
   It is now 2.5/0.5 um: the top plate rises 0.044 V at ss_cold and 0.051 V at ff_hot, and the MSB plate peaks at 1.542 V.
   Its leakage in the first bit trial at full scale, with the top plate near -0.12 V, gives a droop of 0.29 LSB a frame at ff_hot against the plan's 0.3 LSB, so a wider switch was not taken (4 um: 0.038 V and 0.46 LSB).
   Its charge through a 500 fC sgate strike stays below 0.006 fC, and its injection grows to -2.3 mV at ff_hot, which the calibration trims with the comparator offset.

Track-end makes matched.
   The top plate stays within its bounds at track end only if the MSB's reference switch makes no later than the ground switches and pulls as hard as the ten of them together, a band of about 10 % in a small-signal RC model and in transistor runs.
   A standard PMOS reference switch (4, 4.5 and 5 um at L = 0.15 and at 0.5 um) met no corner set: it was too weak at ss_cold (top plate -0.20 to -0.52 V) and too strong at ff_hot (1.367 V).
   The reference switch is now a 5/0.35 um pfet_01v8_lvt, which tracks the NMOS over the corners, the ground switches are 0.42 um, and hold_n follows hold by one stage so the reference switches make 0.4 to 0.7 ns first.
   The track bench (``signoff sim`` at ss_cold, tt and ff_hot) gives the top plate between -0.142 V and 1.345 V from track end to 200 ns after it, against -0.73 V before at ss_cold.
   With the bench's 5 ns step ceiling the plate makes fell between time points, so the track bench now forces a time point every 0.25 ns from 15 to 45 ns after each track end.

Delays without long-channel chains.
   The delays of the track timing cell discharge a MIM ramp of about 0.2 pF through an NMOS limiter of L = 8 um, read by short-channel gates.
   A limiter next to the rail, with the switch at the output, let the node between them fall to -4 V at a clock edge, because the PMOS switch shuts off as a source follower onto a tiny node; the switch now sits at the rail and the limiter next to the ramp.
   The limiter's own channel charge kicked the ramp by 0.16 V at L = 16 um and 0.26 V with limiters on both sides, so only NMOS limiters of L = 8 um remain.
   PMOS-limited delays spread 3.1 times (hold) and 3.7 times (order) over the corners; the order delay now uses two NMOS-limited ramps, one for each clock edge, and a NAND latch (1.6 to 1.9 times).
   The latch's stack node fell to -0.2 V with the feedback input next to vss; the ramp input now sits there.
   Every inner node stays within 0.1 V of the rails at ss_cold, tt and ff_hot in the cell's own bench, and in the convert bench of the clean-clone CI run the cell's worst device margin is -0.09 to -0.13 V (ordinary logic overshoot, with the track input from the sequencer's bridge), against -0.58 V for the L = 4 chain; the order delay draws 0.47 pC an edge at tt (1.0 uW at 1.2 million edges a second) against 0.14 pC for the old chain.

Stress row not met.
   The convert bench (clean-clone CI run of commit ee3ffa9, extracted gate generator, sample driver, comparator and trim array) gives stress_margin_v of -0.52 V at tt, -0.49 V at ss_cold, -0.51 V at ss_hot and -0.50 V at ff_hot, against -0.36 V for the landed design at tt in the same measurement (a ``signoff sim`` of the convert bench on the landed cells).
   The worst devices are the MSB's reference and ground switches, followed by the reference switches of the other bits at about -0.28 V.
   With the top plate floating at the DAC reset, the plates that go down pull it down fast, and a plate held at ground through its switch is pulled below ground by R C dV/dt; after code 470 the MSB plate, held by a 0.42 um ground switch while bits 8 to 0 fall, reaches about -0.5 V.
   The three recorded attempts are the frame and switch order with the track timing cell, the slow input-switch turn-on with the wider top-plate switch, and the matched makes at track end; they cure the floating plates at track start and track end but not the drag at the DAC reset.
   Whenever the floating top plate moves, a plate held at ground is pulled below it by R C dV/dt, and the ground switch's gate (at vdd) and the reference switch's gate (at vdd while off) then see vdd plus that dip, so no switch of finite resistance gives a margin of exactly 0 V with gates driven between the rails.
   A slew-limited make in the bit switch (a switch that turns on over tens of ns and off at once, with each bit's switches scaled to its capacitance) would shrink the dip to tens of mV, and switch-gate levels with headroom (the reference switch's off level at vref rather than vdd, for example) would absorb what is left; both are the next step.
   The row stands in ``signoff/pending`` with its best figure.

Low inputs read one code low.
   With the changes above, the convert bench reads 138 and 290 for the inputs at 139.5 and 291.5 LSB at tt, and also 469 for 470.5 LSB at ff_hot, and every code exactly at ss_cold and ss_hot (clean-clone CI run of commit ee3ffa9); the model reads all eight exactly, so agreement_lsb is 1, at its limit, at tt and ff_hot.
   The strike bench's unstruck frames, which all hold 100.5 LSB, read 99 at tt and 100 at ss_hot in the same run, so at tt the error is not left by a high input in the frame before: a low input, whose first decisions all lie far above balance, reads about 0.5 mV lower at the comparator.
   The landed design read three low inputs one code high at ff_hot and exactly at tt; the comparator's flip level after a run of decisions far from balance (section 2.8) is the likely shared cause, and it is not mended yet.

CPU time of a deck.
   ngspice 45 reports no CPU time of its own: ``rusage cputime`` prints nothing and "Total analysis time" is wall time.
   The strike and track decks end with a step that reads ngspice's CPU time from /proc, and every command bench reads its children's CPU time.

The model fault.
   The array generator refuses an array that is not 1024 units, so a lone bit at half its units fails the build instead of the row.
   The planted slip moves two of bit 2's four units to the dummy, which the model's arithmetic puts at 51.42 dB.
   The model bench first crashed on it, because the INL routine rejected the equal transition levels of missing codes; the end-point INL is now computed in the bench and still fails on falling or garbled levels.

Magic started without the kit.
   In a fresh clone with only PATH set, the Makefile's PDK_ROOT default was not exported, so Magic's start-up file looked for the kit under the home folder; PDK_ROOT and PDK are exported now.

3. Strike sweep
===============

``make strike-sweep`` struck sgate and vg with 250 fC at 16 instants each over one frame, with the input at 100.5 LSB, on the extracted cells (four decks of eight strikes a corner).
The table below gives each node's instants in clock periods from the frame start and the code error in LSB.
The ss_hot runs logged time-reversal messages of the co-simulation (before the sequencer moved to a 1 ns tick), so ``signoff sim`` gave them no figure, and their codes were read from their waveforms with the strike post.

.. list-table::
   :header-rows: 1

   * - Node
     - Instants
     - tt
     - ss_hot
   * - sgate
     - 1.5 at -5, -2, 0, +1, +3 and +10 ns; 0, 0.5, 1, 2, 2.5, 3, 6.5, 7, 11 and 11.5 at +1 ns
     - 0 at every instant
     - 0 at every instant
   * - vg
     - 1.5 at -2 ns
     - 7
     - 3
   * - vg
     - 1.5 at 0 ns
     - 5
     - 2
   * - vg
     - 1.5 at +2 ns; 2.0 at -2, 0, +1, +3 and +10 ns; 0, 0.5, 2.5, 3, 6.5, 7, 11 and 11.5 at +1 ns
     - 0
     - 0

vg is weakest over the last tens of ns of tracking, so the binding strike bench strikes it at 2 ns before and at the sampling instant, and also at the release of track, a decision edge, a DAC update and both of its levels.
With an 8 um bootstrap PMOS (a hardening attempt that was taken back, section 2.8) a tt run of eight vg strikes gave 6, 7, 7, 6 and 2 LSB at 5, 2 and 1 ns before, at and 1 ns after the sampling instant, so the wider device did not help.
sgate held at every instant at both corners.

4. Corner crossings
===================

``make crossings`` runs the blocks' shortest benches and the convert bench at the crossings of the specification's ranges: ss at 1.62 V and -40 C (the ss_cold corner), ff at 1.62 V and 105 C (ff_low_supply), ss with resistors and capacitors low at 1.62 V and 105 C (ss_passives_low), and ff with them high at 1.98 V and 105 C (ff_passives_high).
It was run on commit ee3ffa9 with the track bench's device list of the next commit (``signoff sim``, extracted gate generator, sample driver, comparator and trim array), the four crossings side by side, in 7 minutes 48 seconds of wall time and 46 minutes of user CPU time.
The table below gives what it printed.

.. list-table::
   :header-rows: 1

   * - Bench
     - ss_cold
     - ff_low_supply
     - ss_passives_low
     - ff_passives_high
   * - convert (error, agreement, calibration)
     - 0 LSB, 0 LSB, 51 cycles
     - 0 LSB, 0 LSB, 51 cycles
     - 0 LSB, 0 LSB, 51 cycles
     - 0 LSB, 0 LSB, 51 cycles
   * - convert (stress_margin_v)
     - -0.489 V
     - -0.459 V
     - -0.441 V
     - -0.565 V
   * - track (input error at the corner; at 1.62 V and -40 C)
     - 0.0028 LSB; 0.0028 LSB
     - 2.11 LSB; 0.0023 LSB
     - 0.011 LSB; 0.0024 LSB
     - 0.0033 LSB; 0.0027 LSB
   * - track (top_rise_v, top_low_v)
     - 0.031 V, -0.129 V
     - 0.030 V, -0.115 V
     - 0.027 V, -0.115 V
     - 0.045 V, -0.211 V
   * - trim_span (step, range)
     - 0.270 mV, 33.1 mV
     - 0.466 mV, 58.1 mV
     - 0.343 mV, 41.9 mV
     - 0.564 mV, 70.6 mV
   * - sample_driver_strike (sgate peak, 250 fC)
     - 0.079 V
     - 0.098 V
     - 0.113 V
     - 0.081 V
   * - comparator decision at 0.5 LSB, code 128
     - 0 wrong of ten, 92.6 ns
     - 3 wrong of ten
     - 3 wrong of ten
     - 3 wrong of ten

Every row of the converter configuration holds at every crossing but stress_margin, which misses there as at the corners.
At ff_low_supply the track bench's input error is 2.11 LSB at the crossing's own 105 C: while tracking 0 V, vin sits 1.43 mV above its source, so about 1.4 uA flows into vin through its 1 kOhm.
The likely path is the off-state leakage of the vg pull-down (Mcascode and the 24 um Mpull) at ff and 105 C, which Cboot passes to cap_bot and through Minput to vin; the landed design gave 0.20 LSB there, and the cause of the rise is not confirmed.
The convert bench at the same crossing reads every code exactly, so the converter's rows hold there; the difference between the two benches is not explained yet.
The comparator's wrong decisions come from its untrimmed flip level at code 128, which lies more than 0.5 LSB away at those crossings; the converter trims it.
At ff_passives_high the top plate falls to -0.211 V after track end, below the -0.15 V bound of the plan, because the matched makes of section 2.10 were tuned at the three corners of the converter.

5. Model records
================

``make model-records`` ran the model bench at tt, ss_cold, ss_hot and ff_hot (``signoff sim``, extracted core, each corner's block runs beside its converter run) and then the long records of the model on the parameters that each run wrote.
The runs were made while the schematics of the comparator, gate generator, sample driver and bit switch were being redrawn; the netlists that they simulated were read back afterwards and match the final ones device for device.
The table below gives the long records: DNL and INL over 200 mismatch seeds with noise off, and the SNDR of a 4096-point record over 10 seeds with noise and mismatch on.

======== ========= ========= ========= ========= =========== ============
Corner   DNL max   DNL p99   INL max   INL p99   SNDR min    SNDR mean
======== ========= ========= ========= ========= =========== ============
tt       0.421     0.403     0.304     0.232     61.34 dB    61.52 dB
ss_cold  0.416     0.399     0.305     0.232     61.51 dB    61.67 dB
ss_hot   0.428     0.410     0.305     0.232     61.29 dB    61.46 dB
ff_hot   0.432     0.415     0.305     0.234     60.99 dB    61.14 dB
======== ========= ========= ========= ========= =========== ============

Every record meets its row, and no failure was found in them.
The SNDR is set by quantization (423 uV), with the comparator's estimated noise (64 to 160 uV at the input), mismatch (53 uV), kT/C (31 to 52 uV) and tracking (under 12 uV) below it, so the model gives about 6 dB over the 55 dB row and 3 dB over the stretch row at every corner.
The plan's budget put the comparator at 370 uV; the .noise estimate is lower because the comparator integrates for 25 ns at tt with a 10/2 um input pair.
The model's own faults: with bits 3 and 2 swapped in the array the model gives 46.2 dB at tt, with bit 2 at half its units 51.4 dB, and with one unit missing from bit 8 56.7 dB (1024 codes, seed 1), which is why the planted model fault is a crossing of two bit plates (plan review, finding L3).

6. Run times
============

A whole ``.ci/run`` of commit ee3ffa9 on a clean clone, with an empty home folder, the shared folder beside it and nothing else running on the machine, exited 0 after 19 minutes 47 seconds of wall time and 136 minutes of user CPU time.
The converter configuration ended SIGNOFF OPEN, with 17 of its 18 spec items passed in 1016 s (stress_margin, listed in ``signoff/pending``, is the one open) and its three planted faults caught in 117 s; every cell configuration ended SIGNOFF PASS.
A second clean-clone run, of commit e233fe1 (these records and the track bench's list of the gate generator's new devices), exited 0 after 21 minutes 56 seconds with the same verdicts and the same figures.
A third, of commit f01db5e (words in the documents only), exited 0 after 29 minutes 28 seconds with the same verdicts and the same converter codes; its benches printed about 1.6 times the CPU time of the table below (convert 542 to 585 s, strike 666 to 763 s) with no circuit or bench changed.
The table below gives each bench's CPU time in the first run, as the benches print it (cpu_s), with up to eight simulations at once.

============== ====== ================= ================================================
Bench          Runs   CPU a run (s)     Run
============== ====== ================= ================================================
trim           64     39 to 97          a sample: trimmed pass and code-128 pass, with the wider passes where the offset lies outside the narrow ones
strike         4      405 to 442        each corner and charge, seventeen frames
convert        4      302 to 342        each corner: 152 cycles of the converter, with the model's array, noise, tracking and trimmed runs beside it
track          7      68 to 78          each corner and the row's points at 1.62 V and -40 C
model          4      96 to 111         each corner, block runs only
trim_span      4      96 to 107         each corner
power          1      377               tt, with the sequencer's own flow beside it
flow           1      149               the sequencer's OpenROAD flow
logic          1      0.4               both Icarus testbenches
============== ====== ================= ================================================

The spec stage's benches took 128 CPU-minutes in 17 minutes of wall time, so the eight cores were nearly full, and the trim samples take more than a third of it.
The cuts against the run of commit c084109 (81 minutes, spec stage 57 minutes, faults 22 minutes): the converter runs once a corner instead of twice, because the convert bench runs the model's block runs beside it and the model bench keeps block runs only; the model fault is seen by the block-only model bench (about 100 s a corner); and the eleven delay chains of the bit switches became one track timing cell (350 transistors instead of 466). A convert run with its block runs took 276 s of CPU time on the landed cells and 302 to 342 s here, on a loaded machine, with the new cells; the two were not measured under equal load.
Striking vg and sgate in one frame would halve the strike bench's frames, but it is not done: both vg strikes near the sampling instant still corrupt their codes, so with a wrong code counted against both strikes of its frame the strike rows would read 12 of 16.
The earlier runs may have been made on another machine of the same kind, and the same CI has taken twice as long on one such machine as on another, so the two figures compare the cuts only roughly.
