# worst figure of a bench run, for the post step of signoff's benches
# usage: tclsh benches/worst.tcl BENCH, in a run folder that holds run.log

source [file join [file dirname [file normalize [info script]]] works.tcl]

namespace eval worst {
    # bench, figure printed, scale to its unit, figures of the run it takes
    variable figures {
        delay els_tpd_50f_ns 1e9 {tpd_rise tpd_fall}
        static els_idd_max_na 1e9 {idd_a0_en0 idd_a1_en0 idd_a1_en1 idd_a0_en1}
        isolation els_y_off_v 1 {y_off_after_high y_off_after_low}
        isolation els_iddh_off_na 1e9 {iddh_off_after_high iddh_off_after_low}
    }
}

# largest of the named figures and the name that gave it
# A missing or negative figure is an error: ngspice leaves a delay or a
# current negative only when its measure went wrong.
proc worst::pick {values names} {
    set largest ""
    set which ""
    foreach name $names {
        if {![dict exists $values $name]} {
            error "worst: figure $name is missing"
        }
        set value [dict get $values $name]
        if {$value < 0} {
            error "worst: figure $name is negative: $value"
        }
        if {$largest eq "" || $value > $largest} {
            set largest $value
            set which $name
        }
    }
    if {$which eq ""} {
        error "worst: no figure named"
    }
    return [list $largest $which]
}

# the lines that the post step prints for one bench
proc worst::report {bench text} {
    variable figures
    set values [works::parse $text]
    set lines {}
    foreach {owner figure scale names} $figures {
        if {$owner ne $bench} {
            continue
        }
        lassign [pick $values $names] largest which
        lappend lines "worst of $figure is $which"
        lappend lines "$figure = [format %.6g [expr {$largest * $scale}]]"
    }
    if {[llength $lines] == 0} {
        error "worst: no figures for bench $bench"
    }
    return $lines
}

proc worst::main {bench} {
    global env
    if {![info exists env(SIGNOFF_DIR)]} {
        error "worst: SIGNOFF_DIR is not set"
    }
    foreach line [report $bench [works::read_log [file join $env(SIGNOFF_DIR) run.log]]] {
        puts $line
    }
}

if {[info exists argv0] && [file tail $argv0] eq "worst.tcl"} {
    if {[llength $argv] != 1} {
        puts stderr "usage: tclsh benches/worst.tcl BENCH"
        exit 64
    }
    if {[catch {worst::main [lindex $argv 0]} message]} {
        puts stderr $message
        exit 1
    }
}
