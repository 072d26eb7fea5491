# mishift_els_1 with VDDL off and EN high: Y and the settled VDDH current,
# worst over the histories into that state, and the largest VDDH current
# from 1 us to 1 s after VDDL switches off, for signoff's isolation bench
# usage: tclsh benches/isolation.tcl, with the SIGNOFF_ variables of a command bench

source [file join [file dirname [file normalize [info script]]] history.tcl]

namespace eval isolation {
    variable cell mishift_els_1
    variable state {0 1 0}

    # the histories whose VDDL switches off with EN already high
    variable switched {off_from_a0 off_from_a1}
}

proc isolation::histories {} {
    variable state
    set list [history::into_off]
    history::verify $list [list $state]
    return $list
}

# the lines the bench prints, from a run in FOLDER on a netlist that holds
# the cell
proc isolation::run {folder header netlist vdd vddl} {
    variable cell
    variable state
    variable switched
    set lines {}
    set found [bench::read_subcircuit $netlist $cell]
    set histories [histories]
    set deck [history::deck "$cell with VDDL off and EN high" $header $netlist $cell $found $histories]
    set text [bench::simulate [file join $folder histories.sp] [history::peaks $deck $histories $switched]]
    set results [history::results $text $histories $found]
    set figures [bench::figures $text]

    set levels {}
    foreach result $results {
        dict set levels [dict get $result name] [expr {abs([dict get $result y])}]
    }
    lassign [worst::pick $levels [dict keys $levels]] largest which
    lappend lines "worst of els_y_off_v is $which" "els_y_off_v = [format %.6g $largest]"

    lassign [history::worst $results $state high] largest which
    lappend lines "worst of els_iddh_off_na is $which" "els_iddh_off_na = [format %.6g [expr {$largest * 1e9}]]"

    set peaks {}
    set index 0
    foreach history $histories {
        incr index
        if {[dict get $history name] in $switched} {
            dict set peaks [dict get $history name] [bench::figure $figures peak_$index]
        }
    }
    if {[dict size $peaks] != [llength $switched]} {
        error "isolation: the switch-off histories are not all there"
    }
    lassign [worst::pick $peaks [dict keys $peaks]] largest which
    lappend lines "worst of els_iddh_switch_na is $which" "els_iddh_switch_na = [format %.6g [expr {$largest * 1e9}]]"
    return $lines
}

proc isolation::main {} {
    foreach line [run {*}[bench::place]] {
        puts $line
    }
}

if {[info exists argv0] && [file tail $argv0] eq "isolation.tcl"} {
    if {[catch isolation::main message]} {
        puts stderr $message
        exit 1
    }
}
