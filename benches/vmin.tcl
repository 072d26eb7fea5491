# lowest working VDDL of the shifters, for signoff's vmin bench
# usage: tclsh benches/vmin.tcl, with the SIGNOFF_ variables of a command bench

set here [file dirname [file normalize [info script]]]
source [file join $here bench.tcl]
source [file join $here works.tcl]

namespace eval vmin {
    variable floor 0.3
    variable steps 8
    variable load 7.5f
    variable edges {1 23}
    variable cells {mishift_els_1 els_vddl_min_v mishift_lsup_1 lsup_vddl_min_v}
}

# one transient of a rising and a falling edge on A with EN low, and the
# checks of works.tcl 20 ns after each edge
proc vmin::deck {header netlist cell ports gates vddh vddl} {
    variable load
    variable edges
    set lines [list "$cell at VDDL = $vddl V" \
        ".include \"$header\"" ".include \"$netlist\"" \
        "VH vddh 0 $vddh" "VL vddl 0 $vddl" "VE en 0 0" \
        "VPA pa 0 [bench::pattern 0 $edges]" "BA a 0 v=v(pa)*v(vddl)" \
        "X1 [bench::nodes $ports] $cell" "CL y 0 $load" \
        ".options method=gear reltol=1e-4 abstol=1e-15" \
        ".control" "tran 10p 44n 0 50p" \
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
    set deck [deck $header $netlist $cell $ports $gates $vddh $vddl]
    return [verdict [bench::simulate [file join $folder run.sp] $deck {tpd_rise tpd_fall}] $gates]
}

# works only when works.tcl passes the run and every gate net settles
# A delay measure fails when Y never crosses, which the judge reads as -1;
# any other error voids the run.
proc vmin::verdict {text gates} {
    set found [bench::errors $text {tpd_rise tpd_fall}]
    if {[llength $found]} {
        error "vmin: ngspice reported: [lindex $found 0]"
    }
    set figures [bench::figures $text]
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

# the lines that the bench prints, one figure for each cell that works at
# its nominal supply
proc vmin::run {netlist header folder vddh nominal} {
    variable cells
    foreach value [list $vddh $nominal] {
        if {![bench::decimal $value] || $value <= 0} {
            error "vmin: supply $value is not a positive number"
        }
    }
    file mkdir $folder
    set text [bench::read_file $netlist]
    set lines {}
    foreach {cell figure} $cells {
        set found [bench::subcircuit $text $cell]
        set place [list $folder $header $netlist [dict get $found ports] [bench::gates $found]]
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
    lassign [bench::place] folder header netlist vdd vddl
    foreach line [run $netlist $header $folder $vdd $vddl] {
        puts $line
    }
}

if {[info exists argv0] && [file tail $argv0] eq "vmin.tcl"} {
    if {[catch vmin::main message]} {
        puts stderr $message
        exit 1
    }
}
