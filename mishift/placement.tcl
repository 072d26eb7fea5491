proc layout::finger_width {device} {
    return [expr {[dict get $device w] / [dict get $device ng]}]
}

# nets along a device: a g b g a ...
proc layout::sequence {device first} {
    set a [dict get $device $first]
    set b [dict get $device [expr {$first eq "s" ? "d" : "s"}]]
    set nets [list $a]
    for {set finger 0} {$finger < [dict get $device ng]} {incr finger} {
        lappend nets [dict get $device g] [expr {$finger % 2 ? $a : $b}]
    }
    return $nets
}

proc layout::ends {device} {
    set nets [sequence $device s]
    return [list [lindex $nets 0] [lindex $nets end]]
}

# chains of {device first-terminal}
# A chain starts on the side of its first device that gives it a partner, or
# with an order file, the side that makes the longer chain.
proc layout::chains {devices {mixed 0}} {
    variable ordered
    set remaining $devices
    set chains {}
    while {[llength $remaining]} {
        set device [lindex $remaining 0]
        set remaining [lrange $remaining 1 end]
        set best {}
        foreach side {s d} {
            lassign [grow $device $side $remaining $mixed] chain left
            if {$best eq "" || [llength $chain] > [llength [lindex $best 0]]} {
                set best [list $chain $left]
            }
            if {!($mixed && $ordered) && [llength $chain] > 1} {
                break
            }
        }
        lassign $best chain remaining
        lappend chains $chain
    }
    return $chains
}

# one chain and the devices left
proc layout::grow {device first remaining mixed} {
    set chain [list [list $device $first]]
    set right [lindex [sequence $device $first] end]
    while {[set index [partner $remaining $right [finger_width $device] $mixed]] >= 0} {
        set next [lindex $remaining $index]
        set remaining [lreplace $remaining $index $index]
        set side [expr {[lindex [sequence $next s] 0] eq $right ? "s" : "d"}]
        lappend chain [list $next $side]
        set right [lindex [sequence $next $side] end]
    }
    return [list $chain $remaining]
}

proc layout::reverse {chain} {
    set result {}
    foreach link [lreverse $chain] {
        lassign $link device side
        if {[dict get $device ng] % 2} {
            set side [expr {$side eq "s" ? "d" : "s"}]
        }
        lappend result [list $device $side]
    }
    return $result
}

proc layout::right_net {chain} {
    lassign [lindex $chain end] device side
    return [lindex [sequence $device $side] end]
}

proc layout::left_net {chain} {
    lassign [lindex $chain 0] device side
    return [lindex [sequence $device $side] 0]
}

# next device of a chain
# A cell with an order file takes the next device of its order when that has
# the net on either side, whatever its width, where widths may mix, so that
# the file names the chains.
proc layout::partner {devices net width mixed} {
    variable ordered
    set other -1
    set index 0
    if {$mixed && $ordered} {
        set next [lindex $devices 0]
        return [expr {[llength $devices] && $net in [list [dict get $next s] [dict get $next d]] ? 0 : -1}]
    }
    foreach device $devices {
        if {$net in [ends $device]} {
            if {[finger_width $device] == $width} {
                return $index
            }
            if {$mixed && $other < 0} {
                set other $index
            }
        }
        incr index
    }
    return $other
}

# contact and gate columns
proc layout::columns {chain x pitch_command} {
    set columns {}
    set first 1
    foreach link $chain {
        lassign $link device side
        set nets [sequence $device $side]
        if {$first} {
            lappend columns [list contact $x [lindex $nets 0] $device]
            set first 0
        }
        set length [dict get $device l]
        set pitch [{*}$pitch_command $length]
        foreach {gate net} [lrange $nets 1 end] {
            lappend columns [list gate [expr {$x + $pitch / 2}] $gate $device]
            incr x $pitch
            lappend columns [list contact $x $net $device]
        }
    }
    return $columns
}

