# shared pieces of every bench and report script: corners, models, the
# ngspice runner, numbers, subcircuits, ports and the input edge

namespace eval bench {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable limits [file join $root signoff mishift.limits.toml]

    # a 0.2 ns transition is measured from 20% to 80%, so the straight ramp
    # runs 0.2 / 0.6 ns from rail to rail
    variable transition_ns 0.2
    variable ramp_ns [expr {$transition_ns / 0.6}]

    variable scales {t 1e12 g 1e9 meg 1e6 k 1e3 mil 25.4e-6 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}

    # the nodes of the benches, by port, for mishift cells and the kit's
    # sg13g2_LevelUp
    variable wired {A a EN en Y y VDDH vddh VDDL vddl VSS 0}
    variable kit_ports {i A o Y iovdd VDDH vdd VDDL vss VSS}

    variable error_pattern {^\s*((Error|ERROR|Fatal|FATAL)\y(?!\s*=)|error:)|simulation\(s\) aborted|interrupted due to error|Timestep too small|no such command|is not a valid .* line, ignored|^Undefined parameter|Unable to open input file|Unknown model type|could not find a valid modelname|can't find model|Message: .*(failed to|cannot open|mismatched)|^Too (few|many) parameters for subcircuit}
}

proc bench::read_file {path} {
    if {![file readable $path]} {
        error "bench: cannot read $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

proc bench::write_file {path text} {
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

# numbers

# a SPICE number with an optional scale suffix (1.5u, 7.5f, 2meg, 1e-9)
# The mantissa goes through scan, because expr reads 010 as octal and takes
# 0x10, 0b1 and Inf as numbers.
proc bench::number {text} {
    variable scales
    set text [string trim $text]
    if {![regexp {^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([A-Za-z]*)$} $text -> mantissa suffix]} {
        error "bench: not a number: $text"
    }
    scan $mantissa %g value
    if {$suffix eq ""} {
        return [expr {double($value)}]
    }
    set suffix [string tolower $suffix]
    if {![dict exists $scales $suffix]} {
        error "bench: unknown scale $suffix in $text"
    }
    return [expr {$value * [dict get $scales $suffix]}]
}

# a capacitor value, which may end in its unit after the scale (2fF)
proc bench::farads {text} {
    regexp {^(.*[A-Za-z])[fF]$} $text -> text
    return [number $text]
}

# name = number lines of a log; other lines are passed over, and a value
# that is no number is an error
proc bench::figures {text} {
    set figures {}
    foreach line [split $text \n] {
        if {![regexp {^\s*([A-Za-z_][\w#]*)\s*=\s*(\S+)\s*$} $line -> name value]} {
            continue
        }
        if {[catch {number $value} parsed]} {
            error "bench: $name is not a number: $value"
        }
        dict set figures $name $parsed
    }
    return $figures
}

proc bench::figure {figures name} {
    if {![dict exists $figures $name]} {
        error "bench: figure $name is missing"
    }
    return [dict get $figures $name]
}

# corners

# the [[corner]] tables of a limits file, as a dict of name to
# {process P vdd V temp T params {NAME VALUE ...}}
proc bench::corners {{path ""}} {
    variable limits
    if {$path eq ""} {
        set path $limits
    }
    set corners {}
    set current ""
    set number 0
    foreach line [split [read_file $path] \n] {
        incr number
        set line [string trim [regsub {\s+#[^"]*$} $line ""]]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[string index $line 0] eq "\["} {
            if {$current ne ""} {
                set corners [add_corner $corners $current $path]
            }
            set current [expr {[regexp {^\[\[\s*corner\s*\]\]$} $line] ? [dict create line $number] : ""}]
            continue
        }
        if {$current eq ""} {
            continue
        }
        if {![regexp {^(\w+)\s*=\s*(.+)$} $line -> key value]} {
            error "bench: $path line $number is not a key and value: $line"
        }
        if {[dict exists $current $key]} {
            error "bench: $path line $number gives $key a second time"
        }
        dict set current $key [toml_value $value "$path line $number"]
    }
    if {$current ne ""} {
        set corners [add_corner $corners $current $path]
    }
    if {[dict size $corners] == 0} {
        error "bench: $path has no corner"
    }
    return $corners
}

proc bench::add_corner {corners table path} {
    foreach key {name process vdd temp} {
        if {![dict exists $table $key]} {
            error "bench: the corner at $path line [dict get $table line] has no $key"
        }
    }
    set name [dict get $table name]
    if {[dict exists $corners $name]} {
        error "bench: $path names corner $name twice"
    }
    set params [expr {[dict exists $table params] ? [dict get $table params] : {}}]
    dict set corners $name [dict create process [dict get $table process] \
        vdd [dict get $table vdd] temp [dict get $table temp] params $params]
    return $corners
}

# a string, a number or an inline table of numbers
proc bench::toml_value {text where} {
    set text [string trim $text]
    if {[regexp {^"([^"]*)"$} $text -> string]} {
        return $string
    }
    if {[regexp {^\{(.*)\}$} $text -> inside]} {
        set table {}
        if {[string trim $inside] eq ""} {
            return $table
        }
        foreach pair [split $inside ,] {
            if {![regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $pair -> key value] || ![decimal $value]} {
                error "bench: $where has an entry that is not a name and number: $pair"
            }
            if {[dict exists $table $key]} {
                error "bench: $where gives $key a second time"
            }
            dict set table $key $value
        }
        return $table
    }
    if {[decimal $text]} {
        return $text
    }
    error "bench: $where has a value that is not read: $text"
}

proc bench::decimal {text} {
    regexp {^[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?$} $text
}

# a corner by name, with vddl from its parameters
proc bench::corner {name {path ""}} {
    set corners [corners $path]
    if {![dict exists $corners $name]} {
        error "bench: no corner $name"
    }
    set corner [dict get $corners $name]
    if {![dict exists $corner params vddl]} {
        error "bench: corner $name has no vddl"
    }
    dict set corner vddl [dict get $corner params vddl]
    return $corner
}

# models and ngspice

proc bench::models {} {
    global env
    if {![info exists env(PDK_ROOT)]} {
        error "bench: PDK_ROOT is not set"
    }
    return [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]
}

# a model header as signoff writes one: process, temperature, vdd and vddl
proc bench::header {path process vdd vddl temperature} {
    set models [models]
    foreach file {cornerMOSlv.lib cornerMOShv.lib} {
        if {![file readable [file join $models $file]]} {
            error "bench: cannot read [file join $models $file]"
        }
    }
    if {$process ni {tt ss ff sf fs}} {
        error "bench: no process corner $process"
    }
    foreach {name value} [list vdd $vdd vddl $vddl temperature $temperature] {
        if {![decimal $value]} {
            error "bench: $name $value is not a number"
        }
    }
    set lines [list ".lib \"$models/cornerMOSlv.lib\" mos_$process" \
        ".lib \"$models/cornerMOShv.lib\" mos_$process" \
        ".option seed=1" ".temp $temperature" ".param vdd=$vdd" ".param vddl=$vddl"]
    return [write_file $path [join $lines \n]\n]
}

# the start-up file of ngspice that loads the kit's compiled models, in a
# folder that SPICE_USERINIT_DIR names, as signoff does for its own runs
proc bench::init_folder {folder} {
    global env
    set osdi [lsort [glob -nocomplain -directory [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice osdi] *.osdi]]
    if {[llength $osdi] == 0} {
        error "bench: the kit has no compiled models under libs.tech/ngspice/osdi"
    }
    set lines {"set num_threads=1" "set ng_nomodcheck" "set norefvalue" "set numdgt=10"}
    foreach path $osdi {
        lappend lines "osdi '$path'"
    }
    write_file [file join $folder .spiceinit] [join $lines \n]\n
    return $folder
}

# lines of a log that void its figures; measures named in may_fail may fail
# A failed measure leaves its name unset, so the lines that then miss it go
# with the measure.
proc bench::errors {text {may_fail {}}} {
    variable error_pattern
    set may_fail [string tolower $may_fail]
    set found {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*error: measure\s+(\S+)} $line -> name]
            || [regexp -nocase {^\s*\.?meas(?:ure)?\s+\w+\s+(\S+).*failed!} $line -> name]} {
            if {[string tolower $name] ni $may_fail} {
                lappend found [string trim $line]
            }
            continue
        }
        if {[regexp -nocase {^\s*error: &(\w+): no such variable} $line -> name]
            || [regexp -nocase {^\s*undefined parameter \[(\w+)\]} $line -> name]} {
            if {[string tolower $name] in $may_fail} {
                continue
            }
        }
        if {[regexp -nocase $error_pattern $line]} {
            lappend found [string trim $line]
        }
    }
    return $found
}

# writes DECK, runs ngspice in its folder with one thread and returns its
# log, which lies beside it; an ngspice error is an error here
# Outside signoff the start-up file is written beside the deck, so that no
# start-up file of the user's is read.
proc bench::simulate {deck text {may_fail {}}} {
    global env
    write_file $deck $text
    set folder [file dirname [file normalize $deck]]
    set log [file rootname $deck].log
    set saved [array get env]
    if {![info exists env(SIGNOFF_DIR)] || ![info exists env(SPICE_USERINIT_DIR)]
        || ![file readable [file join $env(SPICE_USERINIT_DIR) .spiceinit]]} {
        set env(SPICE_USERINIT_DIR) [init_folder [file join $folder spiceinit]]
    }
    set env(PDK) ihp-sg13g2
    set env(OMP_NUM_THREADS) 1
    # stdbuf keeps a message on stderr from landing inside a printed number
    set failed [catch {
        exec /bin/sh -c {cd "$1" && exec stdbuf -oL ngspice -b "$2"} sh $folder [file tail $deck] < /dev/null > $log 2>@1
    } message options]
    foreach name [array names env] {
        if {![dict exists $saved $name]} {
            unset env($name)
        }
    }
    array set env $saved
    if {$failed && [lindex [dict get $options -errorcode] 0] ne "CHILDSTATUS"} {
        error "bench: ngspice could not run on $deck: $message"
    }
    set text [read_file $log]
    set found [errors $text $may_fail]
    if {[llength $found]} {
        error "bench: ngspice reported on $deck: [lindex $found 0]"
    }
    if {$failed} {
        error "bench: ngspice failed on $deck, see $log"
    }
    return $text
}

# subcircuits

# ports, MOS devices, capacitors and lines of one subcircuit, as both the
# schematics and Magic's extraction write them; each device is {name drain
# gate source bulk model} and each capacitor {name first second value}
proc bench::walk {text cell} {
    set ports {}
    set devices {}
    set capacitors {}
    set lines {}
    set inside 0
    foreach line [split [string map [list "\n+" " "] $text] \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 0 || [string index [lindex $words 0] 0] eq "*"} {
            continue
        }
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt" && [string equal -nocase [lindex $words 1] $cell]} {
            set ports [lrange $words 2 end]
            set inside 1
            continue
        }
        if {!$inside} {
            continue
        }
        if {$first eq ".ends"} {
            set inside 2
            break
        }
        set kind [string index $first 0]
        if {$kind in {x m} && [regexp {^sg13_(lv|hv)_(nmos|pmos)$} [lindex $words 5]]} {
            lappend devices [lrange $words 0 5]
        } elseif {$kind in {x m}} {
            error "bench: $cell holds a device that is not a MOS of the kit: $line"
        } elseif {$kind eq "c"} {
            if {[llength $words] < 4} {
                error "bench: $cell holds a short capacitor line: $line"
            }
            lappend capacitors [lrange $words 0 3]
        } elseif {$kind ne "r"} {
            error "bench: $cell holds a line that is not read: $line"
        }
        lappend lines [join $words]
    }
    if {$inside != 2} {
        error "bench: no whole subcircuit $cell in the netlist"
    }
    return [dict create ports $ports devices $devices capacitors $capacitors lines $lines]
}

# ports and MOS devices of one subcircuit
proc bench::subcircuit {text cell} {
    set found [walk $text $cell]
    if {[llength [dict get $found devices]] == 0} {
        error "bench: $cell has no MOS device"
    }
    return [dict filter $found key ports devices]
}

# capacitors of one subcircuit as {first second farads}
proc bench::capacitors {text cell} {
    set capacitors {}
    foreach capacitor [dict get [walk $text $cell] capacitors] {
        lassign $capacitor name first second value
        if {[catch {farads $value} farads]} {
            error "bench: capacitor $name of $cell has no value in farads: $value"
        }
        lappend capacitors [list $first $second $farads]
    }
    return $capacitors
}

proc bench::read_subcircuit {path cell} {
    return [subcircuit [read_file $path] $cell]
}

# internal nets on the gate of any device
proc bench::gates {found} {
    set gates {}
    foreach device [dict get $found devices] {
        set gate [lindex $device 2]
        if {$gate ni [dict get $found ports] && $gate ni $gates} {
            lappend gates $gate
        }
    }
    return [lsort $gates]
}

# every net of the devices that is not a port
proc bench::internal {found} {
    set nets {}
    foreach device [dict get $found devices] {
        foreach net [lrange $device 1 4] {
            if {$net ni [dict get $found ports] && $net ni $nets} {
                lappend nets $net
            }
        }
    }
    return [lsort $nets]
}

# the node of a bench that each port takes
proc bench::nodes {ports {wired ""}} {
    if {$wired eq ""} {
        set wired $bench::wired
    }
    set nodes {}
    foreach port $ports {
        if {![dict exists $wired $port]} {
            error "bench: no node for port $port"
        }
        lappend nodes [dict get $wired $port]
    }
    return $nodes
}

# the kit cell's netlist under the bench's port names, whole words only
proc bench::kit_names {text} {
    variable kit_ports
    set renamed {}
    foreach line [split $text \n] {
        foreach {from to} $kit_ports {
            regsub -all [format {(^|\s)%s(?=\s|$)} $from] $line "\\1$to" line
        }
        lappend renamed $line
    }
    return [join $renamed \n]
}

# input edges

proc bench::ramp_ns {} {
    variable ramp_ns
    return $ramp_ns
}

# a piecewise-linear source between 0 and 1 that starts at LEVEL and toggles
# at each time in ns, with the ramp of the 0.2 ns transition
proc bench::pattern {level times} {
    variable ramp_ns
    return [toggles $level $times $ramp_ns 1]
}

# a pwl text that starts at LEVEL (0 or 1) and toggles at each time in ns,
# ramping in RAMP ns, with HIGH as the value of 1
proc bench::toggles {level times ramp high} {
    if {$level ni {0 1}} {
        error "bench: a pattern starts at 0 or 1, not $level"
    }
    set points [list 0 [expr {$level ? $high : 0}]]
    set last 0
    foreach time $times {
        if {![decimal $time] || $time <= $last} {
            error "bench: edge times must rise: $times"
        }
        set last [expr {$time + $ramp}]
        lappend points ${time}n [expr {$level ? $high : 0}]
        set level [expr {1 - $level}]
        lappend points [format %.12gn $last] [expr {$level ? $high : 0}]
    }
    return "pwl([join $points { }])"
}

# reports

# the commit of the tree, and whether it holds changes that are not in it
proc bench::revision {} {
    variable root
    if {[catch {exec git -C $root rev-parse HEAD} commit]} {
        error "bench: no commit for $root: $commit"
    }
    if {[catch {exec git -C $root status --porcelain} changes]} {
        error "bench: no status for $root: $changes"
    }
    return [expr {$changes eq "" ? $commit : "$commit with uncommitted changes"}]
}

# command benches

# the run folder, header, netlist, VDDH and VDDL that signoff gives a
# command bench
proc bench::place {} {
    global env
    foreach name {SIGNOFF_NETLIST SIGNOFF_HEADER SIGNOFF_DIR SIGNOFF_VDD SIGNOFF_VDDL} {
        if {![info exists env($name)]} {
            error "bench: $name is not set"
        }
    }
    foreach name {SIGNOFF_NETLIST SIGNOFF_HEADER} {
        if {![file readable $env($name)]} {
            error "bench: cannot read $env($name)"
        }
    }
    return [list $env(SIGNOFF_DIR) $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) \
        [number $env(SIGNOFF_VDD)] [number $env(SIGNOFF_VDDL)]]
}

# job pool

# runs each job, at most COUNT at once; a job is a dict of name, command,
# environment and folder, and each result a dict of ran, status, output,
# errors and seconds, in the order of the jobs
proc bench::pool {jobs count} {
    variable running {}
    variable done {}
    set waiting [lsearch -all $jobs *]
    while {[llength $waiting] || [dict size $running]} {
        while {[llength $waiting] && [dict size $running] < $count} {
            set index [lindex $waiting 0]
            set waiting [lrange $waiting 1 end]
            start $index [lindex $jobs $index]
        }
        if {[dict size $running]} {
            vwait bench::done
        }
    }
    return [lmap index [lsearch -all $jobs *] {dict get $done $index}]
}

proc bench::start {index job} {
    variable running
    variable done
    set folder [dict get $job folder]
    file mkdir $folder
    set errors [file join $folder stderr.txt]
    set assignments [lmap {name value} [dict get $job environment] {string cat $name = $value}]
    set command [concat [list env -u SPICE_USERINIT_DIR] $assignments [dict get $job command]]
    set started [clock milliseconds]
    if {[catch {open |[concat $command [list 2> $errors]] r} pipe]} {
        dict set done $index [dict create ran 1 status 127 output "" errors $pipe seconds 0]
        return
    }
    fconfigure $pipe -blocking 0
    dict set running $pipe [dict create index $index output "" errors $errors started $started name [dict get $job name]]
    fileevent $pipe readable [list bench::gather $pipe]
}

proc bench::gather {pipe} {
    variable running
    variable done
    set state [dict get $running $pipe]
    dict append state output [read $pipe]
    if {![eof $pipe]} {
        dict set running $pipe $state
        return
    }
    fconfigure $pipe -blocking 1
    set status 0
    if {[catch {close $pipe} message options]} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : 1}]
    }
    dict unset running $pipe
    set errors [expr {[file exists [dict get $state errors]] ? [bench::read_file [dict get $state errors]] : ""}]
    set seconds [expr {([clock milliseconds] - [dict get $state started]) / 1000.0}]
    puts stderr [format "%s %s in %.1f s" [dict get $state name] [expr {$status ? "failed" : "done"}] $seconds]
    dict set done [dict get $state index] [dict create ran 1 status $status output [dict get $state output] \
        errors $errors seconds $seconds]
}

# the configuration that signoff extract reads for a cell drawn by
# mishift/draw into FOLDER/draw, its schematic beside it
proc bench::extract_config {folder cell} {
    variable root
    set folder [file normalize $folder]
    if {[string first $root/ $folder] != 0} {
        error "bench: $folder is outside the project"
    }
    set here [string range $folder [string length $root/] end]
    set lines [list "include = \"signoff/mishift.limits.toml\"" "name = \"[file tail $folder]\"" "" {[library]} \
        "cells = \[\"$cell\"\]" "layout = \"$here/draw/gds/{cell}.gds\"" "schematic = \"$here/{cell}.spice\"" \
        "lef = \[\"$here/draw/lef/{cell}.lef\", \"lef/mishift_site.lef\"\]" "verilog = \"verilog/{cell}.v\"" \
        "tap = \"mishift_tap_1\"" "bias = {VDDH = \"vdd\", VDDL = \"vddl\"}" "levels = {A = \[0, \"vddl\"\]}"]
    return [write_file [file join $folder extract.toml] [join $lines \n]\n]
}
