source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $root benches els_compare.tcl]

set header [file join $cases header_plain.spice]

# stand-in netlist with the pair
proc pair_netlist {fixture folder} {
    set path [file join $folder cells.spice]
    bench::write_file $path [bench::read_file [file join $::cases $fixture]]
    bench::write_file $path "[bench::read_file $path][els_compare::pair $path]"
    return $path
}

# pair wiring

test els-compare-pair-delay {the pair's delay runs from A of the first cell to Y of the second} -body {
    set folder [file join $scratch pair_delay]
    set netlist [pair_netlist els_compare_inverters.spice $folder]
    set figures [bench::figures [join [els_compare::delay $netlist $header $folder 3.3 1.2 lsup_isolo_pair 50f] \n]]
    set hand [expr {(0.2 + 0.6) * log(2)}]
    list [expr {abs([dict get $figures tpd_rise_ns] / $hand - 1) < 0.02}] \
        [expr {abs([dict get $figures tpd_fall_ns] / $hand - 1) < 0.02}]
} -result {1 1}

test els-compare-pair-energy {each edge of the pair's Y draws C VDDH^2 of the nodes of both cells, within 2%} -body {
    set folder [file join $scratch pair_energy]
    set netlist [pair_netlist els_compare_switches.spice $folder]
    set figures [bench::figures [join [energy::run $netlist $header $folder 3.3 1.2 lsup_isolo_pair] \n]]
    set rise [expr {(10e-15 + 20e-15 + 7.5e-15) * 3.3 * 3.3 * 1e15}]
    set fall [expr {(30e-15 + 50e-15) * 3.3 * 3.3 * 1e15}]
    list [expr {abs([dict get $figures els_energy_rise_fj] / $rise - 1) < 0.02}] \
        [expr {abs([dict get $figures els_energy_fall_fj] / $fall - 1) < 0.02}]
} -result {1 1}

test els-compare-pair-wiring {Y of the first cell and A of the second meet on one inner node} -body {
    set folder [file join $scratch pair_wiring]
    set lines [split [els_compare::pair [pair_netlist els_compare_switches.spice $folder]] \n]
    lrange $lines 0 3
} -result {{.subckt lsup_isolo_pair A EN Y VDDH VDDL VSS} {X1 A mid VDDH VDDL VSS mishift_lsup_1} {X2 mid EN Y VDDH VDDL VSS mishift_isolo_1} {.ends lsup_isolo_pair}}

# failures

test els-compare-stuck {a Y that never switches fails its measure, which is an error} -body {
    els_compare::delay [file join $cases els_energy_stuck.spice] $header [file join $scratch stuck] 3.3 1.2 mishift_els_1 7.5f
} -returnCodes error -match glob -result {bench: ngspice reported on *}

test els-compare-garbled {a delay that is no number is an error} -body {
    els_compare::edges "tpd_rise = 6.6E-10\ntpd_fall = 1.05x8E-09\n"
} -returnCodes error -result {bench: tpd_fall is not a number: 1.05x8E-09}

test els-compare-missing-edge {a log without the falling edge is an error} -body {
    els_compare::edges "tpd_rise = 6.6E-10\n"
} -returnCodes error -result {bench: figure tpd_fall is missing}

test els-compare-negative {a negative delay is an error} -body {
    els_compare::edges "tpd_rise = -1e-12\ntpd_fall = 1e-9\n"
} -returnCodes error -result {els_compare: tpd_rise is not positive: -1e-12}

test els-compare-job-failed {a deck that exits non-zero fails the report} -body {
    els_compare::outcome "pair delay tt 50f" {status 1 output "" errors "bench: ngspice reported on delay.sp\n"} {tpd_rise_ns}
} -returnCodes error -result {els_compare: pair delay tt 50f failed: bench: ngspice reported on delay.sp}

test els-compare-job-garbled {a job that prints a garbled figure fails the report} -body {
    els_compare::outcome "kit energy ss 7.5f" {status 0 output "els_energy_rise_fj = nan\n" errors ""} {els_energy_rise_fj}
} -returnCodes error -result {bench: els_energy_rise_fj is not a number: nan}

test els-compare-job-short {a job that prints only one edge fails the report} -body {
    els_compare::outcome "els delay tt 50f" {status 0 output "tpd_rise_ns = 0.9\n" errors ""} {tpd_rise_ns tpd_fall_ns}
} -returnCodes error -result {bench: figure tpd_fall_ns is missing}

test els-compare-no-netlist {a missing extracted netlist is an error that names the command to run} -body {
    set folder [file join $scratch no_netlist]
    foreach cell {mishift_els_1 mishift_lsup_1 mishift_isolo_1} {
        bench::write_file [file join $folder build extracted $cell.spice] [bench::read_file [file join $cases els_energy_stuck.spice]]
    }
    els_compare::netlist $folder [file join $folder cells.spice]
} -returnCodes error -match glob -result {els_compare: no */build/extracted/sg13g2_LevelUp.spice; run signoff extract signoff/kit.toml sg13g2_LevelUp}

test els-compare-empty-netlist {an empty extracted netlist is an error} -body {
    set folder [file join $scratch empty_netlist]
    bench::write_file [file join $folder build extracted mishift_els_1.spice] ""
    els_compare::extracted $folder mishift_els_1
} -returnCodes error -match glob -result {els_compare: no *mishift_els_1.spice; run signoff extract signoff/mishift.toml mishift_els_1}

# areas

test els-compare-lef {the LEF SIZE gives the area} -body {
    els_compare::lef_area [file join $root lef mishift_isolo_1.lef] mishift_isolo_1
} -result {6.240 7.560}

test els-compare-lef-missing {a LEF without the macro is an error} -body {
    els_compare::lef_area [file join $root lef mishift_isolo_1.lef] mishift_lsup_1
} -returnCodes error -match glob -result {els_compare: no SIZE of mishift_lsup_1 in *}

test els-compare-gds {KLayout reads the box of sg13g2_LevelUp from the kit's GDS as 4.75 um by 20.04 um} -body {
    lmap value [els_compare::gds_box [els_compare::kit_layout [file join $root signoff kit.toml] sg13g2_LevelUp] sg13g2_LevelUp] {
        format %.2f $value
    }
} -result {4.75 20.04}

test els-compare-gds-missing {a cell that the GDS does not hold is an error} -body {
    els_compare::gds_box [els_compare::kit_layout [file join $root signoff kit.toml] sg13g2_LevelUp] nokit_LevelUp
} -returnCodes error -match glob -result {els_compare: KLayout could not read nokit_LevelUp: *no cell nokit_LevelUp*}

test els-compare-kit-layout {a cell that signoff/kit.toml does not name is an error} -body {
    els_compare::kit_layout [file join $root signoff kit.toml] nokit_LevelUp
} -returnCodes error -match glob -result {els_compare: * gives no layout for nokit_LevelUp}

test els-compare-ratio {a kit figure of zero is an error, not a ratio} -body {
    els_compare::ratio 1.0 0
} -returnCodes error -result {els_compare: the kit's figure is not positive: 0}

file delete -force {*}[glob -nocomplain -directory $scratch *]
cleanupTests
file delete -force $scratch
