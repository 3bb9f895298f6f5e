current_design fagel_mode

set clk_period 10.0

create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [get_clocks clk]
}

# drive and load
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# outputs into the switch cell and the receiver
set_output_delay -clock clk -max 2.0 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

# gain_low and lin_high enter their synchronisers and rst_n clears every flop, all asynchronous to clk.
# Each keeps half a period as its longest delay and has no hold check. The release of rst_n
# needs no removal margin, because only the first synchroniser stages can change on the next edge.
set async_inputs [get_ports {gain_low lin_high rst_n}]
set_input_delay -clock clk 0.0 $async_inputs
set_max_delay -ignore_clock_latency [expr {$clk_period / 2}] -from $async_inputs
set_false_path -hold -from $async_inputs

# 5 % on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05
