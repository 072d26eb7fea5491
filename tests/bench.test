source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $root benches works.tcl]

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
    set bench [exec sh [file join $root benches lsup_size.sh] tt 3.3 1.2 25]
    set figures [works::parse $bench]
    set run [file join $scratch wave]
    file mkdir $run
    file copy -force [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit] $run
    set handle [open [file join $cases lsup_wave.sp]]
    set deck [string map [list CELL [file join $root cells mishift_lsup_1.spice]] [read $handle]]
    close $handle
    set handle [open [file join $run wave.sp] w]
    puts $handle $deck
    close $handle
    set env(PDK) ihp-sg13g2
    set log [exec sh -c "cd '$run' && ngspice -b wave.sp 2>&1"]
    regexp {op_ivddh = (\S+)} $log -> op_current
    set times {}
    set a {}
    set y {}
    set handle [open [file join $run waves.txt]]
    foreach line [split [read $handle] \n] {
        if {[llength $line] == 3 && [string is double -strict [lindex $line 0]]} {
            lappend times [lindex $line 0]
            lappend a [lindex $line 1]
            lappend y [lindex $line 2]
        }
    }
    close $handle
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

file delete -force {*}[glob -nocomplain -directory $scratch *]
cleanupTests
file delete -force $scratch
