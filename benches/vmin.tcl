# lowest working VDDL of the shifters, for signoff's vmin bench
# usage: tclsh benches/vmin.tcl, with the SIGNOFF_ variables of a command bench

set here [file dirname [file normalize [info script]]]
source [file join $here works.tcl]
source [file join $here subcircuit.tcl]

namespace eval vmin {
    variable floor 0.3
    variable steps 8
    variable load 7.5e-15
    variable cells {mishift_els_1 els_vddl_min_v mishift_lsup_1 lsup_vddl_min_v}
}

# the node of the bench that each port of the cell takes
proc vmin::nodes {ports} {
    return [subcircuit::nodes $ports {A a EN 0 Y y VDDH vddh VDDL vddl VSS 0}]
}

# one transient of a rising and a falling edge on A with the checks of
# works.tcl, 20 ns after each edge
proc vmin::deck {header netlist cell ports gates vddh vddl} {
    variable load
    set lines [list "$cell at VDDL = $vddl V" \
        ".include \"$header\"" ".include \"$netlist\"" \
        ".param vddh=$vddh vddl=$vddl" \
        "VH vddh 0 {vddh}" "VL vddl 0 {vddl}" \
        "VA a 0 pwl(0 0 1n 0 1.2n {vddl} 23n {vddl} 23.2n 0)" \
        "X1 [nodes $ports] $cell" "CL y 0 $load" \
        ".options method=gear reltol=1e-4 abstol=1e-15" \
        ".control" "set num_threads=1" "tran 10p 44n 0 50p" \
        "let vddh_level = v(vddh)\[0\]" "let a_half = v(vddl)\[0\]/2" "let y_half = vddh_level/2" \
        "let vddh_current = abs(i(vh))" \
        "meas tran a_rise when v(a)=\$&a_half rise=1" \
        "meas tran a_fall when v(a)=\$&a_half fall=1" \
        "let check_rise = a_rise + 20e-9" "let check_fall = a_fall + 20e-9" \
        "let window_rise = check_rise - 1e-9" "let window_fall = check_fall - 1e-9" \
        "let tpd_rise = -1" "let tpd_fall = -1" \
        "meas tran tpd_rise trig v(a) val=\$&a_half rise=1 targ v(y) val=\$&y_half rise=1" \
        "meas tran tpd_fall trig v(a) val=\$&a_half fall=1 targ v(y) val=\$&y_half fall=1" \
        "meas tran y_rise_end find v(y) at=\$&check_rise" \
        "meas tran y_fall_end find v(y) at=\$&check_fall" \
        "meas tran ivddh_rise max vddh_current from=\$&window_rise to=\$&check_rise" \
        "meas tran ivddh_fall max vddh_current from=\$&window_fall to=\$&check_fall"]
    set echoes [list "echo" "echo \"vddh = \$&vddh_level\"" "echo \"vddl = [format %.6g $vddl]\""]
    foreach name {tpd_rise tpd_fall y_rise_end y_fall_end ivddh_rise ivddh_fall} {
        lappend echoes "echo \"$name = \$&$name\""
    }
    set index 0
    foreach gate $gates {
        foreach edge {rise fall} {
            lappend lines "meas tran node${index}_$edge find v(x1.$gate) at=\$&check_$edge"
            lappend echoes "echo \"node_${gate}_$edge = \$&node${index}_$edge\""
        }
        incr index
    }
    return [join [concat $lines $echoes [list ".endc" ".end"]] \n]\n
}

# runs one deck in its own folder and judges its log; returns {works reasons}
proc vmin::probe {folder header netlist cell ports gates vddh vddl} {
    file mkdir $folder
    set text [works::simulate [file join $folder run.sp] [deck $header $netlist $cell $ports $gates $vddh $vddl]]
    return [verdict $text $gates]
}

