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

RESULTS_TABLE

5. Strikes
==========

Each hardened node is struck eight times with a double-exponential current (rise 5 ps, decay 100 ps) during conversion, with the input at 100.5 LSB.
sgate is struck at 2 ns before, at, 1 ns and 3 ns after the sampling instant, just after a decision edge, a DAC update and the frame start, and just before the last decision.
vg is struck at 2 ns before and at the sampling instant, around the release of track (2 ns before, at and 1 ns after), just after a decision edge and a DAC update, and while it is high in track.
The table below gives the result per node.

STRIKE_TABLE

A strike on vg in the last few ns before the sampling instant kicks the bottom plates through the input switches' gates, and the kick has not decayed through vin's 1 kOhm source when the top plate opens (design notes, section 3).

6. Layout
=========

The four drawn cells are shown below, each with its size in um.

.. image:: figures/layout_comparator.png
.. image:: figures/layout_trim_array.png
.. image:: figures/layout_gate_generator.png
.. image:: figures/layout_sample_driver.png

Each has its own configuration of kind analog with one row on the block alone, and passes zero DRC errors in KLayout and Magic, LVS and capacitance extraction.

CELL_TABLE

7. Known limits and open items
==============================

The items below are open, and each stands in ``signoff/pending``, which CI prints.

OPEN_LIST
