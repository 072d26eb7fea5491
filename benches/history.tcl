source [file join [file dirname [file normalize [info script]]] bench.tcl]
source [file join [file dirname [file normalize [info script]]] worst.tcl]

namespace eval history {
    # supply ramp
    variable supply_ramp_ns 10

    # At -40 C the off-state leakage of some 40 fA still moved 3.9% from
    # 100 ms to 1 s, so the reads, one a decade, go on to 100 s.
    variable decades 8
    variable first_read 1e-6
    variable settle_share 0.01

    # A change within abstol is not resolved by ngspice and counts as
    # settled. At -40 C the off state carries 25 to 45 fA and moves by
    # about 1 fA a decade for 100 s.
    variable abstol 1e-15

    # peak window and step
    variable peak_window {1e-6 1.0}
    variable peak_step 1e-3

    variable load 7.5f
}

# final level and end in ns
proc history::final {signal ramp} {
    lassign $signal level times
    set end 0
    foreach time $times {
        set level [expr {1 - $level}]
        set end [expr {$time + $ramp}]
    }
    return [list $level $end]
}

# one history from four signals
# Each signal is {start toggles}. A follows VDDL and EN follows VDDH.
proc history::make {name vddh vddl a en} {
    variable supply_ramp_ns
    set end 0
    set levels {}
    foreach key {vddh vddl a en} signal [list $vddh $vddl $a $en] {
        set ramp [expr {$key in {vddh vddl} ? $supply_ramp_ns : $bench::ramp_ns}]
        lassign [final $signal $ramp] level last
        dict set levels $key $level
        set end [expr {max($end, $last)}]
    }
    if {![dict get $levels vddh]} {
        error "history: $name ends with VDDH off"
    }
    set state [list [expr {[dict get $levels a] && [dict get $levels vddl]}] [dict get $levels en] [dict get $levels vddl]]
    return [dict create name $name state $state vddh $vddh vddl $vddl a $a en $en end $end]
}

proc history::name_of {state} {
    lassign $state a en vddl
    return [expr {$vddl ? "a${a}_en$en" : "vddl_off_en$en"}]
}

# histories into a VDDL-up state
proc history::into {a en} {
    set na [expr {1 - $a}]
    set ne [expr {1 - $en}]
    set up {0 {10}}
    set late {0 {100}}
    set list [list \
        [make hv_first $up $late [list $a {}] [list $en {}]] \
        [make lv_first $late $up [list $a {}] [list $en {}]] \
        [make a_edge $up $late [list $na {300}] [list $en {}]] \
        [make en_edge $up $late [list $a {}] [list $ne {300}]] \
        [make a_then_en $up $late [list $na {200}] [list $ne {300}]] \
        [make en_then_a $up $late [list $na {300}] [list $ne {200}]]]
    if {$en} {
        foreach from {0 1} {
            set toggles [expr {$from == $a ? {} : {250}}]
            lappend list [make vddl_off_from_a$from $up {0 {100 200 300}} [list $from $toggles] {1 {}}]
        }
    }
    return $list
}

# histories into VDDL off, EN high
proc history::into_off {} {
    set up {0 {10}}
    return [list \
        [make off_from_a0 $up {0 {100 300}} {0 {}} {1 {}}] \
        [make off_from_a1 $up {0 {100 300}} {1 {}} {1 {}}] \
        [make vddh_alone $up {0 {}} {0 {}} {1 {}}] \
        [make en_after_off_a0 $up {0 {100 200}} {0 {}} {0 {300}}] \
        [make en_after_off_a1 $up {0 {100 200}} {1 {}} {0 {300}}]]
}

# histories each state needs
proc history::required {state} {
    lassign $state a en vddl
    if {!$vddl} {
        return {off_from_a0 off_from_a1 vddh_alone en_after_off_a0 en_after_off_a1}
    }
    set names {hv_first lv_first a_edge en_edge a_then_en en_then_a}
    if {$en} {
        lappend names vddl_off_from_a0 vddl_off_from_a1
    }
    return $names
}

