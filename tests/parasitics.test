source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $root benches ratios.tcl]
source [file join $root benches parasitics.tcl]

set good {
    tpd_lsup_schematic_rise 2e-10 tpd_lsup_schematic_fall 3e-10
    tpd_lsup_extracted_rise 2.5e-10 tpd_lsup_extracted_fall 4.5e-10
    tpd_levelup_schematic_rise 5e-10 tpd_levelup_schematic_fall 6e-10
    tpd_levelup_extracted_rise 4e-10 tpd_levelup_extracted_fall 9e-10
}

proc log_of {figures} {
    set text "Circuit: parasitics\n"
    foreach {name value} $figures {
        append text "$name = $value\n"
    }
    return $text
}

proc tabled {args} {
    set figures [ratios::pick [log_of [dict merge $::good $args]] [ratios::names]]
    set rows {}
    foreach row [ratios::table $figures] {
        lassign $row cell edge schematic extracted ratio
        lappend rows [list $cell $edge [format %.4g $ratio]]
    }
    return $rows
}

proc read_case {name} {
    bench::read_file [file join $::cases $name]
}

# time at which a sampled waveform first crosses level after start, in the
# direction given, by linear interpolation
proc crossing {times values level after direction} {
    set count [llength $times]
    for {set i 1} {$i < $count} {incr i} {
        set t0 [lindex $times $i-1]
        set t1 [lindex $times $i]
        if {$t1 <= $after} {
            continue
        }
        set v0 [lindex $values $i-1]
        set v1 [lindex $values $i]
        if {($direction eq "rise" && $v0 < $level && $v1 >= $level) ||
            ($direction eq "fall" && $v0 > $level && $v1 <= $level)} {
            return [expr {$t0 + ($level - $v0) * ($t1 - $t0) / ($v1 - $v0)}]
        }
    }
    error "no $direction crossing of $level after $after"
}

test ratios-good {every cell and edge gets extracted over schematic, in order} -body {
    tabled
} -result {{mishift_lsup_1 rise 1.25} {mishift_lsup_1 fall 1.5} {sg13g2_LevelUp rise 0.8} {sg13g2_LevelUp fall 1.5}}

test ratios-log {figures are read out of an ngspice log, past its other lines} -body {
    set figures [ratios::pick [read_case parasitics_log.txt] [ratios::names]]
    list [dict get $figures tpd_lsup_schematic_rise] [dict size $figures]
} -result {2.32626e-10 8}

test ratios-delay-past {a delay of zero is no crossing} -body {
    tabled tpd_levelup_extracted_fall 0
} -returnCodes error -result {ratios: Y of sg13g2_LevelUp (extracted) does not cross 50% of VDDH after A falls (tpd = 0)}

test ratios-delay-inside {a delay of 1 fs is taken} -body {
    lindex [tabled tpd_levelup_extracted_fall 1e-15] end
} -result {sg13g2_LevelUp fall 1.667e-06}

test ratios-no-crossing {the deck's -1 fails} -body {
    tabled tpd_lsup_schematic_rise -1
} -returnCodes error -result {ratios: Y of mishift_lsup_1 (schematic) does not cross 50% of VDDH after A rises (tpd = -1)}

test ratios-missing {a missing figure is an error} -body {
    ratios::pick [log_of [dict remove $good tpd_lsup_extracted_fall]] [ratios::names]
} -returnCodes error -result {ratios: figure tpd_lsup_extracted_fall is missing}

test ratios-garbled {a garbled figure is an error} -body {
    ratios::pick [log_of [dict replace $good tpd_levelup_schematic_rise 5.7e-10ps]] [ratios::names]
} -returnCodes error -result {ratios: tpd_levelup_schematic_rise is not a number: 5.7e-10ps}

test ratios-twice {a figure printed twice is an error} -body {
    ratios::pick "[log_of $good]tpd_lsup_schematic_rise = 2e-10\n" [ratios::names]
} -returnCodes error -result {ratios: tpd_lsup_schematic_rise is printed twice}

test ratios-no-log {a missing log is an error} -body {
    ratios::main [file join $cases no_such.log] [file join $cases parasitics_caps.spice] shifter
} -returnCodes error -match glob -result {bench: cannot read *}

test ratios-numbers {SPICE values with scale factors and units} -body {
    lmap text {57f 2.07225e-15 1.5fF 0.102p 2MEG 3m .5u} {
        format %.6g [bench::farads $text]
    }
} -result {5.7e-14 2.07225e-15 1.5e-15 1.02e-13 2e+06 0.003 5e-07}

test ratios-capacitance {coupling in both orders and totals, in the named subcircuit only} -body {
    set capacitors [ratios::capacitors [read_case parasitics_caps.spice] SHIFTER]
    lmap value [list [ratios::coupling $capacitors x xb] [ratios::coupling $capacitors XB x] \
                    [ratios::total $capacitors x] [ratios::total $capacitors xb]] {
        format %.6g [expr {$value * 1e15}]
    }
} -result {2 2 4 2.25}

test ratios-capacitance-garbled {a garbled capacitor value is an error} -body {
    ratios::capacitors [read_case parasitics_caps_garbled.spice] shifter
} -returnCodes error -result {bench: capacitor Cw1 of shifter has no value in farads: 2.0e-15f5}

