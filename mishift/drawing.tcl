# one contact cut
proc layout::contact {layer x y} {
    set half [template::size contact_half]
    add $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# contact centres over an Activ span
proc layout::contact_rows {bottom top} {
    set size [rule Cnt_a]
    set pitch [template::size contact_pitch]
    set room [expr {$top - $bottom - 2 * [rule Cnt_c] - $size}]
    if {$room < 0} {
        error "layout: Activ of [template::um [expr {$top - $bottom}]] um is too narrow for a contact"
    }
    set count [expr {$room / $pitch + 1}]
    set first [expr {($bottom + $top - ($count - 1) * $pitch) / 2}]
    set rows {}
    for {set i 0} {$i < $count} {incr i} {
        lappend rows [expr {$first + $i * $pitch}]
    }
    return $rows
}

# Metal1 grown to M1.d
proc layout::min_length {bottom top direction} {
    set least [template::size m1_least_length]
    if {$top - $bottom >= $least} {
        return [list $bottom $top]
    }
    if {$direction eq "up"} {
        return [list $bottom [expr {$bottom + $least}]]
    }
    return [list [expr {$top - $least}] $top]
}

proc layout::span {edge align width} {
    if {$align eq "bottom"} {
        return [list $edge [expr {$edge + $width}]]
    }
    return [list [expr {$edge - $width}] $edge]
}

# Each contact column is as wide as its wider neighbour and steps its
# Activ down Gat.d clear of a narrower gate.
proc layout::draw_chain {columns kind flavour edge align gate_side supply_side} {
    set half [template::size diffusion_half]
    set diffusion [devices::get $kind $flavour diffusion]
    set contact [devices::get $kind $flavour contact]
    set contact_half [template::size contact_half]
    set endcap [rule M1_c1]
    set count [llength $columns]
    set neighbour_gap {}
    for {set i 1} {$i < $count} {incr i 2} {
        set pitch [expr {[lindex $columns $i+1 1] - [lindex $columns $i-1 1]}]
        lappend neighbour_gap [expr {$pitch / 2 - [rule M1_a]}]
    }
    set neighbour_gap [tcl::mathfunc::min {*}$neighbour_gap]
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $columns $i] type x net device
        if {$type eq "gate"} {
            set width [finger_width $device]
            lassign [span $edge $align $width] bottom top
            add $diffusion [lindex $columns $i-1 1] $bottom [lindex $columns $i+1 1] $top
            draw_gate $x $net [dict get $device name] [dict get $device l] $bottom $top $gate_side $neighbour_gap
            continue
        }
        set left [expr {$x - $half}]
        set right [expr {$x + $half}]
        set width 0
        foreach side {-1 1} {
            set gate [lindex $columns [expr {$i + $side}]]
            if {$gate ne ""} {
                set width [expr {max($width, [finger_width [lindex $gate 3]])}]
            }
        }
        foreach side {-1 1} {
            set gate [lindex $columns [expr {$i + $side}]]
            if {$gate eq "" || [finger_width [lindex $gate 3]] == $width} {
                continue
            }
            set clear [expr {[lindex $gate 1] - $side * ([dict get [lindex $gate 3] l] / 2 + [rule Gat_d])}]
            if {$side < 0} {
                set left $clear
            } else {
                set right $clear
            }
            if {abs($clear - $x) < $contact_half + [rule Cnt_c]} {
                error "layout: no room to step the Activ beside [dict get [lindex $gate 3] name]"
            }
        }
        lassign [span $edge $align $width] bottom top
        add $diffusion $left $bottom $right $top
        set rows [contact_rows $bottom $top]
        foreach y $rows {
            contact $contact $x $y
        }
        set stretch $gate_side
        if {$neighbour_gap < [rule M1_b]} {
            set stretch [expr {$gate_side eq "up" ? "down" : "up"}]
        }
        set stripe_bottom [expr {[lindex $rows 0] - $contact_half - $endcap}]
        set stripe_top [expr {[lindex $rows end] + $contact_half + $endcap}]
        draw_terminal $x $net $stripe_bottom $stripe_top $kind $flavour $supply_side $stretch
    }
}

