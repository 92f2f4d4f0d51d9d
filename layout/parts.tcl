# ==============================================================================
# parts.tcl             devices, vias and wires of the drawn core
# ==============================================================================

# Magic's internal grid at magscale 1 2
set grid 0.005

# Wire and via sizes (um)
set strap_h   0.40
set line_w    0.20
set pitch     1.00
set via_pads  {via1 {0.26 0.26 0.32} via2 {0.28 0.28 0.40} via3 {0.32 0.32 0.44}}
set via_metal {via1 {metal1 metal2} via2 {metal2 metal3} via3 {metal3 metal4}}
set pending_vias {}

proc iu {x} {
    return [expr {round($x / $::grid)}]
}

proc on_grid {x} {
    return [expr {round($x / $::grid) * $::grid}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [iu [expr {min($x1, $x2)}]] [iu [expr {min($y1, $y2)}]] \
        [iu [expr {max($x1, $x2)}]] [iu [expr {max($y1, $y2)}]]
    paint $layer
}

proc hwire {layer x1 x2 y {width 0.44}} {
    lassign [list [on_grid $x1] [on_grid $x2] [on_grid $y]] x1 x2 y
    set h [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - $h}] [expr {$y - $h}] [expr {max($x1, $x2) + $h}] [expr {$y + $h}]
}

proc vwire {layer x y1 y2 {width 0.44}} {
    lassign [list [on_grid $x] [on_grid $y1] [on_grid $y2]] x y1 y2
    set h [expr {$width / 2.0}]
    rect $layer [expr {$x - $h}] [expr {min($y1, $y2) - $h}] [expr {$x + $h}] [expr {max($y1, $y2) + $h}]
}

# Cuts go in last, since later wires painted over a contact can split it.
proc via {type x y} {
    lassign [list [on_grid $x] [on_grid $y]] x y
    lassign [dict get $::via_pads $type] cw ch metal
    foreach layer [dict get $::via_metal $type] {
        rect $layer [expr {$x - $metal / 2}] [expr {$y - $metal / 2}] [expr {$x + $metal / 2}] [expr {$y + $metal / 2}]
    }
    lappend ::pending_vias [list $type [expr {$x - $cw / 2}] [expr {$y - $ch / 2}] [expr {$x + $cw / 2}] [expr {$y + $ch / 2}]]
}

proc paint_vias {} {
    foreach item $::pending_vias {
        rect {*}$item
    }
    set ::pending_vias {}
}

proc label_port {name layer x y} {
    box values [iu $x] [iu $y] [iu $x] [iu $y]
    label $name center $layer
}

# ------------------------------------------------------------------------------
# Kit devices
# ------------------------------------------------------------------------------

# Contacts of a generated cell, read back from its saved view
proc cell_contacts {def} {
    writeall force $def
    set fh [open $def.mag r]
    set section ""
    set rects {}
    while {[gets $fh line] >= 0} {
        if {[regexp {^<< (\S+) >>} $line -> section]} {
            continue
        }
        if {$section eq "viali" && [regexp {^rect (\S+) (\S+) (\S+) (\S+)} $line -> x1 y1 x2 y2]} {
            lappend rects [list [expr {$x1 * $::grid}] [expr {$y1 * $::grid}] \
                [expr {$x2 * $::grid}] [expr {$y2 * $::grid}]]
        }
    }
    close $fh
    return $rects
}

proc place_cell {def name cx cy} {
    box values 0 0 0 0
    getcell $def child 0 0 parent [iu $cx] [iu $cy]
    identify $name
    select clear
}

# Generated cells, one for each size, with their contacts
proc mos_def {model w l nf} {
    set key "$model $w $l $nf"
    if {![info exists ::mos_defs($key)]} {
        set def [magic::gencell_makecell sky130::$model w $w l $l nf $nf]
        set ::mos_defs($key) [list $def [cell_contacts $def]]
    }
    return $::mos_defs($key)
}

