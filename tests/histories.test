source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $root benches static.tcl]
source [file join $root benches isolation.tcl]
source [file join $root benches gap_step.tcl]

# result with a total
proc result {name state total} {
    dict create name $name state $state total $total
}

# settling

test settle-past {a current that moved 1.01% in its last decade is unsettled} -body {
    lindex [history::settle {2e-12 1.0101e-12 1.0e-12}] 1
} -result 0

test settle-inside {a current that moved 0.99% in its last decade is settled} -body {
    lindex [history::settle {2e-12 1.0099e-12 1.0e-12}] 1
} -result 1

test settle-rising {a current that rose 1.01% in its last decade is unsettled} -body {
    lindex [history::settle {1e-12 1.0e-12 1.0101e-12}] 1
} -result 0

test settle-abstol-inside {a change of 0.99 fA in a current of 30 fA is settled, because ngspice resolves no less} -body {
    lindex [history::settle {1e-13 3.099e-14 3.0e-14}] 1
} -result 1

test settle-abstol-past {a change of 1.01 fA in a current of 30 fA is not settled} -body {
    lindex [history::settle {1e-13 3.101e-14 3.0e-14}] 1
} -result 0

test settle-value {the settled figure is the last read} -body {
    lindex [history::settle {5e-12 3e-12 3.01e-12}] 0
} -result 3.01e-12

test settle-one-read {one read cannot show settling} -body {
    history::settle {1e-12}
} -returnCodes error -match glob -result {*two reads*}

test settle-garbled {a read that is no number is an error} -body {
    history::settle {1e-12 abc}
} -returnCodes error -match glob -result {*no magnitude*}

test settle-reads {reads fall 1 us to 100 s after the end, a decade apart} -body {
    history::reads 300
} -result {1.3e-06 1.03e-05 0.0001003 0.0010003 0.0100003 0.1000003 1.0000003 10.0000003 100.0000003}

# histories

test history-static-list {the static bench reaches each of its four states by every history it needs} -body {
    set names {}
    foreach history [static::histories] {
        dict lappend names [history::name_of [dict get $history state]] [dict get $history name]
    }
    dict map {state list} $names {llength $list}
} -result {a0_en0 6 a1_en0 6 a1_en1 8 a0_en1 8}

test history-left-out {a state that misses one of its histories fails} -body {
    set list {}
    foreach history [static::histories] {
        if {!([dict get $history name] eq "en_then_a" && [dict get $history state] eq {1 1 1})} {
            lappend list $history
        }
    }
    history::verify $list $static::states
} -returnCodes error -result {history: a1_en1 is not reached by en_then_a}

test history-off-left-out {the off state without the VDDH-alone history fails} -body {
    set list [lsearch -all -inline -not [isolation::histories] {*name vddh_alone*}]
    history::verify $list [list $isolation::state]
} -returnCodes error -result {history: vddl_off_en1 is not reached by vddh_alone}

test history-stray {a history into a state that is not listed fails} -body {
    history::verify [history::into 1 1] {{0 0 1}}
} -returnCodes error -match glob -result {*not reached by*}

test history-ends {a history ends in the state its toggles leave} -body {
    set history [history::make probe {0 {10}} {0 {100 200}} {1 {}} {0 {300}}]
    list [dict get $history state] [format %.3f [dict get $history end]]
} -result {{0 1 0} 300.333}

test history-vddh-off {a history that ends with VDDH off is an error} -body {
    history::make probe {0 {10 20}} {0 {}} {0 {}} {0 {}}
} -returnCodes error -match glob -result {*VDDH off*}

test history-times {toggle times that do not rise are an error} -body {
    bench::toggles 0 {200 100} 10 {{vdd}}
} -returnCodes error -match glob -result {*must rise*}

test resume-list {each history out of EN high ends with EN low, VDDL up and A at the level Y must take} -body {
    llength [resume::histories]
} -result 10

# worst over histories

test worst-first {the larger of two histories is taken when it comes first} -body {
    history::worst [list [result a_edge {1 0 1} 2e-12] [result hv_first {1 0 1} 1e-12]] {1 0 1} total
} -result {2e-12 a_edge}

