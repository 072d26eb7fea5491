# usage: tclsh study/charge.tcl [-corner NAME] [-nodes LIST] [-rise PS] [-fall PS] [-jobs N] NETLIST CELL FOLDER

source [file join [file dirname [file dirname [file normalize [info script]]]] benches bench.tcl]

namespace eval charge {
    variable script [file normalize [info script]]
    variable low_fc 0.01
    variable high_fc 1000
    variable steps 10
    variable load 7.5f
    variable states {{0 0} {1 0} {0 1} {1 1}}

    # the operating point has 2 ns to show drift before the pulse, and Y
    # has 10 ns after it to cross
    variable start_ns 2
    variable window_ns 10
    variable step_ps 50
}

# pulse

# times and currents of a piecewise-linear pulse from START that follows
# Q (exp(-t/fall) - exp(-t/rise)) / (fall - rise), scaled so that its own
# area is exactly Q
# ngspice sets no breakpoint on an exponential current source and stepped
# straight over a 10 ps rise, so the pulse is drawn as corners that every
# time step must meet.
proc charge::pulse {charge_fc rise_ps fall_ps start_ns} {
    set rise [expr {$rise_ps * 1e-12}]
    set fall [expr {$fall_ps * 1e-12}]
    if {!($charge_fc > 0 && $rise > 0 && $fall > $rise)} {
        error "charge: a pulse needs a charge above 0 and 0 < rise < fall, not $charge_fc fC, $rise_ps ps and $fall_ps ps"
    }
    set start [expr {$start_ns * 1e-9}]
    set times [list $start]
    set shape {0.0}
    set time 0.0
    while {$time < 12 * $fall} {
        set time [expr {$time + min(max(0.15 * $time, $rise / 4), $fall / 4)}]
        lappend times [format %.9g [expr {$start + $time}]]
        lappend shape [expr {exp(-$time / $fall) - exp(-$time / $rise)}]
    }
    lset shape end 0.0

    set area 0.0
    for {set index 1} {$index < [llength $times]} {incr index} {
        set area [expr {$area + ([lindex $shape $index] + [lindex $shape $index-1]) / 2
            * ([lindex $times $index] - [lindex $times $index-1])}]
    }
    set scale [expr {$charge_fc * 1e-15 / $area}]
    set points {0 0}
    foreach time $times value $shape {
        lappend points $time [format %.9g [expr {$value * $scale}]]
    }
    return $points
}

# the current source of one pulse; a discharge draws from NODE to ground and
# a charge feeds NODE from HIGH
proc charge::injection {name node high sense charge_fc rise_ps fall_ps start_ns} {
    switch -- $sense {
        discharge { set pins "$node 0" }
        charge { set pins "$high $node" }
        default { error "charge: no sense $sense" }
    }
    set lines {}
    foreach {time value} [pulse $charge_fc $rise_ps $fall_ps $start_ns] {
        lappend lines "+ $time $value"
    }
    return "$name $pins pwl(\n[join $lines \n]\n+ )"
}

# nodes

# the net of FOUND that NODE names, exactly or as the last part of a
# hierarchical name
proc charge::net {found node} {
    set nets [bench::internal $found]
    foreach net $nets {
        if {[string equal -nocase $net $node]} {
            return $net
        }
    }
    set matches {}
    foreach net $nets {
        if {[regexp {[/.:]([^/.:]+)$} $net -> last] && [string equal -nocase $last $node]} {
            lappend matches $net
        }
    }
    if {[llength $matches] > 1} {
        error "charge: node $node could be any of [join $matches {, }]"
    }
    if {[llength $matches] == 0} {
        error "charge: no internal node $node"
    }
    return [lindex $matches 0]
}

# n+ diffusion (an nmos source or drain) is discharged, p+ diffusion of a
# pmos in its NWell is charged
proc charge::senses {found net} {
    set kinds {}
    foreach device [dict get $found devices] {
        lassign $device name drain gate source bulk model
        if {$net eq $drain || $net eq $source} {
            dict set kinds [expr {[string match *_nmos $model] ? "discharge" : "charge"}] 1
        }
    }
    set senses {}
    foreach sense {discharge charge} {
        if {[dict exists $kinds $sense]} {
            lappend senses $sense
        }
    }
    if {[llength $senses] == 0} {
        error "charge: node $net touches no source or drain"
    }
    return $senses
}

# runs

