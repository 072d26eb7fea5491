namespace eval template {
    variable sizes {}
    variable sizes_loaded -1
    variable numbers {
        site_width      480
        row_height      7560
        vss_rail        {-220 220}
        vddh_rail       {7340 7780}
        vddl_rail       {1950 2250}
        substrate_tie   {-150 150}
        well_tie        {7410 7710}
        nwell_bottom    4620
        ngate           {580 4000}
        pgate           {5240 6980}
        lv_gate_bottom  780
        lv_nwell_top    2820
        tgo             {-420 7980}
        tgo_side        270
        pocket_margin   540
        pin_rows        {840 6720}
        pin_pitch       420
        track_offset    240
        widest_cell     48000
    }
}

proc template::get {key {index ""}} {
    variable numbers
    if {![dict exists $numbers $key]} {
        error "template: no template number $key"
    }
    set value [dict get $numbers $key]
    if {$index eq ""} {
        return $value
    }
    return [lindex $value $index]
}

proc template::um {nm} {
    return [format %.3f [expr {$nm / 1000.0}]]
}

# VDDL NWell bottom
proc template::lv_nwell_bottom {} {
    set tie [expr {[get substrate_tie 1] + [rule NW_f1]}]
    set mirrored [expr {([rule NW_b1] + 1) / 2}]
    return [snap [expr {max($tie, $mirrored)}]]
}

# top of the oxide strip under the pocket
# The strip keeps ThickGateOx whole below the rail whatever stands below.
proc template::strip_top {} {
    return [expr {[get tgo 0] + [rule TGO_f]}]
}

# VDDL rail centre
proc template::vddl_centre {} {
    return [expr {([get vddl_rail 0] + [get vddl_rail 1]) / 2}]
}

# up to the 5 nm grid
proc template::snap {nm} {
    return [expr {int(ceil($nm / 5.0)) * 5}]
}

# sizes derived from the rules
proc template::size {name} {
    variable sizes
    variable sizes_loaded
    if {$sizes_loaded != $rules::loads} {
        set via_half [expr {[rule V1_a] / 2}]
        set m2_width [expr {[rule V1_a] + 2 * [rule Mn_c]}]
        set sizes [dict create \
            contact_half [expr {[rule Cnt_a] / 2}] \
            contact_pitch [expr {[rule Cnt_a] + [rule Cnt_b]}] \
            diffusion_half [expr {[rule Cnt_a] / 2 + [rule Cnt_c]}] \
            metal_half [expr {[rule M1_a] / 2}] \
            m1_least_length [snap [expr {int(ceil(1e6 * [rules::raw M1_d] / [rule M1_a]))}]] \
            via_half $via_half \
            pad_half [expr {$via_half + [rule V1_c]}] \
            pad_end [expr {$via_half + [rule V1_c1]}] \
            m2_half [expr {$via_half + [rule Mn_c]}] \
            m2_end [expr {$via_half + [rule Vn_c1]}] \
            m2_width $m2_width \
            m2_least_length [expr {2 * [snap [expr {int(ceil(1e6 * [rules::raw Mn_d] / $m2_width / 2))}]]}]]
        set sizes_loaded $rules::loads
    }
    return [dict get $sizes $name]
}