test worst-second {the larger of two histories is taken when it comes second} -body {
    history::worst [list [result a_edge {1 0 1} 1e-12] [result hv_first {1 0 1} 2e-12]] {1 0 1} total
} -result {2e-12 hv_first}

test worst-other-state {a larger current into another state does not count} -body {
    history::worst [list [result a_edge {1 0 1} 1e-12] [result hv_first {0 0 1} 2e-12]] {1 0 1} total
} -result {1e-12 a_edge}

test worst-none {a state with no result is an error} -body {
    history::worst [list [result a_edge {1 0 1} 1e-12]] {0 1 1} total
} -returnCodes error -match glob -result {*no result into a0_en1*}

# logs and inputs

proc stand_in_found {} {
    bench::subcircuit [string map {TAU 1k} [bench::read_file [file join $::cases settle_cell.spice]]] settle_cell
}

proc log_of {values} {
    set lines {}
    foreach kind {total high} {
        set read 0
        foreach value $values {
            lappend lines "${kind}_1_$read = $value"
            incr read
        }
    }
    lappend lines "y_1_end = 0" "node_1_c = 0"
    return [join $lines \n]
}

test results-unsettled {a log whose current still falls 2% in its last decade fails as unsettled} -body {
    set history [history::make probe {0 {10}} {0 {}} {0 {}} {1 {}}]
    history::results [log_of {9e-12 8e-12 7e-12 6e-12 5e-12 4.6e-12 4.3e-12 4.1e-12 4.0e-12}] [list $history] [stand_in_found]
} -returnCodes error -match glob -result {*moved 2.50% in its last decade*}

test results-settled {a log whose current moved 0.5% in its last decade gives its last read} -body {
    set history [history::make probe {0 {10}} {0 {}} {0 {}} {1 {}}]
    dict get [lindex [history::results [log_of {9e-12 8e-12 7e-12 6e-12 5e-12 4.6e-12 4.3e-12 4.02e-12 4.0e-12}] [list $history] [stand_in_found]] 0] total
} -result 4e-12

test results-garbled {a read that is no number is an error} -body {
    set history [history::make probe {0 {10}} {0 {}} {0 {}} {1 {}}]
    history::results [string map {{total_1_3 = 6e-12} {total_1_3 = 6e-1x2}} [log_of {9e-12 8e-12 7e-12 6e-12 5e-12 4.6e-12 4.3e-12 4.02e-12 4.0e-12}]] [list $history] [stand_in_found]
} -returnCodes error -match glob -result {*not a number*}

test results-missing {a log without one read is an error} -body {
    set history [history::make probe {0 {10}} {0 {}} {0 {}} {1 {}}]
    history::results [string map {{high_1_8 = 4.0e-12} {}} [log_of {9e-12 8e-12 7e-12 6e-12 5e-12 4.6e-12 4.3e-12 4.02e-12 4.0e-12}]] [list $history] [stand_in_found]
} -returnCodes error -match glob -result {*high_1_8 is missing*}

test place-missing-netlist {a missing extracted netlist is an error} -setup {
    array set saved [array get env SIGNOFF_*]
    array set env [list SIGNOFF_NETLIST [file join $scratch none.spice] SIGNOFF_HEADER [file join $cases settle_cell.spice] \
        SIGNOFF_DIR $scratch SIGNOFF_VDD 3.3 SIGNOFF_VDDL 1.2]
} -body {
    bench::place
} -cleanup {
    foreach name [array names env SIGNOFF_*] { unset env($name) }
    array set env [array get saved]
} -returnCodes error -match glob -result {*cannot read*none.spice}

test static-missing-netlist {the static bench run with no extracted netlist exits non-zero} -body {
    set code [catch {exec env SIGNOFF_NETLIST=[file join $scratch none.spice] SIGNOFF_HEADER=[file join $cases settle_cell.spice] \
        SIGNOFF_DIR=$scratch SIGNOFF_VDD=3.3 SIGNOFF_VDDL=1.2 tclsh [file join $root benches static.tcl]} message]
    list $code [string match {*cannot read*none.spice*} $message]
} -result {1 1}

