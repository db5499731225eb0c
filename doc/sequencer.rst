.. ==============================================================================
.. sequencer.rst   sequencer datasheet section
.. ==============================================================================

Sequencer
=========

1. Design
---------

The sequencer (module ``isard_sequencer``) is synthesisable SystemVerilog that
runs the conversion frame and, after every reset, the comparator offset
calibration. It contains 58 flip-flops. Most of the state changes on the
rising edge of clk. Falling-edge flip-flops release sample in calibration,
assert and release it in conversion, and hold the DAC code of the previous
half cycle. sample is the OR of a calibration pulse (the AND of a rising-edge
and a falling-edge flip-flop) and a conversion pulse (one falling-edge
flip-flop), and only one input of each gate changes at any clock edge, so it
cannot glitch. track is a rising-edge flip-flop.

The DAC lines carry the switch order. A line goes low at the clock edge that
changes the code, and a line goes high only when clk_late rises, which the
track timing cell delays from clk by its order delay (27 to 51 ns at tt, ss_cold
and ff_hot). Every
plate that goes down has therefore broken from vref and made to ground before
any plate that goes up breaks from ground, so no plate floats while another
moves. Each line is ``dac_code & (dac_prev | clk_late)``, where dac_prev holds
the code from the last falling edge; at that edge clk_late is high and the
lines do not move.

rst_n clears the design asynchronously through a two-flip-flop synchroniser
whose output is released on the second rising edge after rst_n rises.

In ngspice the design runs as itself through ``d_cosim`` and Icarus. The
subcircuit ``isard_sequencer`` holds adc_bridge inputs with a threshold of
vdd/2, the ``d_cosim`` instance and dac_bridge outputs that swing from 0 to
vdd. The input bridges and ``d_cosim`` each delay by 100 ps and the output
bridges have 100 ps edges, close to a sky130_fd_sc_hd output. The deck that
uses the subcircuit defines the ``d_cosim`` model ``isard_sequencer_vvp`` with
the absolute path of ``build/rtl/isard_sequencer.vvp`` (``$ROOT`` in a signoff
deck), as ``benches/sequencer_cosim.sp`` does. The Icarus shim passes at most
32 bits a port, so the wrapper has one input vector and two output vectors
(21 drive bits, then 12 result bits) that the subcircuit lists as one
``d_cosim`` output vector.

2. Ports
--------

The subcircuit ports are listed below in their order.

=================== ========= ==============================================================
Port                Direction Description
=================== ========= ==============================================================
vdd, vss            supply    logic levels of the bridges
clk                 in        600 kHz clock, 12 cycles a conversion
rst_n               in        asynchronous reset, released synchronously
comp                in        comparator decision, 1 when v(top) > vcm
clk_late            in        clk delayed by the order delay of the track timing cell
sample              out       top-plate switch on
track               out       bottom plates to vin
comp_en             out       comparator clock enabled
bit9 to bit0        out       DAC lines, a high line puts its bottom plate on vref
trim7 to trim0      out       trim code, 128 is zero trim
code9 to code0      out       conversion result
valid               out       one-cycle strobe with every new code
cal_done            out       high once the trim code is stored
=================== ========= ==============================================================

In the RTL the DAC lines are the vector ``dac_bits[9:0]``, because ``bit`` is a
SystemVerilog keyword, and the successive-approximation register behind them
is ``dac_code``.

3. Conversion frame
-------------------

A frame lasts 12 cycles (1.667 us each). The table gives the action at each
clock edge. A trial bit is kept when comp reads 0. The DAC reset, the closing
of the top-plate switch and the start of tracking fall on three different
edges, so the top plate floats while the plates move to mid-code, is then
returned to vcm with every plate driven, and is held there when the input
switches turn on.

===== ================================================== ===========================
Cycle Rising edge                                        Falling edge
===== ================================================== ===========================
0     bit 0 of the last frame registered, code and valid  sample asserted
      out, DAC to mid-code
1     valid released, track asserted                     sample released (sampling
                                                         instant)
2     track released, comp_en asserted, bit 9 trial      bit 9 decided
3-11  previous bit registered, next bit trial            next bit decided
===== ================================================== ===========================

comp_en stays high from the rising edge of cycle 2 to the rising edge of the
next cycle 0. Conversion always starts at cycle 0, so the first code and valid
come out 12 cycles after cal_done, once a whole frame has converted.

4. Calibration
--------------

