create_clock -name ring_clk -period 1.4000 [get_ports {ring_clk}]
set_timing_derate -cell_delay -early 0.9700
set_timing_derate -net_delay -early 0.9400
set_timing_derate -cell_delay -late 1.0700
set_timing_derate -net_delay -late 1.0500
