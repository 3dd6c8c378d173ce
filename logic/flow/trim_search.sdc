# Trim search constraints
current_design trim_search

# tester clock, 50 MHz
create_clock -name clk -period 20.0 [get_ports clk]
set_clock_uncertainty 0.25 [get_clocks clk]

# tester inputs and outputs
set_input_delay 4.0 -clock clk [get_ports {start settle[*]}]
set_output_delay 4.0 -clock clk [get_ports {code[*] pins[*] done}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# Both go straight into two-flop synchronisers.
set_false_path -from [get_ports {bad rst_n}]

# derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05
