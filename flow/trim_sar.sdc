# trim_sar timing
current_design trim_sar

create_clock -name clk -period 250.0 [get_ports clk]
set_clock_uncertainty 0.25 [get_clocks clk]

# BELOW leaves the comparator's latch 10 ns after the rising edge in the model
set_input_delay -max 50.0 -clock clk [get_ports below]
set_input_delay -min 5.0 -clock clk [get_ports below]

# PG is asynchronous, and release_sync takes its rising edge two clocks later
set_false_path -from [get_ports rst_n]

# settle the trim array and the burst control before the next sampling edge
set_output_delay -max 50.0 -clock clk [get_ports {cal done trim[*]}]
set_output_delay -min 0.0 -clock clk [get_ports {cal done trim[*]}]

set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [get_ports {below rst_n}]
set_load 0.02 [all_outputs]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
