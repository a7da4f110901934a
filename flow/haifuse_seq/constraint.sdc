current_design haifuse_seq

set clk_period 50.0
set io_delay 10.0

create_clock -name clk -period $clk_period [get_ports clk]
# Jitter is given for setup only, because a hold check compares an edge with itself.
set_clock_uncertainty -setup 0.25 [get_clocks clk]

# ports
set_input_delay $io_delay -clock clk [get_ports {start dout rst_n}]
set_output_delay $io_delay -clock clk [all_outputs]
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [all_inputs -no_clocks]
set_load 0.02 [all_outputs]

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05
