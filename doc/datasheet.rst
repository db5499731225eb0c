.. ============================================================================
.. datasheet.rst   isard_adc converter datasheet
.. ============================================================================

====================================
isard_adc 10-bit 50 kS/s SAR ADC
====================================

1. Design
=========

isard_adc is a single-ended charge-redistribution SAR ADC on SKY130 with a full-scale range of 0 to vref (1.5 V), so 1 LSB is 1.465 mV.
A binary-weighted array of 1024 cap_mim_m3_1 units samples vin on its bottom plates through bootstrapped NMOS switches, while a plain nfet_01v8 holds the common top plate at vcm (0.6 V).
The opening of that NMOS is the sampling instant.
A StrongARM latch with a pfet_01v8_lvt input pair compares the top plate with vcm, and an 8-bit complementary capacitive array on its latch nodes trims its offset.
The sequencer calibrates the trim after reset, through the same sampling sequence as a conversion, so the top-plate switch's charge injection is trimmed out together with the comparator offset.
Every device is a 1.8 V device and no block draws static bias current.
The comparator, trim array, gate generator and sample driver are drawn, and every converter bench simulates their extracted netlists; the bit switches, the track timing cell and the capacitor array are simulated as schematics with estimated wire loads.

Each analog block is described in its own section: the input network (gate generator, track timing, bit switch, sample driver, capacitor array), the comparator and trim array, the sequencer and its flow.

2. Ports
========

The macro has the ports below.

============ ========= =========================================================
Port         Direction Description
============ ========= =========================================================
vdd, vss     supply    1.62 to 1.98 V
vin          input     0 to 1.5 V, from a source of up to 1 kOhm
vref         input     1.5 V reference, from a source of up to 100 Ohm
vcm          input     0.6 V top-plate common mode, decoupled on chip (5 pF)
clk          input     600 kHz, 12 cycles a conversion
rst_n        input     asynchronous reset, released synchronously
code[9:0]    output    conversion result, updated at the first rising edge of a frame
valid        output    one-cycle strobe with each new code
cal_done     output    high once the trim code is stored
trim[7:0]    output    stored trim code, 128 is zero trim
sgate, vg    test      top-plate switch gate and boosted input-switch gate
top          test      top plate of the capacitor array
============ ========= =========================================================

3. Operation
============

3.1 Conversion frame
--------------------

A frame lasts 12 clock cycles (20 us).
The table below gives the events of a frame.
The DAC reset, the closing of the top-plate switch and the start of tracking fall on three different clock edges.

===== ============================================= ============================
Cycle Rising edge                                   Falling edge
===== ============================================= ============================
0     last code and valid out, DAC to mid-code      sample asserted, top plate
      (top plate floating)                          back to vcm
1     track asserted, input switches turn on over   sample released (sampling
      190 to 555 ns                                 instant)
2     track released, bit 9 trial                   bit 9 decided
3-11  previous bit registered, next bit trial       next bit decided
===== ============================================= ============================

In every change of the DAC the plates that go down move at the clock edge and the plates that go up move when clk_late rises, 27 to 51 ns later at tt, ss_cold and ff_hot (the order delay of the track timing cell).
At track start every plate breaks from vref or ground before vg rises, and at track end every plate makes when the shared hold line rises, 22 to 35 ns after track falls, once vg is down.

3.2 Calibration
---------------

After rst_n is released, two flops synchronise it, and the sequencer searches the trim code with track low and the DAC at mid-code.
Each comparison takes two cycles, with sample asserted at a rising edge and released at the next falling edge, and each trim bit is the majority of three comparisons.
cal_done rises on the 51st rising clock edge after reset release, and the first conversion frame starts at that edge.

4. Conditions
=============

Every row holds at the four corners below, which the sign-off configuration sets.
vref is 1.5 V and vcm 0.6 V at each, and the benches feed vin through 1 kOhm, vref through 100 Ohm, vcm through 1 kOhm and the clock and reset through 50 Ohm with 2 ns edges.

