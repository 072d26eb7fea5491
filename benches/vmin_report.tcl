# lowest working VDDL of the extracted shifters at the signoff corners and at
# sf and fs at -40 C with VDDH at 3.6 V, into reports/vmin_corners.md
# usage: tclsh benches/vmin_report.tcl, after signoff extract of both cells

set here [file dirname [file normalize [info script]]]
source [file join $here vmin.tcl]

namespace eval vmin_report {
    variable root [file dirname $::here]
    variable corners {
        tt {tt 3.3 1.2 25}
        ss {ss 3.0 1.08 125}
        ff {ff 3.6 1.32 -40}
        sf {sf 3.6 1.2 -40}
        fs {fs 3.6 1.2 -40}
    }
}

# the kit cell under the port names of the bench
proc vmin_report::kit_ports {text} {
    set renamed {}
    foreach line [split $text \n] {
        foreach {from to} {i A o Y iovdd VDDH vdd VDDL vss VSS} {
            regsub -all [format {(^|\s)%s(?=\s|$)} $from] $line "\\1$to" line
        }
        lappend renamed $line
    }
    return [join $renamed \n]
}

proc vmin_report::main {} {
    variable root
    variable corners
    set folder [file join $root build vmin_report]
    file delete -force $folder
    file mkdir $folder
    set netlist [file join $folder cells.spice]
    set handle [open $netlist w]
    foreach cell {mishift_els_1 mishift_lsup_1} {
        set path [file join $root build extracted $cell.spice]
        if {![file readable $path]} {
            error "vmin_report: no $path; run signoff extract signoff/mishift.toml $cell"
        }
        set source [open $path]
        puts $handle [read $source]
        close $source
    }
    set kit [file join $root build extracted sg13g2_LevelUp.spice]
    if {![file readable $kit]} {
        error "vmin_report: no $kit; run signoff extract signoff/kit.toml sg13g2_LevelUp"
    }
    set source [open $kit]
    puts $handle [kit_ports [read $source]]
    close $source
    close $handle
    set vmin::cells {mishift_els_1 els_vddl_min_v mishift_lsup_1 lsup_vddl_min_v sg13g2_LevelUp levelup_vddl_min_v}
    set lines [list "<!-- written by benches/vmin_report.tcl (make report-vmin); do not edit -->" "" \
        "# Lowest working VDDL by corner" "" \
        "The netlists are those that signoff extract wrote for mishift_els_1 and mishift_lsup_1, and for the kit's sg13g2_LevelUp through signoff/kit.toml, with its ports i, o, iovdd, vdd and vss taken as A, Y, VDDH, VDDL and VSS. Each figure is the vmin bench's search, 8 steps between 0.3 V and the corner's VDDL, with a 0.2 ns ramp on A and 7.5 fF on Y." "" \
        "| corner | process | VDDH (V) | VDDL (V) | temp (C) | mishift_els_1 (V) | mishift_lsup_1 (V) | sg13g2_LevelUp (V) |" \
        "|---|---|---|---|---|---|---|---|"]
    dict for {corner values} $corners {
        lassign $values process vddh vddl temperature
        set run [file join $folder $corner]
        file mkdir $run
        set header [vmin::header [file join $run header.spice] {*}$values]
        set found {}
        foreach line [vmin::run $netlist $header $run $vddh $vddl] {
            if {[regexp {^(\w+)_vddl_min_v = (\S+)$} $line -> cell value]} {
                dict set found $cell $value
            }
        }
        set row [list $corner $process $vddh $vddl $temperature]
        foreach cell {els lsup levelup} {
            lappend row [expr {[dict exists $found $cell] ? [dict get $found $cell] : "fails at $vddl V"}]
        }
        lappend lines "| [join $row { | }] |"
        puts stderr [lindex $lines end]
    }
    set handle [open [file join $root reports vmin_corners.md] w]
    puts $handle [join $lines \n]
    close $handle
}

if {[info exists argv0] && [file tail $argv0] eq "vmin_report.tcl"} {
    if {[catch vmin_report::main message]} {
        puts stderr $message
        exit 1
    }
}
