namespace eval layout {
    variable row_sets_per_net 3000
    variable coupling_weight 4
    variable blocking_weight 4200
    variable scarce_rows 3
}

proc layout::route {{ceiling ""}} {
    variable pins
    variable shapes
    variable metal
    set skip {VDDH VSS}
    if {[route_vddl_gates]} {
        lappend skip VDDL
    }
    set nets {}
    dict for {net list} $pins {
        if {$net in $skip || [llength $list] < 2} {
            continue
        }
        set xs [lsort -unique -integer [lmap pin $list {lindex $pin 0}]]
        lappend nets [list $net [llength $xs] [expr {[lindex $xs end] - [lindex $xs 0]}]]
    }
    set order [lmap entry [lsort -integer -decreasing -index 2 [lsort -integer -decreasing -index 1 $nets]] {
        lindex $entry 0
    }]
    set saved [list $shapes $metal]
    demand $order
    set tried {}
    while 1 {
        set failed [route_in_order $order $ceiling]
        if {$failed eq ""} {
            break
        }
        if {$failed eq "-"} {
            return 0
        }
        lassign $saved shapes metal
        variable drawn {}
        variable bins {}
        lappend tried $order
        set order [linsert [lsearch -all -inline -not -exact $order $failed] 0 $failed]
        if {$order in $tried} {
            route_failure $failed
        }
    }
    route_rail_gates VSS
    route_rail_gates VDDH
    return 1
}

# demand for each row
proc layout::demand {nets} {
    variable scarce_rows
    variable pins
    variable demand {}
    set sizes [wire_sizes]
    foreach net $nets {
        dict for {unit rows} [reach $net [units [dict get $pins $net]] $sizes] {
            set x [lindex [split $unit /] 0]
            if {[dict size $rows] > $scarce_rows} {
                continue
            }
            set share [expr {1.0 / max(1, [dict size $rows])}]
            foreach y [dict keys $rows] {
                dict lappend demand $y [list $x $net $share]
            }
        }
    }
}

# other nets' columns under a row
proc layout::blocking {net rect} {
    variable demand
    variable blocking_weight
    lassign $rect left bottom right top
    set y [expr {($bottom + $top) / 2}]
    if {![dict exists $demand $y]} {
        return 0
    }
    set cost 0.0
    foreach entry [dict get $demand $y] {
        lassign $entry x owner share
        if {$owner ne $net && $x > $left && $x < $right} {
            set cost [expr {$cost + $blocking_weight * $share}]
        }
    }
    return [expr {int($cost)}]
}

# the net that failed, "" or "-"
# "-" says that the wiring can no longer come under the ceiling.
proc layout::route_in_order {order ceiling} {
    variable pins
    variable supplies
    set bounds {}
    foreach net $order {
        dict set bounds $net [expr {$net in $supplies ? 0 : [net_bound [dict get $pins $net]]}]
    }
    set left [tcl::mathop::+ 0 {*}[dict values $bounds]]
    foreach net $order {
        set list [dict get $pins $net]
        incr left [expr {-[dict get $bounds $net]}]
        if {[llength [lsort -unique [lmap pin $list {lindex $pin 0}]]] > 1 || ![join_column $net]} {
            if {![route_rows $net $list]} {
                return $net
            }
        }
        if {$ceiling ne "" && [wiring] + $left >= $ceiling} {
            return -
        }
    }
    return ""
}

proc layout::route_failure {net} {
    variable pins
    set gates [lmap pin [dict get $pins $net] {
        expr {[lindex $pin 3] eq "gate" ? [lindex $pin 4] : [continue]}
    }]
    if {$net eq "VDDL" && [llength $gates]} {
        error "routing: no free Metal2 rows join the gate of [join $gates {, }] to VDDL"
    }
    error "routing: no free Metal2 rows for net $net"
}

proc layout::commit {net rects} {
    foreach rect $rects {
        lassign $rect layer box
        add $layer {*}$box $net
    }
}

