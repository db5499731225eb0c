.. ==============================================================================
.. flow.rst   sequencer layout flow datasheet section
.. ==============================================================================

Sequencer Layout Flow
=====================

1. Design
---------

The sequencer (module ``isard_sequencer``) is taken from RTL to a routed GDS
by the stock OpenROAD-flow-scripts on the sky130hd platform. ``make flow``
runs ``flow/run_flow.sh``, which starts the flow from a clean ``build/flow``
with ``flow/config.mk`` and ``flow/constraint.sdc``. The flow repairs timing at
a slow and a fast corner in one session. The script empties and rewrites its
work folder, so a caller that runs beside the flow bench passes a folder of its
own as the first argument (the power bench runs its flow in its run folder).

The routed block is then timed again in two separate openroad sessions, one
for each corner, from ``6_final.odb`` and the extracted ``6_final.spef`` with
propagated clocks and the project's SDC. The slow session also runs the
detailed router's DRC check and the antenna check on the final database. The
script prints three figures: ``violations`` (DRC and antenna violations added
up), ``setup_slack_ns`` and ``hold_slack_ns`` (the worse of the two corners).
It exits non-zero without printing a figure when a flow step fails, a result
file is missing, a figure cannot be read or ``check_setup`` reports a gap.

2. Flow Settings
----------------

The settings in ``flow/config.mk`` that differ from the platform defaults are
listed below.

=================== ============================== =============================================
Setting             Value                          Reason
=================== ============================== =============================================
SYNTH_HDL_FRONTEND  slang                          the RTL is SystemVerilog
CORNERS             slow fast                      repair at both ends of the supply range
SLOW_LIB_FILES      sky130_fd_sc_hd ss_100C_1v60   slow end of the supply range
FAST_LIB_FILES      sky130_fd_sc_hd ff_n40C_1v95   fast end of the supply range
HOLD_SLACK_MARGIN   0.1 ns                         hold repaired to this margin
CORE_UTILIZATION    40 %                           die of 81 x 81 um
OR_SEED             17                             fixed seed, so runs repeat
NUM_CORES           4                              half of the shared machine
=================== ============================== =============================================

Synthesis maps to the typical library (tt_025C_1v80), because the flow
synthesises against LIB_FILES alone.

3. Constraints
--------------

The constraints in ``flow/constraint.sdc`` are listed below. Every output is
constrained against both clock edges, so it must settle within 83 ns (5 % of
the period) of whichever edge launched it. This holds for sample and track,
which combine a rising-edge and a falling-edge flip-flop.

=========================== =================================================
Item                        Value
=========================== =================================================
clk period                  1666.67 ns (600 kHz)
clock uncertainty           0.20 ns setup, 0.05 ns hold
timing derate               0.95 early, 1.05 late, on cells and nets
input driver                sky130_fd_sc_hd__buf_2
output load                 20 fF
comp input delay            0.5 to 100 ns after the falling edge of clk
rst_n                       83.3 ns maximum delay, no hold check
output delay, either edge   0 to 750 ns (settled 83 ns after the edge)
=========================== =================================================

comp is timed from the falling edge because the comparator decides while clk
is low and its SR latch holds the decision until the next falling edge.
rst_n is asynchronous and reaches only the two synchroniser flip-flops, so its
release is not checked for hold.

4. Results
----------

The figures below come from ``make flow`` on this machine (OpenROAD 26Q2,
Yosys 0.69). Repeated runs gave the same figures. A run takes about
2 minutes, of which the flow itself takes 76 s.

========================= ========= ========= =========
Figure                    Slow      Fast      Reported
========================= ========= ========= =========
setup_slack_ns            80.458    82.156    80.458
hold_slack_ns             0.481     0.122     0.122
DRC violations            0                   0
antenna violations        0                   0
violations                                    0
========================= ========= ========= =========

The worst setup path ends at the cal_done output at the slow corner. The
worst hold check is the removal check at a set input fed by the synchroniser
output (reset_sync_n) at the fast corner.

The routed block is summarised below.

========================= ==========
Item                      Value
========================= ==========
flip-flops                48
standard cells            264
timing repair buffers     45
clock tree cells          8
design area               3032 um²
core area                 5956 um²
die                       81 x 81 um
========================= ==========

The standard cell count includes the buffers and excludes the 75 tap cells
and 533 fill cells.
