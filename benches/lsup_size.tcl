# one sizing run of the schematic of mishift_lsup_1, judged by works.tcl
# usage: tclsh benches/lsup_size.tcl PROCESS VDDH VDDL TEMPERATURE, for example sf 3.6 1.08 -40

set here [file dirname [file normalize [info script]]]
source [file join $here bench.tcl]
source [file join $here works.tcl]
source [file join $here vmin.tcl]

namespace eval lsup_size {
    variable root [file dirname $::here]
    variable cell mishift_lsup_1
}

# the figures of one run, by default in a folder of its own under
# build/lsup_size
# The bench is the vmin bench's transient at one VDDL, without its check of
# the internal nets.
proc lsup_size::run {process vddh vddl temperature {folder ""}} {
    variable root
    variable cell
    foreach value [list $vddh $vddl] {
        if {![bench::decimal $value] || $value <= 0} {
            error "lsup_size: supply $value is not a positive number"
        }
    }
    if {$folder eq ""} {
        set folder [file join $root build lsup_size ${process}_${vddh}_${vddl}_$temperature]
    }
    file delete -force $folder
    set header [bench::header [file join $folder header.spice] $process $vddh $vddl $temperature]
    set netlist [file join $root cells $cell.spice]
    set ports [dict get [bench::read_subcircuit $netlist $cell] ports]
    set deck [vmin::deck $header $netlist $cell $ports {} $vddh $vddl]
    return [bench::figures [bench::simulate [file join $folder lsup_size.sp] $deck {tpd_rise tpd_fall}]]
}

proc lsup_size::main {process vddh vddl temperature} {
    set figures [run $process $vddh $vddl $temperature]
    puts "corner: $process VDDH=$vddh VDDL=$vddl T=$temperature"
    puts [join [works::lines $figures] \n]
}

if {[info exists argv0] && [file tail $argv0] eq "lsup_size.tcl"} {
    if {[llength $argv] != 4} {
        puts stderr "usage: tclsh benches/lsup_size.tcl PROCESS VDDH VDDL TEMPERATURE, for example sf 3.6 1.08 -40"
        exit 64
    }
    if {[catch {lsup_size::main {*}$argv} message]} {
        puts stderr $message
        exit 1
    }
}
