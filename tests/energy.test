source [file join [file dirname [file normalize [info script]]] common.tcl]
foreach script {bench energy capacitance} {
    source [file join $root benches $script.tcl]
}

set header [file join $cases header_plain.spice]

# energy

test energy-hand {each edge of Y draws C VDDH^2 of the node it charges, within 1%} -body {
    set lines [energy::run [file join $cases els_energy_switches.spice] $header [file join $scratch energy] 3.3 1.2]
    set figures [bench::figures [join $lines \n]]
    set rise [expr {(20e-15 + 7.5e-15) * 3.3 * 3.3 * 1e15}]
    set fall [expr {40e-15 * 3.3 * 3.3 * 1e15}]
    list [expr {abs([dict get $figures els_energy_rise_fj] / $rise - 1) < 0.01}] \
        [expr {abs([dict get $figures els_energy_fall_fj] / $fall - 1) < 0.01}]
} -result {1 1}

test energy-stuck {Y that never rises is an error} -body {
    energy::run [file join $cases els_energy_stuck.spice] $header [file join $scratch energy_stuck] 3.3 1.2
} -returnCodes error -match glob -result {energy: Y is * V at the end of the rise window, not high}

test energy-garbled {a charge that is no number is an error} -body {
    energy::report "q_rise = 1e-13x\ni_rise = 0\ny_rise = 3.3\n" 3.3
} -returnCodes error -result {bench: q_rise is not a number: 1e-13x}

test energy-missing {a log without the falling edge is an error} -body {
    energy::report "q_rise = 1e-13\ni_rise = 0\ny_rise = 3.3\n" 3.3
} -returnCodes error -result {bench: figure y_fall is missing}

test energy-baseline {a steady 1 uA over the 20 ns window comes off the charge} -body {
    lassign [energy::report "q_rise = 1.2e-13\ni_rise = 1e-6\ny_rise = 3.3\nq_fall = 2e-14\ni_fall = 1e-6\ny_fall = 0\n" 3.3] \
        - rise - fall
    list $rise $fall
} -result {{els_energy_rise_fj = 330} {els_energy_fall_fj = 0}}

test energy-no-cell {a netlist without mishift_els_1 is an error} -body {
    energy::ports [file join $cases tap_resistors.spice] mishift_els_1
} -returnCodes error -match glob -result {energy: no subcircuit mishift_els_1 in *}

# EN capacitance

test capacitance-hand {EN takes 9 fF with A high and 6 fF with A low within 1%, and the larger is printed} -body {
    set lines [capacitance::run [file join $cases els_en_switched.spice] $header [file join $scratch capacitance] 3.3 1.2]
    set figures [bench::figures [join $lines \n]]
    set within {}
    foreach {name farads} {en_cap_rise_a0 6 en_cap_fall_a0 6 en_cap_rise_a1 9 en_cap_fall_a1 9 els_en_cap_ff 9} {
        lappend within [expr {abs([dict get $figures $name] / $farads - 1) < 0.01}]
    }
    list $within [lindex $lines end-1]
} -result {{1 1 1 1 1} {worst of els_en_cap_ff is en_cap_rise_a1}}

test capacitance-garbled {a charge that is no number is an error} -body {
    capacitance::report "q_rise_a0 = 1e-14\nq_fall_a0 = -1e-14\nq_rise_a1 = nan\nq_fall_a1 = -1e-14\n" 3.3
} -returnCodes error -result {bench: q_rise_a1 is not a number: nan}

test capacitance-missing {a log without one state of A is an error} -body {
    capacitance::report "q_rise_a0 = 1e-14\nq_fall_a0 = -1e-14\n" 3.3
} -returnCodes error -result {bench: figure q_rise_a1 is missing}

file delete -force {*}[glob -nocomplain -directory $scratch *]
cleanupTests
file delete -force $scratch