proc layout::draw_terminal {x net bottom top kind flavour supply_side stretch} {
    variable supplies
    set half [template::size metal_half]
    set rail [devices::rail $kind $flavour]
    if {$net in $supplies && $net ne $rail} {
        error "layout: $net on a [string toupper $flavour] [string toupper $kind]MOS diffusion is not drawn"
    }
    if {$net eq $rail && $rail ne "VDDL"} {
        if {$supply_side eq "down"} {
            add m1 [expr {$x - $half}] 0 [expr {$x + $half}] $top $net
        } else {
            add m1 [expr {$x - $half}] $bottom [expr {$x + $half}] [template::get row_height] $net
        }
        return
    }
    lassign [min_length $bottom $top $stretch] bottom top
    add m1 [expr {$x - $half}] $bottom [expr {$x + $half}] $top $net
    pin $net $x $bottom $top contact
}

# gate and its poly contact
proc layout::draw_gate {x net device length bottom top side neighbour_gap} {
    set contact_half [template::size contact_half]
    set pad_half [expr {$contact_half + [rule Cnt_d]}]
    set endcap [rule Gat_c]
    set metal_half [template::size metal_half]
    set metal_end [expr {$contact_half + [rule M1_c1]}]
    set offset [expr {[rule Cnt_e] + $contact_half}]
    if {$neighbour_gap < [rule M1_b]} {
        set offset [expr {max($offset, [rule M1_b] - [rule Cnt_c] + [rule M1_c1] + $metal_end)}]
    }
    set poly_half [expr {max($length / 2, $pad_half)}]
    if {$side eq "up"} {
        set y [expr {$top + $offset}]
        add poly [expr {$x - $length / 2}] [expr {$bottom - $endcap}] \
            [expr {$x + $length - $length / 2}] $y
    } else {
        set y [expr {$bottom - $offset}]
        add poly [expr {$x - $length / 2}] $y [expr {$x + $length - $length / 2}] \
            [expr {$top + $endcap}]
    }
    add poly [expr {$x - $poly_half}] [expr {$y - $pad_half}] [expr {$x + $poly_half}] [expr {$y + $pad_half}]
    contact pc $x $y
    set grow [expr {$neighbour_gap < [rule M1_b] ? "away" : "over"}]
    set direction [expr {($side eq "up") == ($grow eq "away") ? "up" : "down"}]
    lassign [min_length [expr {$y - $metal_end}] [expr {$y + $metal_end}] $direction] low high
    add m1 [expr {$x - $metal_half}] $low [expr {$x + $metal_half}] $high $net
    pin $net $x $low $high gate $device
}

proc layout::via_stack {x y net} {
    set via_half [template::size via_half]
    set m1_half [template::size pad_half]
    set m1_end [template::size pad_end]
    set m2_half [template::size m2_half]
    set m2_end [expr {max([template::size m2_end], [template::size m2_least_length] / 2)}]
    add m1 [expr {$x - $m1_half}] [expr {$y - $m1_end}] [expr {$x + $m1_half}] [expr {$y + $m1_end}] $net
    add v1 [expr {$x - $via_half}] [expr {$y - $via_half}] [expr {$x + $via_half}] [expr {$y + $via_half}] $net
    add m2 [expr {$x - $m2_end}] [expr {$y - $m2_half}] [expr {$x + $m2_end}] [expr {$y + $m2_half}] $net
    add v2 [expr {$x - $via_half}] [expr {$y - $via_half}] [expr {$x + $via_half}] [expr {$y + $via_half}] $net
}

proc layout::draw_frame {} {
    variable width
    variable frame
    set height [template::get row_height]
    if {[dict get $frame ties]} {
        draw_ties
    }
    lassign [template::get well_tie] well_low well_high
    set enclosure [rule NW_e1]
    add nwell [expr {-$enclosure}] [template::get nwell_bottom] \
        [expr {$width + $enclosure}] [expr {$well_high + $enclosure}]
    lassign [template::get vss_rail] low high
    add m1 0 $low $width $high VSS
    lassign [template::get vddh_rail] low high
    add m1 0 $low $width $high VDDH
    lassign [template::get vddl_rail] low high
    add m3 0 $low $width $high VDDL
}

# substrate and well ties
proc layout::draw_ties {} {
    variable width
    lassign [template::get substrate_tie] tie_low tie_high
    lassign [template::get well_tie] well_low well_high
    add hvpsd 0 $tie_low $width $tie_high
    add hvnsd 0 $well_low $width $well_high
    set tie_y [expr {($tie_low + $tie_high) / 2}]
    set well_y [expr {($well_low + $well_high) / 2}]
    set track 0
    while {[set x [track_x $track]] < $width} {
        contact hvpsc $x $tie_y
        contact hvnsc $x $well_y
        incr track
    }
}
