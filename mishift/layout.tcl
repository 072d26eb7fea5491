namespace eval layout {
    namespace upvar ::devices supplies supplies
    variable placements_tried 48
    variable placement_weights {1 1 2 2 1 2 2}
    variable ordered 0
    variable unframed {sites 1 ties yes}
    variable frame $unframed
    variable drawing {shapes metal pins labels width opening}
}

foreach part {placement drawing pocket routing} {
    source [file join [file dirname [info script]] $part.tcl]
}

# progress, printed by build.tcl
proc layout::report {text} {}

proc layout::reset {} {
    variable shapes {}
    variable metal {}
    variable pins {}
    variable labels {}
    variable width 0
    variable opening {}
    variable demand {}
    variable drawn {}
    variable bins {}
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
        if {[dict exists $layout::bins $layer]} {
            file_in_bins $layer [expr {[llength [dict get $metal $layer]] - 1}] $x0 $y0 $x1 $y1
        }
    }
    if {$layer in {m1 v1} && [dict size $layout::drawn]} {
        forget_columns $x0 $x1
    }
}

proc layout::pin {net x y0 y1 kind {device ""}} {
    variable pins
    dict lappend pins $net [list $x $y0 $y1 $kind $device]
}

# first shape too close, or ""
# Metal of one net may touch but never leave a gap under the rule, unless
# same is -net, where the caller fills such gaps itself. Two vias touch
# only where they are one.
proc layout::clash {layer rect net {same ""} {among -all}} {
    variable metal
    if {$among eq "-all"} {
        if {![dict exists $metal $layer]} {
            return ""
        }
        set among [dict get $metal $layer]
    }
    set wide [lindex [spacing $layer] 1]
    lassign $rect ax0 ay0 ax1 ay1
    foreach other $among {
        lassign $other x0 y0 x1 y1 other_net
        set apart [expr {max($x0 - $ax1, $ax0 - $x1, $y0 - $ay1, $ay0 - $y1)}]
        if {$apart >= $wide} {
            continue
        }
        if {$other_net eq $net && ($apart <= 0 || $same eq "-net") &&
            ($layer ne "v1" || [lrange $other 0 3] eq $rect)} {
            continue
        }
        if {$apart < [least $layer $other]} {
            return $other
        }
    }
    return ""
}

# space a shape asks of its neighbours
# A wide line asks the wide-line space whatever the parallel run.
proc layout::least {layer shape} {
    lassign [spacing $layer] space wide threshold
    lassign $shape x0 y0 x1 y1
    expr {min($x1 - $x0, $y1 - $y0) > $threshold ? $wide : $space}
}

# space, wide space, wide width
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

# shapes within reach of x0 to x1
proc layout::near {layer x0 x1} {
    variable metal
    variable bins
    if {![dict exists $metal $layer]} {
        return {}
    }
    if {![dict exists $bins $layer]} {
        dict set bins $layer 1
        set index 0
        foreach other [dict get $metal $layer] {
            file_in_bins $layer $index {*}[lrange $other 0 3]
            incr index
        }
    }
    set reach [lindex [spacing $layer] 1]
    set low [expr {$x0 - $reach}]
    set high [expr {$x1 + $reach}]
    set site [template::get site_width]
    set found {}
    for {set bin [expr {$low / $site}]} {$bin <= $high / $site} {incr bin} {
        if {[dict exists $bins $layer/$bin]} {
            lappend found {*}[dict get $bins $layer/$bin]
        }
    }
    set shapes [dict get $metal $layer]
    set result {}
    foreach index [lsort -integer -unique $found] {
        set other [lindex $shapes $index]
        if {[lindex $other 0] < $high && [lindex $other 2] > $low} {
            lappend result $other
        }
    }
    return $result
}

# shapes by site column
proc layout::file_in_bins {layer index x0 y0 x1 y1} {
    variable bins
    set site [template::get site_width]
    for {set bin [expr {$x0 / $site}]} {$bin <= $x1 / $site} {incr bin} {
        dict lappend bins $layer/$bin $index
    }
}

proc layout::track_x {track} {
    return [expr {[template::get track_offset] + $track * [template::get site_width]}]
}

# room for each device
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
    set narrowest [expr {2 * [template::size diffusion_half]}]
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

# frame of a cell without devices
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
    variable unframed
    variable partners
    set devices [dict get $cell devices]
    variable ordered [expr {[llength $order] > 0}]
    if {[llength $frame] && [llength $devices]} {
        error "layout: a frame file is for a cell without devices, and [dict get $cell name] has [llength $devices]"
    }
    set layout::frame [dict merge $unframed $frame]
    set devices [in_order $devices $order]
    check_devices $devices
    set partners [find_partners $devices]
    restore [search $cell $devices]
    return $layout::width
}

# order file's devices first
proc layout::in_order {devices order} {
    if {![llength $order]} {
        return $devices
    }
    set named [lmap device $devices {dict get $device name}]
    foreach name $order {
        if {$name ni $named} {
            error "layout: the order file names $name, which the netlist has not"
        }
    }
    set sorted [lmap name $order {lindex $devices [lsearch $named $name]}]
    foreach device $devices {
        if {[dict get $device name] ni $order} {
            lappend sorted $device
        }
    }
    return $sorted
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

# signal wiring of a routed cell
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

# port labels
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
