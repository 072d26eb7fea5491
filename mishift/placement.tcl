# devices and chains

proc layout::finger_width {device} {
    return [expr {[dict get $device w] / [dict get $device ng]}]
}

# nets along a device from one end: a g b g a ...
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

# devices in order, chained where a diffusion net is shared, preferring equal
# finger widths; each chain is a list of {device first-terminal}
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

# a chain from device on the side first, and the devices left over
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

# the first device with an end on net, of the same finger width if there is one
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

# contact and gate columns of a chain from x, with a pitch function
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
    return [snap [expr {$length + 2 * [rule Cnt_f] + [rule Cnt_a]}]]
}

proc layout::track_pitch {length} {
    set site [template::get site_width]
    set least [expr {$length + 2 * [rule Cnt_f] + [rule Cnt_a]}]
    return [expr {int(ceil(double($least) / $site)) * $site}]
}

proc layout::diffusion_half {} {
    return [expr {[rule Cnt_a] / 2 + [rule Cnt_c]}]
}

# the hv bands

proc layout::band_limits {kind} {
    if {$kind eq "n"} {
        return [template::get ngate]
    }
    return [template::get pgate]
}

# every order of a list, the given order first
proc layout::permutations {items} {
    if {[llength $items] <= 1} {
        return [list $items]
    }
    set result {}
    for {set i 0} {$i < [llength $items]} {incr i} {
        foreach rest [permutations [lreplace $items $i $i]] {
            lappend result [linsert $rest 0 [lindex $items $i]]
        }
    }
    return $result
}

# how many arrangements arrange takes for count chains
proc layout::arrangements {count} {
    set orders 1
    for {set i 2} {$i <= $count} {incr i} {
        set orders [expr {$orders * $i}]
    }
    return [expr {$orders * (1 << $count)}]
}

# chains in one of their orders, each turned end for end where the mask
# says; arrangement 0 leaves them as found
proc layout::arrange {chains arrangement {keep_right ""}} {
    set count [llength $chains]
    set orders [permutations [lsearch -all $chains *]]
    set order [lindex $orders [expr {$arrangement % [llength $orders]}]]
    set mask [expr {$arrangement / [llength $orders]}]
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

# contact and gate columns of each chain of a band from first_track, chains
# apart by Act.b, and the last track that the band takes
proc layout::band_columns {chains first_track} {
    set site [template::get site_width]
    set gap_tracks [expr {int(ceil(double(2 * [diffusion_half] + [rule Act_b]) / $site))}]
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
