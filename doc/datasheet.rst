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
"Extracted core" means the comparator, trim array, gate generator and sample driver extracted from their layouts, with the bit switches and the capacitor array as schematics with estimated wire loads.
"CI run" is the whole ``.ci/run`` of commit c084109 on a clean clone with an empty home folder (design notes, section 6); the ``make model-records`` runs of the model bench (design notes, section 5) gave the same model figures.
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
     - 0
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
     - 5.27 uW
     - \-
     - \-
     - \-
     - power, CI run, section 5.1
     - extracted core, routed sequencer
   * - offset_trimmed (at most 2 mV, 16 samples)
     - 0 to 0.4 mV
     - 0 to 0.4 mV
     - 0 mV
     - 0 to 0.4 mV
     - trim, CI run
     - extracted comparator and trim array
   * - offset_untrimmed, reported (sigma of 16 samples)
     - 8.6 mV
     - 5.1 mV
     - 9.2 mV
     - 15.5 mV
     - trim, CI run
     - extracted comparator and trim array
   * - input_switch_on (at most 0.5 LSB, at 1.62 V and -40 C)
     - 0.00006
     - 0.00012
     - \-
     - 0.00056
     - track, CI run
     - extracted gate generator and sample driver
   * - gate_startup (at most 12 cycles)
     - 1.33
     - 1.34
     - 1.35
     - 1.32
     - track, CI run
     - extracted gate generator and sample driver
   * - sndr (at least 55 dB)
     - 61.75 dB
     - 61.41 dB
     - 61.29 dB
     - 61.33 dB
     - model, CI run
     - model on extracted-core block runs
   * - sndr_stretch (at least 58 dB)
     - 61.75 dB
     - 61.41 dB
     - 61.29 dB
     - 61.33 dB
     - model, CI run
     - model on extracted-core block runs
   * - model_agreement (at most 1 LSB)
     - 0
     - 0
     - 0
     - 1
     - model, CI run
     - model against the extracted core
   * - trim_step, own row (at most 1 mV)
     - 0.44 mV
     - 0.27 mV
     - 0.34 mV
     - 0.54 mV
     - trim_span, CI run
     - extracted comparator and trim array
   * - trim_range, own row (at least 25 mV)
     - 54.4 mV
     - 33.1 mV
     - 41.9 mV
     - 68.1 mV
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
     - 0 violations, setup 80.458 ns, hold 0.122 ns at the slow and fast corners
     - \-
     - \-
     - \-
     - flow, CI run
     - routed sequencer

5.1 Power
---------

The power row counts the converter's supply, reference and vcm currents from a transient of the whole converter at tt, averaged over four frames after calibration, and the sequencer's power from OpenSTA on the routed sequencer with its parasitics, under the activity of the sequencer's power testbench.
The table below gives the parts from the CI run on the extracted core; a ``signoff sim`` of the power bench before it gave the same figures.

===================================== =========
Part                                  uW
===================================== =========
analog (vdd, vref and vcm)            2.53
sequencer, internal                   1.98
sequencer, switching                  0.75
sequencer, leakage                    0.001
total                                 5.27
===================================== =========

The sequencer's clock tree (five clkbuf_16 buffers) takes 0.94 uW of its 2.74 uW.

6. Model
========

The model (isard/model.py) converts on the array's capacitances as the model bench measures them at the corner, with every term referred to the input through the top-plate attenuation.
It samples the input through the input network's tracking time constant, adds the top plate's kT/C and the comparator's noise at each decision, draws each array unit from the kit's MIM matching with a fixed seed, and takes the trimmed offset (sampled injection included) and the hold drift as offsets.
The comparator noise is an estimate from .noise: ngspice has no periodic noise analysis, so the comparator is held in its integration phase and the input-referred density is weighted by the integration time.
The SNDR row is judged on a window-free, coherent record of 1024 codes of a sine at 99 % of full scale near 25 kHz (24.95 kHz), with noise and mismatch on.

The table below gives the model bench's figures at each corner, from the model runs.

============================== ======= ======= ======= =======
Figure                         tt      ss_cold ss_hot  ff_hot
============================== ======= ======= ======= =======
attenuation                    0.951   0.961   0.962   0.936
array (pF)                     2.709   3.540   3.540   2.029
top-plate parasitic (pF)       0.140   0.143   0.141   0.138
comparator noise at its input  99 uV   61 uV   111 uV  150 uV
comparator noise, input (uV)   104     64      115     160
kT/C, input (uV)               40      31      39      52
quantization (uV)              423     423     423     423
mismatch INL, input (uV)       53      53      53      53
tracking, input (uV)           11      6       11      0.1
tracking time constant (ns)    19.3    38.1    49.2    13.3
tracking HD2 (dBc)             -95.7   -102.3  -96.9   -136.2
trimmed offset (mV)            0       0       0       0.4
hold drift (LSB)               0.007   0.002   0.014   0.021
SNDR, 1024 codes (dB)          61.75   61.41   61.29   61.33
agreement (LSB)                0       0       0       1
============================== ======= ======= ======= =======

