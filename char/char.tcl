# pieces of the characteriser: the grid, the arcs of a cell, the ngspice
# decks of one arc and of the leakage states, and the readers of their logs

set char_here [file dirname [file normalize [info script]]]
source [file join [file dirname $char_here] benches bench.tcl]
source [file join $char_here cells.tcl]

namespace eval char {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # input transition in ns, 20% to 80%, and output load in pF
    variable transitions {0.05 0.2 0.5 1.0 2.0}
    variable loads {0.000365 0.002 0.0075 0.02 0.05}
    variable low_pct 20
    variable high_pct 80

    # the point that the pin capacitance and the Verilog delays are read at
    variable typical_transition 0.2
    variable typical_load 0.0075

    # A point whose faster output edge spans fewer than eight coarse steps
    # runs again with an eighth of that edge as its step.
    variable coarse_step 10e-12
    variable divisions 8
    variable start_ns 0.1

    # the first run of an arc, at the slowest point, waits this long after
    # each edge; the grid's windows are sized from what it measured
    variable probe_ns 40
}

# cells

proc char::cell {name} {
    variable cells
    if {![dict exists $cells $name]} {
        error "char: no cell $name in char/cells.tcl"
    }
    return [dict get $cells $name]
}

proc char::inputs {cell} {
    set description [char::cell $cell]
    if {![dict exists $description output]} {
        return {}
    }
    set inputs {}
    foreach {pin supply} [dict get $description pins] {
        if {$pin ne [dict get $description output]} {
            lappend inputs $pin
        }
    }
    return $inputs
}

proc char::supply {cell pin} {
    set pins [dict get [char::cell $cell] pins]
    if {![dict exists $pins $pin]} {
        error "char: $cell has no pin $pin"
    }
    return [dict get $pins $pin]
}

# the function's value for a dict of input levels
proc char::evaluate {function levels} {
    set text $function
    dict for {pin level} $levels {
        set text [regsub -all "\\m$pin\\M" $text $level]
    }
    if {[regexp {[A-Za-z_]} $text]} {
        error "char: the function $function names a pin that has no level"
    }
    return [expr $text ? 1 : 0]
}

# every vector of the inputs, as dicts of pin to 0 or 1
proc char::vectors {inputs} {
    set vectors [list {}]
    foreach pin $inputs {
        set grown {}
        foreach vector $vectors {
            lappend grown [dict merge $vector [list $pin 0]] [dict merge $vector [list $pin 1]]
        }
        set vectors $grown
    }
    return $vectors
}

# the arcs of a cell, each {pin sense sides}, sides being the levels of the
# other inputs at which the pin moves the output
proc char::arcs {cell} {
    set description [char::cell $cell]
    set function [dict get $description function]
    set inputs [inputs $cell]
    set arcs {}
    foreach pin $inputs {
        set others [lsearch -all -inline -exact -not $inputs $pin]
        set senses {}
        set sides {}
        foreach side [vectors $others] {
            set low [evaluate $function [dict merge $side [list $pin 0]]]
            set high [evaluate $function [dict merge $side [list $pin 1]]]
            if {$low == $high} {
                continue
            }
            lappend senses [expr {$high ? "positive_unate" : "negative_unate"}]
            lappend sides $side
        }
        if {[llength $sides] == 0} {
            continue
        }
        set senses [lsort -unique $senses]
        if {[llength $senses] > 1} {
            error "char: $pin of $cell is not unate; the characteriser takes unate arcs only"
        }
        lappend arcs [list $pin [lindex $senses 0] $sides]
    }
    return $arcs
}

# the slowest of the side states at each point: lists of equal length, one
# per side state, to one list of their greatest values
proc char::worst {series} {
    if {[llength $series] == 0} {
        error "char: no side state to pick from"
    }
    set count [llength [lindex $series 0]]
    set picked {}
    for {set i 0} {$i < $count} {incr i} {
        set best ""
        foreach values $series {
            if {[llength $values] != $count} {
                error "char: side states with unequal numbers of points"
            }
            set value [lindex $values $i]
            if {![string is double -strict $value]} {
                error "char: not a number: $value"
            }
            if {$best eq "" || $value > $best} {
                set best $value
            }
        }
        lappend picked $best
    }
    return $picked
}