# wire sizes
proc layout::wire_sizes {} {
    dict create \
        via_half [template::size via_half] \
        pad_half [template::size pad_half] \
        pad_end [template::size pad_end] \
        m2_half [template::size m2_half] \
        m2_end [template::size m2_end] \
        metal_half [template::size metal_half]
}

# column stripe, pads and vias
# A column is remembered until Metal1 or Via1 is added near it.
proc layout::column_rects {net x pins rows sizes {among ""}} {
    variable drawn
    set rows [lsort -unique -integer $rows]
    set key [list $net $pins $rows]
    if {![dict exists $drawn $x $key]} {
        dict set drawn $x $key [draw_column $net $x $pins $rows $sizes $among]
    }
    return [dict get $drawn $x $key]
}

# columns a new shape comes near
proc layout::forget_columns {x0 x1} {
    variable drawn
    set reach [expr {[template::size pad_half] + max([lindex [spacing m1] 1], [lindex [spacing v1] 1])}]
    foreach x [dict keys $drawn] {
        if {$x0 < $x + $reach && $x1 > $x - $reach} {
            dict unset drawn $x
        }
    }
}

proc layout::draw_column {net x pins rows sizes among} {
    dict with sizes {}
    if {$among eq ""} {
        set among [nearby $x $sizes]
    }
    set low [expr {[tcl::mathfunc::min {*}$rows] - $pad_end}]
    set high [expr {[tcl::mathfunc::max {*}$rows] + $pad_end}]
    foreach pin $pins {
        set low [expr {min($low, [lindex $pin 1])}]
        set high [expr {max($high, [lindex $pin 2])}]
    }
    set stripe [list [expr {$x - $metal_half}] $low [expr {$x + $metal_half}] $high]
    if {[clash m1 $stripe $net "" [dict get $among m1]] ne ""} {
        return ""
    }
    set rects [list [list m1 $stripe]]
    set own {}
    foreach y $rows {
        set pad [list [expr {$x - $pad_half}] [expr {$y - $pad_end}] [expr {$x + $pad_half}] [expr {$y + $pad_end}]]
        set via [list [expr {$x - $via_half}] [expr {$y - $via_half}] [expr {$x + $via_half}] [expr {$y + $via_half}]]
        if {[clash m1 $pad $net -net [dict get $among m1]] ne "" ||
            [clash v1 $via $net "" [dict get $among v1]] ne ""} {
            return ""
        }
        set fills [fills $pad $net [concat [dict get $among m1] $own]]
        if {$fills eq "-"} {
            return ""
        }
        foreach fill $fills {
            if {[clash m1 $fill $net -net [dict get $among m1]] ne ""} {
                return ""
            }
            lappend rects [list m1 $fill]
        }
        lappend rects [list m1 $pad] [list v1 $via]
        lappend own [concat $pad [list $net]]
    }
    return $rects
}

# notch fills beside a via pad
# Returns "-" where the pad and a shape of its net only face each other
# across a corner, which no fill closes.
proc layout::fills {pad net among} {
    lassign $pad px0 py0 px1 py1
    set fills {}
    foreach other $among {
        lassign $other x0 y0 x1 y1 owner
        if {$owner ne $net} {
            continue
        }
        set dx [expr {max($x0 - $px1, $px0 - $x1)}]
        set dy [expr {max($y0 - $py1, $py0 - $y1)}]
        set apart [expr {max($dx, $dy)}]
        if {$apart <= 0 || $apart >= [least m1 $other]} {
            continue
        }
        if {$dx < 0} {
            lappend fills [list [expr {max($x0, $px0)}] [expr {min($y1, $py1)}] [expr {min($x1, $px1)}] [expr {max($y0, $py0)}]]
        } elseif {$dy < 0} {
            lappend fills [list [expr {min($x1, $px1)}] [expr {max($y0, $py0)}] [expr {max($x0, $px0)}] [expr {min($y1, $py1)}]]
        } else {
            return -
        }
    }
    return $fills
}

