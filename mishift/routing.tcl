# routing: each net on one Metal2 row, reached by Metal1 in its columns

proc layout::route {} {
    variable pins
    set skip {VDDH VSS}
    if {[route_vddl_gates]} {
        lappend skip VDDL
    }
    set nets {}
    dict for {net list} $pins {
        if {$net in $skip} {
            continue
        }
        set xs [lsort -unique -integer [lmap pin $list {lindex $pin 0}]]
        lappend nets [list $net [llength $xs] [expr {[lindex $xs end] - [lindex $xs 0]}]]
    }
    set nets [lsort -integer -decreasing -index 2 [lsort -integer -decreasing -index 1 $nets]]
    foreach entry $nets {
        lassign $entry net columns span
        if {[llength [dict get $pins $net]] < 2} {
            continue
        }
        if {$columns == 1 && [join_column $net]} {
            continue
        }
        if {![route_net $net]} {
            set gates [lmap pin [dict get $pins $net] {
                expr {[lindex $pin 3] eq "gate" ? [lindex $pin 4] : [continue]}
            }]
            if {$net eq "VDDL" && [llength $gates]} {
                error "routing: no free Metal2 row joins the gate of [join $gates {, }] to VDDL"
            }
            error "routing: no free Metal2 row for net $net"
        }
    }
    route_rail_gates VSS
    route_rail_gates VDDH
}

# gates on VSS and VDDH, in their own column where it is free, else over a
# Metal2 row to a drop onto the rail in the nearest free track
proc layout::route_rail_gates {net} {
    variable pins
    variable width
    if {![dict exists $pins $net]} {
        return
    }
    set half [expr {[rule M1_a] / 2}]
    set edge [expr {$net eq "VSS" ? 0 : [template::get row_height]}]
    set tracks {}
    for {set track 0} {[track_x $track] < $width} {incr track} {
        lappend tracks [track_x $track]
    }
    foreach pin [dict get $pins $net] {
        lassign $pin x low high kind device
        if {$kind ne "gate"} {
            continue
        }
        set rect [list [expr {$x - $half}] [expr {min($low, $edge)}] [expr {$x + $half}] [expr {max($high, $edge)}]]
        if {[clash m1 $rect $net] eq ""} {
            add m1 {*}$rect $net
            continue
        }
        set done 0
        foreach drop [lsort -integer -command [list layout::nearer $x] $tracks] {
            if {[route_net $net [list $pin [list $drop $edge $edge drop]]]} {
                set done 1
                break
            }
        }
        if {!$done} {
            error "routing: the gate of $device is on $net, and neither Metal1 nor a Metal2 row reaches the $net rail"
        }
    }
}

proc layout::nearer {x a b} {
    return [expr {abs($a - $x) - abs($b - $x)}]
}

# gates on VDDL in a cell with no pocket, and so no VDDL tie, take the
# Metal2 row under the VDDL rail and a Via2 up to it
proc layout::route_vddl_gates {} {
    variable pins
    if {![dict exists $pins VDDL]} {
        return 0
    }
    set list [dict get $pins VDDL]
    if {[lsearch -index 3 $list contact] >= 0} {
        return 0
    }
    set y [template::vddl_centre]
    if {![route_net VDDL $list [list $y]]} {
        error "routing: the gates on VDDL ([join [lmap pin $list {lindex $pin 4}] {, }]) cannot reach\
            the Metal2 row under the VDDL rail"
    }
    set x [lindex [lsort -integer [lmap pin $list {lindex $pin 0}]] 0]
    set via_half [expr {[rule V1_a] / 2}]
    add v2 [expr {$x - $via_half}] [expr {$y - $via_half}] [expr {$x + $via_half}] [expr {$y + $via_half}] VDDL
    return 1
}

# pins of one net in one column, joined straight on Metal1 when nothing is between
proc layout::join_column {net} {
    variable pins
    set list [dict get $pins $net]
    set x [lindex $list 0 0]
    set low [tcl::mathfunc::min {*}[lmap pin $list {lindex $pin 1}]]
    set high [tcl::mathfunc::max {*}[lmap pin $list {lindex $pin 2}]]
    set half [expr {[rule M1_a] / 2}]
    set rect [list [expr {$x - $half}] $low [expr {$x + $half}] $high]
    if {[clash m1 $rect $net] ne ""} {
        return 0
    }
    add m1 {*}$rect $net
    return 1
}

proc layout::rows {} {
    lassign [template::get pin_rows] low high
    set rows {}
    for {set y $low} {$y <= $high} {incr y [template::get pin_pitch]} {
        lappend rows $y
    }
    return $rows
}

proc layout::route_net {net {list ""} {rows ""}} {
    variable pins
    if {$list eq ""} {
        set list [dict get $pins $net]
    }
    if {$rows eq ""} {
        set rows [rows]
    }
    set via_half [expr {[rule V1_a] / 2}]
    set pad_half [expr {$via_half + [rule V1_c]}]
    set pad_end [expr {$via_half + [rule V1_c1]}]
    set m2_half [expr {$via_half + [rule Mn_c]}]
    set m2_end [expr {$via_half + [rule Vn_c1]}]
    set metal_half [expr {[rule M1_a] / 2}]
    set xs [lsort -integer [lmap pin $list {lindex $pin 0}]]
    set best {}
    foreach y $rows {
        set cost 0
        set rects {}
        set ok 1
        set m2_left [expr {[lindex $xs 0] - $m2_end}]
        set m2_right [expr {[lindex $xs end] + $m2_end}]
        set short [expr {[m2_least_length] - ($m2_right - $m2_left)}]
        if {$short > 0} {
            set m2_left [expr {$m2_left - [snap [expr {($short + 1) / 2}]]}]
            set m2_right [expr {$m2_right + [snap [expr {($short + 1) / 2}]]}]
        }
        set m2 [list $m2_left [expr {$y - $m2_half}] $m2_right [expr {$y + $m2_half}]]
        if {[clash m2 $m2 $net] ne ""} {
            continue
        }
        foreach x [lsort -unique -integer $xs] {
            set mine [lsearch -all -inline -index 0 $list $x]
            set low [expr {$y - $pad_end}]
            set high [expr {$y + $pad_end}]
            foreach pin $mine {
                set low [expr {min($low, [lindex $pin 1])}]
                set high [expr {max($high, [lindex $pin 2])}]
                incr cost [expr {max(0, $y - [lindex $pin 2], [lindex $pin 1] - $y)}]
            }
            set stripe [list [expr {$x - $metal_half}] $low [expr {$x + $metal_half}] $high]
            set pad [list [expr {$x - $pad_half}] [expr {$y - $pad_end}] [expr {$x + $pad_half}] [expr {$y + $pad_end}]]
            set via [list [expr {$x - $via_half}] [expr {$y - $via_half}] [expr {$x + $via_half}] [expr {$y + $via_half}]]
            if {[clash m1 $stripe $net] ne "" || [clash m1 $pad $net] ne "" || [clash v1 $via $net] ne ""} {
                set ok 0
                break
            }
            lappend rects [list m1 $stripe] [list m1 $pad] [list v1 $via]
        }
        if {!$ok} {
            continue
        }
        if {$best eq "" || $cost < [lindex $best 0]} {
            set best [list $cost [linsert $rects 0 [list m2 $m2]]]
        }
    }
    if {$best eq ""} {
        return 0
    }
    foreach rect [lindex $best 1] {
        lassign $rect layer box
        add $layer {*}$box $net
    }
    return 1
}
