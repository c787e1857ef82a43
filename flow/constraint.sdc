# ==============================================================================
# constraint.sdc  Clock, port budgets and derates of trim_fsm
# ==============================================================================

source /opt/signoff/sdc.tcl

# ------------------------------------------------------------------------------
# Clock
# ------------------------------------------------------------------------------
create_clock -name clk -period 25.0 [get_ports clk]
set_clock_uncertainty -setup 0.20 [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

# ------------------------------------------------------------------------------
# Drivers, loads and derates
# ------------------------------------------------------------------------------
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]
set_max_fanout 8 [current_design]

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ------------------------------------------------------------------------------
# Port budgets
# ------------------------------------------------------------------------------
# Before the tree this is '-clock clk'; once ::clock_tree_built is set it
# adds the register nearest the mean clock arrival as reference pin.
set inputs  [all_inputs -no_clocks]
set outside [at_mean_arrival clk]

set_input_delay  {*}$outside -max 5.0 $inputs
set_input_delay  {*}$outside -min 0.0 $inputs
set_output_delay {*}$outside -max 5.0 [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]