During calibration track stays low and the DAC stays at mid-code. Each
comparison takes two cycles, and the trim code is found by an 8-bit
successive-approximation search that starts from trial 128. Each bit is
decided by the majority of three comparisons and is kept when the majority
reads comp = 1, because a higher trim code acts as a negative input offset.
The table gives the timing, counted in rising edges after rst_n rises.

=========================== ==================================================
Rising edge                 Action
=========================== ==================================================
1, 2                        reset synchroniser
3 + 2n (n = 0 to 23)        sample asserted for comparison n, comp_en low,
                            comparison n - 1 registered, next trim trial
                            applied after every third comparison
                            (sample is released on the following falling edge)
4 + 2n                      comp_en asserted, comparator decides on the
                            following falling edge
51                          last comparison registered, trim stored,
                            cal_done asserted, cycle 0 of the first frame
=========================== ==================================================

cal_done is therefore asserted 51 cycles after reset release, against the
specification's limit of 64.

5. Verification
---------------

``make logic-test`` runs two Icarus testbenches in ``tests/logic``. The first
checks every output a quarter cycle after every clock edge against a
reference model written as a sequence of edges, and the DAC lines half an
order delay after every edge: after a rising edge only lines that go low may
have moved, and a falling edge moves none. Its comparator stand-in runs
random decisions (fixed seed) or an offset of +37.5, -45.5, +0.5, -0.5, +300
and -300 trim units, with one vote of a triple flipped to exercise the
majority, and it converts a list of input codes that includes 0, 1, 511, 512,
1022 and 1023. It also checks cal_done at the 51st rising edge, the final
trim against a brute-force search and the first valid 12 cycles after
cal_done. The second applies reset at power-up with an unknown comparator
input, during calibration and during tracking, and fails on any unknown or
floating output. The routed netlist is simulated by the power bench only
(section 6).

The results of the runs are listed below.

=============================== ================== ======================
Run                             Figure             Result
=============================== ================== ======================
tb_isard_sequencer (RTL)        checks             14051 passed, 0 failed
tb_isard_sequencer_reset (RTL)  reset_unknowns     0
sequencer_cosim, tt             cal_cycles         50.75
sequencer_cosim, tt             trim_code          170
sequencer_cosim, tt             first_code         602
sequencer_cosim, tt             valid_cycles       12.0
sequencer_cosim, tt             valid_width_cycles 1.0
sequencer_cosim, tt             sample_cycles      0.5
sequencer_cosim, tt             track_cycles       1.0
sequencer_cosim, tt             release_cycles     1.5
sequencer_cosim, tt             comp_en_cycles     2.0
sequencer_cosim, tt             sample_delay_ns    1.30
=============================== ================== ======================

The testbenches were run with ``make logic-report``, and ``sequencer_cosim.sp``
with ``signoff sim`` at tt from a configuration that holds only that deck.
cal_cycles is counted from
the rising edge of rst_n, and the other cycle figures from the rising edge of
cal_done.
In ``sequencer_cosim.sp`` rst_n rises 0.75 cycles before the first rising edge
that the synchroniser sees, so 51 rising edges take 50.75 cycles. The comparator
is a PWL level through 1 kOhm in that deck alone. sample_delay_ns is measured
from the clock edge to the sample output at vdd/2, and includes the 1 ns tick
of the co-simulation.

6. Power
--------

The power bench (``python3 -m isard.power``) takes the sequencer's power from
the routed block. It runs ``flow/run_flow.sh`` in a folder of its own under the
bench's run folder while the converter deck runs in ngspice. The routed netlist
(``6_final.v``) is simulated in Icarus with the PDK cell models at unit delay
through calibration and 40 conversions of random input codes
(``tests/logic/tb_isard_sequencer_power.sv``), and the run must end in the same
state as the RTL run of that testbench. OpenSTA (in openroad) then reads the
routed database with its extracted SPEF and ``flow/constraint.sdc`` (20 fF on
every output) at the typical corner (tt_025C_1v80), annotates every pin from
the VCD and reports power at 600 kHz. Fill and tap cells have no Liberty view and add no power. The
bench fails when the flow, either simulation or the power step fails, when the
SPEF leaves a connected net without parasitics, or when the VCD misses a pin.

The power of the routed block is listed below. Most of the rise over the
1.515 uW of the synthesised netlist comes from the clock tree that the flow
inserts (0.941 uW in five clkbuf_16 buffers), and the rest from the routed
wiring and the port buffers.

================ =========
Component        Power
================ =========
internal         1.983 uW
switching        0.754 uW
leakage          0.001 uW
total (logic_uw) 2.738 uW
================ =========