test place-unset {a command bench run outside signoff is an error} -setup {
    array set saved [array get env SIGNOFF_*]
    foreach name [array names env SIGNOFF_*] { unset env($name) }
} -body {
    bench::place
} -cleanup {
    array set env [array get saved]
} -returnCodes error -match glob -result {*is not set}

# the settle rule against a decay known by hand: VDDH 3.3 V through 1 Gohm
# is 3.3 nA, and a 1 uF decay of 1 ms is gone by 10 s, one of 100 s is not

proc stand_in {tau} {
    global scratch cases
    set folder [file join $scratch stand_in_$tau]
    file mkdir $folder
    set netlist [bench::write_file [file join $folder cell.spice] [string map [list TAU [expr {$tau / 1e-6}]] [bench::read_file [file join $cases settle_cell.spice]]]]
    set header [bench::header [file join $folder header.spice] tt 3.3 1.2 25]
    set found [bench::read_subcircuit $netlist settle_cell]
    set history [history::make vddh_alone {0 {10}} {0 {}} {0 {}} {1 {}}]
    set text [bench::simulate [file join $folder run.sp] [history::deck stand-in $header $netlist settle_cell $found [list $history]]]
    return [history::results $text [list $history] $found]
}

test stand-in-settled {a 1 ms decay settles at 3.3 V over 1 Gohm within 0.1%} -body {
    set total [dict get [lindex [stand_in 1e-3] 0] high]
    expr {abs($total - 3.3e-9) / 3.3e-9 < 1e-3}
} -result 1

test stand-in-unsettled {a 100 s decay is still falling at 100 s and fails} -body {
    stand_in 100.0
} -returnCodes error -match glob -result {*not settled after 100 s*}

# the switch-off figure against the same stand-in: VDDH is up from 20 ns,
# so 1 us after the VDDL ramp of off_from_a0 ends (1.31 us) the 1 ms decay
# through 1 kohm carries 3.3 mA * exp(-1.29 us / 1 ms), and it only falls
test stand-in-switch {the largest VDDH current after VDDL switches off is the first read of a known decay} -setup {
    set saved_cell $isolation::cell
    set isolation::cell settle_cell
} -body {
    set folder [file join $scratch stand_in_switch]
    file mkdir $folder
    set netlist [bench::write_file [file join $folder cell.spice] [string map {TAU 1000} [bench::read_file [file join $cases settle_cell.spice]]]]
    set header [bench::header [file join $folder header.spice] tt 3.3 1.2 25]
    set figures [bench::figures [join [isolation::run $folder $header $netlist 3.3 1.2] \n]]
    set hand [expr {(3.3 / 1e3 * exp(-1.29e-6 / 1e-3) + 3.3e-9) * 1e9}]
    expr {abs([bench::figure $figures els_iddh_switch_na] - $hand) / $hand < 2e-3}
} -cleanup {
    set isolation::cell $saved_cell
} -result 1

# resume verdicts from made-up figures: history 1 ends right, history 2
# with Y low where A is high, history 3 with mi halfway up

proc resume_log {y2 mi3} {
    set found [bench::subcircuit [bench::read_file [file join $::root cells mishift_els_1.spice]] mishift_els_1]
    set lines {}
    foreach index {1 2 3} y [list 0 $y2 3.3] {
        lappend lines "y_$index = $y"
        foreach gate [bench::gates $found] {
            set volts [dict get {an 1.2 enb 3.3 ip 0 mi 3.3 mo 0 my 3.3 s 3.3} $gate]
            if {$index == 3 && $gate eq "mi"} {
                set volts $mi3
            }
            lappend lines "gate_${index}_$gate = $volts"
        }
    }
    list [join $lines \n] $found
}

test resume-judge {a history whose Y or gate net ends wrong is counted, one that ends right is not} -body {
    lassign [resume_log 0.0 1.65] text found
    set list [lrange [resume::histories] 0 2]
    set list [lreplace $list 2 2 [list [lindex $list 2 0] 1]]
    set verdicts [resume::judge $text $list $found 3.3 1.2]
    lmap {name reasons} $verdicts {llength $reasons}
} -result {0 1 1}

