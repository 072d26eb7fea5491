source [file join [file dirname [file normalize [info script]]] common.tcl]

rules::load $kit_rules
set original $template::numbers

proc with {settings} {
    foreach {key value} $settings {
        dict set template::numbers $key $value
    }
    set status [catch {template::check} message]
    set template::numbers $::original
    return [list $status $message]
}

test template-kit {the plan's template meets the kit's rules} -body {
    expr {[template::check] > 20}
} -result 1

test template-nw-b1-past {the VDDL NWell 5 nm too close to the VDDH NWell breaks NW.b1} -body {
    with {lv_nwell_top 2825}
} -result {1 {template: NW.b1 broken: VDDL NWell top to VDDH NWell is 1.795 um, the rule asks 1.800 um}}

test template-all-broken {every broken rule is named, not only the first} -body {
    lassign [with {ngate {575 4005}}] status message
    list $status [regexp -all -line {^template: } $message] \
        [regexp {pSD.j1 broken: substrate tie} $message] [regexp {NW.d1 broken} $message]
} -result {1 2 1 1}

test template-unknown {a missing template number is an error} -body {
    template::get no_such_number
} -returnCodes error -result {template: no template number no_such_number}

# rows that a template number can break, with the number 5 nm past the point
# where the row breaks and 5 nm inside it
# The values were worked out by hand from the kit's rule values. Where a move
# breaks other rows as well, only the row named is judged. The VDDL NWell's
# lower edge is derived from NW.f1 and NW.b1, so its NW.b1, NW.f and NW.f1
# rows have no case. The VDDL rail's Via2 must sit on a signal row, so that
# row's inside case is the template itself.
set cases {
    NW.b1 "VDDL NWell top to VDDH NWell" {lv_nwell_top 2825} {lv_nwell_top 2815}
    NW.d1 "VDDH NWell to hv NMOS Activ" {ngate {580 4005}} {ngate {580 3995}}
    NW.c1 "VDDH NWell enclosure of hv PMOS Activ" {pgate {5235 6980}} {pgate {5245 6980}}
    NW.e1 "VDDH NWell enclosure of the well tie" {well_tie {5235 5535}} {well_tie {5245 5545}}
    NW.f1 "VDDH NWell to the substrate tie" {substrate_tie {-150 4005}} {substrate_tie {-150 3995}}
    NW.e "VDDL NWell enclosure of the VDDL tie under the rail's Via2" {lv_nwell_top 2485} {lv_nwell_top 2495}
    Act.a "lv PMOS Activ in the VDDL NWell, NW.c inside both edges" {lv_nwell_top 1665} {lv_nwell_top 1675}
    pSD.j1 "substrate tie implant to hv NMOS gates" {ngate {575 4000}} {ngate {585 4000}}
    pSD.j1 "hv PMOS implant to hv NMOS gates" {pgate {4795 6980}} {pgate {4805 6980}}
    pSD.i1 "hv PMOS implant past the gates, up to pSD.d1 below the well tie" {pgate {5240 6985}} {pgate {5240 6975}}
    pSD.d1 "hv PMOS implant, pSD.i1 past the gates, to the well tie" {well_tie {7405 7705}} {well_tie {7415 7715}}
    pSD.j "substrate tie implant to lv NMOS gates" {lv_gate_bottom 475} {lv_gate_bottom 485}
    Gat.d "hv NMOS gate end caps to the substrate tie" {ngate {395 4000}} {ngate {405 4000}}
    Gat.d "hv PMOS gate end caps to the well tie" {pgate {5240 7165}} {pgate {5240 7155}}
    Gat.d "lv NMOS gate end caps to the substrate tie" {lv_gate_bottom 395} {lv_gate_bottom 405}
    TGO.a "ThickGateOx below the substrate tie" {tgo {-415 7980}} {tgo {-425 7980}}
    TGO.a "ThickGateOx above the well tie" {tgo {-420 7975}} {tgo {-420 7985}}
    TGO.a "ThickGateOx past the side edges over the ties" {tgo_side 265} {tgo_side 275}
    TGO.b "lv Activ to the ThickGateOx strip under the pocket" {lv_gate_bottom 705} {lv_gate_bottom 715}
    TGO.d "lv gates to the ThickGateOx strip under the pocket" {lv_gate_bottom 775} {lv_gate_bottom 785}
    TGO.b "pocket to a side neighbour's ThickGateOx" {pocket_margin 535} {pocket_margin 545}
    TGO.e "gap between the ThickGateOx of two abutted cells" {tgo_side -5} {tgo_side 5}
    TGO.f "ThickGateOx of a one-site cell" {site_width 315} {site_width 325}
    Cnt.c "substrate tie enclosure of its contacts" {substrate_tie {-145 150}} {substrate_tie {-155 150}}
    Cnt.c "well tie enclosure of its contacts" {well_tie {7415 7710}} {well_tie {7405 7710}}
    M1.e "lowest signal row to the VSS rail" {pin_rows {580 6720}} {pin_rows {590 6720}}
    M1.e "highest signal row to the VDDH rail" {pin_rows {840 6980}} {pin_rows {840 6970}}
    M1.b "Via1 pads on neighbouring Metal1 tracks" {site_width 385} {site_width 395}
    Mn.b "Metal2 of neighbouring signal rows" {pin_pitch 405} {pin_pitch 415}
    Mn.b "Metal2 under the VDDL rail's Via2 to the signal rows beside it" {vddl_rail {1955 2255}} {vddl_rail {1950 2250}}
    Mn.a "VDDL rail width" {vddl_rail {2005 2200}} {vddl_rail {1995 2200}}
    Mn.c "VDDL rail enclosure of its Via2" {vddl_rail {2005 2200}} {vddl_rail {1995 2200}}
    Mn.b "VDDL rail to a flipped neighbour's VDDL rail" {vddl_rail {100 400}} {vddl_rail {110 410}}
}

foreach {rule what past inside} $cases {
    set pattern "$rule broken: $what"
    test "template-$rule-past [list $what]" "$rule breaks 5 nm past: $past" -body {
        lassign [with $past] status message
        list $status [expr {[string first $pattern $message] >= 0}]
    } -result {1 1}
    test "template-$rule-inside [list $what]" "$rule holds 5 nm inside: $inside" -body {
        lassign [with $inside] status message
        expr {[string first $pattern $message] >= 0}
    } -result 0
}

test template-cases-cover {every row has a case but the derived ones} -body {
    set rows [lmap row [template::clearances] {list [lindex $row 0] [lindex $row 1]}]
    set covered [lmap {rule what past inside} $cases {list $rule $what}]
    lmap row $rows {expr {[lsearch -exact $covered $row] >= 0 ? [continue] : $row}}
} -result {{NW.b1 {VDDL NWell to a flipped neighbour's VDDL NWell}} {NW.f {VDDL NWell to the substrate tie}} {NW.f1 {VDDL NWell to the substrate tie under the ThickGateOx strip}}}

file delete -force {*}[glob -nocomplain -directory $scratch *]
cleanupTests
file delete -force $scratch
