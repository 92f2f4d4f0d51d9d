create_clock -name ring_clk -period 2.8000 [get_ports {ring_clk}]
set_timing_derate -cell_delay -late 1.0700
set_timing_derate -net_delay -late 1.0300
set_timing_derate -cell_delay -early 0.9400
set_timing_derate -net_delay -early 0.9600
