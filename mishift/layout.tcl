# a cell as a list of rectangles in nm; nothing here calls Magic, so the
# same code runs under tclsh in the tests

namespace eval layout {
    variable supplies {VDDH VDDL VSS}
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
# touch but never leave a gap under the rule between them
proc layout::clash {layer rect net} {
    variable metal
    if {![dict exists $metal $layer]} {
        return ""
    }
    # the wide-line spacing is kept whatever the parallel run
    switch -- $layer {
        m1 { set space [rule M1_b]; set wide [rule M1_e]; set threshold [rule M1_e_w] }
        m2 { set space [rule Mn_b]; set wide [rule Mn_e]; set threshold [rule Mn_e_w] }
        v1 { set space [rule V1_b]; set wide $space; set threshold 0 }
        default { error "layout: no spacing for $layer" }
    }
    foreach other [dict get $metal $layer] {
        set other_net [lindex $other 4]
        lassign $other x0 y0 x1 y1
        set least [expr {min($x1 - $x0, $y1 - $y0) > $threshold ? $wide : $space}]
        set apart [gap $rect [lrange $other 0 3]]
        if {$other_net eq $net && $apart <= 0} {
            continue
        }
        if {$apart < $least} {
            return $other
        }
    }
    return ""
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

proc layout::build {cell order} {
    variable width
    variable labels
    variable opening
    reset
    set devices [dict get $cell devices]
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

    set site [template::get site_width]
    set first_n 1
    set pocket_right 0
    if {[llength $lv]} {
        set pocket_right [draw_pocket $lv]
        set clear [expr {$pocket_right + [rule TGO_b] + max([rule TGO_a] + [diffusion_half], \
            [rule TGO_c] - [rule Cnt_f] - [rule Cnt_a] / 2)}]
        set first_n [expr {int(ceil(double($clear - [template::get track_offset]) / $site))}]
    }
    set last 0
    if {[llength $hn]} {
        set last [expr {max($last, [draw_band $hn n $first_n])}]
    }
    if {[llength $hp]} {
        set last [expr {max($last, [draw_band $hp p 1])}]
    }
    set sites [expr {[llength $devices] ? $last + 2 : 1}]
    if {$pocket_right} {
        set sites [expr {max($sites, int(ceil(double($pocket_right + [template::get pocket_margin]) / $site)))}]
    }
    set width [expr {$sites * $site}]
    if {$width > [template::get widest_cell]} {
        error "layout: the cell would be [template::um $width] um wide,\
            more than the widest cell of [template::um [template::get widest_cell]] um"
    }
    draw_frame
    route
    label_ports [dict get $cell ports] [dict get $cell spelling]
    return $width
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
