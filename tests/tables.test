source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $root benches tables.tcl]

# Liberty of char_delay_line at tt as its construction gives it: 0.5 ns
# rising and 0.2 ns falling delay, and the input's own transition at the
# output; CHANGES sets single entries, as {table row column} value
proc delay_line_library {{changes {}} {vddh 3.3}} {
    set transitions {0.05 0.2 0.5 1 2}
    set loads {0.000365 0.002 0.0075 0.02 0.05}
    set lines [list "library (delay_line) \{" "time_unit : \"1ns\";" "capacitive_load_unit (1, pf);" \
        "slew_derate_from_library : 1;"]
    foreach name {input_threshold_pct_rise input_threshold_pct_fall output_threshold_pct_rise output_threshold_pct_fall} {
        lappend lines "$name : 50;"
    }
    foreach name {slew_lower_threshold_pct_rise slew_lower_threshold_pct_fall} {
        lappend lines "$name : 20;"
    }
    foreach name {slew_upper_threshold_pct_rise slew_upper_threshold_pct_fall} {
        lappend lines "$name : 80;"
    }
    lappend lines "voltage_map (VDDH, $vddh);" "voltage_map (VDDL, 1.2);" "voltage_map (VSS, 0);" \
        "lu_table_template (delay_template) \{ variable_1 : input_net_transition;" \
        "variable_2 : total_output_net_capacitance; \}" \
        "cell (char_delay_line) \{" "pin (A) \{ direction : input; related_power_pin : VDDL; \}" \
        "pin (Y) \{ direction : output; function : \"A\"; related_power_pin : VDDH;" \
        "timing () \{ related_pin : \"A\"; timing_sense : positive_unate;"
    foreach table {cell_rise cell_fall rise_transition fall_transition} {
        set rows {}
        set row 0
        foreach transition $transitions {
            set values {}
            set column 0
            foreach load $loads {
                set value [dict get {cell_rise 0.5 cell_fall 0.2 rise_transition {} fall_transition {}} $table]
                if {$value eq ""} {
                    set value $transition
                }
                if {[dict exists $changes [list $table $row $column]]} {
                    set value [dict get $changes [list $table $row $column]]
                }
                lappend values $value
                incr column
            }
            lappend rows "\"[join $values {, }]\""
            incr row
        }
        lappend lines "$table (delay_template) \{ index_1 (\"[join $transitions {, }]\");" \
            "index_2 (\"[join $loads {, }]\");" "values ([join $rows {, }]); \}"
    }
    lappend lines "\} \} \}" "\}"
    return [join $lines \n]\n
}

proc run_delay_line {name {changes {}}} {
    set folder [file join $::scratch $name]
    set liberty [bench::write_file [file join $folder delay_line.lib] [delay_line_library $changes]]
    set header [bench::header [file join $folder header.spice] tt 3.3 1.2 25]
    tables::run $liberty [file join $::cases char_delay_line.spice] $header $folder 3.3 1.2
}

# simulation

test tables-known-cell {every judged entry of a cell built to have them is simulated within 0.5 ps} -body {
    set folder [file join $scratch known]
    set library [tables::library [delay_line_library]]
    dict set library vdd 3.3
    dict set library vddl 1.2
    set header [bench::header [file join $folder header.spice] tt 3.3 1.2 25]
    set rows [tables::cell char_delay_line $library $header [file join $cases char_delay_line.spice] $folder]
    set far {}
    foreach row $rows {
        lassign $row pin transition load name table simulated
        if {abs($simulated - $table) > 0.0005} {
            lappend far "$transition $load $name $simulated"
        }
    }
    list [llength $rows] $far
} -result {40 {}}

test tables-run-clean {the figures of a Liberty that holds} -body {
    run_delay_line clean
} -result {{tables_judged = 40} {tables_off = 0}}

test tables-run-past {a transition 5.05% above the simulated one is off, at 2 ns and 2 fF} -body {
    run_delay_line past {{rise_transition 4 1} 2.101}
} -result {{tables_judged = 40} {tables_off = 1}}

test tables-run-inside {a transition 4.95% below the simulated one is within} -body {
    run_delay_line inside {{fall_transition 4 1} 1.901}
} -result {{tables_judged = 40} {tables_off = 0}}

test tables-run-report {the report names the entry that is off} -body {
    run_delay_line report {{cell_fall 0 0} 0.25}
    set text [bench::read_file [file join $scratch report tables.md]]
    regexp -all -line {^\| char_delay_line \| A \| 0.05 \| 0.000365 \| cell_fall \| 0.25 \|.*\| off \|$} $text
} -result 1

