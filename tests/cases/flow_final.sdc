###############################################################################
# Created by write_sdc
###############################################################################
current_design test_logic
###############################################################################
# Timing Constraints
###############################################################################
create_clock -name clk -period 10.0000 [get_ports {clk}]
set_propagated_clock [get_clocks {clk}]
create_clock -name ring_clk -period 1.4000 [get_ports {ring_clk}]
set_propagated_clock [get_clocks {ring_clk}]
create_clock -name tck -period 10.0000 [get_ports {tck}]
create_generated_clock -name quarter0_clk -source [get_ports {ring_clk}] -edges {1 5 9} [get_pins {quarter0_clock_buffer1/X}]
create_generated_clock -name quarter1_clk -source [get_ports {ring_clk}] -edges {3 7 11} [get_pins {quarter1_clock_buffer2/X}]
create_generated_clock -name window_clk -source [get_ports {ring_clk}] -edges {3 7 11} [get_pins {window_clock_buffer3/X}]
###############################################################################
# Environment
###############################################################################
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
