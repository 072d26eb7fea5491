# usage: tclsh benches/energy.tcl, with the SIGNOFF_ variables of a command bench

set here [file dirname [file normalize [info script]]]
source [file join $here bench.tcl]

namespace eval energy {
    variable cell mishift_els_1
    variable load 7.5f
    variable edges {2 22}

    # window per edge, baseline over its tail
    variable lead 0.5
    variable window 20
    variable tail 2
}

# Ports are read from the .subckt line alone, so that a fixture of switches
# and capacitors can stand in for the cell.
proc energy::ports {netlist cell} {
    set text [string map [list "\n+" " "] [bench::read_file $netlist]]
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[string equal -nocase [lindex $words 0] .subckt] && [string equal -nocase [lindex $words 1] $cell]} {
            return [lrange $words 2 end]
        }
    }
    error "energy: no subcircuit $cell in $netlist"
}

# window bounds in ns, rise first
proc energy::windows {} {
    variable edges
    variable lead
    variable window
    set windows {}
    foreach edge $edges {
        lappend windows [expr {$edge - $lead}] [expr {$edge - $lead + $window}]
    }
    return $windows
}

# the deck for mishift_els_1, or for CELL with the same ports by name
proc energy::deck {header netlist ports vddh vddl {cell ""}} {
    variable load
    variable edges
    variable tail
    if {$cell eq ""} {
        set cell $energy::cell
    }
    lassign [windows] rise_start rise_end fall_start fall_end
    set lines [list "$cell VDDH energy per edge of Y, $load, 0.2 ns input transition" \
        ".include \"$header\"" ".include \"$netlist\"" \
        "VH vddh 0 $vddh" "VL vddl 0 $vddl" "VE en 0 0" \
        "VPA pa 0 [bench::pattern 0 $edges]" "BA a 0 v=v(pa)*v(vddl)" \
        "X1 [bench::nodes $ports] $cell" "CL y 0 $load" \
        ".options method=gear reltol=1e-4 abstol=1e-15" \
        ".control" "tran 2p [expr {$fall_end + 0.5}]n 0 10p" \
        "let drawn = -i(vh)"]
    set echoes {}
    foreach edge {rise fall} start [list $rise_start $fall_start] end [list $rise_end $fall_end] {
        lappend lines "meas tran q_$edge integ drawn from=${start}n to=${end}n" \
            "meas tran i_$edge avg drawn from=[expr {$end - $tail}]n to=${end}n" \
            "meas tran y_$edge find v(y) at=${end}n"
        lappend echoes "echo \"q_$edge = \$&q_$edge\"" "echo \"i_$edge = \$&i_$edge\"" "echo \"y_$edge = \$&y_$edge\""
    }
    return [join [concat $lines $echoes {".endc" ".end"}] \n]\n
}

# energy in fJ less the baseline
# Y must have reached its level by the end of each window.
proc energy::report {text vddh} {
    variable window
    set figures [bench::figures $text]
    set lines {}
    foreach edge {rise fall} {
        set level [bench::figure $figures y_$edge]
        set high [expr {$edge eq "rise"}]
        if {abs($level - $high * $vddh) > 0.1 * $vddh} {
            error "energy: Y is [format %.4g $level] V at the end of the $edge window, not [expr {$high ? "high" : "low"}]"
        }
        set charge [bench::figure $figures q_$edge]
        set baseline [expr {[bench::figure $figures i_$edge] * $window * 1e-9}]
        lappend lines "els_energy_baseline_${edge}_fj = [format %.6g [expr {$vddh * $baseline * 1e15}]]" \
            "els_energy_${edge}_fj = [format %.6g [expr {$vddh * ($charge - $baseline) * 1e15}]]"
    }
    return $lines
}

proc energy::run {netlist header folder vddh vddl {cell ""}} {
    if {$cell eq ""} {
        set cell $energy::cell
    }
    foreach value [list $vddh $vddl] {
        if {![bench::decimal $value] || $value <= 0} {
            error "energy: supply $value is not a positive number"
        }
    }
    set deck [deck $header $netlist [ports $netlist $cell] $vddh $vddl $cell]
    return [report [bench::simulate [file join $folder energy.sp] $deck] $vddh]
}

proc energy::main {} {
    lassign [bench::place] folder header netlist vdd vddl
    foreach line [run $netlist $header $folder $vdd $vddl] {
        puts $line
    }
}

if {[info exists argv0] && [file tail $argv0] eq "energy.tcl"} {
    if {[catch energy::main message]} {
        puts stderr $message
        exit 1
    }
}
