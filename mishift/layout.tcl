# a cell as a list of rectangles in nm; nothing here calls Magic, so the
# same code runs under tclsh in the tests

namespace eval layout {
    variable supplies {VDDH VDDL VSS}
    variable placements_tried 48
    variable placement_weights {1 1 2 2 1 2 2}
    variable ordered 0
    variable unframed {sites 1 ties yes}
    variable frame $unframed
}

foreach part {placement drawing pocket routing} {
    source [file join [file dirname [info script]] $part.tcl]
}

proc layout::reset {} {
    variable shapes {}
    variable metal {}
    variable pins {}
    variable labels {}
    variable width 0
    variable opening {}
    variable partners {}
    variable demand {}
    variable spacing {}
}

layout::reset

proc layout::add {layer x0 y0 x1 y1 {net ""}} {
    variable shapes
    variable metal
    if {$x1 <= $x0 || $y1 <= $y0} {
        error "layout: empty $layer rectangle $x0 $y0 $x1 $y1"
    }
    lappend shapes [list $layer $x0 $y0 $x1 $y1]
    if {$layer in {m1 m2 m3 v1 v2}} {
        dict lappend metal $layer [list $x0 $y0 $x1 $y1 $net]
    }
}

proc layout::pin {net x y0 y1 kind {device ""}} {
    variable pins
    dict lappend pins $net [list $x $y0 $y1 $kind $device]
}

# gap between two rectangles along the axis where they are apart; 0 or less
# when they touch or overlap
proc layout::gap {a b} {
    lassign $a ax0 ay0 ax1 ay1
    lassign $b bx0 by0 bx1 by1
    set dx [expr {max($bx0 - $ax1, $ax0 - $bx1)}]
    set dy [expr {max($by0 - $ay1, $ay0 - $by1)}]
    return [expr {max($dx, $dy)}]
}

# the first shape closer than the rule allows, or ""; shapes of one net may
# touch but never leave a gap under the rule between them, unless same is
# -net, where the caller fills such gaps itself; among, where given, holds
# the only shapes that can come that close
proc layout::clash {layer rect net {same ""} {among -all}} {
    variable metal
    if {$among eq "-all"} {
        if {![dict exists $metal $layer]} {
            return ""
        }
        set among [dict get $metal $layer]
    }
    lassign [spacing $layer] space wide threshold
    lassign $rect ax0 ay0 ax1 ay1
    foreach other $among {
        lassign $other x0 y0 x1 y1 other_net
        set apart [expr {max($x0 - $ax1, $ax0 - $x1, $y0 - $ay1, $ay0 - $y1)}]
        if {$apart >= $wide} {
            continue
        }
        if {$other_net eq $net && ($apart <= 0 || $same eq "-net")} {
            continue
        }
        # the wide-line spacing is kept whatever the parallel run
        set least [expr {min($x1 - $x0, $y1 - $y0) > $threshold ? $wide : $space}]
        if {$apart < $least} {
            return $other
        }
    }
    return ""
}

# least spacing, wide-line spacing and the width that makes a line wide
proc layout::spacing {layer} {
    variable spacing
    if {![dict exists $spacing $layer]} {
        switch -- $layer {
            m1 { dict set spacing m1 [list [rule M1_b] [rule M1_e] [rule M1_e_w]] }
            m2 { dict set spacing m2 [list [rule Mn_b] [rule Mn_e] [rule Mn_e_w]] }
            v1 { dict set spacing v1 [list [rule V1_b] [rule V1_b] 0] }
            default { error "layout: no spacing for $layer" }
        }
    }
    return [dict get $spacing $layer]
}

# shapes of a layer whose x range comes within reach of the band x0 to x1
proc layout::near {layer x0 x1} {
    variable metal
    if {![dict exists $metal $layer]} {
        return {}
    }
    set reach [lindex [spacing $layer] 1]
    set result {}
    foreach other [dict get $metal $layer] {
        if {[lindex $other 0] < $x1 + $reach && [lindex $other 2] > $x0 - $reach} {
            lappend result $other
        }
    }
    return $result
}

proc layout::snap {nm} {
    return [expr {int(ceil($nm / 5.0)) * 5}]
}

proc layout::track_x {track} {
    return [expr {[template::get track_offset] + $track * [template::get site_width]}]
}

# room for each device, checked before anything is drawn
# A SPICE value without a unit is in metres, so l=0.45 asks for a gate 0.45 m
# long and must stop here.

proc layout::room {kind flavour} {
    if {$flavour eq "hv"} {
        lassign [band_limits $kind] low high
        return [expr {$high - $low}]
    }
    if {$kind eq "n"} {
        return [expr {[template::get ngate 1] - [template::get lv_gate_bottom]}]
    }
    return [expr {[template::get lv_nwell_top] - [template::lv_nwell_bottom] - 2 * [rule NW_c]}]
}

