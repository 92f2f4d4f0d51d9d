# ==============================================================================
# test_logic.sdc      timing constraints of the test logic
# ==============================================================================

set ring_period 1.5
set clk_period  10.0
set tck_period  4.5

# ------------------------------------------------------------------------------
# Clocks
# ------------------------------------------------------------------------------

# The ring period is 13 stage delays of 119 to 121 ps (1.55 to 1.57 ns) at
# every corner once the line is trimmed, so 1.5 ns is tighter than any ring
# that it makes. tck may run at 4.5 ns once the window is closed, to clock
# valid; only its edges that arm and close a window need long phases.
create_clock -name ring_clk -period $ring_period [get_ports ring_clk]
create_clock -name clk      -period $clk_period  [get_ports clk]
create_clock -name tck      -period $tck_period  [get_ports tck]

# Quarter-rate clocks, from the buffers that the floorplan step puts after
# divider[0] and divider[1]: one for the samplers of each divider output and
# one for the window logic. The Johnson divider raises divider[0] at one
# ring_clk edge and divider[1] at the next, and drops them in the same order.
# A generated clock on the divider's own output crashes the tree builder.
# Synthesis reads this file before the buffers exist, and every later step
# must find them.
set ring_clocks [get_clocks ring_clk]
set quarter0    [get_cells -quiet quarter0_clock_buffer*]
set quarter1    [get_cells -quiet quarter1_clock_buffer*]
set window      [get_cells -quiet window_clock_buffer*]
set inserted    [expr {[info exists ::quarter_buffers_inserted] ||
                       ([info exists ::clock_tree_built] && $::clock_tree_built)}]
if {[llength $quarter0] == 1 && [llength $quarter1] == 1 && [llength $window] == 1} {
    create_generated_clock -name quarter0_clk -source [get_ports ring_clk] -edges {1 5 9} \
        [get_pins -of_objects $quarter0 -filter "direction == output"]
    create_generated_clock -name quarter1_clk -source [get_ports ring_clk] -edges {3 7 11} \
        [get_pins -of_objects $quarter1 -filter "direction == output"]
    create_generated_clock -name window_clk -source [get_ports ring_clk] -edges {3 7 11} \
        [get_pins -of_objects $window -filter "direction == output"]
    set ring_clocks [get_clocks {ring_clk quarter0_clk quarter1_clk window_clk}]
} elseif {$inserted} {
    error "test_logic.sdc: the quarter-rate clock buffers are missing"
}

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# ------------------------------------------------------------------------------
# Clock domain crossings
# ------------------------------------------------------------------------------

# Every crossing goes through a two-register synchroniser, whose first stages
# are:
#   u_sequencer.request_sync[0]          test_en into clk
#   u_ringcount.release_sync[0]          release of clear_n into ring_clk
#   u_ringcount.sample_a[0] to _d[0]     tck into the four quarter-rate phases
#   u_ringcount.done_sync[0]             closed into tck
# Every register of ringcount is cleared by clear_n, whose release changes
# none of them but the release synchroniser, since the divider stays at 0
# until release_sync[2] rises. The count and saturated registers in the tck
# domain load quarters and the phase registers only after closed has passed
# its synchroniser, when they no longer change.
set_clock_groups -asynchronous -name test_logic_domains \
    -group $ring_clocks -group [get_clocks clk] -group [get_clocks tck]

# test_en and rst_n come from the tester with no relation to any clock
set_false_path -from [get_ports {test_en rst_n}]

# ------------------------------------------------------------------------------
# Environment
# ------------------------------------------------------------------------------

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]

# ------------------------------------------------------------------------------
# On-chip variation
# ------------------------------------------------------------------------------

set_timing_derate -early 0.95
set_timing_derate -late  1.05
