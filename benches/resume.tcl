# mishift_els_1 leaves its EN-high state for the state of A: A changed while
# EN was high, and VDDL back on before or after EN falls, for signoff's
# resume bench; also the VDDH current while EN is low with VDDL off
# usage: tclsh benches/resume.tcl, with the SIGNOFF_ variables of a command bench

source [file join [file dirname [file normalize [info script]]] history.tcl]
source [file join [file dirname [file normalize [info script]]] works.tcl]

namespace eval resume {
    variable cell mishift_els_1

    # nets are read this long after the last event
    variable wait 30e-9
}

# each history with the level Y must end at
proc resume::histories {} {
    set up {0 {10}}
    set late {0 {100}}
    set list [list \
        [list [history::make a_falls_en_high $up $late {1 {300}} {0 {200 400}}] 0] \
        [list [history::make a_rises_en_high $up $late {0 {300}} {0 {200 400}}] 1]]
    foreach from {0 1} {
        foreach to {0 1} {
            set toggle [expr {$from == $to ? {} : {250}}]
            lappend list [list [history::make vddl_back_from_a${from}_to_a$to $up {0 {100 200 300}} [list $from $toggle] {1 {400}}] $to]
            set toggle [expr {$from == $to ? {} : {350}}]
            lappend list [list [history::make en_low_then_vddl_from_a${from}_to_a$to $up {0 {100 200 400}} [list $from $toggle] {1 {300}}] $to]
        }
    }
    foreach pair $list {
        lassign $pair history level
        lassign [dict get $history state] a en vddl
        if {$en || !$vddl || $a != $level} {
            error "resume: [dict get $history name] does not end with EN low, VDDL up and A at $level"
        }
    }
    return $list
}

proc resume::deck {header netlist found list} {
    variable cell
    variable wait
    set gates [bench::gates $found]
    set lines [list "$cell leaving EN high" ".include \"$header\"" ".include \"$netlist\""]
    set measures {}
    set stop 0
    set index 0
    foreach pair $list {
        incr index
        set history [lindex $pair 0]
        lappend lines {*}[history::instance $index $history $cell [dict get $found ports]]
        set at [format %.10g [expr {[dict get $history end] * 1e-9 + $wait}]]
        set stop [expr {max($stop, $at)}]
        lappend measures "meas tran y$index find v(y$index) at=$at" "echo \"y_$index = \$&y$index\""
        set net 0
        foreach gate $gates {
            lappend measures "meas tran g${index}_$net find v(x$index.$gate) at=$at" "echo \"gate_${index}_$gate = \$&g${index}_$net\""
            incr net
        }
    }
    # every edge is a breakpoint of its source, so a 1 ns bound on the step
    # only keeps the quiet stretches short; 50 ps took eight times as long
    set control [list ".options method=gear reltol=1e-4 abstol=1e-15" ".control" "set num_threads=1" \
        "tran 100p [format %.10g [expr {$stop + 1e-9}]] 0 1n"]
    return [join [concat $lines $control $measures {".endc" ".end"}] \n]\n
}

# the reasons each history ends wrong: Y off its level by more than 10% of
# VDDH, or a gate net off every rail
proc resume::judge {text list found vdd vddl} {
    set figures [bench::figures $text]
    set gates [bench::gates $found]
    set verdicts {}
    set index 0
    foreach pair $list {
        incr index
        lassign $pair history level
        set reasons {}
        set y [bench::figure $figures y_$index]
        if {abs($y - $level * $vdd) > 0.1 * $vdd} {
            lappend reasons "Y is [format %.4g $y] V, not [expr {$level ? "high" : "low"}]"
        }
        set nodes {}
        foreach gate $gates {
            set volts [bench::figure $figures gate_${index}_$gate]
            dict set nodes $gate [list rise $volts fall $volts]
        }
        foreach reason [works::unsettled $nodes $vdd $vddl] {
            lappend reasons [regsub { after the (rise|fall) of A$} $reason ""]
        }
        lappend verdicts [dict get $history name] [lsort -unique $reasons]
    }
    return $verdicts
}

# EN low while VDDL stays off, EN falling after VDDL or VDDL falling with EN
# low, from either state of A: nothing holds the mirror then, so the largest
# VDDH current over the next second is printed
proc resume::gap {folder header netlist found} {
    variable cell
    set up {0 {10}}
    set histories [list \
        [history::make en_falls_off_a0 $up {0 {100 200}} {0 {}} {1 {300}}] \
        [history::make en_falls_off_a1 $up {0 {100 200}} {1 {}} {1 {300}}] \
        [history::make off_en_low_a0 $up {0 {100 300}} {0 {}} {0 {}}] \
        [history::make off_en_low_a1 $up {0 {100 300}} {1 {}} {0 {}}]]
    set names [lmap history $histories {dict get $history name}]
    set deck [history::deck "$cell with EN low and VDDL off" $header $netlist $cell $found $histories]
    set figures [bench::figures [bench::simulate [file join $folder gap.sp] [history::peaks $deck $histories $names]]]
    set peaks {}
    set index 0
    foreach name $names {
        incr index
        dict set peaks $name [bench::figure $figures peak_$index]
    }
    lassign [worst::pick $peaks $names] largest which
    return [list "worst of els_iddh_gap_na is $which" "els_iddh_gap_na = [format %.6g [expr {$largest * 1e9}]]"]
}

proc resume::main {} {
    variable cell
    lassign [bench::place] folder header netlist vdd vddl
    set found [bench::read_subcircuit $netlist $cell]
    set list [histories]
    set text [bench::simulate [file join $folder resume.sp] [deck $header $netlist $found $list]]
    set wrong 0
    foreach {name reasons} [judge $text $list $found $vdd $vddl] {
        if {[llength $reasons]} {
            incr wrong
            puts "$name ends wrong: [join $reasons {; }]"
        } else {
            puts "$name ends in the state of A"
        }
    }
    puts "els_wrong_ends = $wrong"
    foreach line [gap $folder $header $netlist $found] {
        puts $line
    }
}

if {[info exists argv0] && [file tail $argv0] eq "resume.tcl"} {
    if {[catch resume::main message]} {
        puts stderr $message
        exit 1
    }
}
