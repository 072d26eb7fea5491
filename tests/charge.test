source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $root study charge.tcl]

proc case {name} {
    file join $::cases $name
}

# charge that ngspice integrates into 1 pF from the pulse as the study
# writes it, in fC, read at the end of the study's window
proc integrated {sense charge_fc rise_ps fall_ps} {
    set end [expr {$charge::start_ns + $charge::window_ns}]
    set deck [join [list "pulse into a capacitor" \
        [charge::injection IQ c 0 $sense $charge_fc $rise_ps $fall_ps $charge::start_ns] \
        "CQ c 0 1p" "RQ c 0 1e12" \
        ".control" "tran ${charge::step_ps}p ${end}n" "meas tran held find v(c) at=${end}n" \
        "echo \"held = \$&held\"" ".endc" ".end"] \n]\n
    set folder [file join $::scratch pulse-$sense-$rise_ps-$fall_ps]
    set log [bench::simulate [file join $folder pulse.sp] $deck]
    return [expr {[bench::figure [bench::figures $log] held] * 1e-12 / 1e-15}]
}

proc within {value expected share} {
    expr {abs($value - $expected) <= $share * abs($expected)}
}

# pulse

test pulse-charge-fast {10 ps and 100 ps, charged into the node, carries the charge asked for} -body {
    within [integrated charge 53.8 10 100] 53.8 0.02
} -result 1

test pulse-charge-slow {50 ps and 200 ps carries the charge asked for} -body {
    within [integrated charge 53.8 50 200] 53.8 0.02
} -result 1

test pulse-discharge {a discharge takes the charge out of the node} -body {
    list [within [integrated discharge 0.5 10 100] -0.5 0.02] [within [integrated discharge 900 50 200] -900 0.02]
} -result {1 1}

test pulse-order {a fall time no longer than the rise time is refused} -body {
    charge::pulse 1 100 100 0
} -returnCodes error -match glob -result {charge: a pulse needs *}

# nodes and senses

test sense-n {a net on an nmos drain only is discharged} -body {
    set found [bench::read_subcircuit [case charge_senses.spice] charge_senses]
    charge::senses $found nd
} -result discharge

test sense-p {a net on a pmos source only is charged} -body {
    charge::senses [bench::read_subcircuit [case charge_senses.spice] charge_senses] pd
} -result charge

test sense-both {a net on both diffusions takes both senses} -body {
    charge::senses [bench::read_subcircuit [case charge_senses.spice] charge_senses] both
} -result {discharge charge}

test sense-gate {a net on gates only has no sense} -body {
    charge::senses [bench::read_subcircuit [case charge_senses.spice] charge_senses] gate
} -returnCodes error -result {charge: node gate touches no source or drain}

test net-exact {a node found by its own name, in any case} -body {
    charge::net [bench::read_subcircuit [file join $root cells mishift_els_1.spice] mishift_els_1] MI
} -result mi

test net-hierarchical {a node found as the last part of a longer name} -body {
    charge::net [bench::read_subcircuit [case charge_senses.spice] charge_names] mi
} -result core/mi

test net-ambiguous {a node that ends two names is an error} -body {
    charge::net [bench::read_subcircuit [case charge_senses.spice] charge_names] mo
} -returnCodes error -result {charge: node mo could be any of left/mo, right/mo}

test net-unknown {a node that is not in the cell is an error} -body {
    charge::net [bench::read_subcircuit [file join $root cells mishift_els_1.spice] mishift_els_1] zz
} -returnCodes error -result {charge: no internal node zz}

test net-port {a port is no internal node} -body {
    charge::net [bench::read_subcircuit [file join $root cells mishift_els_1.spice] mishift_els_1] Y
} -returnCodes error -result {charge: no internal node Y}

# bisection on a stub threshold

proc stub {threshold charge_fc} {
    incr ::stub_runs
    dict create upset [expr {$charge_fc >= $threshold}] persists [expr {$charge_fc >= 2 * $threshold}]
}

proc bisect_stub {threshold} {
    set ::stub_runs 0
    set result [charge::bisect [list stub $threshold]]
    list [dict get $result charge] $::stub_runs
}

test bisect-middle {a threshold inside the range is found to 2% in ten steps} -body {
    lassign [bisect_stub 53.8] found runs
    list [within $found 53.8 0.02] $runs
} -result {1 11}

test bisect-interval {ten steps leave an interval under 2% wide} -body {
    set result [charge::bisect [list stub 7.3]]
    expr {[dict get $result high] / [dict get $result low] < 1.02}
} -result 1

test bisect-top {a threshold just inside the top is still a number} -body {
    lassign [bisect_stub 990] found runs
    list [within $found 990 0.02] $runs
} -result {1 11}

test bisect-past-top {a threshold just past 1000 fC is no upset, after one run} -body {
    bisect_stub 1001
} -result {none 1}

test bisect-bottom {a threshold just above 0.01 fC is a number, after a check at 0.01 fC} -body {
    lassign [bisect_stub 0.0101] found runs
    list [within $found 0.0101 0.02] $runs
} -result {1 12}

test bisect-past-bottom {a threshold under 0.01 fC is said to upset at 0.01 fC} -body {
    bisect_stub 0.0099
} -result {under 12}

test bisect-persists {persistence is read from the least charge that upset} -body {
    set result [charge::bisect [list stub 53.8]]
    list [dict get $result first persists] [dict get $result last persists]
} -result {1 0}

# least

test least-order {the least of unequal charges, in both orders} -body {
    list [charge::least {mi 53.8 mo 124}] [charge::least {mo 124 mi 53.8}]
} -result {{53.8 mi} {53.8 mi}}