# states against their histories
proc history::verify {histories states} {
    set found {}
    foreach history $histories {
        dict lappend found [dict get $history state] [dict get $history name]
    }
    foreach state $states {
        set names [expr {[dict exists $found $state] ? [dict get $found $state] : {}}]
        foreach name [required $state] {
            if {$name ni $names} {
                error "history: [name_of $state] is not reached by $name"
            }
        }
    }
    foreach state [dict keys $found] {
        if {$state ni $states} {
            error "history: a history ends in [name_of $state], which is not listed"
        }
    }
}

# read times in s
proc history::reads {end_ns} {
    variable decades
    variable first_read
    set times {}
    for {set decade 0} {$decade <= $decades} {incr decade} {
        lappend times [format %.10g [expr {$end_ns * 1e-9 + $first_read * pow(10, $decade)}]]
    }
    return $times
}

# sources, cell and load
proc history::instance {index history cell ports} {
    variable supply_ramp_ns
    variable load
    set wired [dict create A a$index EN e$index Y y$index VDDH h$index VDDL l$index VSS 0]
    lassign [dict get $history vddh] level times
    set lines [list "VH$index h$index 0 [bench::toggles $level $times $supply_ramp_ns {{vdd}}]"]
    lassign [dict get $history vddl] level times
    lappend lines "VL$index l$index 0 [bench::toggles $level $times $supply_ramp_ns {{vddl}}]"
    lassign [dict get $history a] level times
    lappend lines "VPA$index pa$index 0 [bench::pattern $level $times]" "BA$index a$index 0 v=v(pa$index)*v(l$index)"
    lassign [dict get $history en] level times
    lappend lines "VPE$index pe$index 0 [bench::pattern $level $times]" "BE$index e$index 0 v=v(pe$index)*v(h$index)"
    lappend lines "X$index [bench::nodes $ports $wired] $cell" "C$index y$index 0 $load"
    return $lines
}

# transient of every history
proc history::deck {title header netlist cell found histories} {
    set ports [dict get $found ports]
    set lines [list $title ".include \"$header\"" ".include \"$netlist\""]
    set measures {}
    set echoes {}
    set stop 0
    set index 0
    foreach history $histories {
        incr index
        lappend lines {*}[instance $index $history $cell $ports]

        lappend measures "let total$index = abs(i(vh$index)) + abs(i(vl$index))" "let high$index = abs(i(vh$index))"
        set reads [reads [dict get $history end]]
        set read 0
        foreach time $reads {
            foreach kind {total high} {
                lappend measures "meas tran ${kind}${index}_$read find $kind$index at=$time"
                lappend echoes "echo \"${kind}_${index}_$read = \$&${kind}${index}_$read\""
            }
            incr read
        }
        set last [lindex $reads end]
        set stop [expr {max($stop, $last)}]
        lappend measures "meas tran y${index}_end find v(y$index) at=$last"
        lappend echoes "echo \"y_${index}_end = \$&y${index}_end\""
        set net 0
        foreach name [bench::internal $found] {
            lappend measures "meas tran v${index}_$net find v(x$index.$name) at=$last"
            lappend echoes "echo \"node_${index}_$name = \$&v${index}_$net\""
            incr net
        }
    }
    # The step may grow to a thousandth of the run once every edge has
    # passed. The ngspice default bound would take 1e10 steps to reach 1 s,
    # and a hundredth stopped ngspice at the first edges.
    set control [list ".options method=gear reltol=1e-4 abstol=$history::abstol" ".control" "set num_threads=1" \
        "tran 1n [format %.10g [expr {$stop + 1e-6}]] 0 [format %.6g [expr {double($stop) / 1000}]]"]
    return [join [concat $lines $control $measures [list echo] $echoes [list ".endc" ".end"]] \n]\n
}

# peak window in s
proc history::window {history} {
    variable peak_window
    set end [expr {[dict get $history end] * 1e-9}]
    lassign $peak_window from to
    return [list [format %.15g [expr {$end + $from}]] [format %.15g [expr {$end + $to}]]]
}

