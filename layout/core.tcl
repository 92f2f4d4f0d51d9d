# ==============================================================================
# core.tcl              drawn core of the pulse generator
# ==============================================================================

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here parts.tcl]

set netlists [file join $root build xschem]
set out_dir  [file join $root build layout]
file mkdir $out_dir
cd $out_dir

snap internal
units internal
load core -silent
drc off

# ------------------------------------------------------------------------------
# Devices from the cells' netlists
# ------------------------------------------------------------------------------

set combiner [read_devices [file join $netlists combiner.spice]]
foreach cell {lobe_outer lobe_inner lobe_centre} {
    foreach d [read_devices [file join $netlists $cell.spice]] {
        set lobe_dev($cell,[lindex $d 0]) $d
    }
}

# Lobe order and which core output each pair drain reaches. Even lobes put
# the cell's outp on the core's outn (netlist/core.spice).
set lobes {lobe_outer lobe_inner lobe_centre lobe_centre lobe_inner lobe_outer}

# Out-load segments from left to right, dummies at the ends
set segments {dummy outp outn outn outp outp outn outn outp dummy}

# Segment size from the out_load netlist, which must hold as many segments
set fh [open [file join $netlists out_load.spice] r]
set count 0
foreach line [split [read $fh] "\n"] {
    if {[regexp -nocase {^XR\S*\s+\S+\s+\S+\s+sky130_fd_pr__res_generic_po\s.*W=([0-9.]+)\s+L=([0-9.]+)} \
              $line -> res_w res_l]} {
        incr count
    }
}
close $fh
if {$count != [llength $segments]} {
    error "out_load holds $count segments, the drawing [llength $segments]"
}

proc dev_size {cell name} {
    lassign $::lobe_dev($cell,$name) n d g s b model w l nf
    return [mos_size $model $w $l $nf]
}

proc dev_place {cell name tag cx cy} {
    lassign $::lobe_dev($cell,$name) n d g s b model w l nf
    return [place_mos ${tag}_$name $model $w $l $nf $cx $cy]
}

proc switch_offset {cell} {
    lassign $::lobe_dev($cell,MS) n d g s b model w l nf
    return [mos_bar_offset $model $w $l $nf]
}

# The gate-only dummy MD of the lighter lobes stands right of the tail switch.
proc has_dummy {cell} {
    return [info exists ::lobe_dev($cell,MD)]
}

proc dummy_offset {cell} {
    lassign [dev_size $cell MS] fx_switch
    lassign [dev_size $cell MD] fx_dummy
    return [expr {$fx_switch + 1.0 + $fx_dummy}]
}

# Offsets from the lobe centre: the pair's drain risers either side, the vss
# spine on the right and the first pair gate's riser on the left
proc pair_reach {cell} {
    lassign [dev_size $cell MP] fx_pair
    return [expr {2 * $fx_pair + 2.2}]
}

proc spine_reach {cell} {
    lassign [dev_size $cell MM] fx_mirror
    lassign [dev_size $cell MS] fx_switch
    set reach [expr {max([pair_reach $cell] + 1.2, $fx_mirror + 1.2, $fx_switch + 1.2)}]
    if {[has_dummy $cell]} {
        lassign [dev_size $cell MD] fx_dummy
        set reach [expr {max($reach, [dummy_offset $cell] + $fx_dummy + 1.2)}]
    }
    return $reach
}

proc gate_reach {cell} {
    lassign $::lobe_dev($cell,MP) n d g s b model w l nf
    lassign [dev_size $cell MP] fx_pair
    return [expr {$fx_pair + 1.2 - [mos_bar_offset $model $w $l $nf]}]
}

# ------------------------------------------------------------------------------
# Rows of the lobe cells
# ------------------------------------------------------------------------------

# Finger widths are the same in every lobe cell, so the rows line up.
lassign [dev_size lobe_centre MP] fx_pair fy_pair
lassign [dev_size lobe_centre MM] fx_mirror fy_mirror
lassign [dev_size lobe_centre MS] fx_switch fy_switch

# Bus width and clearances (um)
set bus_w       0.4
set out_space   3.0
set load_space  1.5
set cross_jog   0.9
set cross_clear 0.4

