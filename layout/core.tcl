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

# ------------------------------------------------------------------------------
# Rows of the lobe cells
# ------------------------------------------------------------------------------

# Finger widths are the same in every lobe cell, so the rows line up.
lassign [dev_size lobe_centre MP] fx_pair fy_pair
lassign [dev_size lobe_centre MM] fx_mirror fy_mirror
lassign [dev_size lobe_centre MS] fx_switch fy_switch

set y_pair     0.0
# The out buses run between dp and dn, so each has one data neighbour.
set y_dp       [expr {$y_pair + $fy_pair + 2.2}]
set y_outp     [expr {$y_dp + $pitch}]
set y_outn     [expr {$y_outp + $pitch}]
set y_dn       [expr {$y_outn + $pitch}]
set y_mirror   [expr {$y_pair - $fy_pair - 2.4 - $fy_mirror}]
set y_vbias    [expr {$y_mirror - $fy_mirror - 2.2}]
set y_switch   [expr {$y_vbias - 1.8 - $fy_switch}]
set y_vss      [expr {$y_switch - $fy_switch - 2.6}]
set y_combiner [expr {$y_vss - 1.6}]

# ------------------------------------------------------------------------------
# Combiners
# ------------------------------------------------------------------------------

# The row holds the end loads, comb0 to comb6 and a gap under the out load.
# Every combiner sits at the same offset from its lobe's tail switch, so the
# pulse wires are equal. The combiner pitch is at least a lobe cell's width.
set lobe_left  0
set lobe_right 0
foreach cell [lsort -unique $lobes] {
    lassign [dev_size $cell MP] fx_pair
    lassign [dev_size $cell MM] fx_mirror
    lassign [dev_size $cell MS] fx_switch
    lassign $lobe_dev($cell,MS) name d g s b model w l nf
    set offset [mos_bar_offset $model $w $l $nf]
    set reach [expr {2 * $fx_pair + 2.2}]
    set spine [expr {max($reach + 1.2, $fx_mirror + 1.2, $fx_switch + 1.2)}]
    set lobe_left  [expr {max($lobe_left, $reach + $offset + 0.5)}]
    set lobe_right [expr {max($lobe_right, $spine - $offset + 0.5)}]
}
set min_pitch [expr {$lobe_left + $lobe_right + 1.0}]

set res_fx 0
set order {loadb comb0 comb1 comb2 gap comb3 comb4 comb5 comb6 loada}
set x 0.0
set comb_x {}
foreach name $order {
    if {$name eq "gap"} {
        # The lobe before the gap reaches past its combiner
        set res_fx [lindex [res_size $res_w $res_l [llength $segments]] 0]
        set gap_start $x
        set x_riser [expr {$x - [dict get $comb_info comb2 width] + [dict get $comb_info comb2 x_p]}]
        set gap_x [expr {max($x, $x_riser + $lobe_right + 1.0)}]
        set x [expr {$gap_x + 2 * $res_fx + 9.0}]
        continue
    }
    set info [draw_combiner $name $combiner $x $y_combiner $min_pitch]
    dict set comb_x $name $x
    dict set comb_info $name $info
    set x [expr {$x + [dict get $info width]}]
}
set x_end $x
set width [dict get $comb_info comb0 width]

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

# Rails across the gap
hwire metal2 $gap_start [expr {$gap_x + 2 * $res_fx + 9.0}] $y_vdd_rail 0.8
hwire metal2 $gap_start [expr {$gap_x + 2 * $res_fx + 9.0}] $y_vss_rail 0.8

# ------------------------------------------------------------------------------
# Lobe cells
# ------------------------------------------------------------------------------