# corners and files

proc char::corner {name} {
    set corner [bench::corner $name]
    dict set corner name $name
    return $corner
}

proc char::netlist {cell} {
    variable root
    set path [file join $root build extracted $cell.spice]
    if {![file readable $path]} {
        error "char: no extracted netlist $path; run signoff extract first"
    }
    return $path
}

# ports of the extracted subcircuit, which has the schematic's order
proc char::ports {netlist cell} {
    set text [string map [list "\n+" " "] [bench::read_file $netlist]]
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[string equal -nocase [lindex $words 0] .subckt] && [lindex $words 1] eq $cell} {
            return [lrange $words 2 end]
        }
    }
    error "char: $netlist has no subcircuit $cell"
}

# the bench node of each port; a cell may name its own ports
proc char::wired {cell} {
    set description [char::cell $cell]
    if {[dict exists $description nodes]} {
        return [dict merge $bench::wired [dict get $description nodes]]
    }
    return $bench::wired
}

proc char::level_param {pin} {
    return "level_[string tolower $pin]"
}

# the supply of a pin as a parameter of the deck
proc char::swing {cell pin} {
    return [dict get {VDDH vdd VDDL vddl} [supply $cell $pin]]
}

proc char::swing_volts {cell pin corner} {
    return [dict get $corner [swing $cell $pin]]
}

# arc deck