# The out buses run above the pairs and the data buses below them, so the
# pair row stands between the two. dp and dn also swap tracks at the middle
# of the row, so each couples equally into outp and outn. outp and outn stand
# apart, since their coupling counts twice in the output pole.
set y_pair      0.0
set y_outp      [expr {$y_pair + $fy_pair + 1.2}]
set y_outn      [expr {$y_outp + $out_space}]
set y_data_high [expr {$y_pair - $fy_pair - 2.2}]
set y_data_low  [expr {$y_data_high - $pitch}]
set y_mirror    [expr {$y_data_low - 2.2 - $fy_mirror}]
set y_vbias     [expr {$y_mirror - $fy_mirror - 2.2}]
set y_switch    [expr {$y_vbias - 1.8 - $fy_switch}]
set y_vss       [expr {$y_switch - $fy_switch - 2.6}]
set y_combiner  [expr {$y_vss - 1.6}]

# ------------------------------------------------------------------------------
# Combiners
# ------------------------------------------------------------------------------

# The row holds the end loads, comb0 to comb6 and a gap at the middle for
# the crossover. Every combiner sits at the same offset from its lobe's tail
# switch, so the pulse wires are equal. The combiner pitch is at least a lobe
# cell's width.
set lobe_left  0
set lobe_right 0
foreach cell [lsort -unique $lobes] {
    set offset [switch_offset $cell]
    set lobe_left  [expr {max($lobe_left, [pair_reach $cell] + $offset + 0.5)}]
    set lobe_right [expr {max($lobe_right, [spine_reach $cell] - $offset + 0.5)}]
}
set min_pitch [expr {$lobe_left + $lobe_right + 1.0}]

set order {loadb comb0 comb1 comb2 gap comb3 comb4 comb5 comb6 loada}
set middle [expr {[llength $lobes] / 2}]
set x 0.0
set comb_x {}
foreach name $order {
    if {$name eq "gap"} {
        # Room for the crossover between the middle lobes and for the vss
        # link between the combiners' rail and the lobes' bus
        set before [lindex $lobes [expr {$middle - 1}]]
        set after  [lindex $lobes $middle]
        set x_p [dict get $info x_p]
        set c_before [expr {$x - [dict get $info width] + $x_p - [switch_offset $before]}]
        set c_after  [expr {$x + $x_p - [switch_offset $after]}]
        set half [expr {$cross_jog + 0.22 + $cross_clear + 0.22}]
        set span [expr {2 * max([spine_reach $before] + $half, [gate_reach $after] + $half)}]
        set gap [expr {max(1.6, $c_before + $span - $c_after)}]
        set gap [expr {ceil($gap / $grid) * $grid}]
        set gap_start $x
        set x [expr {$x + $gap}]
        continue
    }
    set info [draw_combiner $name $combiner $x $y_combiner $min_pitch]
    dict set comb_x $name $x
    dict set comb_info $name $info
    set x [expr {$x + [dict get $info width]}]
}
set x_end $x

proc comb {name key} {
    return [dict get $::comb_info $name $key]
}

# Taps: each combiner's b joined to the next one's a under the vss rail
set taps {t0 t1 t2 t3 t4 t5 t6 t7}
set chain [lsearch -all -inline -not $order gap]
for {set k 0} {$k < [llength $chain] - 1} {incr k} {
    set left  [lindex $chain $k]
    set right [lindex $chain [expr {$k + 1}]]
    set x_from [expr {[dict get $comb_x $left] + [comb $left x_b]}]
    set x_to   [expr {[dict get $comb_x $right] + [comb $right x_a]}]
    hwire metal3 $x_from $x_to [comb $left y_tap] 0.4
    label_port [lindex $taps $k] metal3 [expr {($x_from + $x_to) / 2.0}] [comb $left y_tap]
}

# End loads: loadb's a to vss, loada's b to vdd
set y_vdd_rail [comb comb0 y_vdd]
set y_vss_rail [comb comb0 y_vss]
via via2 [expr {[dict get $comb_x loadb] + [comb loadb x_a]}] $y_vss_rail
set x_tie [expr {[dict get $comb_x loada] + [comb loada x_b]}]
vwire metal3 $x_tie [comb loada y_gate] $y_vdd_rail 0.3
via via2 $x_tie $y_vdd_rail