proc mos_size {model w l nf} {
    lassign [mos_def $model $w $l $nf] def contacts
    lassign [cellname list property $def FIXED_BBOX] fx1 fy1 fx2 fy2
    return [list [expr {$fx2 * $::grid}] [expr {$fy2 * $::grid}]]
}

# Gate pin of a device relative to its centre (gate_bar)
proc mos_bar_offset {model w l nf} {
    if {$nf == 1} {
        return 0.0
    }
    lassign [mos_def $model $w $l $nf] def contacts
    set x_min 1e9
    foreach r $contacts {
        lassign $r x1 y1 x2 y2
        if {abs($y1 + $y2) < 0.1} {
            set x_min [expr {min($x_min, ($x1 + $x2) / 2.0)}]
        }
    }
    return [expr {$x_min - 0.515}]
}

# A transistor of the kit placed at (cx, cy), its geometry returned as a dict.
# Columns alternate source (even) and drain (odd) from the left.
proc place_mos {name model w l nf cx cy} {
    lassign [mos_def $model $w $l $nf] def contacts
    place_cell $def $name $cx $cy
    lassign [mos_size $model $w $l $nf] fx fy
    set cols {}
    set top {}
    set bottom {}
    set col_y 0
    foreach r $contacts {
        lassign $r x1 y1 x2 y2
        set xm [expr {($x1 + $x2) / 2.0}]
        set ym [expr {($y1 + $y2) / 2.0}]
        if {abs($y1 + $y2) < 0.1} {
            lappend cols [expr {$cx + $xm}]
            set col_y $y2
        } elseif {$ym > 0} {
            lappend top [list [expr {$cx + $x1 - 0.06}] [expr {$cx + $x2 + 0.06}] [expr {$cy + $ym}]]
        } else {
            lappend bottom [list [expr {$cx + $x1 - 0.06}] [expr {$cx + $x2 + 0.06}] [expr {$cy + $ym}]]
        }
    }
    return [dict create name $name cx $cx cy $cy fx $fx fy $fy \
        cols [lsort -real $cols] col_y $col_y top $top bottom $bottom]
}

# Gate strips over the contacts at both ends, joined by a bar on the left.
# The bar runs on to a pin above or below the ring and returns its x.
proc gate_bar {dev side} {
    set cy [dict get $dev cy]
    set fy [dict get $dev fy]

    # One finger: its poly joins both contacts, so the pin hangs off one
    if {[llength [dict get $dev cols]] == 2} {
        lassign [lindex [dict get $dev $side] 0] x1 x2 y_pad
        set x_pad [expr {($x1 + $x2) / 2.0}]
        set y_pin [expr {$side eq "top" ? $cy + $fy + 0.5 : $cy - $fy - 0.5}]
        vwire metal1 $x_pad $y_pad $y_pin 0.26
        via via1 $x_pad $y_pin
        # Unused far contact, grown to the metal1 minimum area
        set far [expr {$side eq "top" ? "bottom" : "top"}]
        lassign [lindex [dict get $dev $far] 0] x1 x2 y_far
        set grow [expr {$side eq "top" ? -0.2 : 0.2}]
        rect metal1 $x1 [expr {$y_far - 0.115}] $x2 [expr {$y_far + 0.115}]
        rect metal1 $x1 $y_far $x2 [expr {$y_far + $grow}]
        return [list $x_pad $y_pin]
    }

    lassign [gate_stubs $dev] x_bar ys
    set y_pin [expr {$side eq "top" ? $cy + $fy + 0.5 : $cy - $fy - 0.5}]
    lappend ys $y_pin
    vwire metal1 $x_bar [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys] 0.30
    via via1 $x_bar $y_pin
    return [list $x_bar $y_pin]
}