test resume-judge-inside {Y 9.9% of VDDH off its level and mi 9.9% below VDDH still end right} -body {
    lassign [resume_log [expr {3.3 * 0.901}] [expr {3.3 * 0.901}]] text found
    set list [lrange [resume::histories] 0 2]
    set list [lreplace $list 2 2 [list [lindex $list 2 0] 1]]
    lmap {name reasons} [resume::judge $text $list $found 3.3 1.2] {llength $reasons}
} -result {0 0 0}

test resume-judge-missing {a log without a gate net of a history is an error} -body {
    lassign [resume_log 3.3 3.3] text found
    resume::judge [string map {{gate_2_mo = 0} {}} $text] [lrange [resume::histories] 0 2] $found 3.3 1.2
} -returnCodes error -match glob -result {*gate_2_mo is missing*}

# gap histories

test gap-list {the gap histories hold VDDH rising with VDDL off from both A, and every one ends with EN low and VDDL off} -body {
    lmap history [resume::gap_histories] {list [dict get $history name] [lrange [dict get $history state] 1 2]}
} -result {{en_falls_off_a0 {0 0}} {en_falls_off_a1 {0 0}} {off_en_low_a0 {0 0}} {off_en_low_a1 {0 0}} {vddh_rises_off_a0 {0 0}} {vddh_rises_off_a1 {0 0}}}

test gap-vddh-rises {the VDDH-rising histories end with VDDH's own rise, VDDL and EN never up, from A low and A high} -body {
    lmap history [lrange [resume::gap_histories] 4 5] {
        list [dict get $history vddh] [dict get $history vddl] [dict get $history a] [dict get $history en] [dict get $history end]
    }
} -result {{{0 {10}} {0 {}} {0 {}} {0 {}} 20} {{0 {10}} {0 {}} {1 {}} {0 {}} 20}}

test gap-windows {Y's level is read 1 us after the last event, its extremes and the peak from 1 us to 1 s after it, to 10 fs} -body {
    set history [lindex [resume::gap_histories] 0]
    set found [bench::subcircuit [bench::read_file [file join $root cells mishift_els_1.spice]] mishift_els_1]
    set net [lsearch [bench::gates $found] mi]
    set deck [history::deck probe header.spice cell.spice mishift_els_1 $found [list $history]]
    set deck [resume::swings [history::peaks $deck [list $history] [list [dict get $history name]]] [list $history] $found]
    set end [expr {[dict get $history end] * 1e-9}]
    set from [expr {$end + 1e-6}]
    set to [expr {$end + 1.0}]
    set found {}
    foreach pattern {
        {^meas tran peak1 max high1 from=(\S+) to=(\S+)$}
        {^meas tran ymax1 max v\(y1\) from=(\S+) to=(\S+)$}
        {^meas tran ymin1 min v\(y1\) from=(\S+) to=(\S+)$}
    } {
        regexp -line $pattern $deck -> start stop
        lappend found [expr {abs($start - $from) < 1e-14 && abs($stop - $to) < 1e-14}]
    }
    regexp -line {^meas tran ylevel1 find v\(y1\) at=(\S+)$} $deck -> level
    regexp -line "^meas tran gsettle1_$net find v\\(x1.mi\\) at=(\\S+)\$" $deck -> settle
    lappend found [expr {abs($level - $from) < 1e-14}] [expr {abs($settle - $end - 1e-3) < 1e-14}]
} -result {1 1 1 1 1}

test gap-breakpoints {the breakpoint source steps by the peak step to past the end of every window} -body {
    set histories [resume::gap_histories]
    set deck [history::peaks "title\n.options x\n.control\n.endc\n.end\n" $histories {}]
    regexp -line {^VBREAK break 0 pwl\((.*)\)$} $deck -> points
    set times [lmap {time level} $points {set time}]
    list [lrange $times 0 2] [expr {[lindex $times end] >= 1.0 + 310e-9}] [expr {[lindex $times end] - 1.0 < 2 * $history::peak_step}]
} -result {{0 0.001 0.002} 1 1}

