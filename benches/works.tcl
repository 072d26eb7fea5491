# judges one run of a shifter bench from the figures it printed
# usage: tclsh benches/works.tcl NGSPICE_LOG

namespace eval works {
    variable needed {vddh tpd_rise tpd_fall y_rise_end y_fall_end ivddh_rise ivddh_fall}
    variable high_share 0.9
    variable low_share 0.1
    variable current_limit 100e-9
}

# name = number lines of an ngspice log; other lines are passed over
proc works::parse {text} {
    set figures {}
    foreach line [split $text \n] {
        if {![regexp {^\s*([A-Za-z_][\w#]*)\s*=\s*(\S+)\s*$} $line -> name value]} {
            continue
        }
        if {![string is double -strict $value]} {
            error "works: $name is not a number: $value"
        }
        dict set figures $name $value
    }
    return $figures
}

# a dict of works (0 or 1), the worst VDDH current and the reasons it fails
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

# gate nets that rest more than 10% away from every rail
# nodes is a dict of net to {rise VOLTS fall VOLTS}, read 20 ns after each
# edge. VSS and VDDL allow 10% of VDDL and VDDH allows 10% of VDDH, so an
# hv net halfway up passes at no supply.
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
            set settled 0
            foreach {rail allowance} $rails {
                if {abs($volts - $rail) <= $allowance} {
                    set settled 1
                }
            }
            if {!$settled} {
                lappend reasons "$net rests at [format %.4g $volts] V after the $edge of A"
            }
        }
    }
    return $reasons
}

# the text of a run's log
proc works::read_log {path} {
    if {![file readable $path]} {
        error "works: cannot read $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# writes a deck, runs ngspice on it and returns the text of its log, which
# lies beside the deck
proc works::simulate {deck text} {
    set handle [open $deck w]
    puts -nonewline $handle $text
    close $handle
    set log [file rootname $deck].log
    if {[catch {exec ngspice -b $deck > $log 2>@1}]} {
        error "works: ngspice failed on $deck, see $log"
    }
    return [read_log $log]
}

proc works::main {path} {
    variable needed
    set figures [parse [read_log $path]]
    set verdict [judge $figures]
    foreach name $needed {
        puts "$name = [dict get $figures $name]"
    }
    puts "ivddh_worst = [dict get $verdict ivddh_worst]"
    foreach reason [dict get $verdict reasons] {
        puts "fails: $reason"
    }
    puts "works = [dict get $verdict works]"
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