# One run at the slowest point sizes the window after each edge. Each grid
# point then holds an input rise and fall, measured edge by edge, for each
# side state in turn.
proc char::arc_deck {cell pin sense sides corner header netlist} {
    variable transitions
    variable loads
    variable coarse_step
    variable divisions
    variable start_ns
    variable probe_ns
    variable low_pct
    variable high_pct

    set output [dict get [cell $cell] output]
    set ports [ports $netlist $cell]
    set wired [wired $cell]
    set nodes [bench::nodes $ports $wired]
    set node [dict get $wired $pin]
    set out [dict get $wired $output]
    set vdd [dict get $corner vdd]
    set in_half [expr {[swing_volts $cell $pin $corner] / 2.0}]
    set out_half [expr {$vdd / 2.0}]
    set out_low [expr {$vdd * $low_pct / 100.0}]
    set out_high [expr {$vdd * $high_pct / 100.0}]
    set first [expr {$sense eq "positive_unate" ? "rise" : "fall"}]
    set second [expr {$sense eq "positive_unate" ? "fall" : "rise"}]
    set t1 [expr {$start_ns * 1e-9}]

    set lines [list "* $cell $pin to $output at [dict get $corner name]" \
        ".include \"$header\"" ".include \"$netlist\"" \
        ".param ramp=1n cl=1p settle=1n level_in=0" \
        ".param swing=\{[swing $cell $pin]\}" \
        "vvddh vddh 0 \{vdd\}" "vvddl vddl 0 \{vddl\}" \
        "vin $node 0 dc \{level_in * swing\} pwl(0 0 $t1 0 \{$t1+ramp\} \{swing\} \{$t1+ramp+settle\} \{swing\} \{$t1+2*ramp+settle\} 0)" \
        "cload $out 0 \{cl\}" \
        "x1 $nodes $cell"]
    foreach {other level} [lindex $sides 0] {
        set param [level_param $other]
        lappend lines ".param $param=0" \
            "v[string tolower $other] [dict get $wired $other] 0 \{$param * [swing $cell $other]\}"
    }
    lappend lines ".control"

    set measures [list \
        "meas tran d1 trig v($node) val=$in_half rise=1 targ v($out) val=$out_half $first=1" \
        "meas tran d2 trig v($node) val=$in_half fall=1 targ v($out) val=$out_half $second=1" \
        [slew_measure s1 $out $first $out_low $out_high] \
        [slew_measure s2 $out $second $out_low $out_high]]

    set index 0
    foreach side $sides {
        foreach {other level} $side {
            lappend lines "alterparam [level_param $other]=$level"
        }

        # leakage at both levels of the pin
        foreach level {0 1} {
            lappend lines "alterparam level_in=$level" "reset" "op" \
                "let ih = i(vvddh)" "let il = i(vvddl)" "echo \"leak $index $level \$&ih \$&il\""
        }
        lappend lines "alterparam level_in=0"

        # probe at the slowest point
        set ramp [ramp [lindex $transitions end]]
        lappend lines "alterparam ramp=$ramp" "alterparam cl=[lindex $loads end]e-12" \
            "alterparam settle=${probe_ns}e-9" "reset" \
            [format "tran %g %.6e 0 %g" $coarse_step [expr {$t1 + 2 * $ramp + 2 * $probe_ns * 1e-9}] $coarse_step]
        lappend lines {*}$measures \
            "let settle = 1.25 * ((d1 + d2 + abs(d1 - d2)) / 2 + (s1 + s2 + abs(s1 - s2)) / 2) + 0.2e-9" \
            "set settle = \"\$&settle\""

        set row 0
        foreach transition $transitions {
            set ramp [ramp $transition]
            set column 0
            foreach load $loads {
                set edge [expr {$t1 + $ramp}]
                lappend lines "alterparam ramp=$ramp" "alterparam cl=${load}e-12" \
                    "alterparam settle=\$settle" "reset" \
                    "let t2 = $edge + \$settle" "let t3 = [expr {$t1 + 2 * $ramp}] + 2 * \$settle" \
                    "set t2 = \"\$&t2\"" "set t3 = \"\$&t3\"" "set step = $coarse_step" \
                    "tran \$step \$t3 0 \$step" \
                    {*}[lrange $measures 2 3] \
                    "let fine = (s1 + s2 - abs(s1 - s2)) / 2 / $divisions" \
                    "if fine < $coarse_step" "set step = \"\$&fine\"" "tran \$step \$t3 0 \$step" "end"
                lappend lines {*}$measures \
                    "meas tran qh1 integ i(vvddh) from=$t1 to=\$t2" \
                    "meas tran ql1 integ i(vvddl) from=$t1 to=\$t2" \
                    "meas tran qi1 integ i(vin) from=$t1 to=\$t2" \
                    "meas tran qh2 integ i(vvddh) from=\$t2 to=\$t3" \
                    "meas tran ql2 integ i(vvddl) from=\$t2 to=\$t3" \
                    "meas tran qi2 integ i(vin) from=\$t2 to=\$t3" \
                    "echo \"point $index $row $column \$&d1 \$&s1 \$&d2 \$&s2 \$&qh1 \$&ql1 \$&qi1 \$&qh2 \$&ql2 \$&qi2 \$t2 \$t3 \$step\""
                incr column
            }
            incr row
        }
        incr index
    }
    lappend lines ".endc" ".end"
    return [join $lines \n]\n
}

proc char::slew_measure {name out direction low high} {
    if {$direction eq "rise"} {
        return "meas tran $name trig v($out) val=$low rise=1 targ v($out) val=$high rise=1"
    }
    return "meas tran $name trig v($out) val=$high fall=1 targ v($out) val=$low fall=1"
}

# the full ramp in seconds of a 20% to 80% transition in ns
proc char::ramp {transition} {
    variable low_pct
    variable high_pct
    return [format %.6e [expr {$transition * 1e-9 * 100.0 / ($high_pct - $low_pct)}]]
}

# the point lines of an arc's log, as a dict of {side row column} to a dict
# of figures, and its leakage lines as {leak side level} to the currents of
# VDDH and VDDL; every one must be there, once
variable char::point_fields {d1 s1 d2 s2 qh1 ql1 qi1 qh2 ql2 qi2 t2 t3 step}