# Rails across the gap, and the combiners' vss rail up to the lobes' vss bus
set x_link [expr {$gap_start + $gap / 2.0}]
hwire metal2 $gap_start [expr {$gap_start + $gap}] $y_vdd_rail 0.8
hwire metal2 $gap_start [expr {$gap_start + $gap}] $y_vss_rail 0.8
vwire metal3 $x_link $y_vss_rail $y_vss 0.6
via via2 $x_link $y_vss_rail
via via3 $x_link $y_vss

# ------------------------------------------------------------------------------
# Lobe cells
# ------------------------------------------------------------------------------

set x_left  1e9
set x_right -1e9
set x_gates {}
set x_drains {}
set lobe_xc {}
foreach n {0 1 2 3 4 5} cell $lobes {
    set tag lobe$n
    set x_riser [expr {[dict get $comb_x comb$n] + [comb comb$n x_p]}]
    set xc [expr {$x_riser - [switch_offset $cell]}]
    lappend lobe_xc $xc
    lassign [dev_size $cell MP] fx_pair
    lassign [dev_size $cell MM] fx_mirror
    lassign [dev_size $cell MS] fx_switch
    set dx [expr {$fx_pair + 1.2}]
    set x_dl [expr {$xc - [pair_reach $cell]}]
    set x_dr [expr {$xc + [pair_reach $cell]}]
    set x_spine [expr {$xc + [spine_reach $cell]}]
    set x_left  [expr {min($x_left, $x_dl, $xc - $fx_mirror, $xc - $fx_switch)}]
    set x_right [expr {max($x_right, $x_spine)}]
    lappend x_drains $x_dl $x_dr

    set mp [dev_place $cell MP $tag [expr {$xc - $dx}] $y_pair]
    set mn [dev_place $cell MN $tag [expr {$xc + $dx}] $y_pair]
    set mm [dev_place $cell MM $tag $xc $y_mirror]
    set ms [dev_place $cell MS $tag $xc $y_switch]
    set guarded [list $mp $mn $mm $ms]

    # Pair: sources inward to the tail, drains outward to the out buses.
    # Both risers run up to the top bus, so the two outputs see the same wire.
    # One strap of each kind, since every strap across the pair loads the
    # output node.
    set sp [straps $mp 1]
    set sn [straps $mn 1]
    straps_to $sp s $xc [lindex [dict get $mp cols] 0]
    straps_to $sn s $xc [lindex [dict get $mn cols] end]
    straps_to $sp d $x_dl [lindex [dict get $mp cols] end]
    straps_to $sn d $x_dr [lindex [dict get $mn cols] 0]
    if {$n % 2 == 0} {
        set out_mp $y_outn
        set out_mn $y_outp
    } else {
        set out_mp $y_outp
        set out_mn $y_outn
    }
    vwire metal3 $x_dl [lindex [dict get $sp d] 0] $y_outn
    vwire metal3 $x_dr [lindex [dict get $sn d] 0] $y_outn
    via via3 $x_dl $out_mp
    via via3 $x_dr $out_mn

    # Pair gates down to dp and dn, whose tracks swap at the crossover
    if {$n < $middle} {
        set tracks [list $y_data_low $y_data_high]
    } else {
        set tracks [list $y_data_high $y_data_low]
    }
    foreach dev [list $mp $mn] y_bus $tracks {
        lassign [gate_bar $dev bottom] x_bar y_pin
        vwire metal2 $x_bar $y_pin [expr {$y_pin - 0.6}] 0.32
        via via2 $x_bar [expr {$y_pin - 0.6}]
        vwire metal3 $x_bar [expr {$y_pin - 0.6}] $y_bus
        via via3 $x_bar $y_bus
        lappend x_gates $x_bar
    }

    # Mirror: drains to the tail, sources to the foot, gate down to vbias
    set sm [straps $mm 2]
    set ss [straps $ms 2]
    straps_to $sm d $xc [lindex [dict get $mm cols] 0]
    straps_to $sm s $xc [lindex [dict get $mm cols] 0]
    straps_to $ss d $xc [lindex [dict get $ms cols] 0]
    vwire metal3 $xc [lindex [dict get $sp s] end] [lindex [dict get $sm d] 0]
    vwire metal3 $xc [lindex [dict get $sm s] end] [lindex [dict get $ss d] 0]
    lassign [gate_bar $mm bottom] x_bar y_pin
    vwire metal2 $x_bar $y_pin [expr {$y_pin - 0.6}] 0.32
    via via2 $x_bar [expr {$y_pin - 0.6}]
    vwire metal3 $x_bar [expr {$y_pin - 0.6}] $y_vbias
    via via3 $x_bar $y_vbias
    lappend x_gates $x_bar

    # Tail switch: sources to the vss spine, gate down to its combiner's p
    straps_to $ss s $x_spine [lindex [dict get $ms cols] 0]
    lassign [gate_strap $ms bottom] x_bar y_pin
    vwire metal2 $x_bar $y_pin [expr {$y_pin - 0.6}] 0.32
    via via2 $x_bar [expr {$y_pin - 0.6}]
    vwire metal3 $x_bar [expr {$y_pin - 0.6}] [comb comb$n y_p]
    via via2 $x_bar [comb comb$n y_p]

    # Dummy: gate joined to the switch's pin, sources and drains to the spine.
    # Its gate bar is on metal1, since the switch's source straps cross it on
    # metal2 on their way to the spine.
    if {[has_dummy $cell]} {
        set md [dev_place $cell MD $tag [expr {$xc + [dummy_offset $cell]}] $y_switch]
        set sd [straps $md 2]
        straps_to $sd s $x_spine [lindex [dict get $md cols] 0]
        straps_to $sd d $x_spine [lindex [dict get $md cols] 0]
        lassign [gate_bar $md bottom] x_dummy y_dummy
        hwire metal2 $x_bar $x_dummy $y_dummy 0.32
        lappend guarded $md
    }

    # Guard rings to the vss spine along their top, since every gate leaves
    # at the bottom
    set x_tie [expr {$x_spine - 0.6}]
    foreach dev $guarded {
        set y [body_strip $dev $x_tie top]
        via via1 $x_tie $y
        hwire metal2 $x_tie $x_spine $y 0.32
        via via2 $x_spine $y
    }
    vwire metal3 $x_spine [expr {$y_pair + $fy_pair}] $y_vss
    via via3 $x_spine $y_vss
}

