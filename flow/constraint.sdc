# The calibration logic on VCORE: one 1 MHz clock from the chip, the comparator's latched result, por's reset.
current_design cal_logic

set clk_period 1000.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
# After the tree is built (POST_CTS_TCL sets clock_tree_built), time it as built.
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [get_clocks clk]
}

# 5 % derate, early and late, on cells and nets (the specification's flow rows)
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Ports: driven and loaded as the level shifters' stock input and output cells would
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# Port budgets, 20 % of the period each way, counted from the mean clock arrival at the registers
# (plain -clock clk before the tree is built)
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]
set io_delay [expr {0.2 * $clk_period}]
set_input_delay {*}$outside -max $io_delay [get_ports {cmp rst_n}]
set_input_delay {*}$outside -min 0.0 [get_ports {cmp rst_n}]
set_output_delay {*}$outside -max $io_delay [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]

set_max_fanout 8 [current_design]