======== ======= ======= ====== ==========================
Corner   Process vdd (V) T (C)  Resistors and capacitors
======== ======= ======= ====== ==========================
tt       tt      1.80    27     typical
ss_cold  ss      1.62    -40    high
ss_hot   ss      1.62    105    high
ff_hot   ff      1.98    105    low
======== ======= ======= ====== ==========================

5. Results
==========

The table below gives each row of the specification with its figure at each corner, and the run and view that made it.
"Extracted core" means the comparator, trim array, gate generator and sample driver extracted from their layouts, with the bit switches, the track timing cell and the capacitor array as schematics with estimated wire loads.
"CI run" is the whole ``.ci/run`` of commit ee3ffa9 on a clean clone with an empty home folder (design notes, section 6).
A dash marks a corner at which the row is not set.

.. list-table::
   :header-rows: 1
   :widths: 16 12 12 12 12 12 24

   * - Row (limit)
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
     - Run
     - View
   * - dc_error_typical, dc_error (at most 3 LSB)
     - 1
     - 0
     - 0
     - 1
     - convert, CI run
     - extracted core
   * - calibration_cycles (at most 64)
     - 51
     - 51
     - 51
     - 51
     - convert, CI run
     - extracted core
   * - strike_250fc (at least 14 of 16)
     - 14
     - \-
     - 14
     - \-
     - strike, CI run
     - extracted core
   * - strike_500fc, stretch (at least 14 of 16)
     - 14
     - \-
     - 14
     - \-
     - strike, CI run
     - extracted core
   * - power (under 12 uW)
     - 7.59 uW
     - \-
     - \-
     - \-
     - power, CI run, section 5.1
     - extracted core, routed sequencer
   * - offset_trimmed (at most 2 mV, 16 samples)
     - 0 to 0.4 mV
     - 0 mV
     - 0 mV
     - 0 to 0.4 mV
     - trim, CI run
     - extracted comparator and trim array
   * - offset_untrimmed, reported (sample standard deviation of 16)
     - 8.8 mV
     - 5.4 mV
     - 9.7 mV
     - 16.5 mV
     - trim, CI run
     - extracted comparator and trim array
   * - input_switch_on (at most 0.5 LSB, at 1.62 V and -40 C)
     - 0.0029
     - 0.0028
     - \-
     - 0.0023
     - track, CI run
     - extracted gate generator and sample driver
   * - gate_startup (at most 12 cycles)
     - 2.02
     - 2.19
     - 2.20
     - 1.95
     - track, CI run
     - extracted gate generator and sample driver
   * - sndr (at least 55 dB)
     - 61.35 dB
     - 61.71 dB
     - 61.59 dB
     - 61.27 dB
     - model, CI run
     - model on extracted-core block runs
   * - sndr_stretch (at least 58 dB)
     - 61.35 dB
     - 61.71 dB
     - 61.59 dB
     - 61.27 dB
     - model, CI run
     - model on extracted-core block runs
   * - model_agreement (at most 1 LSB)
     - 1
     - 0
     - 0
     - 1
     - convert, CI run
     - model against the extracted core
   * - stress_margin, own row (at least 0 V), not met
     - -0.52 V
     - -0.49 V
     - -0.51 V
     - -0.50 V
     - convert, CI run
     - extracted core
   * - trim_step, own row (at most 1 mV)
     - 0.44 mV
     - 0.27 mV
     - 0.34 mV
     - 0.56 mV
     - trim_span, CI run
     - extracted comparator and trim array
   * - trim_range, own row (at least 25 mV)
     - 54.4 mV
     - 33.1 mV
     - 41.9 mV
     - 70.6 mV
     - trim_span, CI run
     - extracted comparator and trim array
   * - logic_bench, logic_reset (0)
     - 0, 0
     - \-
     - \-
     - \-
     - logic, CI run
     - RTL in Icarus
   * - flow rows (0 violations, slack at least 0)
     - 0 violations, setup 11.339 ns, hold 0.157 ns at the slow and fast corners
     - \-
     - \-
     - \-
     - flow, CI run
     - routed sequencer