proc char::read_points {text sides} {
    variable point_fields
    variable transitions
    variable loads
    set points {}
    foreach line [split $text \n] {
        if {[regexp {^leak\s} $line]} {
            set words [regexp -all -inline {\S+} $line]
            lassign $words - side level high low
            if {[llength $words] != 5 || ![string is digit -strict $side] || $side >= $sides || $level ni {0 1}} {
                error "char: a leakage line that is not read: $line"
            }
            if {[dict exists $points [list leak $side $level]]} {
                error "char: leakage $side $level twice in the log"
            }
            if {[catch {list [bench::number $high] [bench::number $low]} currents]} {
                error "char: a leakage current that is not a number: $line"
            }
            dict set points [list leak $side $level] $currents
            continue
        }
        if {![regexp {^point\s} $line]} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != 4 + [llength $point_fields]} {
            error "char: a point line with [llength $words] words: $line"
        }
        lassign $words - side row column
        foreach number [list $side $row $column] {
            if {![string is digit -strict $number]} {
                error "char: a point line with no index: $line"
            }
        }
        if {$side >= $sides || $row >= [llength $transitions] || $column >= [llength $loads]} {
            error "char: a point line off the grid: $line"
        }
        set key [list $side $row $column]
        if {[dict exists $points $key]} {
            error "char: point $key twice in the log"
        }
        set figures {}
        foreach name $point_fields value [lrange $words 4 end] {
            if {[catch {bench::number $value} parsed]} {
                error "char: $name is not a number in: $line"
            }
            dict set figures $name $parsed
        }
        dict set points $key $figures
    }
    for {set side 0} {$side < $sides} {incr side} {
        foreach level {0 1} {
            if {![dict exists $points [list leak $side $level]]} {
                error "char: the log has no leakage $side $level"
            }
        }
        for {set row 0} {$row < [llength $transitions]} {incr row} {
            for {set column 0} {$column < [llength $loads]} {incr column} {
                if {![dict exists $points [list $side $row $column]]} {
                    error "char: the log has no point $side $row $column"
                }
            }
        }
    }
    return $points
}

# tables of one arc from its points: delays and slews in ns by output edge,
# internal energy in pJ by output edge and supply, input charge in pC by
# input edge at the typical point
proc char::arc_tables {cell pin sense sides points corner} {
    variable transitions
    variable loads
    variable typical_transition
    variable typical_load
    set vdd [dict get $corner vdd]
    set vddl [dict get $corner vddl]
    set first [expr {$sense eq "positive_unate" ? "rise" : "fall"}]
    set second [expr {$sense eq "positive_unate" ? "fall" : "rise"}]
    set edges [list 1 $first 2 $second]

    variable start_ns
    for {set side 0} {$side < [llength $sides]} {incr side} {
        for {set row 0} {$row < [llength $transitions]} {incr row} {
            set ramp [ramp [lindex $transitions $row]]
            for {set column 0} {$column < [llength $loads]} {incr column} {
                set figures [dict get $points [list $side $row $column]]
                set t2 [dict get $figures t2]
                foreach {edge start end} [list 1 [expr {$start_ns * 1e-9}] $t2 2 $t2 [dict get $figures t3]] {
                    if {![fits $start $ramp [dict get $figures d$edge] [dict get $figures s$edge] $end]} {
                        error "char: at point $side $row $column the output of edge $edge settles after its window"
                    }
                }
            }
        }
    }

    set tables {}
    foreach {edge direction} $edges {
        foreach kind {delay slew energy_vddh energy_vddl} {
            set series {}
            for {set side 0} {$side < [llength $sides]} {incr side} {
                set values {}
                for {set row 0} {$row < [llength $transitions]} {incr row} {
                    for {set column 0} {$column < [llength $loads]} {incr column} {
                        set figures [dict get $points [list $side $row $column]]
                        set leak [dict get $points [list leak $side [expr {$edge == 1}]]]
                        set load [lindex $loads $column]
                        lappend values [point_value $kind $edge $direction $figures $leak $load $vdd $vddl]
                    }
                }
                lappend series $values
            }
            dict set tables $kind $direction [worst $series]
        }
    }

    # charge into the pin over each input edge at the typical point
    set row [lsearch -exact $transitions $typical_transition]
    set column [lsearch -exact $loads $typical_load]
    set swing [swing_volts $cell $pin $corner]
    foreach {edge direction} {1 rise 2 fall} {
        set series {}
        for {set side 0} {$side < [llength $sides]} {incr side} {
            set charge [dict get $points [list $side $row $column] qi$edge]
            lappend series [list [expr {abs($charge) / $swing * 1e12}]]
        }
        dict set tables capacitance $direction [lindex [worst $series] 0]
    }
    return $tables
}

