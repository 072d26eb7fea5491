# largest voltage across any lv device of the shifters, in every state of A
# and EN and in both power-up orders, for signoff's soa bench
# usage: tclsh benches/soa.tcl, with the SIGNOFF_ variables of a command bench

set here [file dirname [file normalize [info script]]]
source [file join $here bench.tcl]
source [file join $here worst.tcl]

namespace eval soa {
    variable cells {mishift_els_1 els_lv_vmax_v mishift_lsup_1 lsup_lv_vmax_v}

    # supply ramps in ns for each order: first supply up, second up, and
    # then the first one off while the second stays, both off at the end
    variable orders {
        hv_first {vddh {5 15 200 210} vddl {30 40 160 170}}
        lv_first {vddl {5 15 200 210} vddh {30 40 160 170}}
    }

    # A and EN from 60 ns, 20 ns in each state
    variable states {{0 0} {1 0} {1 1} {0 1} {0 0} {1 0}}
}

# probe of a net as an ngspice expression
proc soa::probe {net ports} {
    if {$net in $ports} {
        set node [bench::nodes [list $net]]
        return [expr {$node eq "0" ? "0" : "v($node)"}]
    }
    return "v(x1.$net)"
}

# pairs of distinct nets that share an lv device, each once
proc soa::pairs {found} {
    set pairs {}
    foreach device [dict get $found devices] {
        if {![string match sg13_lv_* [lindex $device 5]]} {
            continue
        }
        set terminals [lsort -unique [lrange $device 1 4]]
        foreach first $terminals {
            foreach second $terminals {
                if {[string compare $first $second] < 0 && [list $first $second] ni $pairs} {
                    lappend pairs [list $first $second]
                }
            }
        }
    }
    return $pairs
}

# piecewise-linear source text of a supply that ramps up, holds and ramps off
proc soa::supply {name node level times} {
    lassign $times up upped down downed
    return "$name $node 0 pwl(0 0 ${up}n 0 ${upped}n $level ${down}n $level ${downed}n 0)"
}

# A follows VDDL and EN follows VDDH, each driven from its own supply
proc soa::pattern {column} {
    variable states
    set level 0
    set times {}
    set time 60
    foreach state $states {
        if {[lindex $state $column] != $level} {
            set level [lindex $state $column]
            lappend times $time
        }
        incr time 20
    }
    return [bench::pattern 0 $times]
}

proc soa::deck {header netlist cell ports pairs order} {
    variable orders
    set ramps [dict get $orders $order]
    set lines [list "$cell, $order" ".include \"$header\"" ".include \"$netlist\"" \
        [supply VH vddh {{vdd}} [dict get $ramps vddh]] \
        [supply VL vddl {{vddl}} [dict get $ramps vddl]] \
        "VPA pa 0 [pattern 0]" "VPE pe 0 [pattern 1]" \
        "BA a 0 v=v(pa)*v(vddl)" "BE en 0 v=v(pe)*v(vddh)" \
        "X1 [bench::nodes $ports] $cell" "CL y 0 7.5f" \
        ".options method=gear reltol=1e-4 abstol=1e-15" \
        ".control" "tran 10p 230n 0 50p"]
    set echoes {}
    set index 0
    foreach pair $pairs {
        lassign $pair first second
        lappend lines "let across$index = abs([probe $first $ports] - [probe $second $ports])" \
            "meas tran pair$index max across$index"
        lappend echoes "echo \"pair$index = \$&pair$index\""
        incr index
    }
    return [join [concat $lines $echoes [list ".endc" ".end"]] \n]\n
}

# largest of the pair figures of one run, with the pair that gave it
proc soa::largest {text pairs} {
    set values [bench::figures $text]
    set names {}
    for {set index 0} {$index < [llength $pairs]} {incr index} {
        lappend names pair$index
    }
    lassign [worst::pick $values $names] value which
    return [list $value [lindex $pairs [string range $which 4 end]]]
}

proc soa::run {folder header netlist cell found order} {
    set pairs [pairs $found]
    set text [bench::simulate [file join $folder run.sp] [deck $header $netlist $cell [dict get $found ports] $pairs $order]]
    return [largest $text $pairs]
}

proc soa::main {} {
    variable cells
    variable orders
    lassign [bench::place] run header netlist
    set text [bench::read_file $netlist]
    foreach {cell figure} $cells {
        set found [bench::subcircuit $text $cell]
        set results {}
        foreach order [dict keys $orders] {
            set folder [file join $run $cell-$order]
            lassign [run $folder $header $netlist $cell $found $order] value pair
            puts "$cell, $order: largest across [join $pair { and }]"
            dict set results $order $value
        }
        lassign [worst::pick $results [dict keys $orders]] value order
        puts "$figure = [format %.4f $value]"
    }
}

if {[info exists argv0] && [file tail $argv0] eq "soa.tcl"} {
    if {[catch soa::main message]} {
        puts stderr $message
        exit 1
    }
}