# made-up gap figures, all holding

proc gap_figures {vdd {changes {}}} {
    set found [bench::subcircuit [bench::read_file [file join $::root cells mishift_els_1.spice]] mishift_els_1]
    set figures {}
    foreach index {1 2 3 4 5 6} {
        foreach name {level max min settle} {
            dict set figures y_${name}_$index 0.0
        }
        foreach gate [bench::gates $found] {
            dict set figures gate_settle_${index}_$gate [dict get [list an 0 enb $vdd ip 0 mi $vdd mo 0 my $vdd s $vdd] $gate]
        }
        dict set figures peak_$index 1e-11
    }
    list [dict merge $figures $changes] $found
}

proc gap_count {vdd changes} {
    lassign [gap_figures $vdd $changes] figures found
    set verdicts [resume::flips $figures [resume::gap_histories] $found $vdd]
    lmap {name reasons} $verdicts {llength $reasons}
}

test gap-flip-past {Y a step past 10% of VDDH above its level flips, at 3.3 V and 3.6 V} -body {
    lmap vdd {3.3 3.6} {gap_count $vdd [list y_max_2 [expr {0.1 * $vdd * 1.001}]]}
} -result {{0 1 0 0 0 0} {0 1 0 0 0 0}}

test gap-flip-inside {Y a step inside 10% of VDDH above its level holds, at 3.3 V and 3.6 V} -body {
    lmap vdd {3.3 3.6} {gap_count $vdd [list y_max_2 [expr {0.1 * $vdd * 0.999}] y_settle_2 [expr {0.1 * $vdd * 0.999}]]}
} -result {{0 0 0 0 0 0} {0 0 0 0 0 0}}

test gap-flip-falling {Y high that falls a step past 10% of VDDH flips, a step inside holds} -body {
    set high {}
    foreach name {level max min settle} {
        lappend high y_${name}_3 3.3
    }
    list [gap_count 3.3 [concat $high [list y_min_3 [expr {3.3 - 0.33 * 1.001}]]]] \
        [gap_count 3.3 [concat $high [list y_min_3 [expr {3.3 - 0.33 * 0.999}]]]]
} -result {{0 0 1 0 0 0} {0 0 0 0 0 0}}

test gap-unsettled-gate {a gate net halfway up 1 ms after the last event is counted though Y holds} -body {
    lassign [gap_figures 3.3 {gate_settle_4_mo 1.65}] figures found
    dict get [resume::flips $figures [resume::gap_histories] $found 3.3] off_en_low_a1
} -result {{mo rests at 1.65 V 1 ms after the last event}}

test gap-unsettled-y {Y that starts halfway up and is still there at 1 ms is counted though it moves less than 10%} -body {
    lassign [gap_figures 3.3 {y_level_5 1.6 y_max_5 1.7 y_min_5 1.6 y_settle_5 1.7}] figures found
    dict get [resume::flips $figures [resume::gap_histories] $found 3.3] vddh_rises_off_a0
} -result {{Y rests at 1.7 V 1 ms after the last event}}

test gap-garbled {a figure that is no number is an error, never a hold} -body {
    resume::flips [bench::figures "y_level_1 = 0\ny_max_1 = 3.3x\n"] [resume::gap_histories] [lindex [gap_figures 3.3] 1] 3.3
} -returnCodes error -result {bench: y_max_1 is not a number: 3.3x}

test gap-missing {a log without one history's settled Y is an error} -body {
    lassign [gap_figures 3.3] figures found
    resume::flips [dict remove $figures y_settle_6] [resume::gap_histories] $found 3.3
} -returnCodes error -result {bench: figure y_settle_6 is missing}

test gap-swapped {a log whose Y peaks below its least is an error} -body {
    lassign [gap_figures 3.3 {y_max_1 0.1 y_min_1 0.2}] figures found
    resume::flips $figures [resume::gap_histories] $found 3.3
} -returnCodes error -match glob -result {*peaks at 0.1 V below its least 0.2 V}