proc charge::deck {job charge_fc} {
    variable load
    variable start_ns
    variable window_ns
    variable step_ps
    dict with job {}
    set probe x1.[string tolower $net]
    set end [expr {$start_ns + $window_ns}]
    set lines [list "$cell, $net ${sense}d by [format %.6g $charge_fc] fC with A $a and EN $en" \
        ".include \"$header\"" ".include \"$netlist\"" \
        "VH vddh 0 $vdd" "VL vddl 0 $vddl" \
        "VA a 0 [expr {$a * $vddl}]" "VE en 0 [expr {$en * $vdd}]" \
        "X1 [bench::nodes $ports] $cell" "CY y 0 $load" \
        [injection IQ $probe vddh $sense $charge_fc $rise $fall $start_ns] \
        ".control" "set num_threads=1" "tran ${step_ps}p ${end}n" \
        "meas tran node_start find v($probe) at=0" \
        "meas tran node_before find v($probe) at=${start_ns}n" \
        "meas tran y_before find v(y) at=${start_ns}n" \
        "meas tran y_max max v(y) from=${start_ns}n to=${end}n" \
        "meas tran y_min min v(y) from=${start_ns}n to=${end}n" \
        "meas tran y_end find v(y) at=${end}n"]
    foreach name {node_start node_before y_before y_max y_min y_end} {
        lappend lines "echo \"$name = \$&$name\""
    }
    return [join [concat $lines {.endc .end}] \n]\n
}

# upset and persistence from the log of one run: Y must sit at a rail and
# the node must hold its level before the pulse
proc charge::judge {text vdd} {
    set figures [bench::figures $text]
    foreach name {node_start node_before y_before y_max y_min y_end} {
        set $name [bench::figure $figures $name]
    }
    if {abs($node_before - $node_start) > 0.01 * $vdd} {
        error "charge: the node moved from $node_start V to $node_before V before the pulse"
    }
    if {$y_before < 0.1 * $vdd} {
        set low 1
    } elseif {$y_before > 0.9 * $vdd} {
        set low 0
    } else {
        error "charge: Y is at $y_before V before the pulse, at no rail"
    }
    set half [expr {$vdd / 2.0}]
    if {$low} {
        set upset [expr {$y_max > $half}]
        set persists [expr {$y_end > $half}]
    } else {
        set upset [expr {$y_min < $half}]
        set persists [expr {$y_end < $half}]
    }
    return [dict create upset $upset persists $persists level $node_before y_low $low]
}

proc charge::trial {job folder charge_fc} {
    set run [file join $folder [format q%.6g $charge_fc]]
    file delete -force $run
    set text [bench::simulate [file join $run charge.sp] [deck $job $charge_fc]]
    return [judge $text [dict get $job vdd]]
}

# bisection

# the critical charge on a log scale from TRIAL, a command that takes a
# charge in fC and returns a dict with upset; charge is a number, none when
# the top charge does not upset, or under when the bottom one does
proc charge::bisect {trial} {
    variable low_fc
    variable high_fc
    variable steps
    set first [{*}$trial $high_fc]
    if {![dict get $first upset]} {
        return [dict create charge none first $first last $first runs 1]
    }
    set low $low_fc
    set high $high_fc
    set last $first
    for {set step 0} {$step < $steps} {incr step} {
        set middle [expr {sqrt($low * $high)}]
        set run [{*}$trial $middle]
        if {[dict get $run upset]} {
            set high $middle
            set last $run
        } else {
            set low $middle
        }
    }
    set runs [expr {$steps + 1}]
    if {$low == $low_fc} {
        set bottom [{*}$trial $low_fc]
        incr runs
        if {[dict get $bottom upset]} {
            return [dict create charge under first $first last $bottom runs $runs]
        }
    }
    return [dict create charge [expr {sqrt($low * $high)}] low $low high $high first $first last $last runs $runs]
}

# least of the charges by key; under beats every number and none counts
# for nothing
proc charge::least {charges} {
    set least none
    set which ""
    dict for {key value} $charges {
        if {$value eq "none" || $least eq "under"} {
            continue
        }
        if {$value eq "under" || $least eq "none" || $value < $least} {
            set least $value
            set which $key
        }
    }
    return [list $least $which]
}

# jobs

proc charge::name {job} {
    dict with job {}
    return ${node}_${sense}_a${a}_en$en
}

proc charge::describe {job} {
    dict with job {}
    return "$node ${sense}d with A $a and EN $en"
}

# runs the bisection of the job in FOLDER and leaves result.txt beside it
proc charge::job {folder} {
    set job [bench::read_file [file join $folder job.txt]]
    set result [bisect [list charge::trial $job $folder]]
    bench::write_file [file join $folder result.txt] $result\n
}

# every job at once, JOBS at a time; returns the results by folder
proc charge::run_all {folders jobs} {
    variable script
    set list [lmap folder $folders {
        dict create name "charge [file tail $folder]" folder $folder environment {} \
            command [list [info nameofexecutable] $script -job $folder]
    }]
    set failures {}
    foreach folder $folders result [bench::pool $list $jobs] {
        if {[dict get $result status]} {
            lappend failures "[file tail $folder]: [string trim "[dict get $result output]\n[dict get $result errors]"]"
        }
    }
    if {[llength $failures]} {
        error "charge: [llength $failures] of [llength $folders] bisections failed\n[join $failures \n]"
    }
    set results {}
    foreach folder $folders {
        set result [bench::read_file [file join $folder result.txt]]
        if {[catch {dict get $result charge}]} {
            error "charge: [file join $folder result.txt] is not read"
        }
        dict set results $folder $result
    }
    return $results
}

