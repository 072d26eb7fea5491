# usage: tclsh benches/resume.tcl, with the SIGNOFF_ variables of a command bench

source [file join [file dirname [file normalize [info script]]] history.tcl]
source [file join [file dirname [file normalize [info script]]] works.tcl]

namespace eval resume {
    variable cell mishift_els_1

    # end read delay
    variable wait 30e-9

    # gap settling and swing
    variable settle_at 1e-3
    variable flip_share 0.1
}

# histories and Y's end level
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
    # Every edge is a breakpoint of its source, so the 1 ns bound only keeps
    # the quiet stretches short. A bound of 50 ps took eight times as long.
    set control [list ".options method=gear reltol=1e-4 abstol=1e-15" ".control" "set num_threads=1" \
        "tran 100p [format %.10g [expr {$stop + 1e-9}]] 0 1n"]
    return [join [concat $lines $control $measures {".endc" ".end"}] \n]\n
}

# reasons a history ends wrong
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

# gap histories
# A follows VDDL, so both VDDH-rising histories drive A at 0 V. Both are
# kept so that the list does not rest on that.
proc resume::gap_histories {} {
    set up {0 {10}}
    set list [list \
        [history::make en_falls_off_a0 $up {0 {100 200}} {0 {}} {1 {300}}] \
        [history::make en_falls_off_a1 $up {0 {100 200}} {1 {}} {1 {300}}] \
        [history::make off_en_low_a0 $up {0 {100 300}} {0 {}} {0 {}}] \
        [history::make off_en_low_a1 $up {0 {100 300}} {1 {}} {0 {}}] \
        [history::make vddh_rises_off_a0 $up {0 {}} {0 {}} {0 {}}] \
        [history::make vddh_rises_off_a1 $up {0 {}} {1 {}} {0 {}}]]
    foreach history $list {
        lassign [dict get $history state] a en vddl
        if {$en || $vddl} {
            error "resume: [dict get $history name] does not end with EN low and VDDL off"
        }
    }
    return $list
}

# gap measures of Y and gates
# Y's level is read where the peak window opens.
proc resume::swings {deck histories found} {
    variable settle_at
    set gates [bench::gates $found]
    set lines {}
    set index 0
    foreach history $histories {
        incr index
        set end [expr {[dict get $history end] * 1e-9}]
        lassign [history::window $history] from to
        set settle [format %.15g [expr {$end + $settle_at}]]
        lappend lines "meas tran ylevel$index find v(y$index) at=$from" \
            "meas tran ymax$index max v(y$index) from=$from to=$to" \
            "meas tran ymin$index min v(y$index) from=$from to=$to" \
            "meas tran ysettle$index find v(y$index) at=$settle"
        foreach name {level max min settle} {
            lappend lines "echo \"y_${name}_$index = \$&y$name$index\""
        }
        set net 0
        foreach gate $gates {
            lappend lines "meas tran gsettle${index}_$net find v(x$index.$gate) at=$settle" \
                "echo \"gate_settle_${index}_$gate = \$&gsettle${index}_$net\""
            incr net
        }
    }
    return [history::measure $deck $lines]
}

# reasons each gap history flips
proc resume::flips {figures histories found vdd} {
    variable flip_share
    variable settle_at
    if {$vdd <= 0} {
        error "resume: VDDH is $vdd V"
    }
    # VDDL is off at the end of every gap history, so its rail is VSS
    set allowance [expr {$flip_share * $vdd}]
    set rails [list 0 $allowance $vdd $allowance]
    set gates [bench::gates $found]
    set verdicts {}
    set index 0
    foreach history $histories {
        incr index
        set level [bench::figure $figures y_level_$index]
        set high [bench::figure $figures y_max_$index]
        set low [bench::figure $figures y_min_$index]
        if {$high < $low} {
            error "resume: Y of [dict get $history name] peaks at $high V below its least $low V"
        }
        set reasons {}
        if {$high - $level > $allowance} {
            lappend reasons "Y rises from [format %.4g $level] V to [format %.4g $high] V"
        }
        if {$level - $low > $allowance} {
            lappend reasons "Y falls from [format %.4g $level] V to [format %.4g $low] V"
        }
        set nets [list Y [bench::figure $figures y_settle_$index]]
        foreach gate $gates {
            lappend nets $gate [bench::figure $figures gate_settle_${index}_$gate]
        }
        foreach {net volts} $nets {
            if {![works::near_rail $volts $rails]} {
                lappend reasons "$net rests at [format %.4g $volts] V [format %g [expr {$settle_at * 1e3}]] ms after the last event"
            }
        }
        lappend verdicts [dict get $history name] $reasons
    }
    return $verdicts
}

# gap peaks and flips
proc resume::gap_run {folder header netlist found vdd} {
    variable cell
    set histories [gap_histories]
    set names [lmap history $histories {dict get $history name}]
    set deck [history::deck "$cell with EN low and VDDL off" $header $netlist $cell $found $histories]
    set deck [swings [history::peaks $deck $histories $names] $histories $found]
    return [gap_results [bench::simulate [file join $folder gap.sp] $deck] $histories $found $vdd]
}

# gap peaks and flips from a log
proc resume::gap_results {text histories found vdd} {
    set figures [bench::figures $text]
    set verdicts [flips $figures $histories $found $vdd]
    set results {}
    set index 0
    foreach history $histories {
        incr index
        set name [dict get $history name]
        dict set results $name [dict create peak [bench::figure $figures peak_$index] reasons [dict get $verdicts $name]]
    }
    return $results
}

# gap figure lines
proc resume::gap_lines {results} {
    set peaks [dict map {name result} $results {dict get $result peak}]
    lassign [worst::pick $peaks [dict keys $results]] largest which
    set lines [list "worst of els_iddh_gap_na is $which" "els_iddh_gap_na = [format %.6g [expr {$largest * 1e9}]]"]
    set flipped 0
    dict for {name result} $results {
        set reasons [dict get $result reasons]
        if {[llength $reasons]} {
            incr flipped
            lappend lines "$name flips: [join $reasons {; }]"
        }
    }
    lappend lines "els_gap_flips = $flipped"
    return $lines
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
    foreach line [gap_lines [gap_run $folder $header $netlist $found $vdd]] {
        puts $line
    }
}

if {[info exists argv0] && [file tail $argv0] eq "resume.tcl"} {
    if {[catch resume::main message]} {
        puts stderr $message
        exit 1
    }
}
