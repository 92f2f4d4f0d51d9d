# ==============================================================================
# post_cts.tcl        timing repair once the clock tree exists
# ==============================================================================

set ::clock_tree_built 1
source $::env(TEST_LOGIC_SDC)

repair_timing_helper
detailed_placement