test gap-lines {the count is printed with one line for each history that flips, and the worst peak in nA} -body {
    set results {}
    foreach name {en_falls_off_a0 vddh_rises_off_a1 off_en_low_a0} peak {2e-11 3e-11 1e-11} reasons {{} {{Y rises from 0 V to 3.3 V}} {}} {
        dict set results $name [dict create peak $peak reasons $reasons]
    }
    resume::gap_lines $results
} -result {{worst of els_iddh_gap_na is vddh_rises_off_a1} {els_iddh_gap_na = 0.03} {vddh_rises_off_a1 flips: Y rises from 0 V to 3.3 V} {els_gap_flips = 1}}

# the gap run of the drawn cell at tt, as ngspice logged it

proc gap_canned {changes} {
    set found [bench::subcircuit [bench::read_file [file join $::root cells mishift_els_1.spice]] mishift_els_1]
    set text [string map $changes [bench::read_file [file join $::cases gap_tt_log.txt]]]
    resume::gap_lines [resume::gap_results $text [resume::gap_histories] $found 3.3]
}

test gap-canned {the logged run counts both VDDH-rising histories, whose Y rises after 1 us} -body {
    gap_canned {}
} -result {{worst of els_iddh_gap_na is vddh_rises_off_a0} {els_iddh_gap_na = 280084} {vddh_rises_off_a0 flips: Y rises from 1.555e-05 V to 3.3 V} {vddh_rises_off_a1 flips: Y rises from 1.555e-05 V to 3.3 V} {els_gap_flips = 2}}

test gap-canned-garbled {a logged extreme that ngspice printed as nan is an error} -body {
    gap_canned {{y_max_5 = 3.30018} {y_max_5 = nan}}
} -returnCodes error -result {bench: y_max_5 is not a number: nan}

test gap-canned-missing {a log without the last history's peak is an error} -body {
    gap_canned {{peak_6 = 0.000279926} {}}
} -returnCodes error -result {bench: figure peak_6 is missing}

test gap-lines-negative {a negative peak is an error} -body {
    resume::gap_lines [dict create en_falls_off_a0 {peak -1e-12 reasons {}}]
} -returnCodes error -match glob -result {*negative*}

# The stand-in's Y charges through 8.542 or 10.44 Gohm into 1 nF, so it
# crosses 10% of VDDH at 0.9 s or 1.1 s and is at 0.3646 V or 0.3015 V at
# 1 s. VDDH carries 3.3 V / R when the window opens.

proc gap_stand_in {tau} {
    global scratch cases
    set folder [file join $scratch gap_cell_$tau]
    file mkdir $folder
    set netlist [bench::write_file [file join $folder cell.spice] [string map [list TAU [expr {$tau * 1e9}]] [bench::read_file [file join $cases gap_cell.spice]]]]
    set header [bench::header [file join $folder header.spice] tt 3.3 1.2 25]
    set saved $resume::cell
    set resume::cell gap_cell
    try {
        return [list [resume::gap_run $folder $header $netlist [bench::read_subcircuit $netlist gap_cell] 3.3] $folder]
    } finally {
        set resume::cell $saved
    }
}

test gap-late-flip {a Y that leaves its level at 0.9 s is counted in every history, and the peak is the hand value} -body {
    lassign [gap_stand_in 8.542] results folder
    set figures [bench::figures [bench::read_file [file join $folder gap.log]]]
    list [bench::figure [bench::figures [join [resume::gap_lines $results] \n]] els_gap_flips] \
        [expr {abs([bench::figure $figures y_max_5] - 0.3646) < 1e-3}] \
        [expr {abs([dict get $results vddh_rises_off_a0 peak] - 3.3 / 8.542e9) / (3.3 / 8.542e9) < 1e-3}]
} -result {6.0 1 1}

test gap-after-window {a Y that leaves its level at 1.1 s is not counted} -body {
    lassign [gap_stand_in 10.44] results folder
    bench::figure [bench::figures [join [resume::gap_lines $results] \n]] els_gap_flips
} -result 0.0