# Middle of the row, where dp and dn cross
set x_mid [expr {([lindex $lobe_xc [expr {$middle - 1}]] + [lindex $lobe_xc $middle]) / 2.0}]

# ------------------------------------------------------------------------------
# Out load
# ------------------------------------------------------------------------------

# The load sits over the middle of the row, just above the out buses.
lassign [res_size $res_w $res_l [llength $segments]] res_fx res_fy
set res_cx $x_mid
set res_cy [expr {$y_outn + $load_space + $res_fy}]
set res [place_res_array rload $res_w $res_l [llength $segments] $res_cx $res_cy]
set y_top [expr {$res_cy + [dict get $res y_end] - 0.25}]
set y_bot [expr {$res_cy - [dict get $res y_end] + 0.25}]
set xs [dict get $res xs]

# A load riser stands on the right of its segment, or on the left where a
# drain riser comes up there, since both cross the gap between the out buses.
proc load_riser {xseg} {
    foreach x [list [expr {$xseg + 0.8}] [expr {$xseg - 0.8}]] {
        set clear 1
        foreach x_drain $::x_drains {
            if {abs($x - $x_drain) < 1.0} { set clear 0 }
        }
        if {$clear} { return $x }
    }
    error "no room for the load riser at $xseg"
}

# Vias inside the end contacts, on the far side from the riser
foreach xseg $xs {
    foreach y_via [list $y_top $y_bot] {
        rect metal1 [expr {$xseg - 1.5}] [expr {$y_via - 0.2}] [expr {$xseg + 1.5}] [expr {$y_via + 0.2}]
        via via1 [expr {2 * $xseg - [load_riser $xseg]}] $y_via
    }
}

