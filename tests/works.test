source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $root benches works.tcl]

set good {vddh 3.3 tpd_rise 2e-10 tpd_fall 3e-10 y_rise_end 3.3 y_fall_end 0.0 ivddh_rise 1e-12 ivddh_fall 1e-12}

proc judged {args} {
    set figures $::good
    foreach {name value} $args {
        dict set figures $name $value
    }
    set verdict [works::judge $figures]
    list [dict get $verdict works] [llength [dict get $verdict reasons]]
}

test works-good {a clean run works} -body {
    judged
} -result {1 0}

test works-high-past {Y just under 90% of VDDH after the rising edge fails} -body {
    judged y_rise_end 2.9699
} -result {0 1}

test works-high-inside {Y just over 90% of VDDH after the rising edge works} -body {
    judged y_rise_end 2.9701
} -result {1 0}

test works-low-past {Y just over 10% of VDDH after the falling edge fails} -body {
    judged y_fall_end 0.3301
} -result {0 1}

test works-low-inside {Y just under 10% of VDDH after the falling edge works} -body {
    judged y_fall_end 0.3299
} -result {1 0}

test works-current-past {VDDH current just over 100 nA fails} -body {
    judged ivddh_fall 100.01e-9
} -result {0 1}

test works-current-inside {VDDH current just under 100 nA works} -body {
    judged ivddh_fall 99.99e-9
} -result {1 0}

test works-worst-rise {the worst current is taken when the rising edge leaves more} -body {
    set figures [dict replace $good ivddh_rise 150e-9 ivddh_fall 2e-12]
    dict get [works::judge $figures] ivddh_worst
} -result 1.5e-7

test works-worst-fall {the worst current is taken when the falling edge leaves more} -body {
    set figures [dict replace $good ivddh_rise 2e-12 ivddh_fall 150e-9]
    dict get [works::judge $figures] ivddh_worst
} -result 1.5e-7

test works-no-crossing {Y that never crosses 50% fails} -body {
    judged tpd_rise -1
} -result {0 1}

test works-missing {a missing figure is an error} -body {
    works::judge [dict remove $good ivddh_fall]
} -returnCodes error -result {works: figure ivddh_fall is missing}

test works-garbled {a garbled value is an error} -body {
    bench::figures "vddh = 3.3\ntpd_rise = 2.3e-10ps\n"
} -returnCodes error -result {bench: tpd_rise is not a number: 2.3e-10ps}

test works-log {figures are read out of an ngspice log} -body {
    set figures [bench::figures [bench::read_file [file join $cases works_log.txt]]]
    list [dict get $figures tpd_rise] [dict get [works::judge $figures] works]
} -result {2.3286e-10 1}

test works-no-log {a missing log is an error} -body {
    works::main [file join $cases no_such.log]
} -returnCodes error -match glob -result {bench: cannot read *}

test works-log-error {a log with an ngspice error is an error} -body {
    works::main [file join $cases bench_error_log.txt]
} -returnCodes error -result {works: ngspice reported: Error: no such vector y}

test works-lines {the lines of a run end in its verdict, after each reason it fails} -body {
    works::lines [dict replace $good y_rise_end 2.9 ivddh_rise 150e-9]
} -result {{vddh = 3.3} {tpd_rise = 2e-10} {tpd_fall = 3e-10} {y_rise_end = 2.9} {y_fall_end = 0.0} {ivddh_rise = 150e-9} {ivddh_fall = 1e-12} {ivddh_worst = 1.5e-7} {fails: Y is 2.9 V after the rising edge} {fails: VDDH draws 1.5e-07 A} {works = 0}}

file delete -force {*}[glob -nocomplain -directory $scratch *]
cleanupTests
file delete -force $scratch