# shapes near a column
proc layout::nearby {x sizes} {
    set pad_half [dict get $sizes pad_half]
    set via_half [dict get $sizes via_half]
    return [dict create m1 [near m1 [expr {$x - $pad_half}] [expr {$x + $pad_half}]] \
        v1 [near v1 [expr {$x - $via_half}] [expr {$x + $via_half}]]]
}

# Metal2 of a row
proc layout::row_rect {net y xs sizes} {
    dict with sizes {}
    set left [expr {[tcl::mathfunc::min {*}$xs] - $m2_end}]
    set right [expr {[tcl::mathfunc::max {*}$xs] + $m2_end}]
    set short [expr {[template::size m2_least_length] - ($right - $left)}]
    if {$short > 0} {
        set left [expr {$left - [template::snap [expr {($short + 1) / 2}]]}]
        set right [expr {$right + [template::snap [expr {($short + 1) / 2}]]}]
    }
    set rect [list $left [expr {$y - $m2_half}] $right [expr {$y + $m2_half}]]
    if {[clash m2 $rect $net] ne ""} {
        return ""
    }
    return $rect
}

# run beside a partner's Metal2
proc layout::coupling {net rect} {
    variable metal
    variable partners
    variable coupling_weight
    if {![dict exists $partners $net] || ![dict exists $metal m2]} {
        return 0
    }
    lassign $rect left bottom right top
    set y [expr {($bottom + $top) / 2}]
    set cost 0
    foreach other [dict get $metal m2] {
        lassign $other x0 y0 x1 y1 owner
        if {$owner in [dict get $partners $net] && abs(($y0 + $y1) / 2 - $y) <= [template::get pin_pitch]} {
            incr cost [expr {$coupling_weight * max(0, min($x1, $right) - max($x0, $left))}]
        }
    }
    return $cost
}

# rows each unit reaches
proc layout::reach {net units sizes {nearby ""}} {
    set reach {}
    dict for {unit list} $units {
        set x [lindex [split $unit /] 0]
        dict set reach $unit {}
        set among [expr {[dict exists $nearby $x] ? [dict get $nearby $x] : [nearby $x $sizes]}]
        if {![dict exists $among blocks]} {
            dict set among blocks [stripe_blocks $net $x [dict get $among m1]]
        }
        set pad_end [dict get $sizes pad_end]
        set low [tcl::mathfunc::min {*}[lmap pin $list {lindex $pin 1}]]
        set high [tcl::mathfunc::max {*}[lmap pin $list {lindex $pin 2}]]
        foreach y [rows] {
            if {[blocked [dict get $among blocks] [expr {min($low, $y - $pad_end)}] [expr {max($high, $y + $pad_end)}]] ||
                [column_rects $net $x $list [list $y] $sizes $among] eq ""} {
                continue
            }
            set run 0
            foreach pin $list {
                incr run [expr {max(0, $y - [lindex $pin 2], [lindex $pin 1] - $y)}]
            }
            dict set reach $unit $y $run
        }
    }
    return $reach
}

# pins in units of one column
# Pins more than a row pitch apart form two units, so that the gates of an
# NMOS and a PMOS in one column may go to different rows.
proc layout::units {list} {
    set columns {}
    foreach pin $list {
        dict lappend columns [lindex $pin 0] $pin
    }
    set units {}
    dict for {x pins} $columns {
        set index 0
        set high ""
        foreach pin [lsort -integer -index 1 $pins] {
            if {$high ne "" && [lindex $pin 1] - $high > [template::get pin_pitch]} {
                incr index
            }
            dict lappend units $x/$index $pin
            set high [expr {$high eq "" ? [lindex $pin 2] : max($high, [lindex $pin 2])}]
        }
    }
    return $units
}

