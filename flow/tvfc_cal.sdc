# Calibration logic constraints

create_clock -name clk -period 31.25 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Propagate the clock once the tree is built
if { [info exists ::clock_tree_built] && $::clock_tree_built } {
  set_propagated_clock [all_clocks]
}

# On-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Port drive and load
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.005 [all_outputs]

# Asynchronous inputs
# rst_n, pd and osc change at any phase of clk and each lands on a synchroniser,
# an asynchronous clear or the clock gate. Their wire delay is bounded and hold
# is not checked.
set async_inputs [get_ports {rst_n pd osc}]
set_max_delay 5.0 -ignore_clock_latency -from $async_inputs
set_false_path -hold -from $async_inputs

# Quasi-static outputs
# The level shifters and the host read the outputs microseconds after they
# change, with no clock of their own. The delay is bounded and hold is not checked.
set_max_delay 10.0 -ignore_clock_latency -to [all_outputs]
set_false_path -hold -to [all_outputs]
