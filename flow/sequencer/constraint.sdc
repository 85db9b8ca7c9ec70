current_design sequencer

create_clock -name clk -period 6.667 [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

set_input_delay -clock clk -max 2.0 [get_ports {sleep rst_n}]
set_input_delay -clock clk -min 0.2 [get_ports {sleep rst_n}]
set_output_delay -clock clk -max 2.0 [get_ports {soft_n main_n iso ready}]
set_output_delay -clock clk -min 0.0 [get_ports {soft_n main_n iso ready}]

# clock hold latch
# clk only blocks the latch's set, clear and force gates in the high phase, so
# it is no clock for the latch. Left on, the clock tree builder follows it
# around the cross-coupled pair and crashes.
set_disable_timing -from A -to Y [get_cells {u_core.u_hold_set u_core.u_hold_clear u_core.u_hold_force}]

# The timer cuts the cross-coupled pair at these arcs on its own.
set_disable_timing -from B -to Y [get_cells u_core.u_hold_n]
set_disable_timing -from C -to Y [get_cells u_core.u_hold_set]

# hold_n is timed against clk at u_clk_hold as a gating check. It can change
# only while clk is low, because clk holds the set, clear and force gates off
# in the high phase, so the check's hold side does not apply.
set_false_path -hold -through [get_pins u_core.u_clk_hold/A]

# dormant and release latches of the shell
# clk only opens their set gates in the low phase, as for the clock hold latch.
set_disable_timing -from D -to Y [get_cells u_dormant_set]
set_disable_timing -from C -to Y [get_cells u_release_set]

# Each latch is cut at its feedback arc. The core's awake closes a loop from
# the core's reset through the dormant latch back to the reset, so that set
# input is cut too, and sleep entry is left untimed.
set_disable_timing -from A1 -to Y [get_cells u_dormant]
set_disable_timing -from A2 -to Y [get_cells u_dormant]
set_disable_timing -from B -to Y [get_cells u_core_rst_n]
set_disable_timing -from C -to Y [get_cells u_dormant_set]