# cheapest set of one to three rows
# Sets are drawn in rising order of a bound that their cost cannot be under,
# and the search stops where the bound reaches the best cost, so it keeps
# the set, and the first of equal sets, that drawing every set would keep.
# A search cut short by the count fails.
proc layout::route_rows {net list} {
    variable row_sets_per_net
    set sizes [wire_sizes]
    set units [units $list]
    set xs [lsort -unique -integer [lmap unit [dict keys $units] {lindex [split $unit /] 0}]]
    set nearby {}
    set tracks [lmap x [inner_tracks] {expr {$x in $xs ? [continue] : $x}}]
    foreach x [concat $xs $tracks] {
        set around [nearby $x $sizes]
        dict set around blocks [stripe_blocks $net $x [dict get $around m1]]
        dict set nearby $x $around
    }
    set reach [reach $net $units $sizes $nearby]
    set joints {}
    set usable [lsort -integer -unique [concat {*}[lmap {unit rows} $reach {dict keys $rows}]]]
    set drawn_sets 0
    set parts {}
    set best {}
    foreach group {{1 2} 3} {
        set bounded {}
        set index 0
        foreach size $group {
            foreach set [row_sets $usable $size] {
                set assigned [assign $units $reach $set]
                if {$assigned ne ""} {
                    set bound [set_bound $net $units $assigned $set $sizes parts]
                    if {$bound ne ""} {
                        lappend bounded [list $bound $index $set $assigned]
                    }
                }
                incr index
            }
        }
        set best_index ""
        foreach entry [lsort -integer -index 0 [lsort -integer -index 1 $bounded]] {
            lassign $entry bound index set assigned
            if {$best ne "" && ($bound > [lindex $best 0] || ($bound == [lindex $best 0] && $index > $best_index))} {
                break
            }
            if {[incr drawn_sets] > $row_sets_per_net} {
                return 0
            }
            set option [row_set $net $units $assigned $set [concat $xs $tracks] $sizes $nearby joints]
            if {$option eq ""} {
                continue
            }
            if {$best eq "" || [lindex $option 0] < [lindex $best 0] ||
                ([lindex $option 0] == [lindex $best 0] && $index < $best_index)} {
                set best $option
                set best_index $index
            }
        }
        if {$best ne ""} {
            break
        }
    }
    if {$best eq ""} {
        return 0
    }
    commit $net [lindex $best 1]
    return 1
}

# least cost of a row set, or "" where a row takes no unit
proc layout::set_bound {net units assigned set sizes partsVar} {
    upvar 1 $partsVar parts
    lassign $assigned on bound
    set spans {}
    dict for {unit y} $on {
        dict lappend spans $y [lindex [split $unit /] 0]
    }
    if {[dict size $spans] < [llength $set]} {
        return ""
    }
    foreach low [lrange $set 0 end-1] high [lrange $set 1 end] {
        if {![dict exists $parts joint $low $high]} {
            dict set parts joint $low $high [expr {$high - $low - [covered $units $low $high]}]
        }
        incr bound [dict get $parts joint $low $high]
    }
    set end [dict get $sizes m2_end]
    set half [dict get $sizes m2_half]
    dict for {y xs} $spans {
        set left [expr {[tcl::mathfunc::min {*}$xs] - $end}]
        set right [expr {[tcl::mathfunc::max {*}$xs] + $end}]
        if {![dict exists $parts row $y $left $right]} {
            set rect [list $left [expr {$y - $half}] $right [expr {$y + $half}]]
            dict set parts row $y $left $right [expr {max($right - $left, [template::size m2_least_length]) +
                [coupling $net $rect] + [blocking $net $rect]}]
        }
        incr bound [dict get $parts row $y $left $right]
    }
    return $bound
}

# sets of size rows
proc layout::row_sets {rows size} {
    if {$size == 0} {
        return [list {}]
    }
    set sets {}
    for {set i 0} {$i <= [llength $rows] - $size} {incr i} {
        foreach rest [row_sets [lrange $rows $i+1 end] [expr {$size - 1}]] {
            lappend sets [linsert $rest 0 [lindex $rows $i]]
        }
    }
    return $sets
}