test ratios-capacitance-none {nets with no capacitor between them are an error, not zero} -body {
    ratios::coupling [ratios::capacitors [read_case parasitics_caps.spice] shifter] A xb
} -returnCodes error -result {ratios: no capacitor between a and xb}

test ratios-capacitance-cell {a subcircuit that is not there is an error} -body {
    ratios::capacitors [read_case parasitics_caps.spice] mishift_lsup_1
} -returnCodes error -result {bench: no whole subcircuit mishift_lsup_1 in the netlist}

# the subcircuits of the bench

test parasitics-take-cdl {the kit's CDL takes the bench's ports, kit MOS instances and VSS for its substrate, without the tie} -body {
    parasitics::take [read_case parasitics_cdl.cdl] sg13g2_LevelUp levelup_schematic
} -result {.subckt levelup_schematic A VDDH Y VDDL VSS
XMN0 net2 A VSS VSS sg13_lv_nmos m=1 w=2.75u l=130.00n ng=1
XMP0 net2 A VDDL VDDL sg13_lv_pmos m=1 w=4.75u l=130.00n ng=1
XMN3 Y net2 VSS VSS sg13_hv_nmos m=1 w=1.9u l=450.00n ng=1
XMP3 Y net2 VDDH VDDH sg13_hv_pmos m=1 w=3.9u l=450.00n ng=1
.ends levelup_schematic
}

test parasitics-take-ports {a cell without the five ports of a shifter is an error} -body {
    parasitics::take [read_case parasitics_cdl.cdl] sg13g2_LevelUpInv inverter
} -returnCodes error -result {parasitics: ports of sg13g2_LevelUpInv are A VDDH Y, not A VDDH VDDL VSS Y in some order}

test parasitics-take-no-device {a cell with no MOS device is an error} -body {
    parasitics::take ".subckt wires A Y VDDH VDDL VSS\nC1 A Y 1f\n.ends" wires copy
} -returnCodes error -result {parasitics: wires has no MOS device}

test parasitics-deck {each view of each cell drives its own Y from the 0.2 ns transition on A} -body {
    set deck [parasitics::deck header.spice {one.spice} {lsup_x lsup extracted {A Y VDDH VDDL VSS} levelup_x levelup schematic {A VDDH Y VDDL VSS}}]
    list [regexp -line {^VPA pa 0 (.*)$} $deck -> source] [string equal $source [bench::pattern 0 {1 11}]] \
        [regexp -line {^Xlsup_extracted a y_lsup_extracted vddh vddl 0 lsup_x$} $deck] \
        [regexp -line {^Xlevelup_schematic a vddh y_levelup_schematic vddl 0 levelup_x$} $deck] \
        [regexp -all -line {^meas tran tpd_} $deck]
} -result {1 1 1 1 4}

# the bench's schematic delays against a second ngspice run that writes the
# waveforms, measured here instead of by .meas; the kit's cell comes from its
# SPICE view, whose ports are in another order than in the CDL
test parasitics-second-measurement {the schematic delays of both cells agree with a second run} -body {
    set bench [exec [info nameofexecutable] [file join $root benches parasitics.tcl]]
    regexp -line {^run: (.*)$} $bench -> bench_run
    file delete -force $bench_run
    set reported {}
    foreach {- cell edge delay} [regexp -all -inline -line {^\| (\S+) \| (rise|fall) \| ([0-9.]+) \|} $bench] {
        dict set reported $cell $edge [expr {$delay * 1e-12}]
    }
    set run [file join $scratch wave]
    set header [bench::header [file join $run header.spice] tt 3.3 1.2 25]
    set kit [file join $env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_io spice sg13g2_io.spi]
    set deck [string map [list HEADER $header CELL [file join $root cells mishift_lsup_1.spice] KIT $kit \
        PATTERN [bench::pattern 0 {1 11}]] [read_case parasitics_wave.sp]]
    bench::simulate [file join $run wave.sp] $deck
    set times {}
    set a {}
    set lsup {}
    set levelup {}
    foreach line [split [bench::read_file [file join $run waves.txt]] \n] {
        if {[llength $line] == 4 && [string is double -strict [lindex $line 0]]} {
            lassign $line time a_value lsup_value levelup_value
            lappend times $time
            lappend a $a_value
            lappend lsup $lsup_value
            lappend levelup $levelup_value
        }
    }
    set a_rise [crossing $times $a 0.6 0 rise]
    set a_fall [crossing $times $a 0.6 $a_rise fall]
    set agree {}
    foreach cell {mishift_lsup_1 sg13g2_LevelUp} wave [list $lsup $levelup] {
        set rise [expr {[crossing $times $wave 1.65 $a_rise rise] - $a_rise}]
        set fall [expr {[crossing $times $wave 1.65 $a_fall fall] - $a_fall}]
        lappend agree \
            [expr {abs($rise - [dict get $reported $cell rise]) < 0.02 * $rise}] \
            [expr {abs($fall - [dict get $reported $cell fall]) < 0.02 * $fall}]
    }
    return $agree
} -result {1 1 1 1}

file delete -force {*}[glob -nocomplain -directory $scratch *]
cleanupTests
file delete -force $scratch