# rule, what is measured, value in nm
# The cell alone, flipped across either rail and at a row end all reduce to
# these distances.
proc template::clearances {} {
    set tie_psd_top [expr {[get substrate_tie 1] + [rule pSD_c1]}]
    set strip [strip_top]
    set lv_nwell [lv_nwell_bottom]
    set via_half [size pad_end]
    set tie_height [expr {[get substrate_tie 1] - [get substrate_tie 0]}]
    set well_tie_height [expr {[get well_tie 1] - [get well_tie 0]}]
    set rail_width [expr {[get vddl_rail 1] - [get vddl_rail 0]}]
    set rail_centre [vddl_centre]
    set m2_width [size m2_width]
    set row_offset [expr {($rail_centre - [get pin_rows 0]) % [get pin_pitch]}]
    set row_offset [expr {min($row_offset, [get pin_pitch] - $row_offset)}]
    # overlapping oxide leaves no gap
    set tgo_gap [expr {-2 * [get tgo_side]}]
    set diffusion_half [size diffusion_half]
    list \
        [list NW.b1 "VDDL NWell top to VDDH NWell" \
            [expr {[get nwell_bottom] - [get lv_nwell_top]}]] \
        [list NW.b1 "VDDL NWell to a flipped neighbour's VDDL NWell" \
            [expr {2 * $lv_nwell}]] \
        [list NW.d1 "VDDH NWell to hv NMOS Activ" \
            [expr {[get nwell_bottom] - [get ngate 1]}]] \
        [list NW.c1 "VDDH NWell enclosure of hv PMOS Activ" \
            [expr {[get pgate 0] - [get nwell_bottom]}]] \
        [list NW.e1 "VDDH NWell enclosure of the well tie" \
            [expr {[get well_tie 0] - [get nwell_bottom]}]] \
        [list NW.f1 "VDDH NWell to the substrate tie" \
            [expr {[get nwell_bottom] - [get substrate_tie 1]}]] \
        [list NW.f "VDDL NWell to the substrate tie" \
            [expr {$lv_nwell - [get substrate_tie 1]}]] \
        [list NW.f1 "VDDL NWell to the substrate tie under the ThickGateOx strip" \
            [expr {$lv_nwell - [get substrate_tie 1]}]] \
        [list NW.e "VDDL NWell enclosure of the VDDL tie under the rail's Via2" \
            [expr {[get lv_nwell_top] - $rail_centre - $diffusion_half}]] \
        [list Act.a "lv PMOS Activ in the VDDL NWell, NW.c inside both edges" \
            [expr {[get lv_nwell_top] - $lv_nwell - 2 * [rule NW_c]}]] \
        [list pSD.j1 "substrate tie implant to hv NMOS gates" \
            [expr {[get ngate 0] - $tie_psd_top}]] \
        [list pSD.j1 "hv PMOS implant to hv NMOS gates" \
            [expr {[get pgate 0] - [rule pSD_i1] - [get ngate 1]}]] \
        [list pSD.i1 "hv PMOS implant past the gates, up to pSD.d1 below the well tie" \
            [expr {[get well_tie 0] - [rule pSD_d1] - [get pgate 1]}]] \
        [list pSD.d1 "hv PMOS implant, pSD.i1 past the gates, to the well tie" \
            [expr {[get well_tie 0] - [get pgate 1] - [rule pSD_i1]}]] \
        [list pSD.j "substrate tie implant to lv NMOS gates" \
            [expr {[get lv_gate_bottom] - $tie_psd_top}]] \
        [list Gat.d "hv NMOS gate end caps to the substrate tie" \
            [expr {[get ngate 0] - [rule Gat_c] - [get substrate_tie 1]}]] \
        [list Gat.d "hv PMOS gate end caps to the well tie" \
            [expr {[get well_tie 0] - [get pgate 1] - [rule Gat_c]}]] \
        [list Gat.d "lv NMOS gate end caps to the substrate tie" \
            [expr {[get lv_gate_bottom] - [rule Gat_c] - [get substrate_tie 1]}]] \
        [list TGO.a "ThickGateOx below the substrate tie" \
            [expr {[get substrate_tie 0] - [get tgo 0]}]] \
        [list TGO.a "ThickGateOx above the well tie" \
            [expr {[get tgo 1] - [get well_tie 1]}]] \
        [list TGO.a "ThickGateOx past the side edges over the ties" \
            [get tgo_side]] \
        [list TGO.b "lv Activ to the ThickGateOx strip under the pocket" \
            [expr {[get lv_gate_bottom] - $strip}]] \
        [list TGO.d "lv gates to the ThickGateOx strip under the pocket" \
            [expr {[get lv_gate_bottom] - $strip}]] \
        [list TGO.b "pocket to a side neighbour's ThickGateOx" \
            [expr {[get pocket_margin] - [get tgo_side]}]] \
        [list TGO.e "gap between the ThickGateOx of two abutted cells" \
            [expr {$tgo_gap <= 0 ? [rule TGO_e] : $tgo_gap}]] \
        [list TGO.f "ThickGateOx of a one-site cell" \
            [expr {[get site_width] + 2 * [get tgo_side]}]] \
        [list Cnt.c "substrate tie enclosure of its contacts" \
            [expr {($tie_height - [rule Cnt_a]) / 2}]] \
        [list Cnt.c "well tie enclosure of its contacts" \
            [expr {($well_tie_height - [rule Cnt_a]) / 2}]] \
        [list M1.e "lowest signal row to the VSS rail" \
            [expr {[get pin_rows 0] - $via_half - [get vss_rail 1]}]] \
        [list M1.e "highest signal row to the VDDH rail" \
            [expr {[get vddh_rail 0] - [get pin_rows 1] - $via_half}]] \
        [list M1.b "Via1 pads on neighbouring Metal1 tracks" \
            [expr {[get site_width] - [rule V1_a] - 2 * [rule V1_c]}]] \
        [list Mn.b "Metal2 of neighbouring signal rows" \
            [expr {[get pin_pitch] - $m2_width}]] \
        [list Mn.b "Metal2 under the VDDL rail's Via2 to the signal rows beside it" \
            [expr {$row_offset == 0 ? [get pin_pitch] - $m2_width : $row_offset - $m2_width}]] \
        [list Mn.a "VDDL rail width" $rail_width] \
        [list Mn.c "VDDL rail enclosure of its Via2" \
            [expr {($rail_width - [rule Vn_a]) / 2}]] \
        [list Mn.b "VDDL rail to a flipped neighbour's VDDL rail" \
            [expr {2 * [get vddl_rail 0]}]]
}

# every broken rule
proc template::check {} {
    set broken {}
    foreach clearance [clearances] {
        lassign $clearance name what measured
        set least [rule [string map {. _} $name]]
        if {$measured < $least} {
            lappend broken "$name broken: $what is [um $measured] um, the rule asks [um $least] um"
        }
    }
    if {[llength $broken]} {
        error "template: [join $broken "\ntemplate: "]"
    }
    return [llength [clearances]]
}