# Metal1 stubs from the gate contacts at both ends to the bar's column on the
# left. Returns the bar's x and the stubs' heights.
proc gate_stubs {dev} {
    set x_bar [expr {[lindex [dict get $dev cols] 0] - 0.515}]
    set ys {}
    foreach end {top bottom} {
        set pads [dict get $dev $end]
        set x_max -1e9
        foreach p $pads {
            lassign $p x1 x2 y
            set x_max [expr {max($x_max, $x2)}]
        }
        set y [lindex $pads 0 2]
        rect metal1 [expr {$x_bar - 0.15}] [expr {$y - 0.115}] $x_max [expr {$y + 0.115}]
        lappend ys $y
    }
    return [list $x_bar $ys]
}

# Body contact along one side of the guard ring, on metal1 out to x_end
proc body_strip {dev x_end {side bottom}} {
    set cy [dict get $dev cy]
    set fx [dict get $dev fx]
    set fy [dict get $dev fy]
    set cx [dict get $dev cx]
    set x_bar [expr {[lindex [dict get $dev cols] 0] - 0.515}]
    set x1 [expr {$x_bar + 0.15 + 0.35}]
    set y [expr {$side eq "top" ? $cy + $fy : $cy - $fy}]
    rect viali $x1 [expr {$y - 0.085}] [expr {$cx + $fx - 0.2}] [expr {$y + 0.085}]
    hwire metal1 [expr {$x1 + 0.06}] [expr {max($x_end, $cx + $fx - 0.2)}] $y 0.29
    return $y
}

# Metal2 straps over the columns, drains in the upper or lower half and
# sources in the other. Returns the strap heights of each kind. A single
# finger too short for two straps gets one source via at its middle, and its
# drain leaves on metal1 (straps_to).
proc straps {dev pairs {drain high}} {
    set cy [dict get $dev cy]
    set span [expr {2.0 * [dict get $dev col_y]}]
    set slot [expr {$span / (2.0 * $pairs)}]
    set height [expr {min($::strap_h, $slot - 0.16)}]
    set cols [dict get $dev cols]
    if {$height < 0.3 && [llength $cols] == 2} {
        set x [lindex $cols 0]
        rect metal1 [expr {$x - 0.13}] [expr {$cy - 0.16}] [expr {$x + 0.13}] [expr {$cy + 0.16}]
        lappend ::pending_vias [list via1 [expr {$x - 0.13}] [expr {$cy - 0.13}] [expr {$x + 0.13}] [expr {$cy + 0.13}]]
        rect metal2 [expr {$x - 0.16}] [expr {$cy - 0.16}] [expr {$x + 0.16}] [expr {$cy + 0.16}]
        return [dict create s [list $cy] d [list $cy] height 0.32 drain_column [lindex $cols 1]]
    }
    set x1 [expr {[lindex $cols 0] - 0.2}]
    set x2 [expr {[lindex $cols end] + 0.2}]
    set ys {}
    set yd {}
    for {set k 0} {$k < 2 * $pairs} {incr k} {
        set y [on_grid [expr {$cy - $span / 2.0 + ($k + 0.5) * $slot}]]
        set kind [expr {($k < $pairs) == ($drain eq "high") ? 0 : 1}]
        if {$kind == 0} { lappend ys $y } else { lappend yd $y }
        rect metal2 $x1 [expr {$y - $height / 2}] $x2 [expr {$y + $height / 2}]
        for {set i $kind} {$i < [llength $cols]} {incr i 2} {
            set x [lindex $cols $i]
            rect metal1 [expr {$x - 0.13}] [expr {$y - 0.2}] [expr {$x + 0.13}] [expr {$y + 0.2}]
            lappend ::pending_vias [list via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]]
        }
    }
    return [dict create s $ys d $yd height $height]
}

