create_clock -name clk -period 50.0000 [get_ports {clk}]
set_clock_uncertainty -setup 0.2500 clk
set_propagated_clock [get_clocks {clk}]
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
