# usage: tclsh benches/delay.tcl, with the SIGNOFF_ variables of a command bench

set here [file dirname [file normalize [info script]]]
source [file join $here bench.tcl]
source [file join $here worst.tcl]

namespace eval delay {
    variable cell mishift_els_1
    variable load 50f
    variable edges {1 11}
}

# the deck for mishift_els_1 at 50 fF, or for CELL with the same ports by
# name at LOAD
proc delay::deck {header netlist ports vddh vddl {cell ""} {load ""}} {
    variable edges
    if {$cell eq ""} {
        set cell $delay::cell
    }
    if {$load eq ""} {
        set load $delay::load
    }
    set lines [list "$cell delay from A to Y, $load, 0.2 ns input transition" \
        ".include \"$header\"" ".include \"$netlist\"" \
        "VH vddh 0 $vddh" "VL vddl 0 $vddl" "VE en 0 0" \
        "VPA pa 0 [bench::pattern 0 $edges]" "BA a 0 v=v(pa)*v(vddl)" \
        "X1 [bench::nodes $ports] $cell" "CL y 0 $load" \
        ".options method=gear reltol=1e-4 abstol=1e-15" \
        ".control" "tran 2p 22n 0 10p" \
        "let a_half = v(vddl)\[0\]/2" "let y_half = v(vddh)\[0\]/2" \
        "meas tran tpd_rise trig v(a) val=\$&a_half rise=1 targ v(y) val=\$&y_half rise=1" \
        "meas tran tpd_fall trig v(a) val=\$&a_half fall=1 targ v(y) val=\$&y_half fall=1" \
        "echo \"tpd_rise = \$&tpd_rise\"" "echo \"tpd_fall = \$&tpd_fall\"" \
        ".endc" ".end"]
    return [join $lines \n]\n
}

# EN to Y, A high
proc delay::en_deck {header netlist ports vddh vddl} {
    variable cell
    variable load
    variable edges
    set lines [list "$cell delay from EN to Y with A high, $load, 0.2 ns input transition" \
        ".include \"$header\"" ".include \"$netlist\"" \
        "VH vddh 0 $vddh" "VL vddl 0 $vddl" "VA a 0 $vddl" \
        "VPE pe 0 [bench::pattern 1 $edges]" "BE en 0 v=v(pe)*v(vddh)" \
        "X1 [bench::nodes $ports] $cell" "CL y 0 $load" \
        ".options method=gear reltol=1e-4 abstol=1e-15" \
        ".control" "tran 2p 22n 0 10p" \
        "let half = v(vddh)\[0\]/2" \
        "meas tran en_tpd_rise trig v(en) val=\$&half fall=1 targ v(y) val=\$&half rise=1" \
        "meas tran en_tpd_fall trig v(en) val=\$&half rise=1 targ v(y) val=\$&half fall=1" \
        "echo \"en_tpd_rise = \$&en_tpd_rise\"" "echo \"en_tpd_fall = \$&en_tpd_fall\"" \
        ".endc" ".end"]
    return [join $lines \n]\n
}

# each edge in ns
proc delay::edges {text} {
    set figures [bench::figures $text]
    set lines {}
    foreach {line name} {els_tpd_rise_50f_ns tpd_rise els_tpd_fall_50f_ns tpd_fall
        els_en_tpd_rise_50f_ns en_tpd_rise els_en_tpd_fall_50f_ns en_tpd_fall} {
        set value [bench::figure $figures $name]
        if {$value < 0} {
            error "delay: $name is negative: $value"
        }
        lappend lines "$line = [format %.6g [expr {$value * 1e9}]]"
    }
    return $lines
}

# worst lines, then each edge
proc delay::run {netlist header folder vddh vddl} {
    variable cell
    foreach value [list $vddh $vddl] {
        if {![bench::decimal $value] || $value <= 0} {
            error "delay: supply $value is not a positive number"
        }
    }
    set ports [dict get [bench::read_subcircuit $netlist $cell] ports]
    set text [bench::simulate [file join $folder delay.sp] [deck $header $netlist $ports $vddh $vddl]]
    append text [bench::simulate [file join $folder delay_en.sp] [en_deck $header $netlist $ports $vddh $vddl]]
    return [concat [worst::report delay $text] [edges $text]]
}

proc delay::main {} {
    lassign [bench::place] folder header netlist vdd vddl
    foreach line [run $netlist $header $folder $vdd $vddl] {
        puts $line
    }
}

if {[info exists argv0] && [file tail $argv0] eq "delay.tcl"} {
    if {[catch delay::main message]} {
        puts stderr $message
        exit 1
    }
}
