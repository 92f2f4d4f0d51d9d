# ==============================================================================
# quarter_clock.tcl   root buffers of the quarter-rate clocks
# ==============================================================================

# Each divider output drives its clock pins through a buffer of its own, on
# which the constraints create the quarter-rate clock, since a generated
# clock on the divider's own output crashes the tree builder. dont_touch
# keeps the resizer from removing the pins that the constraints name.
set buffer_cell [lindex [get_lib_cells */sky130_fd_sc_hd__clkbuf_4] 0]

foreach bit {0 1} {
    set divider_cell [get_cells [format {u_ringcount.divider[%d]*} $bit]]
    if {[llength $divider_cell] != 1} {
        error "quarter_clock.tcl: expected one register for divider\[$bit\], found [llength $divider_cell]"
    }
    set divider_net [get_nets -of_objects \
                         [get_pins -of_objects $divider_cell -filter "direction == output"]]

    set clock_pins {}
    foreach pin [get_pins -of_objects $divider_net -filter "direction == input"] {
        if {[get_property $pin lib_pin_name] in {CLK CLK_N}} {
            lappend clock_pins $pin
        }
    }
    if {[llength $clock_pins] == 0} {
        error "quarter_clock.tcl: divider\[$bit\] clocks no register"
    }
    puts "quarter_clock.tcl: divider\[$bit\] clocks [llength $clock_pins] registers"

    set root [insert_buffer -buffer_cell $buffer_cell -load_pins $clock_pins \
                  -buffer_name quarter${bit}_clock_buffer]
    set_dont_touch $root
}

source $::env(TEST_LOGIC_SDC)
