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

The table below gives the rows with their figures from one whole ``signoff run signoff/isard_adc.toml`` on the schematics (no layout is drawn yet), which ended SIGNOFF OPEN with only the model rows open.
Rows not met or not built yet are listed in ``signoff/pending``.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Figure
     - Run (schematic)
   * - dc_error_typical, dc_error
     - at most 3 LSB
     - 0 LSB at tt, ss_cold, ss_hot and ff_hot
     - convert
   * - calibration_cycles
     - at most 64 cycles
     - 51 cycles at every corner
     - convert
   * - strike_250fc
     - at least 14 of 16 codes
     - 16 at tt and at ss_hot
     - strike, qstrike 250 fC
   * - strike_500fc (stretch)
     - at least 14 of 16 codes
     - 16 at tt and at ss_hot
     - strike, qstrike 500 fC
   * - power
     - under 12 uW
     - 3.31 uW (1.80 analog, 1.51 sequencer)
     - power, tt
   * - offset_trimmed
     - at most 2 mV
     - 0.425 mV worst of 64 samples (0.275 at tt)
     - trim, 16 mismatch samples at each corner
   * - offset_untrimmed (reported)
     - none
     - 1.25 to 18.75 mV, sigma 7.8 to 9.5 mV
     - trim, 16 mismatch samples at each corner
   * - input_switch_on
     - at most 0.5 LSB
     - 0.0005 LSB worst, at ss_cold
     - track at 1.62 V and -40 C, tt, ss_cold and ff_hot
   * - gate_startup
     - at most 12 cycles
     - 1.33 cycles worst, at ss_hot
     - track, every corner
   * - trim_step (own row)
     - at most 1 mV
     - 0.49 mV worst, at ff_hot
     - trim_span, every corner
   * - trim_range (own row)
     - at least 25 mV
     - 30.6 mV worst, at ss_cold
     - trim_span, every corner
   * - logic_bench, logic_reset
     - 0
     - 0 failures, 0 unknown outputs
     - logic
   * - flow_violations, setup and hold slack
     - 0, at least 0 ns
     - 0 violations, 80.458 ns setup, 0.122 ns hold
     - flow
   * - sndr, model_agreement
     - 55 dB, 1 LSB
     - not built
     - model

5. Open items
=============

Rows not met yet and parts not built yet are listed in ``signoff/pending``, which CI prints.