# Top ends to vdd; bottom ends down to the out buses, all risers to the
# lower bus so both sides carry the same wire. Dummies are shorted to vdd.
set x_feed [expr {$res_cx - $res_fx - 1.5}]
hwire metal2 $x_feed [expr {[lindex $xs end] + 1.2}] $y_top 0.5
foreach xseg $xs net $segments {
    set x_riser [load_riser $xseg]
    hwire metal2 [expr {2 * $xseg - $x_riser}] $x_riser $y_bot 0.4
    via via2 $x_riser $y_bot
    if {$net eq "dummy"} {
        vwire metal3 $x_riser $y_bot $y_top
        via via2 $x_riser $y_top
    } else {
        vwire metal3 $x_riser $y_bot $y_outp
        via via3 $x_riser [expr {$net eq "outp" ? $y_outp : $y_outn}]
    }
}

# ------------------------------------------------------------------------------
# Buses and supplies
# ------------------------------------------------------------------------------

# Every bus is centred on the crossover, so the two halves are equal.
set out_half  [expr {max($x_mid - [tcl::mathfunc::min {*}$x_drains], [tcl::mathfunc::max {*}$x_drains] - $x_mid) + 0.3}]
set data_half [expr {max($x_mid - [tcl::mathfunc::min {*}$x_gates], [tcl::mathfunc::max {*}$x_gates] - $x_mid) + 0.3}]
set x_out_left   [expr {$x_mid - $out_half}]
set x_out_right  [expr {$x_mid + $out_half}]
set x_data_left  [expr {$x_mid - $data_half}]
set x_data_right [expr {$x_mid + $data_half}]
foreach y [list $y_outp $y_outn] {
    hwire metal4 $x_out_left $x_out_right $y $bus_w
}
hwire metal4 $x_data_left $x_data_right $y_vbias $bus_w
hwire metal4 0.0 $x_end $y_vss 1.0

# Crossover: dp steps up on metal4, dn steps down under it on metal3
set x_jog_left  [expr {$x_mid - $cross_jog}]
set x_jog_right [expr {$x_mid + $cross_jog}]
hwire metal4 $x_data_left $x_mid $y_data_low $bus_w
vwire metal4 $x_mid $y_data_low $y_data_high $bus_w
hwire metal4 $x_mid $x_data_right $y_data_high $bus_w
hwire metal4 $x_data_left $x_jog_left $y_data_high $bus_w
via via3 $x_jog_left $y_data_high
vwire metal3 $x_jog_left $y_data_high $y_data_low
hwire metal3 $x_jog_left $x_jog_right $y_data_low
via via3 $x_jog_right $y_data_low
hwire metal4 $x_jog_right $x_data_right $y_data_low $bus_w

# vdd comes round the left end of the lobe row to the out load's top, and
# the load's guard ring takes vss round the right end, so neither crosses
# the out buses or runs beside them.
set x_vdd [expr {max(1.0, min($x_left, $x_out_left, $x_data_left) - 3.0)}]
set x_vss [expr {max($x_right, $x_out_right, $x_data_right) + 3.0}]
vwire metal3 $x_vdd $y_vdd_rail $y_top 1.0
hwire metal3 $x_vdd $x_feed $y_top 1.0
via via2 $x_vdd $y_vdd_rail
via via2 $x_feed $y_top
vwire metal3 $x_vss $y_vss $res_cy 0.6
via via3 $x_vss $y_vss

# Out load's guard ring to vss along its right side
set x_ring [expr {$res_cx + $res_fx}]
rect viali [expr {$x_ring - 0.085}] [expr {$res_cy - 5.0}] [expr {$x_ring + 0.085}] [expr {$res_cy + 5.0}]
vwire metal1 $x_ring [expr {$res_cy - 5.0}] [expr {$res_cy + 5.0}] 0.29
hwire metal1 $x_ring [expr {$x_ring + 0.6}] $res_cy 0.29
via via1 [expr {$x_ring + 0.6}] $res_cy
hwire metal2 [expr {$x_ring + 0.6}] $x_vss $res_cy 0.32
via via2 $x_vss $res_cy

paint_vias

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

label_port dp    metal4 $x_data_left $y_data_low
label_port dn    metal4 $x_data_left $y_data_high
label_port outp  metal4 $x_out_right $y_outp
label_port outn  metal4 $x_out_right $y_outn
label_port vbias metal4 $x_data_left $y_vbias
label_port vss   metal4 0.2 $y_vss
label_port vdd   metal3 $x_vdd [expr {$y_outn + 1.5}]

select top cell
writeall force
gds write core
puts "core drawn: [box values]"
quit -noprompt