# works only when works.tcl passes the run and every gate net settles
# A delay measure fails when Y never crosses, which the judge reads as -1;
# any other error voids the run.
proc vmin::verdict {text gates} {
    foreach line [split $text \n] {
        if {[regexp {^\s*Error: measure\s+tpd_(rise|fall)\s} $line]} {
            continue
        }
        if {[regexp {^\s*(Error|ERROR|Fatal)\y|Timestep too small|simulation\(s\) aborted} $line]} {
            error "vmin: ngspice reported: [string trim $line]"
        }
    }
    set figures [works::parse $text]
    set verdict [works::judge $figures]
    set reasons [dict get $verdict reasons]
    if {![dict exists $figures vddl]} {
        error "works: figure vddl is missing"
    }
    set nodes {}
    foreach gate $gates {
        foreach edge {rise fall} {
            set name node_${gate}_$edge
            if {![dict exists $figures $name]} {
                error "works: figure $name is missing"
            }
            dict set nodes $gate $edge [dict get $figures $name]
        }
    }
    lappend reasons {*}[works::unsettled $nodes [dict get $figures vddh] [dict get $figures vddl]]
    return [list [expr {[llength $reasons] == 0}] $reasons]
}

# bisection between the floor and the nominal supply
# probe is a command prefix that takes a supply and returns 1 when the cell
# works there. An empty result means the cell fails at the nominal supply.
proc vmin::search {probe nominal} {
    variable floor
    variable steps
    if {![{*}$probe $nominal]} {
        return ""
    }
    set low $floor
    set high $nominal
    for {set step 0} {$step < $steps} {incr step} {
        set middle [expr {($low + $high) / 2.0}]
        if {[{*}$probe $middle]} {
            set high $middle
        } else {
            set low $middle
        }
    }
    return $high
}

# one probe of the search, logged in search.log of the run folder
proc vmin::works_at {place cell vddh vddl} {
    lassign $place folder header netlist ports gates
    set run [file join $folder $cell-[format %.6f $vddl]]
    lassign [probe $run $header $netlist $cell $ports $gates $vddh $vddl] works reasons
    set handle [open [file join $folder search.log] a]
    puts $handle "$cell VDDL [format %.4f $vddl] V: [expr {$works ? {works} : [join $reasons {; }]}]"
    close $handle
    return $works
}

# a model header for runs outside signoff, as signoff writes one
proc vmin::header {path process vddh vddl temperature} {
    set models [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]
    set handle [open $path w]
    puts $handle [join [list ".lib $models/cornerMOSlv.lib mos_$process" \
        ".lib $models/cornerMOShv.lib mos_$process" ".temp $temperature" \
        ".param vdd=$vddh" ".param vddl=$vddl"] \n]
    close $handle
    return $path
}

# the lines that the bench prints, one figure for each cell that works at
# its nominal supply
proc vmin::run {netlist header folder vddh nominal} {
    variable cells
    foreach value [list $vddh $nominal] {
        if {![string is double -strict $value] || $value <= 0} {
            error "vmin: supply $value is not a positive number"
        }
    }
    set handle [open $netlist r]
    set text [read $handle]
    close $handle
    set lines {}
    foreach {cell figure} $cells {
        set found [subcircuit::read $text $cell]
        set place [list $folder $header $netlist [dict get $found ports] [subcircuit::gates $found]]
        set lowest [search [list vmin::works_at $place $cell $vddh] $nominal]
        if {$lowest eq ""} {
            lappend lines "$cell does not work at the nominal VDDL of $nominal V, so it has no lowest working VDDL"
            continue
        }
        lappend lines "$figure = [format %.4f $lowest]"
    }
    return $lines
}

proc vmin::main {} {
    global env
    foreach name {SIGNOFF_NETLIST SIGNOFF_HEADER SIGNOFF_DIR SIGNOFF_VDD SIGNOFF_VDDL} {
        if {![info exists env($name)]} {
            error "vmin: $name is not set"
        }
    }
    foreach line [run $env(SIGNOFF_NETLIST) $env(SIGNOFF_HEADER) $env(SIGNOFF_DIR) $env(SIGNOFF_VDD) $env(SIGNOFF_VDDL)] {
        puts $line
    }
}

if {[info exists argv0] && [file tail $argv0] eq "vmin.tcl"} {
    if {[catch vmin::main message]} {
        puts stderr $message
        exit 1
    }
}