# Straps carried out to a vertical metal3 line at x_line, with a via on each
proc straps_to {strap_info kind x_line x_dev} {
    set height [dict get $strap_info height]
    if {$kind eq "d" && [dict exists $strap_info drain_column]} {
        set y [lindex [dict get $strap_info d] 0]
        set x_via [expr {$x_line + 0.6}]
        hwire metal1 [dict get $strap_info drain_column] $x_via $y 0.23
        via via1 $x_via $y
        hwire metal2 $x_line $x_via $y 0.32
        via via2 $x_line $y
        return
    }
    foreach y [dict get $strap_info $kind] {
        rect metal2 $x_dev [expr {$y - $height / 2}] $x_line [expr {$y + $height / 2}]
        via via2 $x_line $y
    }
}

# Resistor array of the kit, nx segments side by side in one ring. y_end
# is the outer edge of the end contacts.
proc res_def {w l nx} {
    set key "res $w $l $nx"
    if {![info exists ::res_defs($key)]} {
        set def [magic::gencell_makecell sky130::sky130_fd_pr__res_generic_po w $w l $l nx $nx]
        set ::res_defs($key) [list $def [cell_contacts $def]]
    }
    return $::res_defs($key)
}

proc res_size {w l nx} {
    lassign [res_def $w $l $nx] def contacts
    lassign [cellname list property $def FIXED_BBOX] fx1 fy1 fx2 fy2
    return [list [expr {$fx2 * $::grid}] [expr {$fy2 * $::grid}]]
}

proc place_res_array {name w l nx cx cy} {
    lassign [res_def $w $l $nx] def contacts
    place_cell $def $name $cx $cy
    lassign [res_size $w $l $nx] fx fy
    set xs {}
    set y_end 0
    foreach r $contacts {
        lassign $r x1 y1 x2 y2
        if {$y1 > 0} {
            lappend xs [expr {$cx + ($x1 + $x2) / 2.0}]
            set y_end [expr {max($y_end, $y2)}]
        }
    }
    return [dict create cx $cx cy $cy fx $fx fy $fy xs [lsort -real -unique $xs] y_end $y_end]
}

# ------------------------------------------------------------------------------
# Combiner
# ------------------------------------------------------------------------------

# Devices of a cell from its xschem netlist: name d g s b model w l nf
proc read_devices {path} {
    set fh [open $path r]
    set text [string map {"\n+" " "} [read $fh]]
    close $fh
    set devices {}
    foreach line [split $text "\n"] {
        if {![regexp -nocase {^X(M\S*)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__\S+)(.*)$} \
                  $line -> name d g s b model params]} {
            continue
        }
        regexp -nocase {\sW=([0-9.]+)} $params -> w
        regexp -nocase {\sL=([0-9.]+)} $params -> l
        set nf 1
        regexp -nocase {\snf=([0-9]+)} $params -> nf
        set finger [expr {round(double($w) / $nf / $::grid) * $::grid}]
        lappend devices [list $name $d $g $s $b $model $finger $l $nf]
    }
    return $devices
}

# Gate of a multi-finger device on a pulse net. The strips over the end
# contacts are joined on metal2, since gate_bar's metal1 bar runs 0.25 um
# from the first source column along the whole finger and couples to it.
proc gate_strap {dev side} {
    if {[llength [dict get $dev cols]] == 2} {
        return [gate_bar $dev $side]
    }
    set cy [dict get $dev cy]
    set fy [dict get $dev fy]
    lassign [gate_stubs $dev] x_bar ys
    foreach y $ys {
        via via1 $x_bar $y
    }
    set y_pin [expr {$side eq "top" ? $cy + $fy + 0.5 : $cy - $fy - 0.5}]
    lappend ys $y_pin
    vwire metal2 $x_bar [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys] $::line_w
    return [list $x_bar $y_pin]
}