# one row set drawn
proc layout::row_set {net units assigned set candidates sizes nearby jointsVar} {
    upvar 1 $jointsVar joints
    lassign $assigned on cost
    set row_xs {}
    foreach y $set {
        dict set row_xs $y [lmap {unit y_on} $on {expr {$y_on == $y ? [lindex [split $unit /] 0] : [continue]}}]
    }

    # joints between neighbouring rows
    set items {}
    dict for {unit y} $on {
        dict lappend items [lindex [split $unit /] 0] [list [dict get $units $unit] [list $y]]
    }
    foreach low [lrange $set 0 end-1] high [lrange $set 1 end] {
        set xs [concat [dict get $row_xs $low] [dict get $row_xs $high]]
        set left [tcl::mathfunc::min {*}$xs]
        set right [tcl::mathfunc::max {*}$xs]
        set found [joint $net $low $high $left $right $candidates $sizes $nearby joints]
        if {$found eq ""} {
            return ""
        }
        dict lappend items $found [list {} [list $low $high]]
        dict lappend row_xs $low $found
        dict lappend row_xs $high $found
        set cover [column_cover $units $low $high]
        set covered [expr {[dict exists $cover $found] ? [dict get $cover $found] : 0}]
        incr cost [expr {max(0, $high - $low - $covered) + [outside $left $right $found]}]
    }

    set rects [column_stripes $net $items $sizes $nearby]
    if {$rects eq "-"} {
        return ""
    }
    foreach y $set {
        set rect [row_rect $net $y [dict get $row_xs $y] $sizes]
        if {$rect eq ""} {
            return ""
        }
        lappend rects [list m2 $rect]
        incr cost [expr {[lindex $rect 2] - [lindex $rect 0] + [coupling $net $rect] + [blocking $net $rect]}]
    }
    return [list $cost $rects]
}

# each unit on its nearest row
proc layout::assign {units reach set} {
    set cost 0
    set on {}
    dict for {unit list} $units {
        set choice ""
        foreach y $set {
            if {[dict exists $reach $unit $y] && ($choice eq "" || [dict get $reach $unit $y] < [dict get $reach $unit $choice])} {
                set choice $y
            }
        }
        if {$choice eq ""} {
            return ""
        }
        dict set on $unit $choice
        incr cost [dict get $reach $unit $choice]
    }
    list $on $cost
}

# column stripes, close ones merged
proc layout::column_stripes {net items sizes nearby} {
    lassign [spacing m1] space
    set pad_end [dict get $sizes pad_end]
    set columns {}
    dict for {x list} $items {
        set spans {}
        foreach item $list {
            lassign $item pins rows
            set bottom [expr {[tcl::mathfunc::min {*}$rows] - $pad_end}]
            set top [expr {[tcl::mathfunc::max {*}$rows] + $pad_end}]
            foreach pin $pins {
                set bottom [expr {min($bottom, [lindex $pin 1])}]
                set top [expr {max($top, [lindex $pin 2])}]
            }
            lappend spans [list $bottom $top $pins $rows]
        }
        set merged {}
        foreach span [lsort -integer -index 0 $spans] {
            lassign $span bottom top pins rows
            if {[llength $merged] && $bottom < [lindex $merged end 1] + $space} {
                lassign [lindex $merged end] last_bottom last_top last_pins last_rows
                lset merged end [list $last_bottom [expr {max($top, $last_top)}] \
                    [concat $last_pins $pins] [concat $last_rows $rows]]
            } else {
                lappend merged $span
            }
        }
        foreach span $merged {
            lassign $span - - pins rows
            set column [column_rects $net $x $pins $rows $sizes [dict get $nearby $x]]
            if {$column eq ""} {
                return -
            }
            lappend columns [list $x $column]
        }
    }
    if {[crowded $net $columns]} {
        return -
    }
    return [concat {*}[lmap column $columns {lindex $column 1}]]
}