The codes of the convert bench are exact for every input at ss_cold and ss_hot; at tt the inputs at 139.5 and 291.5 LSB read 138 and 290, and at ff_hot also 470.5 LSB reads 469, while the model reads all eight exactly (section 11).
The gate start-up is counted from the supply ramp to the first track phase whose vg lies within 2 % of its settled level; it rose from 1.3 cycles because track now starts half a cycle later in the frame.

5.1 Power
---------

The power row counts the converter's supply, reference and vcm currents from a transient of the whole converter at tt, averaged over four frames after calibration, and the sequencer's power from OpenSTA on the routed sequencer with its parasitics, under the activity of the sequencer's power testbench.
The table below gives the parts from the CI run on the extracted core.

===================================== =========
Part                                  uW
===================================== =========
analog (vdd, vref and vcm)            3.46
sequencer, internal                   3.14
sequencer, switching                  1.00
sequencer, leakage                    0.002
total                                 7.59
===================================== =========

The analog part rose from 2.53 uW with the track timing cell's order delay (about 1.0 uW at tt, 0.47 pC at each of 1.2 million clock edges a second) and the slow turn-on of the input switches; the sequencer's rose from 2.74 uW with the ten falling-edge flops that hold the DAC code for the switch order (58 flops against 48).

6. Model
========

The model (isard/model.py) converts on the array's capacitances as the model bench measures them at the corner, with every term referred to the input through the top-plate attenuation.
It samples the input through the input network's tracking time constant, adds the top plate's kT/C and the comparator's noise at each decision, draws each array unit from the kit's MIM matching with a fixed seed, and takes the trimmed offset (sampled injection included) and the hold drift as offsets.
The comparator noise is an estimate from .noise: ngspice has no periodic noise analysis, so the comparator is held in its integration phase and the input-referred density is weighted by the integration time.
The SNDR row is judged on a window-free, coherent record of 1024 codes of a sine at 99 % of full scale near 25 kHz (24.95 kHz), with noise and mismatch on.

The table below gives the model bench's figures at each corner from the CI run, with the agreement from the convert bench of the same run.

============================== ======= ======= ======= =======
Figure                         tt      ss_cold ss_hot  ff_hot
============================== ======= ======= ======= =======
attenuation                    0.950   0.961   0.961   0.936
array (pF)                     2.709   3.540   3.540   2.029
top-plate parasitic (pF)       0.142   0.145   0.143   0.139
comparator noise at its input  99 uV   61 uV   111 uV  150 uV
comparator noise, input (uV)   104     64      115     161
kT/C, input (uV)               40      31      39      52
quantization (uV)              423     423     423     423
mismatch INL, input (uV)       53      53      53      54
tracking, input (uV)           13      5       13      1.3
tracking time constant (ns)    10.5    17.5    21.9    7.6
tracking HD2 (dBc)             -95.2   -101.9  -97.5   -113.2
trimmed offset (mV)            0       0.4     0       0
hold drift (LSB)               0.009   0.006   0.028   0.043
SNDR, 1024 codes (dB)          61.35   61.71   61.59   61.27
agreement (LSB)                1       0       0       1
============================== ======= ======= ======= =======

The tracking time constant includes the delay from the sample edge to the opening of the top-plate switch, which is common to every level and so shifts only the phase; the level-dependent part gives the distortion.
It fell from 19.3 ns at tt with the 2.5 um top-plate switch.
At tt and ff_hot the low inputs read one code low in the transistor run, which the model does not reproduce (design notes, section 2.10).

The long records below are outside CI (``make model-records``, run on the design before the frame change, design notes, section 5): DNL and INL over 200 mismatch seeds with noise off, and the SNDR of a 4096-point record over 10 seeds with noise and mismatch on.

