source [file join [file dirname [file normalize [info script]]] bench.tcl]

namespace eval worst {
    # bench, figure, scale, sources
    variable figures {
        delay els_tpd_50f_ns 1e9 {tpd_rise tpd_fall}
        delay els_en_tpd_50f_ns 1e9 {en_tpd_rise en_tpd_fall}
    }
}

# largest named figure
# ngspice leaves a delay or a current negative only when its measure went
# wrong, so a negative figure is an error.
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

# worst figure lines
proc worst::report {bench text} {
    variable figures
    set values [bench::figures $text]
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