# whether columns of one route come too close
# Each column is tested against what is drawn, and the columns of a route
# are drawn together, so they are tested against each other here.
proc layout::crowded {net columns} {
    set reach [expr {2 * ([template::size pad_half] + max([lindex [spacing m1] 1], [lindex [spacing v1] 1]))}]
    set count [llength $columns]
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $columns $i] x rects
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            lassign [lindex $columns $j] other_x other_rects
            if {abs($x - $other_x) >= $reach} {
                continue
            }
            foreach rect $rects {
                lassign $rect layer box
                set among [lmap other $other_rects {
                    expr {[lindex $other 0] eq $layer ? [concat [lindex $other 1] [list $net]] : [continue]}
                }]
                if {[clash $layer $box $net "" $among] ne ""} {
                    return 1
                }
            }
        }
    }
    return 0
}

# most of a joint one column covers
proc layout::covered {units low high} {
    tcl::mathfunc::max 0 {*}[dict values [column_cover $units $low $high]]
}

# how much of low to high the pins of each column cover
proc layout::column_cover {units low high} {
    set cover {}
    dict for {unit list} $units {
        set x [lindex [split $unit /] 0]
        set sum [expr {[dict exists $cover $x] ? [dict get $cover $x] : 0}]
        foreach pin $list {
            incr sum [expr {max(0, min($high, [lindex $pin 2]) - max($low, [lindex $pin 1]))}]
        }
        dict set cover $x $sum
    }
    return $cover
}

# nearest free joint
proc layout::joint {net low high left right candidates sizes nearby jointsVar} {
    upvar 1 $jointsVar joints
    set key [list $low $high $left $right]
    if {[dict exists $joints $key]} {
        return [dict get $joints $key]
    }
    set pad_end [dict get $sizes pad_end]
    set found ""
    set nearest [lmap x $candidates {list [expr {max(0, $left - $x, $x - $right)}] $x}]
    foreach x [lmap entry [lsort -integer -index 0 $nearest] {lindex $entry 1}] {
        if {[blocked [dict get $nearby $x blocks] [expr {$low - $pad_end}] [expr {$high + $pad_end}]]} {
            continue
        }
        if {[column_rects $net $x {} [list $low $high] $sizes [dict get $nearby $x]] ne ""} {
            set found $x
            break
        }
    }
    dict set joints $key $found
    return $found
}

# spans a stripe cannot cross
proc layout::stripe_blocks {net x among} {
    set half [template::size metal_half]
    set blocks {}
    foreach other $among {
        lassign $other x0 y0 x1 y1 owner
        if {$owner eq $net} {
            continue
        }
        set least [least m1 $other]
        if {max($x0 - $x - $half, $x - $half - $x1) < $least} {
            lappend blocks [list [expr {$y0 - $least}] [expr {$y1 + $least}]]
        }
    }
    return $blocks
}

proc layout::blocked {blocks low high} {
    foreach block $blocks {
        if {$low < [lindex $block 1] && $high > [lindex $block 0]} {
            return 1
        }
    }
    return 0
}

proc layout::outside {left right x} {
    return [expr {max(0, $left - $x, $x - $right)}]
}

# latch partners
# Two nets are partners where each gates the other's drain or source in two
# devices of one kind and flavour, as in a cross-coupled pair.
proc layout::find_partners {devices} {
    variable supplies
    set partners {}
    foreach one $devices {
        foreach other $devices {
            set a [dict get $one g]
            set b [dict get $other g]
            if {$a eq $b || $a in $supplies || $b in $supplies ||
                [dict get $one kind] ne [dict get $other kind] ||
                [dict get $one flavour] ne [dict get $other flavour]} {
                continue
            }
            if {$b in [list [dict get $one d] [dict get $one s]] &&
                $a in [list [dict get $other d] [dict get $other s]]} {
                dict lappend partners $a $b
            }
        }
    }
    dict for {net list} $partners {
        dict set partners $net [lsort -unique $list]
    }
    return $partners
}

# tracks for joints and drops
# The two edge tracks are left out, where a Via1 pad's Metal2 would come
# within Mn.b of an abutted cell's.
proc layout::inner_tracks {} {
    variable width
    set tracks {}
    for {set track 1} {[track_x [expr {$track + 1}]] < $width} {incr track} {
        lappend tracks [track_x $track]
    }
    return $tracks
}