# report

proc charge::lines {jobs results} {
    variable low_fc
    variable high_fc
    set lines {}
    set charges {}
    set levels {}
    foreach job $jobs {
        set result [dict get $results [dict get $job folder]]
        set name [name $job]
        set charge [dict get $result charge]
        set level [dict get $result first level]
        dict with job {}
        set key ${node}_a${a}_en$en
        if {![dict exists $levels $key]} {
            dict set levels $key 1
            lappend lines "before_${key}_v = [format %.4g $level]"
        }
        switch -- $charge {
            none {
                lappend lines "charge_${name}_fc = none" "no upset below $high_fc fC: [describe $job]"
            }
            under {
                lappend lines "charge_${name}_fc = under $low_fc" "$low_fc fC already upsets: [describe $job]"
            }
            default {
                lappend lines "charge_${name}_fc = [format %.4g $charge]"
            }
        }
        if {$charge ne "none"} {
            lappend lines "persists_$name = [expr {[dict get $result last persists] ? "yes" : "no"}]"
        }
        dict set charges $job $charge
    }
    lassign [least $charges] least job
    if {$least eq "none"} {
        lappend lines "least_charge_fc = none" "no upset below $high_fc fC at any node"
    } elseif {$least eq "under"} {
        lappend lines "least_charge_fc = under $low_fc" "least charge: [describe $job]"
    } else {
        lappend lines "least_charge_fc = [format %.4g $least]" "least charge: [describe $job]"
    }
    return $lines
}

proc charge::main {arguments} {
    set options [dict create -corner tt -nodes {mi mo} -rise 10 -fall 100 -jobs 2]
    catch {dict set options -jobs [exec nproc]}
    set usage "usage: study/charge.tcl \[-corner NAME\] \[-nodes LIST\] \[-rise PS\] \[-fall PS\] \[-jobs N\] NETLIST CELL FOLDER"
    while {[string match -* [lindex $arguments 0]]} {
        set option [lindex $arguments 0]
        if {![dict exists $options $option] || [llength $arguments] < 2} {
            error $usage
        }
        dict set options $option [lindex $arguments 1]
        set arguments [lrange $arguments 2 end]
    }
    if {[llength $arguments] != 3} {
        error $usage
    }
    lassign $arguments netlist cell folder
    dict with options {}
    if {![string is integer -strict ${-jobs}] || ${-jobs} < 1} {
        error "charge: -jobs takes a whole number above 0, not ${-jobs}"
    }
    foreach value [list ${-rise} ${-fall}] {
        if {![bench::decimal $value]} {
            error "charge: a pulse time is a number of ps, not $value"
        }
    }
    pulse 1 ${-rise} ${-fall} 0
    if {[llength ${-nodes}] == 0} {
        error "charge: no node to study"
    }

    set began [clock milliseconds]
    set netlist [file normalize $netlist]
    set found [bench::read_subcircuit $netlist $cell]
    set corner [bench::corner ${-corner}]
    set folder [file normalize $folder]
    file mkdir $folder
    set header [bench::header [file join $folder header.spice] [dict get $corner process] \
        [dict get $corner vdd] [dict get $corner vddl] [dict get $corner temp]]
    set base [dict create cell $cell netlist $netlist header $header ports [dict get $found ports] \
        vdd [dict get $corner vdd] vddl [dict get $corner vddl] rise ${-rise} fall ${-fall}]

    set jobs {}
    foreach node ${-nodes} {
        set net [net $found $node]
        foreach sense [senses $found $net] {
            foreach state $charge::states {
                lassign $state a en
                set job [dict merge $base [dict create node $node net $net sense $sense a $a en $en]]
                dict set job folder [file join $folder [name $job]]
                file delete -force [dict get $job folder]
                bench::write_file [file join [dict get $job folder] job.txt] $job\n
                lappend jobs $job
            }
        }
    }
    set results [run_all [lmap job $jobs {dict get $job folder}] ${-jobs}]

    foreach line [lines $jobs $results] {
        puts $line
    }
    set runs 0
    dict for {folder result} $results {
        incr runs [dict get $result runs]
    }
    puts "charge: [llength $jobs] bisections, $runs ngspice runs, [format %.0f [expr {([clock milliseconds] - $began) / 1000.0}]] s with ${-jobs} jobs"
}

if {[info exists argv0] && [file tail $argv0] eq "charge.tcl"} {
    if {[lindex $argv 0] eq "-job" && [llength $argv] == 2} {
        set status [catch {charge::job [lindex $argv 1]} message]
    } else {
        set status [catch {charge::main $argv} message]
    }
    if {$status} {
        puts stderr $message
        exit 1
    }
}