test gap-missing-netlist {the resume bench run with no extracted netlist exits non-zero} -body {
    set code [catch {exec env SIGNOFF_NETLIST=[file join $scratch none.spice] SIGNOFF_HEADER=[file join $cases settle_cell.spice] \
        SIGNOFF_DIR=$scratch SIGNOFF_VDD=3.3 SIGNOFF_VDDL=1.2 tclsh [file join $root benches resume.tcl]} message]
    list $code [string match {*cannot read*none.spice*} $message]
} -result {1 1}

# step report

test step-agree-past {a coarse peak 5.1% above or below the fine one disagrees} -body {
    list [gap_step::agree 105.1e-9 100e-9] [gap_step::agree 94.9e-9 100e-9]
} -result {0 0}

test step-agree-inside {a coarse peak 4.9% above or below the fine one agrees} -body {
    list [gap_step::agree 104.9e-9 100e-9] [gap_step::agree 95.1e-9 100e-9]
} -result {1 1}

test step-agree-small {below 1 nA at both steps, 49 pA apart agrees and 51 pA apart does not, in both orders} -body {
    list [gap_step::agree 0.549e-9 0.5e-9] [gap_step::agree 0.5e-9 0.549e-9] [gap_step::agree 0.551e-9 0.5e-9] [gap_step::agree 0.5e-9 0.551e-9]
} -result {1 1 0 0}

test step-agree-one-small {a peak just over 1 nA is compared in share with one under it} -body {
    list [gap_step::agree 1.01e-9 0.98e-9] [gap_step::agree 1.04e-9 0.98e-9]
} -result {1 0}

test step-agree-garbled {a peak that is no current is an error} -body {
    gap_step::agree 1e-9 -2e-9
} -returnCodes error -result {gap_step: a peak is no current: -2e-9}

test step-report {the report opens with its command and commit, states the rule and marks each history} -body {
    set coarse {}
    set fine {}
    foreach name {en_falls_off_a0 vddh_rises_off_a0} low {1e-11 2.9e-4} high {1.2e-11 2.8e-4} reasons {{} {{Y rises from 0 V to 3.3 V}}} {
        dict set coarse $name [dict create peak $low reasons $reasons]
        dict set fine $name [dict create peak $high reasons $reasons]
    }
    set lines [split [gap_step::report build/extracted/mishift_els_1.spice 1e-3 1e-4 $coarse $fine] \n]
    list [string match "Generated by benches/gap_step.tcl (make report-gap-step) on commit *" [lindex $lines 0]] \
        [llength [lsearch -all $lines {*at most 5% of the peak at the finer step*}]] \
        [lsearch -inline $lines {| en_falls_off_a0 *}] [lsearch -inline $lines {| vddh_rises_off_a0 *}] [lindex $lines end-1]
} -result {1 1 {| en_falls_off_a0 | 0.01 | 0.012 | yes | holds | holds |} {| vddh_rises_off_a0 | 290000 | 280000 | yes | flips: Y rises from 0 V to 3.3 V | flips: Y rises from 0 V to 3.3 V |} {Every peak agrees, so the step of 1 ms is fine enough for this netlist.}}

test step-report-disagree {a peak 20% off at the coarse step is marked and named in the closing line} -body {
    set coarse {}
    set fine {}
    foreach name {off_en_low_a1 vddh_rises_off_a0} low {1.6e-5 2.8e-4} high {2.0e-5 2.8e-4} {
        dict set coarse $name [dict create peak $low reasons {}]
        dict set fine $name [dict create peak $high reasons {}]
    }
    set lines [split [gap_step::report build/extracted/mishift_els_1.spice 1e-3 1e-4 $coarse $fine] \n]
    list [lsearch -inline $lines {| off_en_low_a1 *}] [lindex $lines end-1]
} -result {{| off_en_low_a1 | 16000 | 20000 | no | holds | holds |} {1 of 2 peaks disagrees, so the step of 1 ms is not fine enough for this netlist.}}

test step-missing-netlist {the step report without a netlist is an error} -body {
    gap_step::main [list [file join $scratch none.spice]]
} -returnCodes error -match glob -result {gap_step: cannot read *none.spice*}

file delete -force {*}[glob -nocomplain -directory $scratch stand_in_* gap_cell_*]
cleanupTests