# whether an output edge has ended within its window: its 50% point lies
# DELAY after the input's, and its last threshold less than SLEW after that
proc char::fits {start ramp delay slew end} {
    return [expr {$start + $ramp / 2.0 + $delay + $slew < $end}]
}

# one figure of one point in Liberty's units
# ngspice's current of a supply source is negative while it delivers. Energy
# is what a supply delivered over the window less its settled current over
# the window, and less the load's C V^2 where VDDH charged the load.
proc char::point_value {kind edge direction figures leak load vdd vddl} {
    set delay [dict get $figures d$edge]
    set slew [dict get $figures s$edge]
    if {$delay <= 0 || $slew <= 0} {
        error "char: a delay or slew that is not positive at edge $edge: $delay $slew"
    }
    switch $kind {
        delay {
            return [expr {$delay * 1e9}]
        }
        slew {
            return [expr {$slew * 1e9}]
        }
    }
    variable start_ns
    set t2 [dict get $figures t2]
    set window [expr {$edge == 1 ? $t2 - $start_ns * 1e-9 : [dict get $figures t3] - $t2}]
    set supply [expr {$kind eq "energy_vddh" ? "h" : "l"}]
    set volts [expr {$kind eq "energy_vddh" ? $vdd : $vddl}]
    set charge [expr {-[dict get $figures q$supply$edge]}]
    set settled [expr {-[lindex $leak [expr {$supply eq "h" ? 0 : 1}]]}]
    set energy [expr {$volts * ($charge - $settled * $window)}]
    if {$kind eq "energy_vddh" && $direction eq "rise"} {
        set energy [expr {$energy - $load * 1e-12 * $vdd * $vdd}]
    }
    return [expr {$energy * 1e12}]
}

# leakage deck: an operating point in every vector of the inputs

proc char::states_deck {cell corner header netlist} {
    set ports [ports $netlist $cell]
    set wired [wired $cell]
    set lines [list "* $cell leakage at [dict get $corner name]" \
        ".include \"$header\"" ".include \"$netlist\"" \
        "vvddh vddh 0 \{vdd\}" "vvddl vddl 0 \{vddl\}" \
        "x1 [bench::nodes $ports $wired] $cell"]
    set inputs [inputs $cell]
    foreach pin $inputs {
        set param [level_param $pin]
        lappend lines ".param $param=0" \
            "v[string tolower $pin] [dict get $wired $pin] 0 \{$param * [swing $cell $pin]\}"
    }
    lappend lines ".control"
    set index 0
    foreach vector [vectors $inputs] {
        foreach {pin level} $vector {
            lappend lines "alterparam [level_param $pin]=$level"
        }
        lappend lines "reset" "op" "let ih = i(vvddh)" "let il = i(vvddl)"
        set currents {$&ih $&il}
        foreach pin $inputs {
            lappend lines "let i_[string tolower $pin] = i(v[string tolower $pin])"
            lappend currents "\$&i_[string tolower $pin]"
        }
        lappend lines "echo \"state $index [join $currents]\""
        incr index
    }
    lappend lines ".endc" ".end"
    return [join $lines \n]\n
}

