source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $root char char.tcl]
source [file join $root char liberty_read.tcl]
source [file join $root char verilog.tcl]

# a cell of known delays, slews, pin capacitance and leakage
dict set char::cells char_delay_line {pins {A VDDL Y VDDH} output Y function "A"}

test char-arcs-els {the enable shifter has a positive arc from A with EN low and a negative one from EN with A high} -body {
    char::arcs mishift_els_1
} -result {{A positive_unate {{EN 0}}} {EN negative_unate {{A 1}}}}

test char-arcs-not-unate {a function that is not unate in a pin is refused} -body {
    dict set char::cells char_xor {pins {A VDDH B VDDH Y VDDH} output Y function "A^B"}
    char::arcs char_xor
} -returnCodes error -match glob -result {*not unate*}

test char-function-unknown-pin {a function naming a pin that has no level is refused} -body {
    char::evaluate "A&!EN" {A 1}
} -returnCodes error -match glob -result {*names a pin that has no level*}

test char-worst-order {the slowest side state is picked at each point, in either order} -body {
    list [char::worst {{1.0 5.0 2.0} {3.0 2.0 2.5}}] [char::worst {{3.0 2.0 2.5} {1.0 5.0 2.0}}]
} -result {{3.0 5.0 2.5} {3.0 5.0 2.5}}

test char-worst-unequal {side states with different numbers of points are refused} -body {
    char::worst {{1.0 2.0} {3.0}}
} -returnCodes error -match glob -result {*unequal numbers*}

test char-worst-garbled {a value that is no number is refused} -body {
    char::worst {{1.0 nan2}}
} -returnCodes error -match glob -result {*not a number*}

test char-window-inside {an output edge that ends 1 ps before its window does fits} -body {
    char::fits 0.1e-9 0.5e-9 1e-9 0.3e-9 1.651e-9
} -result 1

test char-window-past {an output edge that ends 1 ps after its window does not} -body {
    char::fits 0.1e-9 0.5e-9 1e-9 0.3e-9 1.649e-9
} -result 0

# a log with every point and both leakage lines of one side state
proc full_log {} {
    set lines {"leak 0 0 -1e-12 -2e-12" "leak 0 1 -1e-12 -2e-12"}
    for {set row 0} {$row < 5} {incr row} {
        for {set column 0} {$column < 5} {incr column} {
            lappend lines "point 0 $row $column 1E-10 2E-11 1.5E-10 2E-11 -1E-13 0 -1E-14 -1E-13 0 1E-14 3E-09 6E-09 1e-11"
        }
    }
    return [join $lines \n]
}

test char-points-read {a whole log is read} -body {
    set points [char::read_points [full_log] 1]
    list [dict size $points] [dict get $points {0 4 4} d2]
} -result {27 1.5e-10}

test char-points-missing {a log with no points, as when ngspice wrote nothing, fails} -body {
    char::read_points "" 1
} -returnCodes error -match glob -result {*no leakage 0 0*}

test char-points-one-missing {a log short of one point fails} -body {
    char::read_points [join [lrange [split [full_log] \n] 0 end-1] \n] 1
} -returnCodes error -match glob -result {*no point 0 4 4*}

test char-points-garbled {a point with a figure that is no number fails} -body {
    char::read_points [string map {1.5E-10 1.5E-1O} [full_log]] 1
} -returnCodes error -match glob -result {*d2 is not a number*}

test char-points-short-line {a point line cut short fails} -body {
    char::read_points [regsub {1e-11\n} [full_log] "\n"] 1
} -returnCodes error -match glob -result {*point line with 16 words*}

test char-points-twice {a point given twice fails} -body {
    char::read_points "[full_log]\n[lindex [split [full_log] \n] end]" 1
} -returnCodes error -match glob -result {*twice*}

test char-result-missing {a job that left no result fails} -body {
    char::result nokit char_delay_line A
} -returnCodes error -match glob -result {*no result*}

# VDDH 1 nA and VDDL 2 nA in both states, and 3 nA of gate current into A
# when it is high, which the driving cell's VDDL supplies
test char-states-input-current {a high input's gate current counts with its own supply} -body {
    set states [char::read_states "state 0 -1e-9 -2e-9 0\nstate 1 -1e-9 -2e-9 -3e-9" char_delay_line [char::corner tt]]
    lmap state $states {lmap value [lrange $state 1 2] {format %.3g [expr {$value * 1e9}]}}
} -result {{3.3 2.4} {3.3 6}}

test char-states-garbled {a leakage state with a current that is no number fails} -body {
    char::read_states "state 0 -1e-12 -2e-12 x\nstate 1 -1e-12 -2e-12 -3e-12" char_delay_line [char::corner tt]
} -returnCodes error -match glob -result {*not a number*}

test char-states-missing {a leakage log short of a state fails} -body {
    char::read_states "state 0 -1e-12 -2e-12 0" char_delay_line [char::corner tt]
} -returnCodes error -match glob -result {*no state 1*}