======== ========= ========= ========= ========= =========== ============
Corner   DNL max   DNL p99   INL max   INL p99   SNDR min    SNDR mean
======== ========= ========= ========= ========= =========== ============
tt       0.421     0.403     0.304     0.232     61.34 dB    61.52 dB
ss_cold  0.416     0.399     0.305     0.232     61.51 dB    61.67 dB
ss_hot   0.428     0.410     0.305     0.232     61.29 dB    61.46 dB
ff_hot   0.432     0.415     0.305     0.234     60.99 dB    61.14 dB
======== ========= ========= ========= ========= =========== ============

The curves below are the model's transfer curve at tt and its DNL, INL and spectrum at the corner with the lowest SNDR of the 1024-code record (ss_hot), each with mismatch seed 1.

.. image:: figures/model_transfer.png
.. image:: figures/model_linearity.png
.. image:: figures/model_spectrum.png

7. Offset trim
==============

The histogram below gives the comparator offset at trim code 128 and after the power-up trim over 64 mismatch samples at tt, from the trim bench (``make offset-64``, the tt part, design notes, section 2.7) on the extracted comparator and trim array.
Every sample is left within 0.4 mV after trim, against the 2 mV row.

.. image:: figures/offset_trim.png

8. Strikes
==========

Each hardened node is struck eight times with a double-exponential current (rise 5 ps, decay 100 ps) during conversion, with the input at 100.5 LSB.
sgate is struck at 2 ns before, at, 1 ns and 3 ns after the sampling instant, just after a decision edge, a DAC update and the frame start, and just before the last decision.
vg is struck at 2 ns before and at the sampling instant, around the release of track (2 ns before, at and 1 ns after), just after a decision edge and a DAC update, and just after the falling edge of cycle 0, where the top-plate switch closes and vg is held low.
The table below gives the result per node.

.. list-table::
   :header-rows: 1

   * - Corner and charge
     - Good codes of 16
     - Worst error on sgate (LSB)
     - Worst error on vg (LSB)
   * - tt, 250 fC
     - 14
     - 0
     - 12
   * - ss_hot, 250 fC
     - 14
     - 0
     - 6
   * - tt, 500 fC
     - 14
     - 1
     - 24
   * - ss_hot, 500 fC
     - 14
     - 0
     - 11

These figures come from the clean-clone CI run of commit ee3ffa9 on the extracted core; the worst vg errors were 7, 3, 13 and 5 LSB in the landed design before the frame change and the slow turn-on.
The two corrupted codes in every run are the vg strikes at 2 ns before and at the sampling instant.
The curves below give vg and sgate under a 250 fC strike while the converter holds, from benches/strike_node.sp at tt on the extracted gate generator and sample driver (``make datasheet-plots``, with the cells of the tt model run before the frame change).

.. image:: figures/strike_nodes.png

A strike on vg during the last tens of ns of tracking kicks the bottom plates through the input switches' gates, and the kick has not decayed through vin's 1 kOhm source and the input switches when the top plate opens (design notes, section 3).

9. Layout
=========

The four drawn cells are shown below, each with its size in um.

.. image:: figures/layout_comparator.png
.. image:: figures/layout_trim_array.png
.. image:: figures/layout_gate_generator.png
.. image:: figures/layout_sample_driver.png

Each has its own configuration of kind analog with one row on the block alone, and passes zero DRC errors in KLayout and Magic, LVS and capacitance extraction.

