# ==============================================================================
# constraint.sdc   sequencer timing constraints
# ==============================================================================

set period_ns  1666.67
set library    sky130_fd_sc_hd

# ------------------------------------------------------------------------------
# Clock
# ------------------------------------------------------------------------------

create_clock -name clk -period $period_ns [get_ports clk]
set_clock_uncertainty -setup 0.20 [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

# ------------------------------------------------------------------------------
# Derates
# ------------------------------------------------------------------------------

set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late  1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late  1.05 -net_delay

# ------------------------------------------------------------------------------
# Drivers and loads
# ------------------------------------------------------------------------------

set_driving_cell -lib_cell ${library}__buf_2 -pin X [all_inputs]
set_load 0.020 [all_outputs]

# ------------------------------------------------------------------------------
# Comparator decision
# ------------------------------------------------------------------------------

# comp is set by the comparator's SR latch within 100 ns of the falling edge
# and held until the next falling edge, so it is timed from the falling edge.
set_input_delay -clock clk -clock_fall -max 100.0 [get_ports comp]
set_input_delay -clock clk -clock_fall -min   0.5 [get_ports comp]

# ------------------------------------------------------------------------------
# Order clock
# ------------------------------------------------------------------------------

# clk_late is clk delayed by the track timing cell's order delay (at most
# 60 ns at the slow corner, 70 ns with margin) and gates the DAC lines only,
# so it is timed from both edges of clk like a late data input, and the DAC
# lines still settle within the outputs' 83 ns.
set_input_delay -clock clk -max 70.0 [get_ports clk_late]
set_input_delay -clock clk -min 10.0 [get_ports clk_late]
set_input_delay -clock clk -clock_fall -max 70.0 [get_ports clk_late] -add_delay
set_input_delay -clock clk -clock_fall -min 10.0 [get_ports clk_late] -add_delay

# ------------------------------------------------------------------------------
# Reset
# ------------------------------------------------------------------------------

# rst_n is asynchronous and reaches only the synchroniser. Its assertion is
# bounded like the outputs, and its release needs no hold check because the
# synchroniser absorbs it.
set_input_delay -clock clk 0.0 [get_ports rst_n]
set_max_delay [expr {0.05 * $period_ns}] -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# ------------------------------------------------------------------------------
# Outputs
# ------------------------------------------------------------------------------

# Each output is constrained against both clock edges, so it must settle
# within 5 % of the period (83 ns) of whichever edge launched it.
set outputs [all_outputs]
set budget  [expr {0.45 * $period_ns}]
set_output_delay -clock clk             -max $budget $outputs
set_output_delay -clock clk             -min 0.0     $outputs
set_output_delay -clock clk -clock_fall -max $budget $outputs -add_delay
set_output_delay -clock clk -clock_fall -min 0.0     $outputs -add_delay
