# row template in nm; every value is a design choice, checked against the rules below

namespace eval template {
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

# the VDDL NWell of the pocket starts where both the substrate tie under the
# ThickGateOx strip and a flipped neighbour's own pocket allow it
proc template::lv_nwell_bottom {} {
    set tie [expr {[get substrate_tie 1] + [rule NW_f1]}]
    set mirrored [expr {([rule NW_b1] + 1) / 2}]
    return [snap [expr {max($tie, $mirrored)}]]
}

# top of the ThickGateOx strip left under the pocket, as narrow as TGO.f
# allows; it keeps the oxide whole below the rail whatever stands below
proc template::strip_top {} {
    return [expr {[get tgo 0] + [rule TGO_f]}]
}

proc template::snap {nm} {
    return [expr {(($nm + 4) / 5) * 5}]
}

# each entry: rule, what is measured, the measured value in nm, and the least
# value the rule allows; the cell alone, flipped across either rail and at a
# row end all reduce to these distances
proc template::clearances {} {
    set tie_psd_top [expr {[get substrate_tie 1] + [rule pSD_c1]}]
    set strip [strip_top]
    set pmos_psd_bottom [expr {[get pgate 0] - [rule pSD_i1]}]
    set pmos_psd_top [expr {[get pgate 1] + [rule pSD_i1]}]
    set lv_nwell [lv_nwell_bottom]
    set via_half [expr {[rule V1_a] / 2 + [rule V1_c1]}]
    set tie_height [expr {[get substrate_tie 1] - [get substrate_tie 0]}]
    set well_tie_height [expr {[get well_tie 1] - [get well_tie 0]}]
    set rail_width [expr {[get vddl_rail 1] - [get vddl_rail 0]}]
    set rail_centre [expr {([get vddl_rail 0] + [get vddl_rail 1]) / 2}]
    set lv_room [expr {[get lv_nwell_top] - $lv_nwell - 2 * [rule NW_c]}]
    list \
        [list NW.b1 "VDDL NWell top to VDDH NWell" \
            [expr {[get nwell_bottom] - [get lv_nwell_top]}] [rule NW_b1]] \
        [list NW.b1 "VDDL NWell to a flipped neighbour's VDDL NWell" \
            [expr {2 * $lv_nwell}] [rule NW_b1]] \
        [list NW.d1 "VDDH NWell to hv NMOS gates" \
            [expr {[get nwell_bottom] - [get ngate 1]}] [rule NW_d1]] \
        [list NW.c1 "VDDH NWell to hv PMOS gates" \
            [expr {[get pgate 0] - [get nwell_bottom]}] [rule NW_c1]] \
        [list NW.e1 "VDDH NWell below the well tie" \
            [expr {[get well_tie 0] - [get nwell_bottom]}] [rule NW_e1]] \
        [list NW.f1 "VDDH NWell to the substrate tie" \
            [expr {[get nwell_bottom] - [get substrate_tie 1]}] [rule NW_f1]] \
        [list NW.f "VDDL NWell to the substrate tie" \
            [expr {$lv_nwell - [get substrate_tie 1]}] [rule NW_f]] \
        [list NW.c "room for lv PMOS in the VDDL NWell" $lv_room [rule Act_a]] \
        [list pSD.j1 "substrate tie implant to hv NMOS gates" \
            [expr {[get ngate 0] - $tie_psd_top}] [rule pSD_j1]] \
        [list pSD.j1 "hv PMOS implant to hv NMOS gates" \
            [expr {$pmos_psd_bottom - [get ngate 1]}] [rule pSD_j1]] \
        [list pSD.i1 "hv PMOS implant above the gates to the well tie" \
            [expr {[get well_tie 0] - $pmos_psd_top}] [rule pSD_d1]] \
        [list pSD.d1 "hv PMOS implant to the well tie" \
            [expr {[get well_tie 0] - $pmos_psd_top}] [rule pSD_d1]] \
        [list pSD.j "substrate tie implant to lv NMOS gates" \
            [expr {[get lv_gate_bottom] - $tie_psd_top}] [rule pSD_j]] \
        [list Gat.c "hv NMOS gate end caps to the substrate tie" \
            [expr {[get ngate 0] - [rule Gat_c] - [get substrate_tie 1]}] [rule Gat_d]] \
        [list Gat.d "hv PMOS gate end caps to the well tie" \
            [expr {[get well_tie 0] - [get pgate 1] - [rule Gat_c]}] [rule Gat_d]] \
        [list TGO.a "ThickGateOx below the substrate tie" \
            [expr {[get substrate_tie 0] - [get tgo 0]}] [rule TGO_a]] \
        [list TGO.a "ThickGateOx above the well tie" \
            [expr {[get tgo 1] - [get well_tie 1]}] [rule TGO_a]] \
        [list TGO.a "ThickGateOx past the side edges over the ties" \
            [get tgo_side] [rule TGO_a]] \
        [list TGO.b "lv Activ to the ThickGateOx strip under the pocket" \
            [expr {[get lv_gate_bottom] - $strip}] [rule TGO_b]] \
        [list TGO.d "lv gates to the ThickGateOx strip under the pocket" \
            [expr {[get lv_gate_bottom] - $strip}] [rule TGO_d]] \
        [list NW.f1 "VDDL NWell to the substrate tie under the ThickGateOx strip" \
            [expr {$lv_nwell - [get substrate_tie 1]}] [rule NW_f1]] \
        [list TGO.b "pocket to a side neighbour's ThickGateOx" \
            [expr {[get pocket_margin] - [get tgo_side]}] [rule TGO_b]] \
        [list TGO.e "ThickGateOx of two abutted cells overlaps" \
            [expr {2 * [get tgo_side]}] 0] \
        [list TGO.f "ThickGateOx of one site" \
            [expr {[get site_width] + 2 * [get tgo_side]}] [rule TGO_f]] \
        [list Cnt.c "substrate tie height for a contact" $tie_height \
            [expr {[rule Cnt_a] + 2 * [rule Cnt_c]}]] \
        [list Cnt.c "well tie height for a contact" $well_tie_height \
            [expr {[rule Cnt_a] + 2 * [rule Cnt_c]}]] \
        [list M1.e "lowest signal row to the VSS rail" \
            [expr {[get pin_rows 0] - $via_half - [get vss_rail 1]}] [rule M1_e]] \
        [list M1.e "highest signal row to the VDDH rail" \
            [expr {[get vddh_rail 0] - [get pin_rows 1] - $via_half}] [rule M1_e]] \
        [list Mn.b "Metal2 signal row pitch" \
            [expr {[get pin_pitch] - [rule V1_a] - 2 * [rule Mn_c]}] [rule Mn_b]] \
        [list M1.b "Metal1 signal track pitch" \
            [expr {[get site_width] - [rule V1_a] - 2 * [rule V1_c]}] [rule M1_b]] \
        [list Mn.a "VDDL rail width" $rail_width [rule Mn_a]] \
        [list Mn.b "VDDL rail to a flipped neighbour's VDDL rail" \
            [expr {2 * [get vddl_rail 0]}] [rule Mn_b]] \
        [list Mn.c1 "VDDL rail on a signal row for its Via2" \
            [expr {$rail_width - [rule Vn_a] - ($rail_centre % [get pin_pitch] == 0 ? 0 : $rail_width)}] \
            [expr {2 * [rule Vn_c]}]]
}

# stops at the first broken rule, naming it
proc template::check {} {
    foreach clearance [clearances] {
        lassign $clearance name what measured least
        if {$measured < $least} {
            error "template: $name broken: $what is [um $measured] um, the rule asks [um $least] um"
        }
    }
    return [llength [clearances]]
}
