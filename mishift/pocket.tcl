proc layout::draw_pocket {devices {arrangements {0 0}}} {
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
    if {![llength $pmos]} {
        error "layout: a pocket with no lv PMOS is not drawn"
    }
    set half [template::size diffusion_half]
    set nwell_bottom [template::lv_nwell_bottom]

    # The ring keeps NW.f1 from the NWell where the ThickGateOx strip under
    # the pocket covers its lower end, and NW.f elsewhere.
    set below [expr {$nwell_bottom - [template::strip_top]}]
    set apart [expr {$below >= [rule NW_f1] ? 0 : int(ceil(sqrt([rule NW_f1] ** 2 - $below ** 2)))}]
    set pocket [dict create \
        left [template::get pocket_margin] \
        ring [expr {2 * $half}] \
        ring_gap [template::snap [expr {max([rule NW_f], $apart)}]] \
        implant_gap [expr {max([rule Act_b], [rule pSD_c1] + [rule pSD_d])}] \
        nwell_bottom $nwell_bottom \
        pmos_bottom [expr {$nwell_bottom + [rule NW_c]}]]

    set pocket [pocket_rows $pocket $nmos $pmos $arrangements]
    set pocket [pocket_tie $pocket]
    set ring_right [pocket_ring pocket]
    set opening [list [dict get $pocket left] [template::get substrate_tie 0] $ring_right [dict get $pocket ring_top]]
    return $ring_right
}

# lv NMOS and PMOS rows
proc layout::pocket_rows {pocket nmos pmos arrangements} {
    dict with pocket {}
    set half [template::size diffusion_half]
    set x [expr {$left + $ring + $implant_gap + $half}]
    set right $x
    set nmos_bottom [template::get lv_gate_bottom]
    set tops {}
    foreach chain [arrange [chains $nmos] [lindex $arrangements 0]] {
        set columns [columns $chain $x least_pitch]
        lappend tops [expr {$nmos_bottom + [finger_width [lindex $chain 0 0]]}]
        draw_chain $columns n lv $nmos_bottom bottom up down
        set right [expr {[lindex $columns end 1] + $half}]
        set x [expr {$right + [rule Act_b] + $half}]
    }

    set nwell_left [expr {[llength $nmos] ? $right + [rule NW_d] : $left + $ring + $ring_gap}]
    set x [expr {$nwell_left + [rule NW_c] + $half}]
    set pmos_top $pmos_bottom
    set last {}
    foreach chain [arrange [chains $pmos] [lindex $arrangements 1] VDDL] {
        set columns [columns $chain $x least_pitch]
        set pmos_top [expr {max($pmos_top, $pmos_bottom + [finger_width [lindex $chain 0 0]])}]
        draw_chain $columns p lv $pmos_bottom bottom up up
        set last [lindex $columns end]
        set right [expr {[lindex $columns end 1] + $half}]
        set x [expr {$right + [rule Act_b] + $half}]
    }
    dict merge $pocket [dict create right $right tops $tops nwell_left $nwell_left pmos_top $pmos_top last $last]
}

