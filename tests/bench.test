source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $root benches lsup_report.tcl]

# time at which a sampled waveform first crosses level after start, in the
# direction given, by linear interpolation
proc crossing {times values level after direction} {
    set count [llength $times]
    for {set i 1} {$i < $count} {incr i} {
        set t0 [lindex $times $i-1]
        set t1 [lindex $times $i]
        if {$t1 <= $after} {
            continue
        }
        set v0 [lindex $values $i-1]
        set v1 [lindex $values $i]
        if {($direction eq "rise" && $v0 < $level && $v1 >= $level) ||
            ($direction eq "fall" && $v0 > $level && $v1 <= $level)} {
            return [expr {$t0 + ($level - $v0) * ($t1 - $t0) / ($v1 - $v0)}]
        }
    }
    error "no $direction crossing of $level after $after"
}

test crossing-known {a ramp crosses its midpoint where it was built to} -body {
    crossing {0 1 2 3} {0 0 2 2} 1.0 0 rise
} -result 1.5

test crossing-direction {a falling crossing is not taken for a rising one} -body {
    crossing {0 1 2 3} {2 0 0 2} 1.0 0 rise
} -result 2.5

# the bench's delays and static current against a second ngspice run that
# writes the waveforms, measured here instead of by .meas
test bench-second-measurement {the tt delays and the A-low VDDH current agree with a second run} -body {
    set figures [lsup_size::run tt 3.3 1.2 25 [file join $scratch size]]
    set run [file join $scratch wave]
    set header [bench::header [file join $run header.spice] tt 3.3 1.2 25]
    set deck [string map [list HEADER $header CELL [file join $root cells mishift_lsup_1.spice] \
        PATTERN [bench::pattern 0 {1 23}]] [bench::read_file [file join $cases lsup_wave.sp]]]
    set log [bench::simulate [file join $run wave.sp] $deck]
    set op_current [bench::figure [bench::figures $log] op_ivddh]
    set times {}
    set a {}
    set y {}
    foreach line [split [bench::read_file [file join $run waves.txt]] \n] {
        if {[llength $line] == 3 && [string is double -strict [lindex $line 0]]} {
            lappend times [lindex $line 0]
            lappend a [lindex $line 1]
            lappend y [lindex $line 2]
        }
    }
    set a_rise [crossing $times $a 0.6 0 rise]
    set a_fall [crossing $times $a 0.6 $a_rise fall]
    set rise [expr {[crossing $times $y 1.65 $a_rise rise] - $a_rise}]
    set fall [expr {[crossing $times $y 1.65 $a_fall fall] - $a_fall}]
    set current [expr {abs($op_current)}]
    list \
        [expr {abs($rise - [dict get $figures tpd_rise]) < 0.02 * $rise}] \
        [expr {abs($fall - [dict get $figures tpd_fall]) < 0.02 * $fall}] \
        [expr {abs($current - [dict get $figures ivddh_fall]) < 0.1 * $current}]
} -result {1 1 1}

# the transition of A as ngspice drives it, from the same waveforms
test bench-transition {A takes 0.2 ns from 20% to 80% of VDDL on both edges} -body {
    set times {}
    set a {}
    foreach line [split [bench::read_file [file join $scratch wave waves.txt]] \n] {
        if {[llength $line] == 3 && [string is double -strict [lindex $line 0]]} {
            lappend times [lindex $line 0]
            lappend a [lindex $line 1]
        }
    }
    set rise [expr {[crossing $times $a 0.96 0 rise] - [crossing $times $a 0.24 0 rise]}]
    set start [crossing $times $a 0.96 0 rise]
    set fall [expr {[crossing $times $a 0.24 $start fall] - [crossing $times $a 0.96 $start fall]}]
    list [expr {abs($rise - 0.2e-9) < 1e-12}] [expr {abs($fall - 0.2e-9) < 1e-12}]
} -result {1 1}

test lsup-size-command {the sizing command prints its corner, figures and verdict} -body {
    set output [exec [info nameofexecutable] [file join $root benches lsup_size.tcl] tt 3.3 1.2 25]
    list [lindex [split $output \n] 0] [lindex [split $output \n] end] [dict exists [bench::figures $output] tpd_rise]
} -result {{corner: tt VDDH=3.3 VDDL=1.2 T=25} {works = 1} 1}

test lsup-size-usage {the sizing command without its four arguments exits 64} -body {
    catch {exec [info nameofexecutable] [file join $root benches lsup_size.tcl] tt 3.3 2>@1} output options
    list [lindex [dict get $options -errorcode] 0] [lindex [dict get $options -errorcode] end]
} -result {CHILDSTATUS 64}

test lsup-size-arguments {a sizing run with a garbled supply is an error} -body {
    lsup_size::run tt 3.3 1.2V 25
} -returnCodes error -result {lsup_size: supply 1.2V is not a positive number}

test lsup-size-process {a sizing run at a process the kit has no corner of is an error} -body {
    lsup_size::run nokit 3.3 1.2 25
} -returnCodes error -result {bench: no process corner nokit}

test lsup-report-delay {a delay of -1 stays -1 and others are rounded to ps} -body {
    list [lsup_report::picoseconds -1] [lsup_report::picoseconds 2.8165e-10] [lsup_report::picoseconds 0]
} -result {-1 282 0}

file delete -force {*}[glob -nocomplain -directory $scratch *]
cleanupTests
file delete -force $scratch