test tables-run-output-rail {an output that the library puts on VDDL is judged against VDDL's thresholds} -body {
    set folder [file join $scratch rail]
    set text [string map {{function : "A"; related_power_pin : VDDH;} {function : "A"; related_power_pin : VDDL;}} \
        [delay_line_library]]
    set liberty [bench::write_file [file join $folder delay_line.lib] $text]
    set header [bench::header [file join $folder header.spice] tt 3.3 1.2 25]
    lassign [tables::run $liberty [file join $cases char_delay_line.spice] $header $folder 3.3 1.2] judged off
    expr {[lindex $off end] >= 20}
} -result 1

test tables-run-supply {a library whose VDDH is not the run's is an error} -body {
    set folder [file join $scratch supply]
    set liberty [bench::write_file [file join $folder delay_line.lib] [delay_line_library {} 3.6]]
    set header [bench::header [file join $folder header.spice] tt 3.3 1.2 25]
    tables::run $liberty [file join $cases char_delay_line.spice] $header $folder 3.3 1.2
} -returnCodes error -match glob -result {*puts VDDH at 3.6 V, the run at 3.3 V*}

test tables-run-no-cell {a cell of the library that the netlist lacks is an error} -body {
    set folder [file join $scratch no_cell]
    set liberty [bench::write_file [file join $folder delay_line.lib] [delay_line_library]]
    set header [bench::header [file join $folder header.spice] tt 3.3 1.2 25]
    tables::run $liberty [file join $cases els_caps.spice] $header $folder 3.3 1.2
} -returnCodes error -match glob -result {*has no subcircuit char_delay_line*}

test tables-run-missing-liberty {a missing Liberty file is an error} -body {
    tables::run [file join $scratch none.lib] [file join $cases char_delay_line.spice] header $scratch 3.3 1.2
} -returnCodes error -match glob -result {*cannot read*}

test tables-main-no-place {the bench run without signoff's variables exits non-zero} -body {
    exec env -u SIGNOFF_NETLIST -u SIGNOFF_DIR [info nameofexecutable] [file join $root benches tables.tcl]
} -returnCodes error -match glob -result {*SIGNOFF_NETLIST is not set*}

# judging

test tables-judge-absolute-past {2.1 ps off a 17.9 ps transition is off} -body {
    lindex [tables::judge 0.0200 0.0179] end
} -result 1

test tables-judge-absolute-inside {1.9 ps off a 17.9 ps transition is within} -body {
    lindex [tables::judge 0.0198 0.0179] end
} -result 0

test tables-judge-absolute-below {2.1 ps below a 17.9 ps transition is off} -body {
    lindex [tables::judge 0.0158 0.0179] end
} -result 1

test tables-judge-relative-past {5.02% above a 0.5 ns delay is off} -body {
    lindex [tables::judge 0.5251 0.5] end
} -result 1

test tables-judge-relative-inside {4.98% above a 0.5 ns delay is within} -body {
    lindex [tables::judge 0.5249 0.5] end
} -result 0

test tables-settled-agree {two runs within a quarter of the allowance give the finer one, by output edge} -body {
    tables::settled {0.1 0.02 0.2 0.03} {0.1001 0.0204 0.2002 0.0301} negative_unate here
} -result {cell_fall 0.1001 fall_transition 0.0204 cell_rise 0.2002 rise_transition 0.0301}

test tables-settled-apart {two runs 0.51 ps apart at a 20 ps transition are an error} -body {
    tables::settled {0.1 0.02 0.2 0.03} {0.1 0.02051 0.2 0.03} positive_unate here
} -returnCodes error -match glob -result {*here: rise_transition moved from 0.02 to 0.02051 ns*}

test tables-slowest-order {the slowest side state is taken, in either order} -body {
    list [tables::slowest {{cell_rise 0.3 cell_fall 0.1} {cell_rise 0.2 cell_fall 0.4}}] \
        [tables::slowest {{cell_rise 0.2 cell_fall 0.4} {cell_rise 0.3 cell_fall 0.1}}]
} -result {{cell_rise 0.3 cell_fall 0.4} {cell_rise 0.3 cell_fall 0.4}}

# points and side states

test tables-points-step {the first run's step is an eighth of the faster transition of the point} -body {
    set library [tables::library [delay_line_library {{fall_transition 0 0} 0.04}]]
    set arc [lindex [dict get $library cells char_delay_line arcs] 0]
    lrange [tables::points $arc] 0 1
} -result {{0.05 0.000365 0.005 0.55} {0.05 0.002 0.00625 0.55}}

