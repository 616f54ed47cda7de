# trim_search timing

create_clock -name clk -period 10.0 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# derate cell and net delays by 5 % both ways
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ports
set inputs [delete_from_list [all_inputs] [get_ports clk]]
set_input_delay -max 2.0 -clock clk $inputs
set_input_delay -min 0.1 -clock clk $inputs
set_output_delay -max 2.0 -clock clk [all_outputs]
set_output_delay -min 0.0 -clock clk [all_outputs]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X $inputs
set_load 0.01 [all_outputs]
