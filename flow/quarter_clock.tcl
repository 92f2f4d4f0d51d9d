# ==============================================================================
# quarter_clock.tcl   root buffers of the quarter-rate clocks
# ==============================================================================

# Each quarter-rate clock is created on a buffer after its divider output,
# since a generated clock on the divider's own output crashes the tree
# builder. The samplers of divider[1] get a buffer apart from the window
# logic, so that the four samplers see equal loads and the four sampling
# instants stay one ring period apart. dont_touch keeps the resizer from
# removing the pins that the constraints name.
set buffer_cell [lindex [get_lib_cells */sky130_fd_sc_hd__clkbuf_4] 0]

proc clock_pins {bit} {
    set divider_cell [get_cells [format {u_ringcount.divider[%d]*} $bit]]
    if {[llength $divider_cell] != 1} {
        error "quarter_clock.tcl: expected one register for divider\[$bit\], found [llength $divider_cell]"
    }
    set divider_net [get_nets -of_objects \
                         [get_pins -of_objects $divider_cell -filter "direction == output"]]
    set pins {}
    foreach pin [get_pins -of_objects $divider_net -filter "direction == input"] {
        if {[get_property $pin lib_pin_name] in {CLK CLK_N}} {
            lappend pins $pin
        }
    }
    return $pins
}

proc insert_root {name pins buffer_cell} {
    if {[llength $pins] == 0} {
        error "quarter_clock.tcl: no register for the $name clock"
    }
    puts "quarter_clock.tcl: $name clock drives [llength $pins] registers"
    set root [insert_buffer -buffer_cell $buffer_cell -load_pins $pins \
                  -buffer_name ${name}_clock_buffer]
    set_dont_touch $root
}

set samplers {}
set window   {}
foreach pin [clock_pins 1] {
    if {[string match {u_ringcount.sample_*} [get_full_name $pin]] ||
        [string match {u_ringcount.taken_*} [get_full_name $pin]]} {
        lappend samplers $pin
    } else {
        lappend window $pin
    }
}

insert_root quarter0 [clock_pins 0] $buffer_cell
insert_root quarter1 $samplers      $buffer_cell
insert_root window   $window        $buffer_cell

set ::quarter_buffers_inserted 1
source $::env(TEST_LOGIC_SDC)