.. list-table::
   :header-rows: 1

   * - Cell
     - Size (um)
     - Row
     - tt
     - ss_cold
     - ff_hot
   * - comparator
     - 18.0 x 30.0
     - decision time at 0.5 LSB, at most 100 ns
     - 32.4 ns
     - 71.6 ns
     - 21.8 ns
   * - trim_array
     - 54.6 x 78.5
     - imbalance at code 128, at most 0.5 units
     - 0.091
     - 0.117
     - 0.101
   * - gate_generator
     - 155.8 x 126.9
     - boost ratio at vin 1.5 V, at least 0.9
     - 0.922
     - 0.923
     - 0.912
   * - gate_generator
     - 
     - vg rise from 10 to 90 % with eleven input-switch loads, at least 50 ns
     - 298 ns
     - 555 ns
     - 190 ns
   * - sample_driver
     - 34.05 x 15.2
     - sgate peak under 250 fC, at most 0.3 V
     - 0.079 to 0.085 V
     - 
     - 

The comparator figures come from the clean-clone CI run of commit c084109, the others from ``signoff run`` of each cell's configuration after the gate generator's slow turn-on and the 2.5 um top-plate switch; all are on the extracted cells.

10. Schematics
==============

The analog cells are drawn in xschem with wires, signal from left to right and the supplies at top and bottom; the capacitor array and the trim array, both regular arrays, are written by the scripts beside them.
The plots below are written by ``make schematic-png``.

.. image:: figures/schematic_comparator.png
.. image:: figures/schematic_gate_generator.png
.. image:: figures/schematic_sample_driver.png
.. image:: figures/schematic_bit_switch.png
.. image:: figures/schematic_track_timing.png

11. Known limits and open items
===============================

The items below are open, and each stands in ``signoff/pending``, which CI prints.

- Device stress (row stress_margin, at least 0 V): -0.49 to -0.52 V at the four corners in the convert bench. The plates no longer float at track start or track end, but a plate held through its switch is dragged below ground while the floating top plate falls at the DAC reset, by up to 0.5 V on the MSB plate (design notes, section 2.10).
- The untrimmed offset sigma is 8.8 mV at tt and 16.5 mV at ff_hot against the 6 mV budget; the trim covers it (trim codes 66 to 193 of 0 to 255) and the trimmed offset meets its row.
- A strike on vg during the last tens of ns of tracking corrupts the code, by up to 12 LSB at 250 fC and 24 LSB at 500 fC (tt, strike bench on the extracted core, clean-clone CI run of commit ee3ffa9), so the strike rows are met with no margin (14 of 16) at the instants of section 8, and a third vg strike in that window would fail them.
- Striking vg and sgate in the same frame, which would halve the strike bench's frames, is not done, because with both vg strikes near the sampling instant still corrupting a code each, a wrong code counted against both strikes of its frame would read 12 of 16.
- At three crossings the comparator's untrimmed flip level lies more than 0.5 LSB from zero (the converter trims it); at ff, 1.62 V and 105 C the track bench samples 2.1 LSB high because vin sits 1.4 mV above its source while tracking 0 V, while the convert bench reads every code exactly there; at ff, 1.98 V, 105 C with passives high the top plate falls to -0.21 V after track end (design notes, section 4).
- The 64-sample offset run outside CI was run at tt only: 0 to 0.4 mV after trim, untrimmed sigma 7.4 mV (design notes, section 2.7).
- In a trim run with coarser time steps than the bench uses, the comparator output fell at the start of a rising clock edge, before the sequencer took it, and a trim bit was lost; the cause is not found (design notes, section 2.7).

The limits below are met rows with little margin, recorded here and not listed as open.

- At tt and ff_hot the DC inputs that follow a high input read one code low (139 as 138, 291 as 290, and 470 as 469 at ff_hot; dc_error 1 LSB against 3), which the model does not reproduce, so model_agreement is 1 LSB there, at its limit (design notes, section 2.10). The landed design read three of them one code high at ff_hot.
- The top-plate switch's leakage in the first bit trial of a full-scale input, with the top plate near -0.12 V, gives 0.29 LSB of droop a frame at ff_hot against the plan's 0.3 LSB.
- The model's SNDR leaves about 6 dB over the 55 dB row at every corner. Its comparator term is an estimate from .noise, and the model does not carry kickback or the recovery of vcm after a large step.
