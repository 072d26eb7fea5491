# settled supply current of mishift_els_1 in the four states of A and EN,
# worst over the histories into each, for signoff's static bench
# usage: tclsh benches/static.tcl, with the SIGNOFF_ variables of a command bench

source [file join [file dirname [file normalize [info script]]] history.tcl]

namespace eval static {
    variable cell mishift_els_1
    variable states {{0 0 1} {1 0 1} {1 1 1} {0 1 1}}
}

proc static::histories {} {
    variable states
    set list {}
    foreach state $states {
        lassign $state a en
        lappend list {*}[history::into $a $en]
    }
    history::verify $list $states
    return $list
}

# an operating point of each state from a nodeset of its worst history's end
proc static::second {header netlist found worst vdd vddl} {
    variable cell
    set lines [list "$cell operating points from the settled ends" ".include \"$header\"" ".include \"$netlist\""]
    set echoes {}
    set index 0
    foreach {state result} $worst {
        incr index
        lassign $state a en
        set wired [dict create A a$index EN e$index Y y$index VDDH h$index VDDL l$index VSS 0]
        lappend lines "VH$index h$index 0 $vdd" "VL$index l$index 0 $vddl" \
            "VA$index a$index 0 [expr {$a * $vddl}]" "VE$index e$index 0 [expr {$en * $vdd}]" \
            "X$index [bench::nodes [dict get $found ports] $wired] $cell" "C$index y$index 0 $history::load"
        dict for {net volts} [dict get $result nodes] {
            lappend lines ".nodeset v(x$index.$net)=$volts"
        }
        lappend echoes "echo \"op_$index = \$&total$index\""
    }
    set control {".options reltol=1e-4 abstol=1e-15" ".control" "set num_threads=1" "op"}
    for {set number 1} {$number <= $index} {incr number} {
        lappend control "let total$number = abs(i(vh$number)) + abs(i(vl$number))"
    }
    return [join [concat $lines $control $echoes {".endc" ".end"}] \n]\n
}

# the lines the bench prints, from a run in FOLDER on a netlist that holds
# the cell
proc static::run {folder header netlist vdd vddl} {
    variable cell
    variable states
    set lines {}
    set found [bench::read_subcircuit $netlist $cell]
    set histories [histories]
    set text [bench::simulate [file join $folder histories.sp] [history::deck "$cell in every history of the four states" $header $netlist $cell $found $histories]]
    set results [history::results $text $histories $found]

    set worst {}
    set values {}
    foreach state $states {
        set name [history::name_of $state]
        lassign [history::worst $results $state total] value which
        foreach result $results {
            if {[dict get $result state] eq $state && [dict get $result name] eq $which} {
                dict set worst $state $result
            }
        }
        lappend lines "idd_$name = [format %.6g $value]" \
            "worst history into $name is $which, VDDH [format %.4g [dict get $worst $state high]] A"
        dict set values $name $value
    }
    lassign [worst::pick $values [dict keys $values]] largest which
    lappend lines "worst of els_idd_max_na is $which" "els_idd_max_na = [format %.6g [expr {$largest * 1e9}]]"

    set operating [bench::figures [bench::simulate [file join $folder second.sp] [second $header $netlist $found $worst $vdd $vddl]]]
    set deviations {}
    set index 0
    foreach state $states {
        incr index
        set settled [dict get $worst $state total]
        set point [bench::figure $operating op_$index]
        set deviation [expr {$settled > 0 ? abs($point - $settled) / $settled * 100 : ($point > 0 ? 1e9 : 0)}]
        lappend lines "operating point of [history::name_of $state]: [format %.6g $point] A against [format %.6g $settled] A settled"
        dict set deviations [history::name_of $state] $deviation
    }
    lassign [worst::pick $deviations [dict keys $deviations]] largest which
    lappend lines "worst of els_idd_second_pct is $which" "els_idd_second_pct = [format %.4g $largest]"
    return $lines
}

proc static::main {} {
    foreach line [run {*}[bench::place]] {
        puts $line
    }
}

if {[info exists argv0] && [file tail $argv0] eq "static.tcl"} {
    if {[catch static::main message]} {
        puts stderr $message
        exit 1
    }
}
