# supply current of mishift_tap_1 at an operating point with VDDH and VDDL
# on, for signoff's tap bench, which stands in for logic and arcs
# usage: tclsh benches/tap.tcl, with the SIGNOFF_ variables of a command bench

source [file join [file dirname [file normalize [info script]]] bench.tcl]

namespace eval tap {
    variable cell mishift_tap_1
}

proc tap::deck {header netlist ports vddh vddl} {
    variable cell
    set lines [list "$cell supply current" ".include \"$header\"" ".include \"$netlist\"" \
        "VH vddh 0 $vddh" "VL vddl 0 $vddl" "X1 [bench::nodes $ports] $cell" \
        ".control" "op" "let current = abs(i(vh)) + abs(i(vl))" \
        "echo \"tap_idd_na = \$&current\"" ".endc" ".end"]
    return [join $lines \n]\n
}

proc tap::run {netlist header folder vddh vddl} {
    variable cell
    set text [bench::read_file $netlist]
    set ports [dict get [bench::walk $text $cell] ports]
    if {[lsort $ports] ne {VDDH VDDL VSS}} {
        error "tap: $cell has ports $ports, not VDDH, VDDL and VSS"
    }
    set log [bench::simulate [file join $folder tap.sp] [deck $header $netlist $ports $vddh $vddl]]
    set amperes [bench::figure [bench::figures $log] tap_idd_na]
    return [list [format "tap_idd_na = %.6g" [expr {$amperes * 1e9}]]]
}

proc tap::main {} {
    lassign [bench::place] folder header netlist vdd vddl
    foreach line [run $netlist $header $folder $vdd $vddl] {
        puts $line
    }
}

if {[info exists argv0] && [file tail $argv0] eq "tap.tcl"} {
    if {[catch tap::main message]} {
        puts stderr $message
        exit 1
    }
}