proc layout::check_devices {devices} {
    set widest [template::get widest_cell]
    set narrowest [expr {[rule Cnt_a] + 2 * [rule Cnt_c]}]
    foreach device $devices {
        dict with device {}
        set where [expr {$flavour eq "hv" ? "hv [string toupper $kind]MOS band" : "lv pocket"}]
        set wanted [devices::rail $kind $flavour]
        if {$b ne $wanted} {
            error "layout: the body of $name is $b, the template ties it to $wanted"
        }
        set shortest [devices::get $kind $flavour shortest]
        if {$l < [rule $shortest]} {
            error "layout: $name has l = [template::um $l] um, under the\
                [string map {_ .} $shortest] least of [template::um [rule $shortest]] um"
        }
        set pitch [expr {$flavour eq "hv" ? [track_pitch $l] : [least_pitch $l]}]
        if {$ng * $pitch > $widest} {
            error "layout: $name needs [template::um [expr {$ng * $pitch}]] um for its fingers at\
                l = [template::um $l] um, more than the widest cell of [template::um $widest] um\
                (a value without a unit is in metres)"
        }
        set finger [finger_width $device]
        set room [room $kind $flavour]
        if {$finger > $room} {
            error "layout: $name has fingers of [template::um $finger] um,\
                wider than the $where of [template::um $room] um"
        }
        if {$finger < $narrowest} {
            error "layout: $name has fingers of [template::um $finger] um, narrower than a contact\
                needs ([template::um $narrowest] um)"
        }
    }
}

# the whole cell

