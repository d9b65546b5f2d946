current_design ricta_ctrl

# CLOCK
set clk_period 781.25
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# DERATES
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PORTS
# q comes from the comparator latches, valid from 100 ns after clk rises, and is
# captured at the falling edge. The host drives cfg_en, cfg_in and start from clk too.
set host_inputs [get_ports {cfg_en cfg_in start}]
set_input_delay -clock clk -max [expr {0.2 * $clk_period}] $host_inputs
set_input_delay -clock clk -min 0 $host_inputs
set_input_delay -clock clk -max 100 [get_ports {q[*]}]
set_input_delay -clock clk -min 0 [get_ports {q[*]}]
set_output_delay -clock clk -max [expr {0.2 * $clk_period}] [all_outputs]
set_output_delay -clock clk -min 0 [all_outputs]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs -no_clocks]
set_load 0.01 [all_outputs]

# rst_n is asynchronous and only reaches the synchroniser, whose output is timed.
set_input_delay -clock clk 0 [get_ports rst_n]
set_false_path -from [get_ports rst_n]
