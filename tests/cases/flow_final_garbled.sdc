create_clock -name ring_clk -period 1.4.00 [get_ports {ring_clk}]
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