# VDDL tie and NWell
proc layout::pocket_tie {pocket} {
    dict with pocket {}
    set half [template::size diffusion_half]
    set contact_half [template::size contact_half]
    set metal_half [template::size metal_half]
    set tie_left [expr {$right + max([rule Act_b], [rule pSD_c] + [rule pSD_d1])}]
    set tie_x [expr {$tie_left + $half}]
    set tie_top [expr {max($pmos_top, [template::vddl_centre] + $half)}]
    add nsd $tie_left $pmos_bottom [expr {$tie_left + $ring}] $tie_top
    set rows [contact_rows $pmos_bottom $tie_top]
    foreach y $rows {
        contact nsc $tie_x $y
    }
    set stripe_bottom [expr {[lindex $rows 0] - $contact_half - [rule M1_c1]}]
    set stripe_top [expr {[lindex $rows end] + $contact_half + [rule M1_c1]}]
    add m1 [expr {$tie_x - $metal_half}] $stripe_bottom [expr {$tie_x + $metal_half}] $stripe_top VDDL
    pin VDDL $tie_x $stripe_bottom $stripe_top contact
    if {[lindex $last 2] eq "VDDL"} {
        set first_row [lindex [contact_rows $pmos_bottom $pmos_top] 0]
        add m1 [lindex $last 1] [expr {$first_row - $contact_half}] $tie_x [expr {$first_row + $contact_half}] VDDL
    }
    via_stack $tie_x [template::vddl_centre] VDDL

    set nwell_right [expr {$tie_left + $ring + [rule NW_e]}]
    set nwell_top [expr {max($pmos_top + [rule NW_c], $tie_top + [rule NW_e])}]
    if {$nwell_top > [template::get lv_nwell_top]} {
        error "layout: the VDDL NWell would reach [template::um $nwell_top] um,\
            above the pocket's [template::um [template::get lv_nwell_top]] um"
    }
    add nwell $nwell_left $nwell_bottom $nwell_right $nwell_top
    dict merge $pocket [dict create nwell_right $nwell_right nwell_top $nwell_top]
}

# guard ring
proc layout::pocket_ring {pocketVar} {
    upvar 1 $pocketVar pocket
    dict with pocket {}
    set half [template::size diffusion_half]
    set contact_half [template::size contact_half]
    set metal_half [template::size metal_half]
    set ring_left [expr {$nwell_right + $ring_gap}]
    set ring_right [expr {$ring_left + $ring}]

    # clear of the pocket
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

    # The ring stands as high as NW.f to the VDDH NWell allows, because the
    # pins of the lv gates are reached only from above and each net on them
    # needs a row.
    set highest [expr {max($highest, [template::get nwell_bottom] - [rule NW_f] - $ring)}]
    set ring_bottom [template::snap $highest]
    set ring_top [expr {$ring_bottom + $ring}]
    if {$ring_top + [rule NW_f] > [template::get nwell_bottom]} {
        error "layout: the pocket's guard ring would reach [template::um $ring_top] um, closer to the\
            VDDH NWell than NW.f allows; its lv NMOS are too wide"
    }
    dict set pocket ring_top $ring_top

    # implant, contacts and Metal1
    set tie_high [template::get substrate_tie 1]
    add psd $left $tie_high [expr {$left + $ring}] $ring_top
    add psd $ring_left $tie_high $ring_right $ring_top
    add psd $left $ring_bottom $ring_right $ring_top
    set pitch [template::size contact_pitch]
    set edge [expr {$ring_top - [rule Cnt_c] - $contact_half}]
    foreach ring_x [list [expr {$left + $half}] [expr {$ring_left + $half}]] {
        for {set y [expr {$edge - $pitch}]} {$y - $contact_half >= $tie_high + [rule Cnt_b]} {incr y -$pitch} {
            contact psc $ring_x $y
        }
        add m1 [expr {$ring_x - $metal_half}] 0 [expr {$ring_x + $metal_half}] \
            [expr {$ring_top - [rule Cnt_c] + [rule M1_c1]}] VSS
    }
    set count [expr {($ring_right - $left - 2 * [rule Cnt_c] - [rule Cnt_a]) / $pitch + 1}]
    set first [expr {($left + $ring_right - ($count - 1) * $pitch) / 2}]
    for {set i 0} {$i < $count} {incr i} {
        contact psc [expr {$first + $i * $pitch}] $edge
    }
    add m1 [expr {$left + [rule Cnt_c] - [rule M1_c1]}] [expr {$ring_bottom + [rule Cnt_c] - [rule M1_c1]}] \
        [expr {$ring_right - [rule Cnt_c] + [rule M1_c1]}] [expr {$ring_top - [rule Cnt_c] + [rule M1_c1]}] VSS
    return $ring_right
}
