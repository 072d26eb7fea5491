# usage: tclsh benches/works.tcl NGSPICE_LOG

source [file join [file dirname [file normalize [info script]]] bench.tcl]

namespace eval works {
    variable needed {vddh tpd_rise tpd_fall y_rise_end y_fall_end ivddh_rise ivddh_fall}
    variable high_share 0.9
    variable low_share 0.1
    variable current_limit 100e-9
}

# verdict of one run
proc works::judge {figures} {
    variable needed
    variable high_share
    variable low_share
    variable current_limit
    foreach name $needed {
        if {![dict exists $figures $name]} {
            error "works: figure $name is missing"
        }
    }
    dict with figures {}
    if {$vddh <= 0} {
        error "works: vddh is $vddh"
    }
    set reasons {}
    if {$tpd_rise < 0} {
        lappend reasons "Y does not cross 50% after A rises"
    }
    if {$tpd_fall < 0} {
        lappend reasons "Y does not cross 50% after A falls"
    }
    if {$y_rise_end < $high_share * $vddh} {
        lappend reasons "Y is [format %.4g $y_rise_end] V after the rising edge"
    }
    if {$y_fall_end > $low_share * $vddh} {
        lappend reasons "Y is [format %.4g $y_fall_end] V after the falling edge"
    }
    set worst [expr {max($ivddh_rise, $ivddh_fall)}]
    if {$worst >= $current_limit} {
        lappend reasons "VDDH draws [format %.4g $worst] A"
    }
    return [dict create works [expr {[llength $reasons] == 0}] ivddh_worst $worst reasons $reasons]
}

# gate nets off every rail
# VSS and VDDL allow 10% of VDDL and VDDH allows 10% of VDDH, so an hv net
# halfway up passes at no supply.
proc works::unsettled {nodes vddh vddl} {
    variable low_share
    if {$vddl <= 0 || $vddh <= $vddl} {
        error "works: supplies VDDH $vddh V and VDDL $vddl V are out of order"
    }
    set rails [list 0 [expr {$low_share * $vddl}] $vddl [expr {$low_share * $vddl}] $vddh [expr {$low_share * $vddh}]]
    set reasons {}
    dict for {net edges} $nodes {
        foreach edge {rise fall} {
            set volts [dict get $edges $edge]
            if {![near_rail $volts $rails]} {
                lappend reasons "$net rests at [format %.4g $volts] V after the $edge of A"
            }
        }
    }
    return $reasons
}

# voltage near a rail
proc works::near_rail {volts rails} {
    foreach {rail allowance} $rails {
        if {abs($volts - $rail) <= $allowance} {
            return 1
        }
    }
    return 0
}

# printed lines of a run
proc works::lines {figures} {
    variable needed
    set verdict [judge $figures]
    set lines {}
    foreach name $needed {
        lappend lines "$name = [dict get $figures $name]"
    }
    lappend lines "ivddh_worst = [dict get $verdict ivddh_worst]"
    foreach reason [dict get $verdict reasons] {
        lappend lines "fails: $reason"
    }
    lappend lines "works = [dict get $verdict works]"
    return $lines
}

proc works::main {path} {
    set text [bench::read_file $path]
    set found [bench::errors $text {tpd_rise tpd_fall}]
    if {[llength $found]} {
        error "works: ngspice reported: [lindex $found 0]"
    }
    puts [join [lines [bench::figures $text]] \n]
}

if {[info exists argv0] && [file tail $argv0] eq "works.tcl"} {
    if {[llength $argv] != 1} {
        puts stderr "usage: tclsh benches/works.tcl NGSPICE_LOG"
        exit 64
    }
    if {[catch {works::main [lindex $argv 0]} message]} {
        puts stderr $message
        exit 2
    }
}