# gates on VSS and VDDH
proc layout::route_rail_gates {net} {
    variable pins
    variable width
    if {![dict exists $pins $net]} {
        return
    }
    set half [template::size metal_half]
    set edge [expr {$net eq "VSS" ? 0 : [template::get row_height]}]
    set tracks [inner_tracks]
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

# gates on VDDL without a pocket
# A cell with no pocket has no VDDL tie, so its VDDL gates take the Metal2
# row under the VDDL rail and a Via2 up to it.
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
    set via_half [template::size via_half]
    add v2 [expr {$x - $via_half}] [expr {$y - $via_half}] [expr {$x + $via_half}] [expr {$y + $via_half}] VDDL
    return 1
}

# one column joined on Metal1
proc layout::join_column {net} {
    variable pins
    set list [dict get $pins $net]
    set x [lindex $list 0 0]
    set low [tcl::mathfunc::min {*}[lmap pin $list {lindex $pin 1}]]
    set high [tcl::mathfunc::max {*}[lmap pin $list {lindex $pin 2}]]
    set half [template::size metal_half]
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
    set sizes [wire_sizes]
    set columns {}
    foreach pin $list {
        dict lappend columns [lindex $pin 0] $pin
    }
    set best {}
    foreach y $rows {
        set rect [row_rect $net $y [dict keys $columns] $sizes]
        if {$rect eq ""} {
            continue
        }
        set cost 0
        set drops {}
        dict for {x list} $columns {
            set column [column_rects $net $x $list [list $y] $sizes]
            if {$column eq ""} {
                set drops {}
                break
            }
            lappend drops [list $x $column]
            foreach pin $list {
                incr cost [expr {max(0, $y - [lindex $pin 2], [lindex $pin 1] - $y)}]
            }
        }
        if {![llength $drops] || [crowded $net $drops]} {
            continue
        }
        if {$best eq "" || $cost < [lindex $best 0]} {
            set best [list $cost [concat [list [list m2 $rect]] {*}[lmap drop $drops {lindex $drop 1}]]]
        }
    }
    if {$best eq ""} {
        return 0
    }
    commit $net [lindex $best 1]
    return 1
}

# least wiring of a placement
proc layout::wiring_bound {} {
    variable pins
    variable supplies
    set bound [wiring]
    dict for {net list} $pins {
        if {$net ni $supplies} {
            incr bound [net_bound $list]
        }
    }
    return $bound
}

# least wiring a net adds
# What is added is joined and only Metal1 runs upright, so it takes at
# least the height from the lowest to the highest pin, less the Metal2 of
# three rows.
proc layout::net_bound {list} {
    if {[llength $list] < 2} {
        return 0
    }
    set sizes [wire_sizes]
    set over 0
    dict for {unit unit_pins} [units $list] {
        incr over [expr {[tcl::mathfunc::max {*}[lmap pin $unit_pins {lindex $pin 2}]] -
            [tcl::mathfunc::min {*}[lmap pin $unit_pins {lindex $pin 1}]]}]
    }
    set height [expr {[tcl::mathfunc::max {*}[lmap pin $list {lindex $pin 2}]] -
        [tcl::mathfunc::min {*}[lmap pin $list {lindex $pin 1}]] - 6 * [dict get $sizes m2_half]}]
    set bound [expr {max($over, $height)}]
    set xs [lsort -unique -integer [lmap pin $list {lindex $pin 0}]]
    if {[llength $xs] > 1} {
        set pad [expr {2 * max([dict get $sizes pad_half], [dict get $sizes pad_end])}]
        set ends [expr {2 * [dict get $sizes m2_end]}]
        incr bound [expr {[llength $xs] * $pad + max([lindex $xs end] - [lindex $xs 0] + $ends, [template::size m2_least_length])}]
    }
    return $bound
}