# a frame file gives a cell without devices its width in sites and says
# whether it has ties; lines of "sites N" and "ties yes|no", # comments
proc layout::read_frame {path} {
    variable unframed
    set frame $unframed
    if {[catch {open $path r} handle]} {
        error "layout: cannot read the frame file $path"
    }
    set text [read $handle]
    close $handle
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim [regsub {#.*} $line {}]]
        if {$line eq ""} {
            continue
        }
        if {[regexp {^sites\s+([1-9][0-9]*)$} $line -> sites]} {
            dict set frame sites $sites
        } elseif {[regexp {^ties\s+(yes|no)$} $line -> ties]} {
            dict set frame ties $ties
        } else {
            error "layout: $path line $number: cannot read '$line'"
        }
    }
    return $frame
}

proc layout::build {cell order {frame {}}} {
    variable width
    variable labels
    variable opening
    variable shapes
    variable metal
    variable pins
    variable placements_tried
    variable placement_weights
    set devices [dict get $cell devices]
    variable ordered [expr {[llength $order] > 0}]
    if {[llength $frame] && [llength $devices]} {
        error "layout: a frame file is for a cell without devices, and [dict get $cell name] has [llength $devices]"
    }
    variable unframed
    set layout::frame [dict merge $unframed $frame]
    if {[llength $order]} {
        set named [lmap device $devices {dict get $device name}]
        foreach name $order {
            if {$name ni $named} {
                error "layout: the order file names $name, which the netlist has not"
            }
        }
        set sorted {}
        foreach name $order {
            lappend sorted [lindex $devices [lsearch $named $name]]
        }
        foreach device $devices {
            if {[dict get $device name] ni $order} {
                lappend sorted $device
            }
        }
        set devices $sorted
    }
    check_devices $devices
    set lv [lmap device $devices {expr {[dict get $device flavour] eq "lv" ? $device : [continue]}}]
    set hn [lmap device $devices {expr {[dict get $device flavour] eq "hv" && [dict get $device kind] eq "n" ? $device : [continue]}}]
    set hp [lmap device $devices {expr {[dict get $device flavour] eq "hv" && [dict get $device kind] eq "p" ? $device : [continue]}}]
    set ln [lmap device $lv {expr {[dict get $device kind] eq "n" ? $device : [continue]}}]
    set lp [lmap device $lv {expr {[dict get $device kind] eq "p" ? $device : [continue]}}]
    set n_chains [band_chains $hn]
    set p_chains [band_chains $hp]
    set sizes [list [arrangements [llength [chains $ln]]] [arrangements [llength [chains $lp]]] \
        [arrangements [llength $n_chains]] [arrangements [llength $p_chains]] 3 \
        [expr {max(1, [llength $hn])}] [expr {max(1, [llength $hp])}]]
    if {[llength $order]} {
        set sizes [list 1 1 1 1 3 1 1]
    }

    # placements in rising distance from the one found first, the chains
    # kept in the order file's order where there is one; the narrowest cell
    # with the least wiring among those that route is kept
    set best {}
    set first_error ""
    set tried 0
    set farthest 0
    foreach size $sizes weight $placement_weights {
        incr farthest [expr {($size - 1) * $weight}]
    }
    set spare 0
    for {set distance 0} {$distance <= $farthest && $tried < $placements_tried} {incr distance} {
        foreach placement [placements $sizes $distance] {
            if {$tried >= $placements_tried} {
                break
            }
            reset
            variable partners [find_partners $devices]
            set status [catch {place $cell $devices $lv $hn $hp $placement $spare} result]
            if {!$status && !$result} {
                continue
            }
            if {$status} {
                incr tried
                if {$first_error eq ""} {
                    set first_error $result
                }
                continue
            }
            incr tried
            set score [list $width [wiring]]
            if {$best eq "" || [better $score [lindex $best 0]]} {
                set best [list $score [list $shapes $metal $pins $labels $width $opening]]
            }
        }

        # a cell that routes in no placement gets a spare track, once
        if {$best eq "" && !$spare && ($distance == $farthest || $tried >= $placements_tried)} {
            set spare 1
            set distance -1
            set tried 0
        }
    }
    if {$best eq ""} {
        error [expr {$first_error eq "" ? "layout: no placement was tried" : $first_error}]
    }
    lassign [lindex $best 1] shapes metal pins labels width opening
    return $width
}

# the devices with the one at index moved to the front, where the chain
# finder starts
proc layout::first {devices index} {
    if {$index == 0} {
        return $devices
    }
    return [linsert [lreplace $devices $index $index] 0 [lindex $devices $index]]
}

# whether a placement scored {width wiring} beats another: the narrower
# cell, then the less wiring
proc layout::better {score other} {
    lassign $score width wiring
    lassign $other other_width other_wiring
    return [expr {$width < $other_width || ($width == $other_width && $wiring < $other_wiring)}]
}

# every placement at distance, the sum of its indices each times its
# weight, each index under its size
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

# one placement: pocket, then the NMOS band clear of it, then the PMOS band
# from the first track, over the start of the NMOS band or over its end,
# and spare free tracks at the right; 0 where the PMOS band would widen the
# cell or there is none to shift
proc layout::place {cell devices lv hn hp placement {spare 0}} {
    variable width
    lassign $placement pocket_n pocket_p band_n band_p shift n_first p_first
    set site [template::get site_width]
    set first_n 1
    set pocket_right 0
    if {[llength $lv]} {
        set pocket_right [draw_pocket $lv [list $pocket_n $pocket_p]]
        set clear [expr {$pocket_right + [rule TGO_b] + max([rule TGO_a] + [diffusion_half], \
            [rule TGO_c] - [rule Cnt_f] - [rule Cnt_a] / 2)}]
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
    route
    label_ports [dict get $cell ports] [dict get $cell spelling]
    return 1
}

# A cell alone at a row end, beside a fill cell, has only its own tie's pSD
# there, which must meet pSD.k; the template's tie height sets the fewest
# sites a cell with ties can have.
proc layout::check_tie_area {width} {
    lassign [template::get substrate_tie] low high
    set enclosure [rule pSD_c1]
    set area [expr {($width + 2 * $enclosure) * ($high - $low + 2 * $enclosure) / 1e6}]
    if {$area < [rules::raw pSD_k]} {
        error "layout: a cell [template::um $width] um wide has [format %.4f $area] um2 of pSD\
            at its substrate tie, less than pSD.k ([rules::raw pSD_k] um2)"
    }
}

# signal wiring of a routed cell: the length of every Metal1 and Metal2
# shape off the supplies, and the weighted run of partner nets side by side
proc layout::wiring {} {
    variable metal
    variable supplies
    set total 0
    foreach layer {m1 m2} {
        if {![dict exists $metal $layer]} {
            continue
        }
        foreach rect [dict get $metal $layer] {
            lassign $rect x0 y0 x1 y1 net
            if {$net eq "" || $net in $supplies} {
                continue
            }
            incr total [expr {max($x1 - $x0, $y1 - $y0)}]
            if {$layer eq "m2"} {
                incr total [coupling $net [list $x0 $y0 $x1 $y1]]
            }
        }
    }
    return $total
}

# port labels: supplies on their rails, signals on their first Metal1 pin,
# each in the spelling of the .subckt line
proc layout::label_ports {ports spelling} {
    variable labels
    variable pins
    variable width
    set index 0
    foreach port $ports {
        incr index
        set text [expr {[dict exists $spelling $port] ? [dict get $spelling $port] : $port}]
        switch -- $port {
            VSS {
                lappend labels [list $text m1 [expr {$width / 2}] 0 $index inout ground]
                continue
            }
            VDDH {
                lappend labels [list $text m1 [expr {$width / 2}] [template::get row_height] $index inout power]
                continue
            }
            VDDL {
                set y [template::vddl_centre]
                lappend labels [list $text m3 [expr {$width / 2}] $y $index inout power]
                continue
            }
        }
        if {![dict exists $pins $port]} {
            error "layout: port $port touches no device"
        }
        set list [dict get $pins $port]
        lassign [lindex $list 0] x low high
        set direction [expr {[lsearch -index 3 $list contact] >= 0 ? "output" : "input"}]
        lappend labels [list $text m1 $x [expr {($low + $high) / 2}] $index $direction signal]
    }
}
