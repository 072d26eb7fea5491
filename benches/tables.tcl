# usage: tclsh benches/tables.tcl [LIBERTY], with the SIGNOFF_ variables of a command bench
# LIBERTY defaults to lib/mishift_CORNER.lib for the corner of the run.

set here [file dirname [file normalize [info script]]]
source [file join $here bench.tcl]
source [file join [file dirname $here] char char.tcl]
source [file join [file dirname $here] char liberty_read.tcl]

namespace eval tables {
    # the smallest loads of each table are judged
    variable columns 2

    # allowance: 5% or 2 ps, whichever is larger
    variable relative 0.05
    variable absolute_ns 0.002

    # The first run takes this many steps over the faster output transition
    # of the point, the second half that step. The second run is judged, and
    # only when the two agree within this share of the allowance.
    variable divisions 8
    variable agreement 0.25

    # each input level is held for this many times the slower output edge's
    # delay and transition after its 50% point, and at least 1 ns after its
    # ramp
    variable start_ns 0.1
    variable hold_factor 3
    variable hold_floor_ns 1.0
    variable options "reltol=1e-4 abstol=1e-15"

    variable groups {cell_rise cell_fall rise_transition fall_transition}
}

# library

# thresholds, supplies and the timing of every cell, from Liberty text
proc tables::library {text} {
    set library [liberty_read::parse $text]
    if {[string trim [liberty_read::attribute $library time_unit] \"] ne "1ns"} {
        error "tables: the library's time unit is not 1ns"
    }
    set load_unit [liberty_read::attribute $library capacitive_load_unit]
    if {[llength $load_unit] != 2 || [lindex $load_unit 0] != 1 || [string tolower [lindex $load_unit 1]] ne "pf"} {
        error "tables: the library's capacitive load unit is not 1 pf"
    }
    set thresholds {}
    foreach name {input_threshold_pct_rise input_threshold_pct_fall output_threshold_pct_rise
        output_threshold_pct_fall slew_lower_threshold_pct_rise slew_upper_threshold_pct_rise
        slew_lower_threshold_pct_fall slew_upper_threshold_pct_fall} {
        set value [liberty_read::attribute $library $name]
        if {![string is double -strict $value] || $value <= 0 || $value >= 100} {
            error "tables: $name is not a share between 0 and 100: $value"
        }
        dict set thresholds $name $value
    }
    if {[liberty_read::attribute $library slew_derate_from_library] != 1} {
        error "tables: slew_derate_from_library is not 1"
    }

    set supplies {}
    foreach statement [lindex $library 3] {
        if {[lindex $statement 0] eq "complex" && [lindex $statement 1] eq "voltage_map"} {
            lassign [lindex $statement 2] name volts
            if {![string is double -strict $volts]} {
                error "tables: voltage_map of $name is not a number"
            }
            dict set supplies $name $volts
        }
    }

    set templates {}
    foreach template [liberty_read::groups $library lu_table_template] {
        dict set templates [lindex $template 2 0] [list [liberty_read::attribute $template variable_1] \
            [liberty_read::attribute $template variable_2]]
    }

    set cells {}
    foreach group [liberty_read::groups $library cell] {
        set arcs [cell_arcs $group $supplies $templates]
        if {[llength [dict get $arcs arcs]]} {
            dict set cells [lindex $group 2 0] $arcs
        }
    }
    return [dict create thresholds $thresholds supplies $supplies cells $cells]
}

proc tables::pin_supply {pin supplies} {
    set supply [liberty_read::attribute $pin related_power_pin]
    if {![dict exists $supplies $supply]} {
        error "tables: pin [lindex $pin 2 0] is on $supply, which has no voltage_map"
    }
    return $supply
}

# inputs with their supplies, and every timing arc as a dict of output,
# pin, sense, side states and tables
proc tables::cell_arcs {cell supplies templates} {
    variable groups
    set name [lindex $cell 2 0]
    set inputs {}
    set outputs {}
    foreach pin [liberty_read::groups $cell pin] {
        switch -- [liberty_read::attribute $pin direction] {
            input {
                dict set inputs [lindex $pin 2 0] [pin_supply $pin $supplies]
            }
            output {
                lappend outputs $pin
            }
        }
    }
    set arcs {}
    foreach pin $outputs {
        set output [lindex $pin 2 0]
        set timings [liberty_read::groups $pin timing]
        if {[llength $timings] == 0} {
            continue
        }
        set function [string trim [liberty_read::attribute $pin function] \"]
        set rail [pin_supply $pin $supplies]
        foreach timing $timings {
            set related [string trim [liberty_read::attribute $timing related_pin] \"]
            if {![dict exists $inputs $related]} {
                error "tables: $name has an arc from $related, which is no input"
            }
            set sense [liberty_read::attribute $timing timing_sense]
            if {$sense ni {positive_unate negative_unate}} {
                error "tables: the arc from $related of $name is $sense; only unate arcs are judged"
            }
            set found {}
            foreach kind $groups {
                set table [liberty_read::groups $timing $kind]
                if {[llength $table] != 1} {
                    error "tables: the arc from $related of $name has [llength $table] $kind tables"
                }
                set table [lindex $table 0]
                set template [lindex $table 2 0]
                if {![dict exists $templates $template]
                    || [dict get $templates $template] ne {input_net_transition total_output_net_capacitance}} {
                    error "tables: $kind of $name from $related is not indexed by input transition and load"
                }
                dict set found $kind [dict create \
                    transitions [liberty_read::numbers [liberty_read::attribute $table index_1]] \
                    loads [liberty_read::numbers [liberty_read::attribute $table index_2]] \
                    values [liberty_read::numbers [liberty_read::attribute $table values]]]
            }
            set others [lsearch -all -inline -exact -not [dict keys $inputs] $related]
            lappend arcs [dict create output $output rail $rail pin $related sense $sense \
                sides [sides $function $related $others $sense] tables $found]
        }
    }
    return [dict create inputs $inputs arcs $arcs]
}

# the levels of the other inputs at which PIN moves the output with SENSE
proc tables::sides {function pin others sense} {
    set sides {}
    foreach side [char::vectors $others] {
        set low [char::evaluate $function [dict merge $side [list $pin 0]]]
        set high [char::evaluate $function [dict merge $side [list $pin 1]]]
        if {$low == $high} {
            continue
        }
        if {($high > $low) != ($sense eq "positive_unate")} {
            error "tables: $pin moves $function against its timing_sense $sense"
        }
        lappend sides $side
    }
    if {[llength $sides] == 0} {
        error "tables: $pin never moves $function"
    }
    return $sides
}

# a table's value at a transition and load of its own grid
proc tables::value {table transition load} {
    set row [lsearch -real [dict get $table transitions] $transition]
    set column [lsearch -real [dict get $table loads] $load]
    if {$row < 0 || $column < 0} {
        error "tables: no table entry at $transition ns and $load pF"
    }
    set values [dict get $table values]
    set count [llength [dict get $table loads]]
    if {[llength $values] != [llength [dict get $table transitions]] * $count} {
        error "tables: a table with [llength $values] values for its grid"
    }
    return [expr {double([lindex $values [expr {$row * $count + $column}]])}]
}

# points

# every point of an arc that is judged, as {transition load step slowest}:
# the first run's step and the later output edge's delay plus transition,
# in ns
proc tables::points {arc} {
    variable columns
    variable divisions
    set tables [dict get $arc tables]
    set loads [lsort -real [dict get $tables cell_rise loads]]
    if {[llength $loads] < $columns} {
        error "tables: a table with fewer than $columns loads"
    }
    set points {}
    foreach transition [dict get $tables cell_rise transitions] {
        foreach load [lrange $loads 0 [expr {$columns - 1}]] {
            set fastest ""
            set slowest 0.0
            foreach {delay slew} {cell_rise rise_transition cell_fall fall_transition} {
                set edge [value [dict get $tables $slew] $transition $load]
                set late [expr {[value [dict get $tables $delay] $transition $load] + $edge}]
                if {$edge <= 0} {
                    error "tables: a transition that is not positive at $transition ns and $load pF"
                }
                if {$fastest eq "" || $edge < $fastest} {
                    set fastest $edge
                }
                set slowest [expr {max($slowest, $late)}]
            }
            lappend points [list $transition $load [expr {$fastest / $divisions}] $slowest]
        }
    }
    return $points
}

# the full ramp in ns of a transition between the slew thresholds
proc tables::ramp {transition thresholds direction} {
    set low [dict get $thresholds slew_lower_threshold_pct_$direction]
    set high [dict get $thresholds slew_upper_threshold_pct_$direction]
    if {$high <= $low} {
        error "tables: the slew thresholds of $direction edges are not in order"
    }
    return [expr {$transition * 100.0 / ($high - $low)}]
}

# deck

# one arc in one side state: each point at its step and at half of it, the
# input rising, settling and falling
proc tables::deck {cell arc side points library header netlist ports vdd vddl} {
    variable start_ns
    variable hold_factor
    variable hold_floor_ns
    variable options
    set thresholds [dict get $library thresholds]
    set supplies [dict get $library supplies]
    set inputs [dict get $library cells $cell inputs]
    set volts [dict create VDDH $vdd VDDL $vddl]
    foreach {supply value} $supplies {
        if {![dict exists $volts $supply]} {
            continue
        }
        if {abs($value - [dict get $volts $supply]) > 1e-3} {
            error "tables: the library puts $supply at $value V, the run at [dict get $volts $supply] V"
        }
    }

    set pin [dict get $arc pin]
    set output [dict get $arc output]
    set node [dict get $bench::wired $pin]
    set out [dict get $bench::wired $output]
    set swing [dict get $volts [dict get $inputs $pin]]
    set top [dict get $volts [dict get $arc rail]]
    set first [expr {[dict get $arc sense] eq "positive_unate" ? "rise" : "fall"}]
    set second [expr {$first eq "rise" ? "fall" : "rise"}]
    set low_rise [expr {$top * [dict get $thresholds slew_lower_threshold_pct_rise] / 100.0}]
    set high_rise [expr {$top * [dict get $thresholds slew_upper_threshold_pct_rise] / 100.0}]
    set low_fall [expr {$top * [dict get $thresholds slew_lower_threshold_pct_fall] / 100.0}]
    set high_fall [expr {$top * [dict get $thresholds slew_upper_threshold_pct_fall] / 100.0}]
    set slews [dict create rise [list $low_rise $high_rise] fall [list $low_fall $high_fall]]
    set t1 [format %.6e [expr {$start_ns * 1e-9}]]

    set lines [list "* $cell $pin to $output, side $side" ".include \"$header\"" ".include \"$netlist\"" \
        ".param rise=1n fall=1n cl=1p wait=1n" \
        "vvddh vddh 0 $vdd" "vvddl vddl 0 $vddl" \
        "vin $node 0 pwl(0 0 $t1 0 \{$t1+rise\} $swing \{$t1+rise+wait\} $swing \{$t1+rise+wait+fall\} 0)" \
        "cload $out 0 \{cl\}" "x1 [bench::nodes $ports] $cell"]
    foreach {other level} $side {
        set level_volts [expr {$level * [dict get $volts [dict get $inputs $other]]}]
        lappend lines "v[string tolower $other] [dict get $bench::wired $other] 0 $level_volts"
    }
    lappend lines ".options $options" ".control"

    set in_rise [expr {$swing * [dict get $thresholds input_threshold_pct_rise] / 100.0}]
    set in_fall [expr {$swing * [dict get $thresholds input_threshold_pct_fall] / 100.0}]
    set out_first [expr {$top * [dict get $thresholds output_threshold_pct_$first] / 100.0}]
    set out_second [expr {$top * [dict get $thresholds output_threshold_pct_$second] / 100.0}]
    set index 0
    foreach point $points {
        lassign $point transition load step slowest
        set rise [ramp $transition $thresholds rise]
        set fall [ramp $transition $thresholds fall]
        set wait [expr {max($hold_floor_ns, $hold_factor * $slowest - min($rise, $fall) / 2)}]
        set end [expr {$t1 + ($rise + $fall + 2 * $wait) * 1e-9}]
        foreach run {0 1} {
            set used [format %.4e [expr {$step * 1e-9 / (1 << $run)}]]
            lappend lines "alterparam rise=${rise}e-9" "alterparam fall=${fall}e-9" "alterparam cl=${load}e-12" \
                "alterparam wait=${wait}e-9" "reset" \
                [format "tran %s %.6e 0 %s" $used $end $used] \
                "meas tran d1 trig v($node) val=$in_rise rise=1 targ v($out) val=$out_first $first=1" \
                "meas tran d2 trig v($node) val=$in_fall fall=1 targ v($out) val=$out_second $second=1" \
                [char::slew_measure s1 $out $first {*}[dict get $slews $first]] \
                [char::slew_measure s2 $out $second {*}[dict get $slews $second]] \
                "echo \"point $index $run \$&d1 \$&s1 \$&d2 \$&s2\""
        }
        incr index
    }
    lappend lines ".endc" ".end"
    return [join $lines \n]\n
}

# the point lines of a log as {index run} to {d1 s1 d2 s2} in ns; every
# point must be there at both steps, once
# A delay may be negative where the output crosses before the input does.
proc tables::read_log {text count} {
    set found {}
    foreach line [split $text \n] {
        if {![regexp {^point\s} $line]} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        lassign $words - index run
        if {[llength $words] != 7 || ![string is digit -strict $index] || $index >= $count || $run ni {0 1}} {
            error "tables: a point line that is not read: $line"
        }
        if {[dict exists $found [list $index $run]]} {
            error "tables: point $index run $run twice in the log"
        }
        set figures {}
        foreach value [lrange $words 3 end] kind {delay transition delay transition} {
            if {[catch {bench::number $value} seconds]} {
                error "tables: a figure that is not a number: $line"
            }
            if {$kind eq "transition" && $seconds <= 0} {
                error "tables: a transition that is not positive: $line"
            }
            lappend figures [expr {$seconds * 1e9}]
        }
        dict set found [list $index $run] $figures
    }
    for {set index 0} {$index < $count} {incr index} {
        foreach run {0 1} {
            if {![dict exists $found [list $index $run]]} {
                error "tables: the log has no point $index run $run"
            }
        }
    }
    return $found
}

# judging

proc tables::allowance {simulated} {
    variable relative
    variable absolute_ns
    return [expr {max($relative * abs($simulated), $absolute_ns)}]
}

# the figures of the finer run by table name, once the two runs agree
proc tables::settled {first second sense where} {
    variable agreement
    if {$sense eq "positive_unate"} {
        set names {cell_rise rise_transition cell_fall fall_transition}
    } else {
        set names {cell_fall fall_transition cell_rise rise_transition}
    }
    set figures {}
    foreach name $names coarse $first fine $second {
        if {abs($coarse - $fine) > $agreement * [allowance $fine]} {
            error "tables: $where: $name moved from $coarse to $fine ns when the step was halved"
        }
        dict set figures $name $fine
    }
    return $figures
}

# slowest of the side states, figure by figure
proc tables::slowest {series} {
    set picked {}
    foreach figures $series {
        dict for {name value} $figures {
            if {![dict exists $picked $name] || $value > [dict get $picked $name]} {
                dict set picked $name $value
            }
        }
    }
    return $picked
}

# one row of the report for a table entry against its simulated value
proc tables::judge {table simulated} {
    set error [expr {abs($table - $simulated)}]
    set allowed [allowance $simulated]
    return [list $table $simulated $error $allowed [expr {$error > $allowed}]]
}

# every judged entry of one cell as {pin transition load name table
# simulated error allowed off}
proc tables::cell {cell library header netlist folder} {
    set ports [char::ports $netlist $cell]
    set rows {}
    set number 0
    foreach arc [dict get $library cells $cell arcs] {
        set points [points $arc]
        set series {}
        foreach side [dict get $arc sides] {
            set deck [deck $cell $arc $side $points $library $header $netlist $ports \
                [dict get $library vdd] [dict get $library vddl]]
            set log [bench::simulate [file join $folder $cell-$number.sp] $deck]
            set runs [read_log $log [llength $points]]
            set index 0
            foreach point $points {
                set where "$cell from [dict get $arc pin] at [lindex $point 0] ns and [lindex $point 1] pF"
                dict lappend series $index [settled [dict get $runs [list $index 0]] [dict get $runs [list $index 1]] \
                    [dict get $arc sense] $where]
                incr index
            }
            incr number
        }
        set index 0
        foreach point $points {
            lassign $point transition load
            dict for {name value} [slowest [dict get $series $index]] {
                set table [value [dict get $arc tables $name] $transition $load]
                lappend rows [list [dict get $arc pin] $transition $load $name {*}[judge $table $value]]
            }
            incr index
        }
    }
    return $rows
}

# report lines and figures of every cell of the library with arcs
proc tables::run {liberty netlist header folder vdd vddl} {
    set library [library [bench::read_file $liberty]]
    dict set library vdd $vdd
    dict set library vddl $vddl
    set lines [list "| cell | arc from | transition (ns) | load (pF) | table | Liberty (ns) | ngspice (ns) | error (ns) | allowed (ns) | |" \
        "|---|---|---|---|---|---|---|---|---|---|"]
    set judged 0
    set off 0
    foreach cell [dict keys [dict get $library cells]] {
        foreach row [cell $cell $library $header $netlist $folder] {
            lassign $row pin transition load name table simulated error allowed missed
            lappend lines [format "| %s | %s | %s | %s | %s | %.6g | %.6g | %.3g | %.3g | %s |" $cell $pin \
                $transition $load $name $table $simulated $error $allowed [expr {$missed ? "off" : ""}]]
            incr judged
            incr off $missed
        }
    }
    if {$judged == 0} {
        error "tables: $liberty has no arc to judge"
    }
    bench::write_file [file join $folder tables.md] [join $lines \n]\n
    return [list "tables_judged = $judged" "tables_off = $off"]
}

proc tables::main {arguments} {
    global env
    lassign [bench::place] folder header netlist vdd vddl
    if {[llength $arguments] > 1} {
        error "usage: tclsh benches/tables.tcl \[LIBERTY\]"
    }
    if {[llength $arguments]} {
        set liberty [file normalize [lindex $arguments 0]]
    } else {
        if {![info exists env(SIGNOFF_CORNER)]} {
            error "bench: SIGNOFF_CORNER is not set"
        }
        set liberty [file join $bench::root lib mishift_$env(SIGNOFF_CORNER).lib]
    }
    foreach line [run $liberty $netlist $header $folder $vdd $vddl] {
        puts $line
    }
}

if {[info exists argv0] && [file tail $argv0] eq "tables.tcl"} {
    if {[catch {tables::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