test tables-points-one-column {a table with a single load is an error} -body {
    set text [regsub -all {"0.000365, [^"]*"} [delay_line_library] {"0.000365"}]
    set text [regsub -all {"([0-9.]+), [^"]*"} $text {"\1"}]
    set library [tables::library [string map {{"0.05"} {"0.05, 0.2, 0.5, 1, 2"}} $text]]
    tables::points [lindex [dict get $library cells char_delay_line arcs] 0]
} -returnCodes error -match glob -result {*fewer than 2 loads*}

test tables-points-smallest {the two smallest loads are judged, whatever the order of the index} -body {
    set library [tables::library [string map {{"0.000365, 0.002, 0.0075, 0.02, 0.05"} {"0.05, 0.02, 0.0075, 0.002, 0.000365"}} \
        [delay_line_library]]]
    lmap point [tables::points [lindex [dict get $library cells char_delay_line arcs] 0]] {lindex $point 1}
} -result {0.000365 0.002 0.000365 0.002 0.000365 0.002 0.000365 0.002 0.000365 0.002}

test tables-sides-enable {EN moves A&!EN down only with A high} -body {
    tables::sides "A&!EN" EN A negative_unate
} -result {{A 1}}

test tables-sides-sense {a timing_sense against the function is an error} -body {
    tables::sides "A&!EN" EN A positive_unate
} -returnCodes error -match glob -result {*against its timing_sense*}

test tables-sides-never {a pin that never moves the output is an error} -body {
    tables::sides "A" EN A positive_unate
} -returnCodes error -match glob -result {*never moves*}

# log and library

proc two_point_log {} {
    return "point 0 0 1E-10 2E-11 1.5E-10 2E-11\npoint 0 1 1E-10 2E-11 1.5E-10 2E-11"
}

test tables-log-read {a whole log is read in ns} -body {
    dict get [tables::read_log [two_point_log] 1] {0 1}
} -result {0.1 0.02 0.15 0.02}

test tables-log-missing {a log short of the finer run fails} -body {
    tables::read_log [lindex [split [two_point_log] \n] 0] 1
} -returnCodes error -match glob -result {*no point 0 run 1*}

test tables-log-empty {an empty log fails} -body {
    tables::read_log "" 1
} -returnCodes error -match glob -result {*no point 0 run 0*}

test tables-log-garbled {a figure that is no number fails} -body {
    tables::read_log [string map {1.5E-10 1.5E-1O} [two_point_log]] 1
} -returnCodes error -match glob -result {*not a number*}

test tables-log-negative-transition {a negative transition fails} -body {
    tables::read_log [string map {2E-11 -2E-11} [two_point_log]] 1
} -returnCodes error -match glob -result {*transition that is not positive*}

test tables-log-negative-delay {a negative delay is read} -body {
    dict get [tables::read_log [string map {1.5E-10 -1.5E-10} [two_point_log]] 1] {0 0}
} -result {0.1 0.02 -0.15 0.02}

test tables-log-twice {a point given twice fails} -body {
    tables::read_log "[two_point_log]\npoint 0 1 1E-10 2E-11 1.5E-10 2E-11" 1
} -returnCodes error -match glob -result {*twice*}

test tables-log-off-list {a point past the list fails} -body {
    tables::read_log "[two_point_log]\npoint 1 0 1E-10 2E-11 1.5E-10 2E-11" 1
} -returnCodes error -match glob -result {*not read*}

test tables-library-threshold {a library without a slew threshold is an error} -body {
    tables::library [string map {"slew_upper_threshold_pct_fall : 80;" ""} [delay_line_library]]
} -returnCodes error -match glob -result {*has no slew_upper_threshold_pct_fall*}

test tables-library-unit {a library in ps is an error} -body {
    tables::library [string map {"\"1ns\"" "\"1ps\""} [delay_line_library]]
} -returnCodes error -match glob -result {*time unit is not 1ns*}

test tables-library-garbled {a library cut short is an error} -body {
    tables::library [string range [delay_line_library] 0 end-2]
} -returnCodes error -match glob -result {*ends inside*}

test tables-library-table-missing {an arc without a transition table is an error} -body {
    tables::library [regsub {rise_transition \(delay_template\)} [delay_line_library] {rise_slew (delay_template)}]
} -returnCodes error -match glob -result {*has 0 rise_transition tables*}

file delete -force {*}[glob -nocomplain -directory $scratch *]
cleanupTests
file delete -force $scratch