test least-none {no upset is passed over, in both orders} -body {
    list [charge::least {mi none mo 124}] [charge::least {mo 124 mi none}]
} -result {{124 mo} {124 mo}}

test least-under {an upset at 0.01 fC is the least, in both orders} -body {
    list [charge::least {mi under mo 0.02}] [charge::least {mo 0.02 mi under}]
} -result {{under mi} {under mi}}

test least-all-none {no upset at all is no least} -body {
    charge::least {mi none mo none}
} -result {none {}}

# logs

test judge-upset {a run whose Y rose from low past half of VDDH and fell back} -body {
    charge::judge [bench::read_file [case charge_run_log.txt]] 3.3
} -result {upset 1 persists 0 level 3.3 y_low 1}

test judge-persists {Y still high at the end of the window persists} -body {
    set text [string map {"y_end = -8.62601E-06" "y_end = 3.29"} [bench::read_file [case charge_run_log.txt]]]
    dict get [charge::judge $text 3.3] persists
} -result 1

test judge-no-upset {Y that stays under half of VDDH is no upset} -body {
    set text [string map {"y_max = 3.34301" "y_max = 1.64"} [bench::read_file [case charge_run_log.txt]]]
    dict get [charge::judge $text 3.3] upset
} -result 0

test judge-garbled {a garbled figure fails} -body {
    set text [string map {"y_max = 3.34301" "y_max = 3.343.01"} [bench::read_file [case charge_run_log.txt]]]
    charge::judge $text 3.3
} -returnCodes error -result {bench: y_max is not a number: 3.343.01}

test judge-missing {a missing measure fails} -body {
    set text [regsub -all -line {^\s*y_end\s*=.*$} [bench::read_file [case charge_run_log.txt]] ""]
    charge::judge $text 3.3
} -returnCodes error -result {bench: figure y_end is missing}

test judge-drift {a node that moves by more than 1% of VDDH before the pulse fails} -body {
    set text [string map {"node_before = 3.3" "node_before = 3.26"} [bench::read_file [case charge_run_log.txt]]]
    charge::judge $text 3.3
} -returnCodes error -result {charge: the node moved from 3.3 V to 3.26 V before the pulse}

test judge-middle {Y at no rail before the pulse fails} -body {
    set text [string map {"y_before = 3.12749E-10" "y_before = 0.34"} [bench::read_file [case charge_run_log.txt]]]
    charge::judge $text 3.3
} -returnCodes error -result {charge: Y is at 0.34 V before the pulse, at no rail}

# the command

proc study {args} {
    set status [catch {exec [info nameofexecutable] [file join $::root study charge.tcl] {*}$args 2>@1} output]
    list $status $output
}

test command-no-netlist {a missing netlist fails} -body {
    study [file join $cases no_such.spice] mishift_els_1 [file join $scratch none]
} -match glob -result {1 {bench: cannot read *no_such.spice*}}

test command-unknown-node {an unknown node fails before any run} -body {
    study -nodes {mi zz} [file join $root cells mishift_els_1.spice] mishift_els_1 [file join $scratch unknown]
} -match glob -result {1 {charge: no internal node zz*}}

test command-jobs {a job count that is no whole number fails} -body {
    study -jobs 0 [file join $root cells mishift_els_1.spice] mishift_els_1 [file join $scratch jobs]
} -match glob -result {1 {charge: -jobs takes *}}

test command-failed-run {a run that cannot judge Y fails the study} -body {
    study -nodes n -jobs 4 [case charge_middle.spice] charge_middle [file join $scratch middle]
} -match glob -result {1 {*charge: 4 of 4 bisections failed*Y is at 1.65 V before the pulse, at no rail*}}

# hand check: the node's 100 fF taken from VDDH down to the trip point of
# the inverter after it, which is read from its DC transfer curve
test hand-check {the critical charge of a capacitor-loaded node is C (V0 - Vtrip)} -body {
    set folder [file join $scratch hand]
    set netlist [case charge_node.spice]
    set found [bench::read_subcircuit $netlist charge_node]
    set header [bench::header [file join $folder header.spice] tt 3.3 1.2 25]
    set deck [join [list "trip point of the inverter on n" ".include \"$header\"" ".include \"$netlist\"" \
        "VH vddh 0 3.3" "VL vddl 0 1.2" "VA a 0 0" "VE en 0 0" \
        "X1 [bench::nodes [dict get $found ports]] charge_node" "VN x1.n 0 0" \
        ".control" "dc vn 0 3.3 0.005" "meas dc trip when v(y)=1.65" "echo \"trip = \$&trip\"" ".endc" ".end"] \n]\n
    set trip [bench::figure [bench::figures [bench::simulate [file join $folder trip.sp] $deck]] trip]
    set hand [expr {100e-15 * (3.3 - $trip) / 1e-15}]

    set job [dict create cell charge_node netlist $netlist header $header ports [dict get $found ports] \
        vdd 3.3 vddl 1.2 rise 10 fall 100 node n net n sense discharge a 0 en 0]
    set below [charge::trial $job $folder [expr {0.9 * $hand}]]
    set above [charge::trial $job $folder [expr {1.1 * $hand}]]
    list [expr {$trip > 1.0 && $trip < 2.3}] [dict get $below upset] [dict get $above upset] [dict get $above persists]
} -result {1 0 1 1}

file delete -force {*}[glob -nocomplain -directory $scratch *]
cleanupTests
file delete -force $scratch
