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
The comparator, trim array, gate generator and sample driver are drawn, and every converter bench simulates their extracted netlists; the bit switches and the capacitor array are simulated as schematics with estimated wire loads.

Each analog block is described in its own section: the input network (gate generator, bit switch, sample driver, capacitor array), the comparator and trim array, the sequencer and its flow.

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

===== ============================================= ============================
Cycle Rising edge                                   Falling edge
===== ============================================= ============================
0     last code and valid out, DAC to mid-code,     track asserted, bottom plates
      sample asserted                               to vin
1                                                   sample released (sampling
                                                    instant)
2     track released, bit 9 trial                   bit 9 decided
3-11  previous bit registered, next bit trial       next bit decided
===== ============================================= ============================

3.2 Calibration
---------------

After rst_n is released, two flops synchronise it, and the sequencer searches the trim code with track low and the DAC at mid-code.
Each comparison takes two cycles, with sample asserted at a rising edge and released at the next falling edge, and each trim bit is the majority of three comparisons.
cal_done rises on the 51st rising clock edge after reset release, and the first conversion frame starts at that edge.

4. Results
==========

The table below gives each row with its figure from one whole ``.ci/run`` on a clean clone (``signoff run signoff/isard_adc.toml`` and the four cell configurations), and says whether the figure comes from the extracted core or a schematic.
"Extracted core" means the four drawn cells extracted, with the bit switches and the capacitor array as schematics.
Rows not met or not built yet are listed in ``signoff/pending``.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Figure
     - Run
     - View
   * - dc_error_typical, dc_error
     - at most 3 LSB
     - 0 LSB at tt, ss_cold, ss_hot and ff_hot, the centres of codes 0 and 1023 included
     - convert, clean-clone CI run
     - extracted core
   * - calibration_cycles
     - at most 64 cycles
     - 51 at every corner
     - convert, clean-clone CI run
     - extracted core
   * - strike_250fc
     - at least 14 of 16 codes
     - 14 at tt and at ss_hot
     - strike, 250 fC, clean-clone CI run
     - extracted core
   * - strike_500fc (stretch)
     - at least 14 of 16 codes
     - 14 at tt and at ss_hot
     - strike, 500 fC, clean-clone CI run
     - extracted core
   * - power
     - under 12 uW
     - 4.04 uW (2.53 analog, 1.51 sequencer)
     - power, tt, clean-clone CI run
     - extracted core, sequencer from OpenSTA
   * - offset_trimmed
     - at most 2 mV
     - 0 to 0.4 mV over 16 samples at each of tt, ss_cold, ss_hot and ff_hot (0.4 mV staircase step)
     - trim, clean-clone CI run
     - extracted comparator and trim array
   * - offset_untrimmed (reported)
     - none
     - 16 samples a corner: sigma 8.6 mV at tt (-18.75 to 18.75 mV, mean 2.5 mV), 5.1 mV at ss_cold, 9.2 mV at ss_hot, 15.5 mV at ff_hot (-31.25 to 36.25 mV)
     - trim, clean-clone CI run
     - extracted comparator and trim array
   * - input_switch_on
     - at most 0.5 LSB
     - 0.00006 to 0.0006 LSB at tt, ss_cold and ff_hot (1.62 V, -40 C)
     - track, clean-clone CI run
     - extracted gate generator, schematic bit switches
   * - gate_startup
     - at most 12 cycles
     - 1.32 to 1.35 cycles at tt, ss_cold, ss_hot and ff_hot (49.3 at ss_cold before the pump capacitors grew to 10 x 10 um)
     - track, clean-clone CI run
     - extracted gate generator and sample driver, schematic bit switches
   * - trim_step (own row)
     - at most 1 mV
     - 0.27 mV at ss_cold, 0.34 at ss_hot, 0.44 at tt, 0.54 at ff_hot
     - trim_span, clean-clone CI run
     - extracted comparator and trim array
   * - trim_range (own row)
     - at least 25 mV
     - 33.1 mV at ss_cold, 41.9 at ss_hot, 54.4 at tt, 68.1 at ff_hot
     - trim_span, clean-clone CI run
     - extracted comparator and trim array
   * - logic_bench, logic_reset
     - 0
     - 0 failures, 0 unknown outputs
     - logic (``make test``)
     - RTL in Icarus
   * - flow_violations, setup and hold slack
     - 0, at least 0 ns
     - 0 violations, 80.458 ns setup, 0.122 ns hold
     - flow
     - routed sequencer
   * - sndr, model_agreement
     - 55 dB, 1 LSB
     - not built
     - model
     - model

"Clean-clone CI run" is a whole ``.ci/run`` of commit 53f692d on a clean clone with an empty home folder, which exited 0 (design notes, section 5).

5. Strikes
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

A strike on vg in the last few ns before the sampling instant kicks the bottom plates through the input switches' gates, and the kick has not decayed through vin's 1 kOhm source when the top plate opens (design notes, section 3).

6. Layout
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
     - 0.925
     - 0.920
   * - sample_driver
     - 34.05 x 15.2
     - sgate peak under 250 fC, at most 0.3 V
     - 0.081 V
     - 0.080 V
     - 0.086 V

The comparator and gate generator figures come from the clean-clone CI run, the others from ``signoff run`` of each cell's configuration; all are on the extracted cells.

7. Known limits and open items
==============================

The items below are open, and each stands in ``signoff/pending``, which CI prints.

- The Python model (SNDR, model agreement, the tracking term and its HD2) and its planted fault are not built.
- Device stress: gate oxide up to 2.30 V and conducting Vds up to 1.91 V at ss_cold (1.62 V) in the track bench on the drawn cells, because the MSB plate floats at track start and at the DAC reset (design notes, section 2.8).
- The untrimmed offset sigma is 8.6 mV at tt and 15.5 mV at ff_hot against the 6 mV budget; the trim covers it (trim codes 68 to 195 of 0 to 255) and the trimmed offset meets its row.
- A strike on vg in the last few ns before the sampling instant corrupts the code by up to 7 LSB at 250 fC, so the strike rows are met with no margin (14 of 16).
- At the crossing ff at 1.98 V and 105 C with passives high the comparator's untrimmed flip level lies more than 0.5 LSB from zero, and some crossing runs were not made.
- The 64-sample offset run outside CI was run at tt only: 0 to 0.4 mV after trim, untrimmed sigma 7.4 mV (design notes, section 2.7).
- In a trim run with coarser time steps than the bench uses, the comparator output fell at the start of a rising clock edge, before the sequencer took it, and a trim bit was lost; the cause is not found (design notes, section 2.7).
- CI takes about 54 minutes on 8 cores against the 30 aimed at (design notes, section 5).
