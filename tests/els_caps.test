source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $root benches els_caps.tcl]

test caps-sums {each net sums its capacitors to every other net} -body {
    set sums [els_caps::sums [file join $cases els_caps.spice]]
    lmap net {mi mo ip s Y} {format %.2f [dict get $sums $net]}
} -result {2.50 1.75 3.25 0.25 4.00}

test caps-missing-net {a net without a capacitor is an error} -body {
    els_caps::sums [file join $cases els_caps_no_y.spice]
} -returnCodes error -match glob -result {els_caps: no capacitor on Y in *els_caps_no_y.spice}

test caps-garbled {a capacitor without a value in farads is an error} -body {
    els_caps::sums [file join $cases els_caps_garbled.spice]
} -returnCodes error -match glob -result {bench: capacitor * has no value in farads: big}

test caps-missing-file {a missing netlist is an error} -body {
    els_caps::sums [file join $cases no_such.spice]
} -returnCodes error -match glob -result {bench: cannot read *}

cleanupTests
