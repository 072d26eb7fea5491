# usage: tclsh benches/capacitance.tcl, with the SIGNOFF_ variables of a
# command bench; prints the EN input capacitance of mishift_els_1

set here [file dirname [file normalize [info script]]]
source [file join $here bench.tcl]
source [file join $here energy.tcl]
source [file join $here worst.tcl]

namespace eval capacitance {
    variable cell mishift_els_1
    variable load 7.5f
    variable edges {2 22}

    # the charge into EN is read from 0.5 ns before each edge to 10 ns after
    variable lead 0.5
    variable window 10
}

# one instance with A low and one with A high, each with EN of its own
# rising and falling over a full 0.2 ns ramp
proc capacitance::deck {header netlist ports vddh vddl} {
    variable cell
    variable load
    variable edges
    variable lead
    variable window
    set lines [list "$cell charge into EN over each EN edge, $load, 0.2 ns input transition" \
        ".include \"$header\"" ".include \"$netlist\"" \
        "VH vddh 0 $vddh" "VL vddl 0 $vddl"]
    set echoes {}
    set stop 0
    foreach a {0 1} {
        set wired [dict create A a$a EN e$a Y y$a VDDH vddh VDDL vddl VSS 0]
        lappend lines "VA$a a$a 0 [expr {$a * $vddl}]" \
            "VE$a e$a 0 [bench::toggles 0 $edges [bench::ramp_ns] $vddh]" \
            "X$a [bench::nodes $ports $wired] $cell" "CL$a y$a 0 $load"
        foreach edge {rise fall} time $edges {
            set start [expr {$time - $lead}]
            set end [expr {$time + $window}]
            set stop [expr {max($stop, $end)}]
            lappend echoes "meas tran q_${edge}_a$a integ i(ve$a) from=${start}n to=${end}n" \
                "echo \"q_${edge}_a$a = \$&q_${edge}_a$a\""
        }
    }
    set control [list ".options method=gear reltol=1e-4 abstol=1e-15" ".control" "tran 2p [expr {$stop + 0.5}]n 0 10p"]
    return [join [concat $lines $control $echoes {".endc" ".end"}] \n]\n
}

# the charge of each edge and state of A over VDDH in fF, and the largest
# The charge into EN over its rise equals that out over its fall once the
# cell has settled; both are printed and the largest is taken.
proc capacitance::report {text vddh} {
    set figures [bench::figures $text]
    set values {}
    set lines {}
    foreach a {0 1} {
        foreach edge {rise fall} {
            set name en_cap_${edge}_a$a
            dict set values $name [expr {abs([bench::figure $figures q_${edge}_a$a]) / $vddh * 1e15}]
            lappend lines "$name = [format %.6g [dict get $values $name]]"
        }
    }
    lassign [worst::pick $values [dict keys $values]] largest which
    lappend lines "worst of els_en_cap_ff is $which" "els_en_cap_ff = [format %.6g $largest]"
    return $lines
}

proc capacitance::run {netlist header folder vddh vddl} {
    variable cell
    foreach value [list $vddh $vddl] {
        if {![bench::decimal $value] || $value <= 0} {
            error "capacitance: supply $value is not a positive number"
        }
    }
    set deck [deck $header $netlist [energy::ports $netlist $cell] $vddh $vddl]
    return [report [bench::simulate [file join $folder capacitance.sp] $deck] $vddh]
}

proc capacitance::main {} {
    lassign [bench::place] folder header netlist vdd vddl
    foreach line [run $netlist $header $folder $vdd $vddl] {
        puts $line
    }
}

if {[info exists argv0] && [file tail $argv0] eq "capacitance.tcl"} {
    if {[catch capacitance::main message]} {
        puts stderr $message
        exit 1
    }
}