proc layout::least_pitch {length} {
    return [template::snap [expr {$length + 2 * [rule Cnt_f] + [rule Cnt_a]}]]
}

proc layout::track_pitch {length} {
    set site [template::get site_width]
    set least [expr {$length + 2 * [rule Cnt_f] + [rule Cnt_a]}]
    return [expr {int(ceil(double($least) / $site)) * $site}]
}

proc layout::band_limits {kind} {
    if {$kind eq "n"} {
        return [template::get ngate]
    }
    return [template::get pgate]
}

# permutation by its index
proc layout::permutation {items index} {
    set count [llength $items]
    set place 1
    for {set i 2} {$i < $count} {incr i} {
        set place [expr {$place * $i}]
    }
    set result {}
    for {set left [expr {$count - 1}]} {$left > 0} {incr left -1} {
        set pick [expr {$index / $place}]
        set index [expr {$index % $place}]
        set place [expr {$place / $left}]
        lappend result [lindex $items $pick]
        set items [lreplace $items $pick $pick]
    }
    return [concat $result $items]
}

# orders times end-for-end turns
proc layout::arrangements {count} {
    return [expr {[factorial $count] * (1 << $count)}]
}

proc layout::factorial {count} {
    set product 1
    for {set i 2} {$i <= $count} {incr i} {
        set product [expr {$product * $i}]
    }
    return $product
}

# one arrangement of the chains
proc layout::arrange {chains arrangement {keep_right ""}} {
    set count [llength $chains]
    set orders [factorial $count]
    set order [permutation [lsearch -all $chains *] [expr {$arrangement % $orders}]]
    set mask [expr {$arrangement / $orders}]
    set result [lmap index $order {lindex $chains $index}]
    if {$keep_right ne "" && $count && [right_net [lindex $result end]] ne $keep_right &&
        [left_net [lindex $result end]] eq $keep_right} {
        lset result end [reverse [lindex $result end]]
    }
    for {set i 0} {$i < $count} {incr i} {
        if {$mask & (1 << $i)} {
            lset result $i [reverse [lindex $result $i]]
        }
    }
    return $result
}

proc layout::band_chains {devices} {
    set mixed 1
    foreach device $devices {
        set length [dict get $device l]
        if {$length < [rule Cnt_a] + 2 * [rule Cnt_d] ||
            [track_pitch $length] < $length + 2 * ([rule Gat_d] + [rule Cnt_c]) + [rule Cnt_a]} {
            set mixed 0
        }
    }
    return [chains $devices $mixed]
}

# band columns and its last track
proc layout::band_columns {chains first_track} {
    set site [template::get site_width]
    set gap_tracks [expr {int(ceil(double(2 * [template::size diffusion_half] + [rule Act_b]) / $site))}]
    set track $first_track
    set last_track $first_track
    set placed {}
    foreach chain $chains {
        set columns [columns $chain [track_x $track] track_pitch]
        lappend placed $columns
        set last_track [expr {([lindex $columns end 1] - [template::get track_offset]) / $site}]
        set track [expr {$last_track + $gap_tracks}]
    }
    return [list $placed $last_track]
}

proc layout::draw_band {chains kind first_track} {
    set limits [band_limits $kind]
    lassign [band_columns $chains $first_track] placed last_track
    foreach columns $placed {
        if {$kind eq "n"} {
            draw_chain $columns n hv [lindex $limits 0] bottom up down
        } else {
            draw_chain $columns p hv [lindex $limits 1] top down up
        }
    }
    return $last_track
}

# device at index first
proc layout::first {devices index} {
    if {$index == 0} {
        return $devices
    }
    return [linsert [lreplace $devices $index $index] 0 [lindex $devices $index]]
}

# narrower, less wiring, tried first
proc layout::better {score other} {
    lassign $score width wiring index
    lassign $other other_width other_wiring other_index
    return [expr {$width < $other_width || ($width == $other_width &&
        ($wiring < $other_wiring || ($wiring == $other_wiring && $index < $other_index)))}]
}