# Metal2 straps at the ends of the columns, the drain at the end toward the
# channel, so the drain lines stay short. A single short finger gets one
# source via and leaves its drain column on metal1 (drain_column), on the
# side given.
proc end_straps {dev inner {drain_side right}} {
    set col_y [dict get $dev col_y]
    set cols [dict get $dev cols]
    if {$col_y < 0.7 && [llength $cols] == 2} {
        set cy [dict get $dev cy]
        lassign [expr {$drain_side eq "right" ? $cols : [lreverse $cols]}] x_s x_d
        rect metal1 [expr {$x_s - 0.13}] [expr {$cy - 0.16}] [expr {$x_s + 0.13}] [expr {$cy + 0.16}]
        lappend ::pending_vias [list via1 [expr {$x_s - 0.13}] [expr {$cy - 0.13}] [expr {$x_s + 0.13}] [expr {$cy + 0.13}]]
        rect metal2 [expr {$x_s - 0.16}] [expr {$cy - 0.16}] [expr {$x_s + 0.16}] [expr {$cy + 0.16}]
        return [dict create s [list $cy] d [list $cy] height 0.32 drain_column $x_d source_column $x_s]
    }
    set cy [dict get $dev cy]
    set sign [expr {$inner eq "bottom" ? -1 : 1}]
    set y_d [on_grid [expr {$cy + $sign * ($col_y - 0.2)}]]
    set y_s [on_grid [expr {$cy - $sign * ($col_y - 0.2)}]]
    foreach y [list $y_s $y_d] kind {0 1} {
        rect metal2 [expr {[lindex $cols 0] - 0.2}] [expr {$y - 0.2}] [expr {[lindex $cols end] + 0.2}] [expr {$y + 0.2}]
        for {set i $kind} {$i < [llength $cols]} {incr i 2} {
            set x [lindex $cols $i]
            rect metal1 [expr {$x - 0.13}] [expr {$y - 0.2}] [expr {$x + 0.13}] [expr {$y + 0.2}]
            lappend ::pending_vias [list via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]]
        }
    }
    return [dict create s [list $y_s] d [list $y_d] height 0.4]
}

# Columns of a combiner in signal order, each a pfet over an nfet with the
# same gate and drain. The chain starts at the gate on b and follows drain
# to gate up to p. A pfet with no such nfet (the keeper) stands after the
# column that drives its drain.
proc combiner_columns {devices} {
    set pfets {}
    set nfets {}
    foreach d $devices {
        if {[string match *pfet* [lindex $d 5]]} { lappend pfets $d } else { lappend nfets $d }
    }
    set pairs {}
    set single {}
    foreach d $pfets {
        set mate {}
        foreach n $nfets {
            if {[lindex $n 2] eq [lindex $d 2] && [lindex $n 1] eq [lindex $d 1]} {
                set mate $n
                break
            }
        }
        if {$mate eq {}} {
            lappend single $d
            continue
        }
        set nfets [lsearch -all -inline -not -exact $nfets $mate]
        lappend pairs [list $d $mate]
    }
    if {[llength $nfets] > 0} {
        error "nfets without a matching pfet: [lmap n $nfets {lindex $n 0}]"
    }

    set columns {}
    set net b
    while {[llength $pairs] > 0} {
        set k [lsearch -index {0 2} -exact $pairs $net]
        if {$k < 0} {
            error "no stage of the combiner has its gate on $net"
        }
        set pair [lindex $pairs $k]
        set pairs [lreplace $pairs $k $k]
        lappend columns $pair
        set net [lindex $pair 0 1]
        foreach d $single {
            if {[lindex $d 1] eq $net} { lappend columns [list $d {}] }
        }
    }
    if {$net ne "p"} {
        error "the combiner's chain ends on $net, not on p"
    }
    return $columns
}

