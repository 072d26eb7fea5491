source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $root benches static.tcl]
source [file join $root benches isolation.tcl]
source [file join $root benches resume.tcl]

# a result into state with the given total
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

file delete -force {*}[glob -nocomplain -directory $scratch stand_in_*]
cleanupTests