# placements at one distance
# The bands weigh twice as much as the pocket, because the pocket decides
# whether a cell routes and the bands mostly how long its wires are.
proc layout::placements {sizes distance {weights ""}} {
    variable placement_weights
    if {$weights eq ""} {
        set weights $placement_weights
    }
    if {![llength $sizes]} {
        return [expr {$distance == 0 ? [list {}] : {}}]
    }
    set result {}
    set size [lindex $sizes 0]
    set weight [lindex $weights 0]
    for {set index 0} {$index < $size && $index * $weight <= $distance} {incr index} {
        foreach rest [placements [lrange $sizes 1 end] [expr {$distance - $index * $weight}] [lrange $weights 1 end]] {
            lappend result [linsert $rest 0 $index]
        }
    }
    return $result
}

# one placement without its wiring
# Returns 0 where the PMOS band's shifted start would widen the cell or
# there is nothing to shift.
proc layout::place {devices lv hn hp placement spare} {
    variable width
    lassign $placement pocket_n pocket_p band_n band_p shift n_first p_first
    set site [template::get site_width]
    set first_n 1
    set pocket_right 0
    if {[llength $lv]} {
        set pocket_right [draw_pocket $lv [list $pocket_n $pocket_p]]
        set clear [expr {$pocket_right + [rule TGO_b] + max([rule TGO_a] + [template::size diffusion_half], \
            [rule TGO_c] - [rule Cnt_f] - [template::size contact_half])}]
        set first_n [expr {int(ceil(double($clear - [template::get track_offset]) / $site))}]
    }
    set n_chains [arrange [band_chains [first $hn $n_first]] $band_n]
    set p_chains [arrange [band_chains [first $hp $p_first]] $band_p]
    set last 0
    set n_last $first_n
    if {[llength $n_chains]} {
        set n_last [draw_band $n_chains n $first_n]
        set last $n_last
    }
    if {[llength $p_chains]} {
        set p_tracks [expr {[lindex [band_columns $p_chains 1] 1] - 1}]
        set start [lindex [list 1 $first_n [expr {max(1, $n_last - $p_tracks)}]] $shift]
        if {$shift && ($start == 1 || $start + $p_tracks > max($n_last, 1 + $p_tracks))} {
            return 0
        }
        set last [expr {max($last, [draw_band $p_chains p $start])}]
    } elseif {$shift} {
        return 0
    }
    set sites [expr {[llength $devices] ? $last + 2 + $spare : [dict get $layout::frame sites]}]
    if {$pocket_right} {
        set sites [expr {max($sites, int(ceil(double($pocket_right + [template::get pocket_margin]) / $site)))}]
    }
    set width [expr {$sites * $site}]
    if {[dict get $layout::frame ties]} {
        check_tie_area $width
    }
    if {$width > [template::get widest_cell]} {
        error "layout: the cell would be [template::um $width] um wide,\
            more than the widest cell of [template::um [template::get widest_cell]] um"
    }
    draw_frame
    return 1
}

# Every placement that the count allows is drawn first, without its wiring.
# They are then routed narrowest first and in rising order of a bound that
# their wiring cannot be under, and the search stops where that bound
# passes the best wiring found, so it keeps what routing every one of them
# would keep: the narrowest, then the least wiring, then the first.
proc layout::search {cell devices} {
    set lv [lmap device $devices {expr {[dict get $device flavour] eq "lv" ? $device : [continue]}}]
    set hn [lmap device $devices {expr {[dict get $device flavour] eq "hv" && [dict get $device kind] eq "n" ? $device : [continue]}}]
    set hp [lmap device $devices {expr {[dict get $device flavour] eq "hv" && [dict get $device kind] eq "p" ? $device : [continue]}}]
    set sizes [search_sizes $lv $hn $hp]
    set first_error ""

    # then once with a spare track
    foreach spare {0 1} {
        lassign [draw_placements $devices $lv $hn $hp $sizes $spare] drawn errors
        report "[expr {[llength $drawn] + [dict size $errors]}] placements[expr {$spare ? " with a spare track" : ""}],\
            [llength $drawn] drawn and [dict size $errors] refused"
        lassign [route_best $cell $drawn errors] best
        if {$best ne ""} {
            return $best
        }
        if {$first_error eq "" && [dict size $errors]} {
            set first_error [dict get $errors [lindex [lsort -integer [dict keys $errors]] 0]]
        }
    }
    error [expr {$first_error eq "" ? "layout: no placement was tried" : $first_error}]
}