# Draws one combiner from its device list with its left edge at x0 and its
# top at y_top. Stages stand side by side in signal order, pfets over nfets
# with a narrow channel between them that carries the gate straps. Each
# inner net is a metal2 line in the gap after its driving stage, from the
# pfet's drain strap to the nfet's, and a short strap across the channel
# to the next gates. The taps a and b leave on metal3 at the left edge and
# run under the vss rail, p is picked up at the right edge. Returns the
# rails, the levels and the x offsets from x0 of a, b and p.
proc draw_combiner {tag devices x0 y_top {min_width 0}} {
    set columns [combiner_columns $devices]

    # Rows and channel levels
    set fy_p 0
    set fy_n 0
    foreach column $columns {
        foreach d $column {
            if {$d eq {}} { continue }
            lassign $d name dn gn sn bn model w l nf
            set fy [lindex [mos_size $model $w $l $nf] 1]
            if {[string match *pfet* $model]} {
                set fy_p [expr {max($fy_p, $fy)}]
            } else {
                set fy_n [expr {max($fy_n, $fy)}]
            }
        }
    }
    set y_vdd     [expr {$y_top - 0.4}]
    set y_ch_top  [on_grid [expr {$y_vdd - 1.2 - 2 * $fy_p}]]
    set y_gate    [expr {$y_ch_top - 0.95}]
    set y_ch_bot  [expr {$y_ch_top - 1.9}]
    set y_vss     [expr {$y_ch_bot - 2 * $fy_n - 1.2}]
    set y_tap     [expr {$y_vss - 1.2}]

    set x_a [expr {$x0 + 0.4}]
    set x_b [expr {$x0 + 1.3}]
    set x   [expr {$x0 + 2.0}]

    # Drain line of each net (x), the heights it must reach, and the span of
    # each net's gate pins along the channel
    set gutter {}
    set line {}
    set gate [dict create b [list $x_b $x_b]]
    set pending {}
    set drains {}
    set nwell_x {}
    set nwell_y -1e9

    foreach column $columns {
        set fx 0
        foreach d $column {
            if {$d eq {}} { continue }
            lassign $d name dn gn sn bn model w l nf
            set fx [expr {max($fx, [lindex [mos_size $model $w $l $nf] 0])}]
        }
        set cx [expr {$x + $fx}]
        set x_right [expr {$cx + $fx}]

        foreach d $column rail {vdd vss} {
            if {$d eq {}} { continue }
            lassign $d name dn gn sn bn model w l nf
            set pfet [expr {$rail eq "vdd"}]
            set fy [lindex [mos_size $model $w $l $nf] 1]
            set cy [expr {$pfet ? $y_ch_top + $fy : $y_ch_bot - $fy}]
            set y_rail [expr {$pfet ? $y_vdd : $y_vss}]
            set dev [place_mos ${tag}_$name $model $w $l $nf $cx $cy]
            set drain_side [expr {[dict exists $gutter $dn] ? "left" : "right"}]
            set info [end_straps $dev [expr {$pfet ? "bottom" : "top"}] $drain_side]
            set cols [dict get $dev cols]
            if {$pfet} {
                lappend nwell_x [expr {$cx - $fx}] [expr {$cx + $fx}]
                set nwell_y [expr {max($nwell_y, $cy + $fy)}]
            }
            if {$bn ne $rail} {
                error "$name has its body on $bn"
            }

            # Gate across the channel. A gate whose net has no line yet (the
            # keeper's) is reached later from that line on metal3.
            lassign [gate_strap $dev [expr {$pfet ? "bottom" : "top"}]] x_pin y_pin
            if {$gn ne "b" && ![dict exists $gutter $gn]} {
                lappend pending $gn $x_pin $y_pin
            } else {
                vwire metal2 $x_pin $y_pin $y_gate $::line_w
                if {![dict exists $gate $gn]} {
                    dict set gate $gn [list $x_pin $x_pin]
                }
                lassign [dict get $gate $gn] g1 g2
                dict set gate $gn [list [expr {min($g1, $x_pin)}] [expr {max($g2, $x_pin)}]]
            }

            # Drain out to the right, or left to its net's line
            set y_d [lindex [dict get $info d] 0]
            if {$drain_side eq "left"} {
                set x_net [dict get $gutter $dn]
                hwire metal1 [dict get $info drain_column] $x_net $y_d 0.23
                via via1 $x_net $y_d
                dict lappend line $dn $y_d
            } elseif {[dict exists $info drain_column]} {
                set x_d [expr {$x_right + 0.3}]
                hwire metal1 [dict get $info drain_column] $x_d $y_d 0.23
                via via1 $x_d $y_d
                set x_right [expr {$x_d + 0.3}]
                lappend drains $dn $x_d $y_d
            } else {
                lappend drains $dn [expr {[lindex $cols end] + 0.2}] $y_d
            }

            # Source and body to the rail
            set x_s $cx
            set x_body $cx
            if {[dict exists $info drain_column]} {
                set x_s [dict get $info source_column]
                set x_body [expr {$cx + $fx - 0.4}]
            }
            set y_s [lindex [dict get $info s] 0]
            if {$sn eq $rail} {
                hwire metal2 $x_s $x_body $y_s 0.32
                vwire metal2 $x_body $y_s $y_rail 0.32
            } elseif {$sn eq "a" && !$pfet} {
                rect metal2 $x_a [expr {$y_s - 0.2}] [lindex $cols 0] [expr {$y_s + 0.2}]
                via via2 $x_a $y_s
                vwire metal3 $x_a $y_s $y_tap 0.3
            } else {
                error "$name has its source on $sn"
            }
            set y_body [body_strip $dev $x_body [expr {$pfet ? "top" : "bottom"}]]
            via via1 $x_body $y_body
            vwire metal2 $x_body $y_body $y_rail 0.32
        }

        # Drains join on a line in the gap after the column
        set x_line [expr {$x_right + 0.6}]
        foreach {dn x_d y_d} $drains {
            dict set gutter $dn $x_line
            hwire metal2 $x_d $x_line $y_d 0.4
            dict lappend line $dn $y_d
        }
        set x [expr {[llength $drains] > 0 ? $x_line + 0.5 : $x_right + 1.1}]
        set drains {}
    }

    # Gates drawn before their net's line
    foreach {net x_pin y_pin} $pending {
        set x_net [dict get $gutter $net]
        via via2 $x_pin $y_pin
        via via2 $x_net $y_pin
        hwire metal3 $x_net $x_pin $y_pin 0.3
        dict lappend line $net $y_pin
    }

    # Drain lines and gate straps in the channel
    dict for {net x_net} $gutter {
        set ys [concat [dict get $line $net] $y_gate]
        vwire metal2 $x_net [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys] $::line_w
        if {[dict exists $gate $net]} {
            lassign [dict get $gate $net] g1 g2
            hwire metal2 $x_net $g2 $y_gate $::line_w
        }
    }
    lassign [dict get $gate b] g1 g2
    hwire metal2 $x_b $g2 $y_gate $::line_w
    via via2 $x_b $y_gate
    vwire metal3 $x_b $y_gate $y_tap 0.3

    # One well over the pfet row, since the devices' own wells stand closer
    # than the well spacing
    set ex 0.265
    rect nwell [expr {[tcl::mathfunc::min {*}$nwell_x] - $ex}] [expr {$y_ch_top - $ex}] \
        [expr {[tcl::mathfunc::max {*}$nwell_x] + $ex}] [expr {$nwell_y + $ex}]

    set x_p [dict get $gutter p]
    set y_p [tcl::mathfunc::max {*}[dict get $line p]]
    set width [expr {max($x_p + 0.8 - $x0, $min_width)}]

    # Rails over the whole width
    hwire metal2 $x0 [expr {$x0 + $width}] $y_vdd 0.8
    hwire metal2 $x0 [expr {$x0 + $width}] $y_vss 0.8

    return [dict create width $width y_vdd $y_vdd y_vss $y_vss y_tap $y_tap y_gate $y_gate \
        x_a [expr {$x_a - $x0}] x_b [expr {$x_b - $x0}] x_p [expr {$x_p - $x0}] y_p $y_p \
        y_bottom [expr {$y_tap - 0.4}]]
}