# the state lines of a leakage log as a list of {vector watts_vddh
# watts_vddl}
# A high input's gate current is drawn from the driving cell's supply, which
# is the pin's own, so it counts with that rail.
proc char::read_states {text cell corner} {
    set inputs [inputs $cell]
    set vectors [vectors $inputs]
    set found {}
    foreach line [split $text \n] {
        if {![regexp {^state\s} $line]} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != 4 + [llength $inputs] || ![string is digit -strict [lindex $words 1]]} {
            error "char: a state line that is not read: $line"
        }
        set index [lindex $words 1]
        if {$index >= [llength $vectors] || [dict exists $found $index]} {
            error "char: state $index is off the list or twice in the log"
        }
        set currents {}
        foreach value [lrange $words 2 end] {
            if {[catch {bench::number $value} current]} {
                error "char: a current that is not a number: $line"
            }
            lappend currents $current
        }
        dict set found $index $currents
    }
    set states {}
    set index 0
    foreach vector $vectors {
        if {![dict exists $found $index]} {
            error "char: the log has no state $index"
        }
        set currents [dict get $found $index]
        set watts [dict create VDDH [expr {-[lindex $currents 0] * [dict get $corner vdd]}] \
            VDDL [expr {-[lindex $currents 1] * [dict get $corner vddl]}]]
        foreach pin $inputs current [lrange $currents 2 end] {
            set rail [supply $cell $pin]
            set volts [dict get $corner [swing $cell $pin]]
            dict set watts $rail [expr {[dict get $watts $rail] - $current * $volts * [dict get $vector $pin]}]
        }
        lappend states [list $vector [dict get $watts VDDH] [dict get $watts VDDL]]
        incr index
    }
    return $states
}

# jobs

proc char::folder {corner cell job} {
    variable root
    return [file join $root build char $corner $cell $job]
}

# the tables of one arc, simulated in FOLDER
proc char::arc {cell corner pin netlist folder} {
    set arc [lsearch -inline -index 0 [arcs $cell] $pin]
    if {$arc eq ""} {
        error "char: $cell has no arc from $pin"
    }
    lassign $arc pin sense sides
    file delete -force $folder
    set header [bench::header [file join $folder header.spice] [dict get $corner process] \
        [dict get $corner vdd] [dict get $corner vddl] [dict get $corner temp]]
    set log [bench::simulate [file join $folder arc.sp] [arc_deck $cell $pin $sense $sides $corner $header $netlist]]
    set tables [arc_tables $cell $pin $sense $sides [read_points $log [llength $sides]] $corner]
    return [list pin $pin sense $sense sides $sides tables $tables]
}

proc char::run_arc {cell corner_name pin} {
    set folder [folder $corner_name $cell $pin]
    set result [arc $cell [corner $corner_name] $pin [netlist $cell] $folder]
    bench::write_file [file join $folder tables.txt] $result\n
}

# the leakage states of a cell, simulated in FOLDER
proc char::states {cell corner netlist folder} {
    file delete -force $folder
    set header [bench::header [file join $folder header.spice] [dict get $corner process] \
        [dict get $corner vdd] [dict get $corner vddl] [dict get $corner temp]]
    set log [bench::simulate [file join $folder states.sp] [states_deck $cell $corner $header $netlist]]
    return [list states [read_states $log $cell $corner]]
}

proc char::run_states {cell corner_name} {
    set folder [folder $corner_name $cell states]
    set result [states $cell [corner $corner_name] [netlist $cell] $folder]
    bench::write_file [file join $folder states.txt] $result\n
}

# what a finished job left, or an error
proc char::result {corner cell job} {
    set path [file join [folder $corner $cell $job] [expr {$job eq "states" ? "states.txt" : "tables.txt"}]]
    if {![file readable $path]} {
        error "char: no result of $cell $job at $corner ($path)"
    }
    set text [bench::read_file $path]
    if {[catch {dict size $text}]} {
        error "char: $path is not read"
    }
    return $text
}

# every job of the library at the given corners, slowest first: arcs of the
# cells with most pins first, then the leakage states
proc char::jobs {cells corners} {
    set jobs {}
    foreach cell $cells {
        if {[llength [inputs $cell]] == 0} {
            continue
        }
        foreach corner $corners {
            foreach arc [arcs $cell] {
                lappend jobs [list [llength [dict get [char::cell $cell] pins]] arc $cell $corner [lindex $arc 0]]
            }
        }
    }
    set ordered {}
    foreach job [lsort -integer -decreasing -index 0 $jobs] {
        lappend ordered [lrange $job 1 end]
    }
    foreach cell $cells {
        if {[llength [inputs $cell]] == 0} {
            continue
        }
        foreach corner $corners {
            lappend ordered [list states $cell $corner]
        }
    }
    return $ordered
}