# control lines before .endc
proc history::measure {deck lines} {
    set at [string first "\n.endc" $deck]
    if {$at < 0} {
        error "history: the deck has no control section"
    }
    return "[string range $deck 0 $at][join $lines \n][string range $deck $at end]"
}

# peak VDDH current measures
proc history::peaks {deck histories names} {
    variable peak_window
    variable peak_step
    set measures {}
    set index 0
    foreach history $histories {
        incr index
        if {[dict get $history name] ni $names} {
            continue
        }
        lassign [window $history] from to
        lappend measures "meas tran peak$index max high$index from=$from to=$to" "echo \"peak_$index = \$&peak$index\""
    }
    set deck [measure $deck $measures]

    # Steps of up to a thousandth of the run let a peak overshoot: at tt
    # the gap histories gave 26.7 uA against 12.8 uA with steps of 1 ms.
    # A source of its own puts a breakpoint every peak step into the window.
    set last 0
    foreach history $histories {
        set last [expr {max($last, [dict get $history end] * 1e-9)}]
    }
    set points {}
    set level 0
    set count [expr {int(floor(($last + [lindex $peak_window 1]) / $peak_step)) + 1}]
    for {set step 0} {$step <= $count} {incr step} {
        lappend points [format %.10g [expr {$step * $peak_step}]] $level
        set level [expr {1 - $level}]
    }
    set at [string first "\n.options" $deck]
    if {$at < 0} {
        error "history: the deck has no options line"
    }
    return "[string range $deck 0 $at]VBREAK break 0 pwl([join $points { }])\nRBREAK break 0 1k[string range $deck $at end]"
}

# last read, settled and change
proc history::settle {values} {
    variable settle_share
    variable abstol
    if {[llength $values] < 2} {
        error "history: a settle check needs two reads or more"
    }
    set last [lindex $values end]
    set before [lindex $values end-1]
    foreach value [list $last $before] {
        if {![string is double -strict $value] || $value < 0} {
            error "history: a current read is no magnitude: $value"
        }
    }
    set scale [expr {min($last, $before)}]
    if {$scale > 0} {
        set change [expr {abs($last - $before) / $scale}]
    } else {
        set change [expr {$last == $before ? 0.0 : Inf}]
    }
    set settled [expr {$change <= $settle_share || abs($last - $before) <= $abstol}]
    return [list $last $settled $change]
}

# settled results per history
proc history::results {text histories found} {
    variable decades
    set figures [bench::figures $text]
    set results {}
    set index 0
    foreach history $histories {
        incr index
        set name [dict get $history name]
        set result [dict create name $name state [dict get $history state]]
        foreach kind {total high} {
            set values {}
            for {set read 0} {$read <= $decades} {incr read} {
                lappend values [bench::figure $figures ${kind}_${index}_$read]
            }
            lassign [settle $values] value settled change
            if {!$settled} {
                error "history: the [expr {$kind eq "total" ? "total" : "VDDH"}] current of $name into [name_of [dict get $history state]] moved [format %.2f [expr {$change * 100}]]% in its last decade, so it is not settled after [format %g [expr {$history::first_read * pow(10, $decades)}]] s"
            }
            dict set result $kind $value
            dict set result ${kind}_reads $values
        }
        dict set result y [bench::figure $figures y_${index}_end]
        set nodes {}
        foreach net [bench::internal $found] {
            dict set nodes $net [bench::figure $figures node_${index}_$net]
        }
        dict set result nodes $nodes
        lappend results $result
    }
    return $results
}

# worst result into a state
proc history::worst {results state key} {
    set values {}
    set names {}
    foreach result $results {
        if {[dict get $result state] ne $state} {
            continue
        }
        dict set values [dict get $result name] [dict get $result $key]
        lappend names [dict get $result name]
    }
    if {[llength $names] == 0} {
        error "history: no result into [name_of $state]"
    }
    return [worst::pick $values $names]
}