# 50% of VDDL on A to 50% of VDDH on Y, 20% to 80% slews, the pin's charge
# over its own swing and VDDH's energy less the load's C V^2
test char-known-cell {delays, slews, pin capacitance and energy of a cell built to have them} -body {
    set corner [char::corner tt]
    set result [char::arc char_delay_line $corner A [file join $cases char_delay_line.spice] \
        [file join $scratch delay_line]]
    set tables [dict get $result tables]
    set errors {}
    foreach {kind direction expected} {delay rise 0.5 delay fall 0.2} {
        foreach value [dict get $tables $kind $direction] {
            if {abs($value - $expected) > 0.001} {
                lappend errors "$kind $direction $value"
            }
        }
    }
    foreach direction {rise fall} {
        set index 0
        foreach transition $char::transitions {
            foreach load $char::loads {
                set value [lindex [dict get $tables slew $direction] $index]
                if {abs($value - $transition) > 0.01 * $transition} {
                    lappend errors "slew $direction $transition $load $value"
                }
                set energy [lindex [dict get $tables energy_vddh $direction] $index]
                set expected [expr {$direction eq "rise" ? -$load * 3.3 * 3.3 : 0.0}]
                if {abs($energy - $expected) > 1e-4 * 3.3 * 3.3 * 0.05} {
                    lappend errors "energy $direction $transition $load $energy"
                }
                incr index
            }
        }
        set capacitance [dict get $tables capacitance $direction]
        if {abs($capacitance - 0.010) > 0.0001} {
            lappend errors "capacitance $direction $capacitance"
        }
    }
    set errors
} -result {}

# its slews are the input transitions, so only the 0.05 ns row is faster
# than eight coarse steps
test char-known-cell-steps {a point runs again at an eighth of its faster transition where that is under 10 ps} -body {
    set steps {}
    foreach line [split [bench::read_file [file join $scratch delay_line arc.log]] \n] {
        if {[regexp {^point 0 (\d) (\d) .* (\S+)$} $line -> row column step]} {
            dict lappend steps $row [format %.3g [bench::number $step]]
        }
    }
    lmap row {0 1 2 3 4} {lsort -unique [dict get $steps $row]}
} -result {6.25e-12 1e-11 1e-11 1e-11 1e-11}

# the committed models against the committed tt Liberty
proc specify_delays {path} {
    set delays {}
    foreach line [split [bench::read_file $path] \n] {
        if {[regexp {^\s*\((\w+)\s*=>\s*(\w+)\)\s*=\s*\(([^,]+),\s*([^)]+)\);} $line -> from to rise fall]} {
            lappend delays [list $from $to [string trim $rise] [string trim $fall]]
        }
    }
    return $delays
}

test char-verilog-delays {each specify delay in verilog/ is its tt Liberty table entry at 0.2 ns and 7.5 fF} -body {
    set library [liberty_read::parse [bench::read_file [file join $root lib mishift_tt.lib]]]
    set errors {}
    set compared 0
    foreach cell [liberty_read::groups $library cell] {
        set name [lindex $cell 2 0]
        set path [file join $root verilog $name.v]
        set delays [specify_delays $path]
        set arcs 0
        foreach pin [liberty_read::groups $cell pin] {
            foreach timing [liberty_read::groups $pin timing] {
                incr arcs
                set from [liberty_read::attribute $timing related_pin]
                set to [lindex $pin 2 0]
                set entry [lsearch -inline -index 0 [lsearch -all -inline -index 1 $delays $to] $from]
                if {$entry eq ""} {
                    lappend errors "$name: no delay from $from to $to"
                    continue
                }
                foreach group {cell_rise cell_fall} value [lrange $entry 2 3] {
                    set table [lindex [liberty_read::groups $timing $group] 0]
                    if {$value != [liberty_read::lookup $table 0.2 0.0075]} {
                        lappend errors "$name $from $to $group: $value"
                    }
                    incr compared
                }
            }
        }
        if {[llength $delays] != $arcs} {
            lappend errors "$name: [llength $delays] specify delays for $arcs arcs"
        }
    }
    list $compared $errors
} -result {10 {}}

test char-liberty-garbled {a Liberty group that does not end is refused} -body {
    liberty_read::parse "library (x) \{ cell (a) \{ area : 1; \}"
} -returnCodes error -match glob -result {*ends inside*}

test char-liberty-lookup-off-grid {a table has no entry off its own grid} -body {
    set library [liberty_read::parse "library (x) \{ t (a) \{ index_1 (\"0.1, 0.2\"); index_2 (\"1, 2\"); values (\"1, 2\", \"3, 4\"); \} \}"]
    liberty_read::lookup [lindex [liberty_read::groups $library t] 0] 0.15 1
} -returnCodes error -match glob -result {*no point*}

test char-verilog-function {Liberty's operators become Verilog's} -body {
    verilog::expression "A&!EN"
} -result {A & ~EN}

test char-verilog-function-unknown {a Liberty form that is not translated is refused} -body {
    verilog::expression "A B'"
} -returnCodes error -match glob -result {*not translated*}

file delete -force {*}[glob -nocomplain -directory $scratch *]
cleanupTests
file delete -force $scratch
