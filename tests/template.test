source [file join [file dirname [file normalize [info script]]] common.tcl]

rules::load $kit_rules
set original $template::numbers

proc with {key value} {
    dict set template::numbers $key $value
    set status [catch {template::check} message]
    set template::numbers $::original
    return [list $status $message]
}

test template-kit {the plan's template meets the kit's rules} -body {
    expr {[template::check] > 20}
} -result 1

test template-nw-b1-past {the VDDL NWell 5 nm too close to the VDDH NWell breaks NW.b1} -body {
    with lv_nwell_top 2825
} -result {1 {template: NW.b1 broken: VDDL NWell top to VDDH NWell is 1.795 um, the rule asks 1.800 um}}

test template-nw-b1-inside {the VDDL NWell 5 nm lower meets NW.b1} -body {
    with lv_nwell_top 2815
} -match glob -result {0 *}

test template-psd-j1-past {hv NMOS gates 5 nm too close to the tie implant break pSD.j1} -body {
    with ngate {575 4000}
} -result {1 {template: pSD.j1 broken: substrate tie implant to hv NMOS gates is 0.395 um, the rule asks 0.400 um}}

test template-psd-j1-inside {hv NMOS gates 5 nm higher meet pSD.j1} -body {
    with ngate {585 4000}
} -match glob -result {0 *}

test template-psd-i1-past {hv PMOS gates 5 nm too high leave no room for pSD.i1} -body {
    with pgate {5240 6985}
} -match glob -result {1 {template: pSD.i1 broken: *}}

test template-tgo-d-past {lv gates 5 nm too close to the ThickGateOx strip under the pocket break TGO.d} -body {
    with lv_gate_bottom 775
} -match glob -result {1 {template: TGO.d broken: *}}

test template-unknown {a missing template number is an error} -body {
    template::get no_such_number
} -returnCodes error -result {template: no template number no_such_number}

file delete -force {*}[glob -nocomplain -directory $scratch *]
cleanupTests
file delete -force $scratch