set x_left  1e9
set x_right -1e9
foreach n {0 1 2 3 4 5} cell $lobes {
    set tag lobe$n
    set x_riser [expr {[dict get $comb_x comb$n] + [comb comb$n x_p]}]
    lassign $lobe_dev($cell,MS) name d g s b model w l nf
    set xc [expr {$x_riser - [mos_bar_offset $model $w $l $nf]}]
    lassign [dev_size $cell MP] fx_pair
    lassign [dev_size $cell MM] fx_mirror
    lassign [dev_size $cell MS] fx_switch
    set dx [expr {$fx_pair + 1.2}]
    set x_dl [expr {$xc - $dx - $fx_pair - 1.0}]
    set x_dr [expr {$xc + $dx + $fx_pair + 1.0}]
    set x_spine [expr {max($x_dr + 1.2, $xc + $fx_mirror + 1.2, $xc + $fx_switch + 1.2)}]
    set x_left  [expr {min($x_left, $x_dl)}]
    set x_right [expr {max($x_right, $x_dr)}]

    set mp [dev_place $cell MP $tag [expr {$xc - $dx}] $y_pair]
    set mn [dev_place $cell MN $tag [expr {$xc + $dx}] $y_pair]
    set mm [dev_place $cell MM $tag $xc $y_mirror]
    set ms [dev_place $cell MS $tag $xc $y_switch]

    # Pair: sources inward to the tail, drains outward to the out buses.
    # Both risers run up to the top bus, so the two outputs see the same wire.
    set sp [straps $mp 2]
    set sn [straps $mn 2]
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

    # Pair gates up to dp and dn
    foreach dev [list $mp $mn] y_bus [list $y_dp $y_dn] {
        lassign [gate_bar $dev top] x_bar y_pin
        vwire metal2 $x_bar $y_pin [expr {$y_pin + 0.6}] 0.32
        via via2 $x_bar [expr {$y_pin + 0.6}]
        vwire metal3 $x_bar [expr {$y_pin + 0.6}] $y_bus
        via via3 $x_bar $y_bus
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

    # Tail switch: sources to the vss spine, gate down to its combiner's p
    straps_to $ss s $x_spine [lindex [dict get $ms cols] 0]
    lassign [gate_strap $ms bottom] x_bar y_pin
    vwire metal2 $x_bar $y_pin [expr {$y_pin - 0.6}] 0.32
    via via2 $x_bar [expr {$y_pin - 0.6}]
    vwire metal3 $x_bar [expr {$y_pin - 0.6}] [comb comb$n y_p]
    via via2 $x_bar [comb comb$n y_p]

    # Guard rings and sources to the vss spine
    set x_tie [expr {$x_spine - 0.6}]
    foreach dev [list $mp $mn $mm $ms] {
        set y [body_strip $dev $x_tie]
        via via1 $x_tie $y
        hwire metal2 $x_tie $x_spine $y 0.32
        via via2 $x_spine $y
    }
    vwire metal3 $x_spine [expr {$y_pair - $fy_pair}] $y_vss
    via via3 $x_spine $y_vss
}

# ------------------------------------------------------------------------------
# Out load
# ------------------------------------------------------------------------------

set res_cx [expr {$gap_x + $res_fx + 4.0}]
set res_cy [expr {$y_dn + 3.0 + 24.2}]
set res [place_res_array rload $res_w $res_l [llength $segments] $res_cx $res_cy]
set y_top [expr {$res_cy + [dict get $res y_end] - 0.25}]
set y_bot [expr {$res_cy - [dict get $res y_end] + 0.25}]
set xs [dict get $res xs]

# Vias inside the end contacts
foreach xseg $xs {
    foreach y_via [list $y_top $y_bot] {
        rect metal1 [expr {$xseg - 1.5}] [expr {$y_via - 0.2}] [expr {$xseg + 1.5}] [expr {$y_via + 0.2}]
        via via1 [expr {$xseg - 0.8}] $y_via
    }
}

# Top ends to vdd; bottom ends down to the out buses, all risers to the
# lower bus so both sides carry the same wire. Dummies are shorted to vdd.
hwire metal2 [expr {$gap_x + 1.0}] [expr {[lindex $xs end] + 1.2}] $y_top 0.5
foreach xseg $xs net $segments {
    set x_riser [expr {$xseg + 0.8}]
    hwire metal2 [expr {$xseg - 0.8}] $x_riser $y_bot 0.4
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

set x_bus_left  [expr {min($x_left, [dict get $comb_x comb0]) - 1.0}]
set x_bus_right [expr {max($x_right, [dict get $comb_x comb5] + $width) + 1.0}]
foreach y [list $y_dp $y_dn $y_outp $y_outn $y_vbias] {
    hwire metal4 $x_bus_left $x_bus_right $y 0.5
}
hwire metal4 0.0 $x_end $y_vss 1.0

# vdd from the out load's top down to the combiners' vdd rail, vss from the
# lobes' bus to the combiners' vss rail
set x_vdd [expr {$gap_x + 1.0}]
set x_vss [expr {$gap_x + 2 * $res_fx + 7.0}]
vwire metal3 $x_vdd $y_vdd_rail $y_top 1.0
via via2 $x_vdd $y_top
via via2 $x_vdd $y_vdd_rail
vwire metal3 $x_vss $y_vss_rail $res_cy 1.0
via via2 $x_vss $y_vss_rail
via via3 $x_vss $y_vss

# Out load's guard ring to vss along its right side
set x_ring [expr {$res_cx + [dict get $res fx]}]
rect viali [expr {$x_ring - 0.085}] [expr {$res_cy - 5.0}] [expr {$x_ring + 0.085}] [expr {$res_cy + 5.0}]
vwire metal1 $x_ring [expr {$res_cy - 5.0}] [expr {$res_cy + 5.0}] 0.29
hwire metal1 $x_ring [expr {$x_vss - 0.6}] $res_cy 0.29
via via1 [expr {$x_vss - 0.6}] $res_cy
hwire metal2 [expr {$x_vss - 0.6}] $x_vss $res_cy 0.32
via via2 $x_vss $res_cy

paint_vias

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

set x_mid [expr {($x_bus_left + $x_bus_right) / 2.0}]
label_port dp    metal4 $x_bus_left $y_dp
label_port dn    metal4 $x_bus_left $y_dn
label_port outp  metal4 $x_bus_right $y_outp
label_port outn  metal4 $x_bus_right $y_outn
label_port vbias metal4 $x_bus_left $y_vbias
label_port vss   metal4 0.2 $y_vss
label_port vdd   metal3 $x_vdd [expr {$y_dn + 1.5}]

select top cell
writeall force
gds write core
puts "core drawn: [box values]"
quit -noprompt