# placements drawn, errors by count
proc layout::draw_placements {devices lv hn hp sizes spare} {
    variable placements_tried
    variable placement_weights
    set farthest 0
    foreach size $sizes weight $placement_weights {
        incr farthest [expr {($size - 1) * $weight}]
    }
    set drawn {}
    set errors {}
    set count 0
    for {set distance 0} {$distance <= $farthest && $count < $placements_tried} {incr distance} {
        foreach placement [placements $sizes $distance] {
            if {$count >= $placements_tried} {
                break
            }
            reset
            if {[catch {place $devices $lv $hn $hp $placement $spare} result]} {
                dict set errors $count $result
                incr count
            } elseif {$result} {
                lappend drawn [list $count [snapshot]]
                incr count
            }
        }
    }
    list $drawn $errors
}

# choices of each part of a placement
proc layout::search_sizes {lv hn hp} {
    variable ordered
    if {$ordered} {
        return {1 1 1 1 3 1 1}
    }
    set ln [lmap device $lv {expr {[dict get $device kind] eq "n" ? $device : [continue]}}]
    set lp [lmap device $lv {expr {[dict get $device kind] eq "p" ? $device : [continue]}}]
    list [arrangements [llength [chains $ln]]] [arrangements [llength [chains $lp]]] \
        [arrangements [llength [band_chains $hn]]] [arrangements [llength [band_chains $hp]]] 3 \
        [expr {max(1, [llength $hn])}] [expr {max(1, [llength $hp])}]
}

# what a placement has drawn
proc layout::snapshot {} {
    variable drawing
    lmap name $drawing {set layout::$name}
}

proc layout::restore {state} {
    variable drawing
    foreach name $drawing value $state {
        set layout::$name $value
    }
    variable drawn {}
    variable bins {}
}

# best placement that routes
proc layout::route_best {cell drawn errorsVar} {
    upvar 1 $errorsVar errors
    variable labels
    set ranked {}
    foreach entry $drawn {
        lassign $entry index state
        restore $state
        lappend ranked [list $layout::width [wiring_bound] $index $state]
    }
    set ranked [lsort -integer -index 0 [lsort -integer -index 1 [lsort -integer -index 2 $ranked]]]
    set best {}
    set routed 0
    set dropped 0
    set failed 0
    foreach entry $ranked {
        lassign $entry width bound index state
        if {$best ne "" && ![better [list $width $bound $index] $best]} {
            break
        }
        restore $state
        set ceiling ""
        if {$best ne ""} {
            lassign $best best_width best_wiring best_index
            set ceiling [expr {$index > $best_index ? $best_wiring : $best_wiring + 1}]
        }
        if {[catch {
            if {[route $ceiling]} {
                label_ports [dict get $cell ports] [dict get $cell spelling]
            }
        } message]} {
            dict set errors $index $message
            incr failed
            continue
        }
        if {![llength $labels]} {
            incr dropped
            continue
        }
        incr routed
        set score [list $width [wiring] $index]
        if {$best eq "" || [better $score $best]} {
            set best [concat $score [list [snapshot]]]
        }
    }
    report "$routed routed in full, $dropped dropped once their wiring passed the best, $failed failed to route,\
        [expr {[llength $ranked] - $routed - $dropped - $failed}] left by the bound"
    if {$best eq ""} {
        return {}
    }
    return [list [lindex $best 3]]
}
