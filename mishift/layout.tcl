# placement, drawing and routing into a list of rectangles, in nm; nothing
# here calls Magic, so the same code runs under tclsh in the tests

namespace eval layout {
    variable supplies {VDDH VDDL VSS}
    variable rails {n,hv VSS p,hv VDDH n,lv VSS p,lv VDDL}
}

# the supply that a device's body and its supply-side diffusion go to
proc layout::rail_of {kind flavour} {
    variable rails
    return [dict get $rails $kind,$flavour]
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

# contacts of a column over an Activ span: centres, evenly spread
proc layout::contact_rows {bottom top} {
    set size [rule Cnt_a]
    set pitch [expr {$size + [rule Cnt_b]}]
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

# Metal1 long enough for the least area, grown away from the device
proc layout::min_length {bottom top direction} {
    set least [snap [expr {int(ceil(1e6 * [rules::raw M1_d] / [rule M1_a]))}]]
    if {$top - $bottom >= $least} {
        return [list $bottom $top]
    }
    if {$direction eq "up"} {
        return [list $bottom [expr {$bottom + $least}]]
    }
    return [list [expr {$top - $least}] $top]
}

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
proc layout::chains {devices {mixed 0}} {
    set remaining $devices
    set chains {}
    while {[llength $remaining]} {
        set device [lindex $remaining 0]
        set remaining [lrange $remaining 1 end]
        set first s
        foreach side {s d} {
            set right [lindex [sequence $device $side] end]
            if {[partner $remaining $right [finger_width $device] $mixed] >= 0} {
                set first $side
                break
            }
        }
        set chain [list [list $device $first]]
        set right [lindex [sequence $device $first] end]
        while {[set index [partner $remaining $right [finger_width $device] $mixed]] >= 0} {
            set next [lindex $remaining $index]
            set remaining [lreplace $remaining $index $index]
            set side [expr {[lindex [sequence $next s] 0] eq $right ? "s" : "d"}]
            lappend chain [list $next $side]
            set right [lindex [sequence $next $side] end]
        }
        lappend chains $chain
    }
    return $chains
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
proc layout::partner {devices net width mixed} {
    set other -1
    set index 0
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

# one row of devices: Activ, gates, contacts, Metal1 pins

proc layout::span {edge align width} {
    if {$align eq "bottom"} {
        return [list $edge [expr {$edge + $width}]]
    }
    return [list [expr {$edge - $width}] $edge]
}

# Activ of a chain: each gate at its own finger width, each contact column as
# wide as its wider neighbour, stepping down clear of a narrower gate
proc layout::draw_chain {columns kind flavour edge align gate_side supply_side} {
    set half [diffusion_half]
    set diffusion [dict get {n,hv hvndiff p,hv hvpdiff n,lv ndiff p,lv pdiff} $kind,$flavour]
    set contact [dict get {n,hv hvndc p,hv hvpdc n,lv ndc p,lv pdc} $kind,$flavour]
    set contact_half [expr {[rule Cnt_a] / 2}]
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
            add $contact [expr {$x - $contact_half}] [expr {$y - $contact_half}] \
                [expr {$x + $contact_half}] [expr {$y + $contact_half}]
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
    set half [expr {[rule M1_a] / 2}]
    set rail [rail_of $kind $flavour]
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

# a gate with its contact beyond the Activ, on the side named
proc layout::draw_gate {x net device length bottom top side neighbour_gap} {
    set contact_half [expr {[rule Cnt_a] / 2}]
    set pad_half [expr {$contact_half + [rule Cnt_d]}]
    set endcap [rule Gat_c]
    set metal_half [expr {[rule M1_a] / 2}]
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
    add pc [expr {$x - $contact_half}] [expr {$y - $contact_half}] \
        [expr {$x + $contact_half}] [expr {$y + $contact_half}]
    set grow [expr {$neighbour_gap < [rule M1_b] ? "away" : "over"}]
    set direction [expr {($side eq "up") == ($grow eq "away") ? "up" : "down"}]
    lassign [min_length [expr {$y - $metal_end}] [expr {$y + $metal_end}] $direction] low high
    add m1 [expr {$x - $metal_half}] $low [expr {$x + $metal_half}] $high $net
    pin $net $x $low $high gate $device
}

# the hv bands

proc layout::band_limits {kind} {
    if {$kind eq "n"} {
        return [template::get ngate]
    }
    return [template::get pgate]
}

proc layout::draw_band {devices kind first_track} {
    set limits [band_limits $kind]
    set site [template::get site_width]
    set gap_tracks [expr {int(ceil(double(2 * [diffusion_half] + [rule Act_b]) / $site))}]
    set track $first_track
    set last_track $first_track
    set mixed 1
    foreach device $devices {
        set length [dict get $device l]
        if {$length < [rule Cnt_a] + 2 * [rule Cnt_d] ||
            [track_pitch $length] < $length + 2 * ([rule Gat_d] + [rule Cnt_c]) + [rule Cnt_a]} {
            set mixed 0
        }
    }
    foreach chain [chains $devices $mixed] {
        set x [track_x $track]
        set columns [columns $chain $x track_pitch]
        if {$kind eq "n"} {
            draw_chain $columns n hv [lindex $limits 0] bottom up down
        } else {
            draw_chain $columns p hv [lindex $limits 1] top down up
        }
        set last_track [expr {([lindex $columns end 1] - [template::get track_offset]) / $site}]
        set track [expr {$last_track + $gap_tracks}]
    }
    return $last_track
}

# the lv pocket: lv NMOS, then lv PMOS in the VDDL NWell, its tie, and a
# guard ring that closes on the substrate tie

proc layout::draw_pocket {devices} {
    variable opening
    set nmos {}
    set pmos {}
    foreach device $devices {
        if {[dict get $device kind] eq "n"} {
            lappend nmos $device
        } else {
            lappend pmos $device
        }
        foreach terminal {d s} {
            if {[dict get $device $terminal] eq "VDDH"} {
                error "layout: VDDH on the lv device [dict get $device name]"
            }
        }
    }
    set half [diffusion_half]
    set ring [expr {2 * $half}]
    set implant_gap [expr {max([rule Act_b], [rule pSD_c1] + [rule pSD_d])}]
    set left [template::get pocket_margin]
    set x [expr {$left + $ring + $implant_gap + $half}]
    set nmos_bottom [template::get lv_gate_bottom]
    set nwell_bottom [template::lv_nwell_bottom]
    set pmos_bottom [expr {$nwell_bottom + [rule NW_c]}]
    set vddl_y [template::vddl_centre]
    set tops {}
    set right $x

    # the ring keeps NW.f1 from the NWell where the ThickGateOx strip under
    # the pocket covers its lower end, NW.f elsewhere
    set below [expr {$nwell_bottom - [template::strip_top]}]
    set apart [expr {$below >= [rule NW_f1] ? 0 : int(ceil(sqrt([rule NW_f1] ** 2 - $below ** 2)))}]
    set ring_gap [snap [expr {max([rule NW_f], $apart)}]]

    foreach chain [chains $nmos] {
        set columns [columns $chain $x least_pitch]
        set top [expr {$nmos_bottom + [finger_width [lindex $chain 0 0]]}]
        draw_chain $columns n lv $nmos_bottom bottom up down
        lappend tops $top
        set right [expr {[lindex $columns end 1] + $half}]
        set x [expr {$right + [rule Act_b] + $half}]
    }
    set nwell_left [expr {[llength $nmos] ? $right + [rule NW_d] : $left + $ring + $ring_gap}]
    set x [expr {$nwell_left + [rule NW_c] + $half}]
    set pmos_top $pmos_bottom
    set last {}
    set chains [chains $pmos]
    if {[llength $chains] && [right_net [lindex $chains end]] ne "VDDL" && [left_net [lindex $chains end]] eq "VDDL"} {
        lset chains end [reverse [lindex $chains end]]
    }
    foreach chain $chains {
        set columns [columns $chain $x least_pitch]
        set top [expr {$pmos_bottom + [finger_width [lindex $chain 0 0]]}]
        set pmos_top [expr {max($pmos_top, $top)}]
        draw_chain $columns p lv $pmos_bottom bottom up up
        set last [lindex $columns end]
        set right [expr {[lindex $columns end 1] + $half}]
        set x [expr {$right + [rule Act_b] + $half}]
    }
    if {![llength $pmos]} {
        error "layout: a pocket with no lv PMOS is not drawn"
    }

    # VDDL tie and its stack to the Metal3 rail
    set tie_left [expr {$right + max([rule Act_b], [rule pSD_c] + [rule pSD_d1])}]
    set tie_x [expr {$tie_left + $half}]
    set tie_bottom $pmos_bottom
    set tie_top [expr {max($pmos_top, $vddl_y + $half)}]
    add nsd $tie_left $tie_bottom [expr {$tie_left + $ring}] $tie_top
    set contact_half [expr {[rule Cnt_a] / 2}]
    foreach y [contact_rows $tie_bottom $tie_top] {
        add nsc [expr {$tie_x - $contact_half}] [expr {$y - $contact_half}] \
            [expr {$tie_x + $contact_half}] [expr {$y + $contact_half}]
    }
    set metal_half [expr {[rule M1_a] / 2}]
    set rows [contact_rows $tie_bottom $tie_top]
    set stripe_bottom [expr {[lindex $rows 0] - $contact_half - [rule M1_c1]}]
    set stripe_top [expr {[lindex $rows end] + $contact_half + [rule M1_c1]}]
    add m1 [expr {$tie_x - $metal_half}] $stripe_bottom [expr {$tie_x + $metal_half}] $stripe_top VDDL
    pin VDDL $tie_x $stripe_bottom $stripe_top contact
    if {[lindex $last 2] eq "VDDL"} {
        set rows [contact_rows $pmos_bottom $pmos_top]
        add m1 [lindex $last 1] [expr {[lindex $rows 0] - $contact_half}] $tie_x \
            [expr {[lindex $rows 0] + $contact_half}] VDDL
    }
    via_stack $tie_x $vddl_y VDDL
    set nwell_right [expr {$tie_left + $ring + [rule NW_e]}]
    set nwell_top [expr {max($pmos_top + [rule NW_c], $tie_top + [rule NW_e])}]
    if {$nwell_top > [template::get lv_nwell_top]} {
        error "layout: the VDDL NWell would reach [template::um $nwell_top] um,\
            above the pocket's [template::um [template::get lv_nwell_top]] um"
    }
    add nwell $nwell_left $nwell_bottom $nwell_right $nwell_top

    # guard ring
    set ring_left [expr {$nwell_right + $ring_gap}]
    set ring_right [expr {$ring_left + $ring}]
    set highest [expr {max($nwell_top + [rule NW_f], [lindex [lsort -integer $tops] end] + $implant_gap,
        $pmos_top + [rule pSD_i] + [rule pSD_b] + [rule pSD_c1])}]
    variable shapes
    foreach shape $shapes {
        lassign $shape layer x0 y0 x1 y1
        if {$x1 < [template::get pocket_margin] || $x0 > $ring_right} {
            continue
        }
        switch -- $layer {
            poly { set highest [expr {max($highest, $y1 + [rule Gat_d])}] }
            m1 {
                if {$y1 < [template::get ngate 1]} {
                    set highest [expr {max($highest, $y1 + [rule M1_b] - [rule Cnt_c] + [rule M1_c1])}]
                }
            }
        }
    }
    set ring_bottom [snap $highest]
    set ring_top [expr {$ring_bottom + $ring}]
    if {$ring_top + [rule NW_f] > [template::get nwell_bottom]} {
        error "layout: the pocket's guard ring would reach [template::um $ring_top] um, closer to the\
            VDDH NWell than NW.f allows; its lv NMOS are too wide"
    }
    set tie_low [template::get substrate_tie 0]
    set tie_high [template::get substrate_tie 1]
    add psd $left $tie_high [expr {$left + $ring}] $ring_top
    add psd $ring_left $tie_high $ring_right $ring_top
    add psd $left $ring_bottom $ring_right $ring_top
    set pitch [expr {[rule Cnt_a] + [rule Cnt_b]}]
    set edge [expr {$ring_top - [rule Cnt_c] - $contact_half}]
    foreach ring_x [list [expr {$left + $half}] [expr {$ring_left + $half}]] {
        for {set y [expr {$edge - $pitch}]} {$y - $contact_half >= [template::get substrate_tie 1] + [rule Cnt_b]} {incr y -$pitch} {
            add psc [expr {$ring_x - $contact_half}] [expr {$y - $contact_half}] \
                [expr {$ring_x + $contact_half}] [expr {$y + $contact_half}]
        }
        add m1 [expr {$ring_x - $metal_half}] 0 [expr {$ring_x + $metal_half}] \
            [expr {$ring_top - [rule Cnt_c] + [rule M1_c1]}] VSS
    }
    set count [expr {($ring_right - $left - 2 * [rule Cnt_c] - [rule Cnt_a]) / $pitch + 1}]
    set first [expr {($left + $ring_right - ($count - 1) * $pitch) / 2}]
    for {set i 0} {$i < $count} {incr i} {
        set cx [expr {$first + $i * $pitch}]
        add psc [expr {$cx - $contact_half}] [expr {$edge - $contact_half}] \
            [expr {$cx + $contact_half}] [expr {$edge + $contact_half}]
    }
    add m1 [expr {$left + [rule Cnt_c] - [rule M1_c1]}] [expr {$ring_bottom + [rule Cnt_c] - [rule M1_c1]}] \
        [expr {$ring_right - [rule Cnt_c] + [rule M1_c1]}] [expr {$ring_top - [rule Cnt_c] + [rule M1_c1]}] VSS

    set opening [list $left $tie_low $ring_right $ring_top]
    return $ring_right
}

proc layout::m2_least_length {} {
    set width [expr {[rule V1_a] + 2 * [rule Mn_c]}]
    return [expr {2 * [snap [expr {int(ceil(1e6 * [rules::raw Mn_d] / $width / 2))}]]}]
}

proc layout::via_stack {x y net} {
    set via_half [expr {[rule V1_a] / 2}]
    set m1_half [expr {$via_half + [rule V1_c]}]
    set m1_end [expr {$via_half + [rule V1_c1]}]
    set m2_half [expr {$via_half + [rule Mn_c]}]
    set m2_end [expr {max($via_half + [rule Vn_c1], [m2_least_length] / 2)}]
    add m1 [expr {$x - $m1_half}] [expr {$y - $m1_end}] [expr {$x + $m1_half}] [expr {$y + $m1_end}] $net
    add v1 [expr {$x - $via_half}] [expr {$y - $via_half}] [expr {$x + $via_half}] [expr {$y + $via_half}] $net
    add m2 [expr {$x - $m2_end}] [expr {$y - $m2_half}] [expr {$x + $m2_end}] [expr {$y + $m2_half}] $net
    add v2 [expr {$x - $via_half}] [expr {$y - $via_half}] [expr {$x + $via_half}] [expr {$y + $via_half}] $net
}

# ties, wells and rails across the whole cell

proc layout::draw_frame {} {
    variable width
    set height [template::get row_height]
    set contact_half [expr {[rule Cnt_a] / 2}]
    lassign [template::get substrate_tie] tie_low tie_high
    lassign [template::get well_tie] well_low well_high
    add hvpsd 0 $tie_low $width $tie_high
    add hvnsd 0 $well_low $width $well_high
    set tie_y [expr {($tie_low + $tie_high) / 2}]
    set well_y [expr {($well_low + $well_high) / 2}]
    set track 0
    while {[set x [track_x $track]] < $width} {
        add hvpsc [expr {$x - $contact_half}] [expr {$tie_y - $contact_half}] \
            [expr {$x + $contact_half}] [expr {$tie_y + $contact_half}]
        add hvnsc [expr {$x - $contact_half}] [expr {$well_y - $contact_half}] \
            [expr {$x + $contact_half}] [expr {$well_y + $contact_half}]
        incr track
    }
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
        set wanted [rail_of $kind $flavour]
        if {$b ne $wanted} {
            error "layout: the body of $name is $b, the template ties it to $wanted"
        }
        set shortest [dict get {n,lv Gat_a1 p,lv Gat_a2 n,hv Gat_a3 p,hv Gat_a4} $kind,$flavour]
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
