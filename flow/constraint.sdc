current_design vco_ctrl

create_clock -name clk -period 20 [get_ports clk]
set_clock_uncertainty 0.2 [get_clocks clk]
set_clock_transition 0.1 [get_clocks clk]

# pins of the ip, driven from outside
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_input_delay -clock clk -max 4 [get_ports {b_in[*] load reset_n}]
set_input_delay -clock clk -min 1 [get_ports {b_in[*] load reset_n}]

# each bit drives one minimum inverter of the tuning network and its wire
set_load 0.02 [get_ports {b[*]}]
set_output_delay -clock clk -max 4 [get_ports {b[*]}]
set_output_delay -clock clk -min 0 [get_ports {b[*]}]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
