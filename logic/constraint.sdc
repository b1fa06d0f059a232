current_design ledrix_gain_ctrl

set clk_period 10.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]

# 5 % derate
set_timing_derate -late 1.05
set_timing_derate -early 0.95

# drivers and loads
set inputs [delete_from_list [all_inputs] [get_ports clk]]
set_driving_cell -lib_cell sg13g2_buf_4 $inputs
# each g bit drives a level shifter's thick-oxide input gates and its wire, taken generously
set_load 0.05 [get_ports {g[*]}]
set_load 0.01 [get_ports gain_error]

# the radar's control logic launches the inputs and captures the outputs on this clock, 30 % of the period outside the block
set_input_delay -max [expr 0.3 * $clk_period] -clock clk $inputs
set_input_delay -min 0.5 -clock clk $inputs
set_output_delay -max [expr 0.3 * $clk_period] -clock clk [all_outputs]
set_output_delay -min 0.0 -clock clk [all_outputs]