The tracking time constant includes the delay from the sample edge to the opening of the top-plate switch, which is common to every level and so shifts only the phase; the level-dependent part gives the distortion.
At ff_hot three inputs that follow a high input read one code high in the transistor run, which the model does not reproduce (design notes, section 2.9).

The long records below are outside CI (``make model-records``): DNL and INL over 200 mismatch seeds with noise off, and the SNDR of a 4096-point record over 10 seeds with noise and mismatch on.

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
vg is struck at 2 ns before and at the sampling instant, around the release of track (2 ns before, at and 1 ns after), just after a decision edge and a DAC update, and while it is high in track.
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
     - 7
   * - ss_hot, 250 fC
     - 14
     - 0
     - 3
   * - tt, 500 fC
     - 14
     - 0
     - 13
   * - ss_hot, 500 fC
     - 14
     - 0
     - 5

These figures come from the clean-clone CI run on the extracted core.
The two corrupted codes in every run are the vg strikes at 2 ns before and at the sampling instant.
The curves below give vg and sgate under a 250 fC strike while the converter holds, from benches/strike_node.sp at tt on the extracted gate generator and sample driver (``make datasheet-plots``, with the cells of the tt model run).

.. image:: figures/strike_nodes.png

A strike on vg in the last few ns before the sampling instant kicks the bottom plates through the input switches' gates, and the kick has not decayed through vin's 1 kOhm source when the top plate opens (design notes, section 3).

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
     - 66.8 x 78.5
     - imbalance at code 128, at most 0.5 units
     - 0.091
     - 0.117
     - 0.101
   * - gate_generator
     - 139.8 x 108.1
     - boost ratio at vin 1.5 V, at least 0.9
     - 0.924
     - 0.921
     - 0.920
   * - sample_driver
     - 34.05 x 15.2
     - sgate peak under 250 fC, at most 0.3 V
     - 0.081 V
     - 0.080 V
     - 0.086 V

The comparator and gate generator figures come from the clean-clone CI run, the others from ``signoff run`` of each cell's configuration; all are on the extracted cells.

10. Schematics
==============

The analog cells are drawn in xschem with wires, signal from left to right and the supplies at top and bottom; the capacitor array and the trim array, both regular arrays, are written by the scripts beside them.
The plots below are written by ``make schematic-png``.

.. image:: figures/schematic_comparator.png
.. image:: figures/schematic_gate_generator.png
.. image:: figures/schematic_sample_driver.png
.. image:: figures/schematic_bit_switch.png

11. Known limits and open items
===============================

The items below are open, and each stands in ``signoff/pending``, which CI prints.

- Device stress: gate oxide up to 2.30 V and conducting Vds up to 1.91 V at ss_cold (1.62 V) in the track bench on the drawn cells, because the MSB plate floats at track start and at the DAC reset (design notes, section 2.8).
- The untrimmed offset sigma is 8.6 mV at tt and 15.5 mV at ff_hot against the 6 mV budget; the trim covers it (trim codes 68 to 195 of 0 to 255) and the trimmed offset meets its row.
- A strike on vg in the last few ns before the sampling instant corrupts the code by up to 7 LSB at 250 fC, so the strike rows are met with no margin (14 of 16).
- At the crossing ff at 1.98 V and 105 C with passives high the comparator's untrimmed flip level lies more than 0.5 LSB from zero, and some crossing runs were not made.
- The 64-sample offset run outside CI was run at tt only: 0 to 0.4 mV after trim, untrimmed sigma 7.4 mV (design notes, section 2.7).
- In a trim run with coarser time steps than the bench uses, the comparator output fell at the start of a rising clock edge, before the sequencer took it, and a trim bit was lost; the cause is not found (design notes, section 2.7).
- CI takes longer than the 30 minutes aimed at on 8 cores (design notes, section 6).

The limits below are met rows with little margin, recorded here and not listed as open.

- At ff_hot three DC inputs that follow a high input sit within numerical noise of a code edge and read one code high (dc_error 1 LSB against 3), which the model does not reproduce, so model_agreement is 1 LSB there, at its limit (design notes, section 2.9).
- The model's SNDR leaves about 6 dB over the 55 dB row at every corner. Its comparator term is an estimate from .noise, and the model does not carry kickback or the recovery of vcm after a large step.
