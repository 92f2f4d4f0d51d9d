create_clock -name ring_clk -period 1.4000 [get_ports {ring_clk}]
set_timing_derate -early 0.9500
