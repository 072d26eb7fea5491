# usage: tclsh benches/els_compare.tcl [-jobs N], after signoff extract of
# mishift_lsup_1, mishift_isolo_1 and sg13g2_LevelUp

set here [file dirname [file normalize [info script]]]
source [file join $here bench.tcl]
source [file join $here delay.tcl]
source [file join $here energy.tcl]

namespace eval els_compare {
    variable root [file dirname $::here]
    variable corners {tt ss}
    variable loads {50f 7.5f}
    variable first mishift_lsup_1
    variable second mishift_isolo_1
    variable pair lsup_isolo_pair
    variable kit sg13g2_LevelUp

    # label and subcircuit of each deck
    variable designs {els mishift_els_1 pair lsup_isolo_pair kit sg13g2_LevelUp}
}

proc els_compare::relative {path} {
    variable root
    set path [file normalize $path]
    if {[string first $root/ $path] == 0} {
        return [string range $path [string length $root/] end]
    }
    return $path
}

# inputs

# the extracted netlist of a cell, and the command that writes it
proc els_compare::extracted {root cell} {
    variable kit
    set path [file join $root build extracted $cell.spice]
    if {![file readable $path] || [file size $path] == 0} {
        set config [expr {$cell eq $kit ? "kit" : "mishift"}]
        error "els_compare: no [relative $path]; run signoff extract signoff/$config.toml $cell"
    }
    return [bench::read_file $path]
}

# the pair under the bench's port names, Y of the first cell into A of the
# second
proc els_compare::pair {netlist} {
    variable first
    variable second
    variable pair
    set ports {A EN Y VDDH VDDL VSS}
    set supplies {EN EN VDDH VDDH VDDL VDDL VSS VSS}
    set lines [list ".subckt $pair $ports" \
        "X1 [bench::nodes [energy::ports $netlist $first] [dict merge $supplies {A A Y mid}]] $first" \
        "X2 [bench::nodes [energy::ports $netlist $second] [dict merge $supplies {A mid Y Y}]] $second" \
        ".ends $pair"]
    return [join $lines \n]\n
}

# the netlists of all three, the kit cell under the bench's port names
proc els_compare::netlist {root path} {
    variable first
    variable second
    variable kit
    set texts {}
    foreach cell [list mishift_els_1 $first $second] {
        lappend texts [extracted $root $cell]
    }
    lappend texts [bench::kit_names [extracted $root $kit]]

    # The pair's ports are read from the written file, so it goes in last.
    bench::write_file $path [join $texts \n]\n
    bench::write_file $path "[bench::read_file $path][pair $path]"
    return $path
}

# width and height in um of a LEF macro
proc els_compare::lef_area {path cell} {
    set text [bench::read_file $path]
    if {![regexp "MACRO\\s+$cell\\s.*?\\ySIZE\\s+(\\S+)\\s+BY\\s+(\\S+)\\s*;" $text -> width height]} {
        error "els_compare: no SIZE of $cell in $path"
    }
    foreach value [list $width $height] {
        if {![bench::decimal $value] || $value <= 0} {
            error "els_compare: a size of $cell in $path is not a positive number: $value"
        }
    }
    return [list $width $height]
}

# the layout of a kit cell as signoff/kit.toml names it
proc els_compare::kit_layout {config cell} {
    global env
    set name ""
    set layout ""
    foreach line [concat [split [bench::read_file $config] \n] {[[end]]}] {
        set line [string trim $line]
        if {[string index $line 0] eq "\["} {
            if {$name eq $cell} {
                break
            }
            set name ""
            set layout ""
        }
        regexp {^name\s*=\s*"([^"]*)"} $line -> name
        regexp {^layout\s*=\s*"([^"]*)"} $line -> layout
    }
    if {$name ne $cell || $layout eq ""} {
        error "els_compare: $config gives no layout for $cell"
    }
    if {![info exists env(PDK_ROOT)]} {
        error "els_compare: PDK_ROOT is not set"
    }
    return [string map [list {$PDK_ROOT} $env(PDK_ROOT)] $layout]
}

# width and height in um of a cell's bounding box in a GDS, read by KLayout
proc els_compare::gds_box {path cell} {
    global env
    set python [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "python3"}]
    if {![file readable $path]} {
        error "els_compare: cannot read $path"
    }
    set script {
import sys
import klayout.db as db
layout = db.Layout()
layout.read(sys.argv[1])
cell = layout.cell(sys.argv[2])
if cell is None or cell.bbox().empty():
    sys.exit("no cell %s with shapes in %s" % (sys.argv[2], sys.argv[1]))
box = cell.dbbox()
print("%.6f %.6f" % (box.width(), box.height()))
}
    if {[catch {exec $python -c $script $path $cell 2>@1} output]} {
        error "els_compare: KLayout could not read $cell: $output"
    }
    set words [regexp -all -inline {\S+} $output]
    if {[llength $words] != 2 || ![bench::decimal [lindex $words 0]] || ![bench::decimal [lindex $words 1]]
        || [lindex $words 0] <= 0 || [lindex $words 1] <= 0} {
        error "els_compare: KLayout gave no box for $cell: $output"
    }
    return $words
}

# runs

# delays of both edges of Y in ns
proc els_compare::edges {text} {
    set figures [bench::figures $text]
    set lines {}
    foreach edge {rise fall} {
        set value [bench::figure $figures tpd_$edge]
        if {$value <= 0} {
            error "els_compare: tpd_$edge is not positive: $value"
        }
        lappend lines "tpd_${edge}_ns = [format %.6g [expr {$value * 1e9}]]"
    }
    return $lines
}

proc els_compare::delay {netlist header folder vddh vddl cell load} {
    set deck [delay::deck $header $netlist [energy::ports $netlist $cell] $vddh $vddl $cell $load]
    return [edges [bench::simulate [file join $folder delay.sp] $deck]]
}

# one deck in its own process, its figure lines on stdout
proc els_compare::job {arguments} {
    lassign $arguments kind cell netlist header folder vddh vddl load
    switch -- $kind {
        delay {
            if {[llength $arguments] != 8} {
                error "usage: els_compare.tcl -run delay CELL NETLIST HEADER FOLDER VDDH VDDL LOAD"
            }
            set lines [delay $netlist $header $folder $vddh $vddl $cell $load]
        }
        energy {
            if {[llength $arguments] != 7} {
                error "usage: els_compare.tcl -run energy CELL NETLIST HEADER FOLDER VDDH VDDL"
            }
            set lines [energy::run $netlist $header $folder $vddh $vddl $cell]
        }
        default {
            error "els_compare: no run of kind $kind"
        }
    }
    foreach line $lines {
        puts $line
    }
}

# the figures that a job printed
proc els_compare::outcome {name result names} {
    if {[dict get $result status] != 0} {
        error "els_compare: $name failed: [string trim [dict get $result errors]]"
    }
    set figures [bench::figures [dict get $result output]]
    set found {}
    foreach figure $names {
        dict set found $figure [bench::figure $figures $figure]
    }
    return $found
}

proc els_compare::jobs {netlist headers folder} {
    variable designs
    variable corners
    variable loads
    set jobs {}
    set script [file join $::here els_compare.tcl]
    foreach kind {energy delay} {
        foreach {label cell} $designs {
            foreach corner $corners {
                lassign [dict get $headers $corner] header vddh vddl
                set runs [expr {$kind eq "energy" ? [list $energy::load] : $loads}]
                foreach load $runs {
                    set place [file join $folder $label $corner $kind-$load]
                    set command [list [info nameofexecutable] $script -run $kind $cell $netlist $header $place $vddh $vddl]
                    if {$kind eq "delay"} {
                        lappend command $load
                    }
                    set names [expr {$kind eq "delay" ? {tpd_rise_ns tpd_fall_ns} : {els_energy_rise_fj els_energy_fall_fj}}]
                    lappend jobs [dict create name "$label $kind $corner $load" folder $place command $command \
                        environment {} key [list $label $corner $kind $load] names $names]
                }
            }
        }
    }
    return $jobs
}

# report

proc els_compare::ratio {value reference} {
    if {$reference <= 0} {
        error "els_compare: the kit's figure is not positive: $reference"
    }
    return [format %.2f [expr {double($value) / $reference}]]
}

proc els_compare::rows {figures areas} {
    variable corners
    variable loads
    set rows {}
    foreach corner $corners {
        foreach load $loads {
            foreach edge {rise fall} {
                lappend rows [list "A to Y delay, Y $edge, [string map {f " fF"} $load] (ns)" $corner %.3f \
                    [list $corner delay $load tpd_${edge}_ns]]
            }
        }
        foreach edge {rise fall} {
            lappend rows [list "VDDH energy per Y $edge, [string map {f " fF"} $energy::load] (fJ)" $corner %.1f \
                [list $corner energy $energy::load els_energy_${edge}_fj]]
        }
    }
    set lines {}
    foreach row $rows {
        lassign $row label corner format key
        set cells [list $label $corner]
        set reference [dict get $figures kit {*}$key]
        foreach design {els pair} {
            set value [dict get $figures $design {*}$key]
            lappend cells [format $format $value] [ratio $value $reference]
        }
        lappend cells [format $format $reference]
        lappend lines "| [join $cells { | }] |"
    }
    set cells [list "area (um2)" -]
    foreach design {els pair} {
        lappend cells [format %.2f [dict get $areas $design]] [ratio [dict get $areas $design] [dict get $areas kit]]
    }
    lappend cells [format %.2f [dict get $areas kit]]
    lappend lines "| [join $cells { | }] |"
    return $lines
}

proc els_compare::report {command commit seconds count jobs settings figures areas sizes} {
    variable corners
    variable first
    variable second
    variable kit
    set described {}
    foreach corner $corners {
        dict with settings $corner {}
        lappend described "$corner (process $process, VDDH $vdd V, VDDL $vddl V, $temp C)"
    }
    lassign [dict get $sizes kit] width height
    set headings [list figure corner mishift_els_1 "over kit" "$first + $second" "over kit" $kit]
    set lines [list "Generated by benches/els_compare.tcl (make report-els-compare), `$command`, on commit $commit." "" \
        "# mishift_els_1 beside the conventional ways across" "" \
        "Three ways to cross from VDDL to VDDH were simulated in the same run: mishift_els_1 with EN low, $first with its Y driving A of $second with EN low, and the kit's $kit. The netlists are those that signoff extract wrote (build/extracted), $kit through signoff/kit.toml with its ports i, o, iovdd, vdd and vss taken as A, Y, VDDH, VDDL and VSS. The corners are [join $described { and }], from signoff/mishift.limits.toml." "" \
        "A is driven from VDDL with a 0.2 ns transition (20% to 80%). Each delay is from 50% of VDDL on A to 50% of VDDH on Y, and rise and fall name the edge of Y, which follows A in all three. For the pair the delay runs from A of $first to Y of $second. The energy is measured as the energy bench measures it (benches/energy.tcl) at 7.5 fF, the VDDH charge over a 20 ns window that opens 0.5 ns before the edge of A, less the window times the mean current of its last 2 ns, times VDDH. The two cells of the pair share one VDDH source, so its energy is that of both cells. Every deck ran in its own ngspice process with one thread, in a folder of its own under build/els_compare." "" \
        "The areas of the mishift cells are the SIZE of the LEF that mishift/draw wrote with their layout (build/lef), and that of the pair is the sum of both. The area of $kit is the bounding box of its cell in the kit's GDS as KLayout reads it, [format %.2f $width] um by [format %.2f $height] um. Each ratio is the figure over that of $kit." "" \
        "| [join $headings { | }] |" "|[string repeat ---| [llength $headings]]" \
        {*}[rows $figures $areas] "" \
        [format "The run took %.0f s, %d ngspice processes with %d at once." $seconds $jobs $count]]
    return [join $lines \n]\n
}

proc els_compare::options {arguments} {
    set count ""
    if {[llength $arguments] == 2 && [lindex $arguments 0] eq "-jobs"} {
        set count [lindex $arguments 1]
    } elseif {[llength $arguments] != 0} {
        error "usage: tclsh benches/els_compare.tcl \[-jobs N\]"
    }
    if {$count eq ""} {
        set count 2
        catch {set count [exec nproc]}
    }
    if {![string is integer -strict $count] || $count < 1} {
        error "els_compare: -jobs takes a count of one or more, not $count"
    }
    return $count
}

proc els_compare::main {arguments} {
    variable root
    variable corners
    variable first
    variable second
    variable kit
    set started [clock milliseconds]
    set count [options $arguments]
    set command [join [concat {tclsh benches/els_compare.tcl} $arguments]]

    set folder [file join $root build els_compare]
    file delete -force $folder
    file mkdir $folder
    set netlist [netlist $root [file join $folder cells.spice]]

    set areas {}
    set sizes {}
    foreach cell [list mishift_els_1 $first $second] {
        dict set sizes $cell [lef_area [file join $root build lef $cell.lef] $cell]
    }
    dict set sizes kit [gds_box [kit_layout [file join $root signoff kit.toml] $kit] $kit]
    foreach {label cells} [list els mishift_els_1 pair [list $first $second] kit kit] {
        set total 0
        foreach cell $cells {
            lassign [dict get $sizes $cell] width height
            set total [expr {$total + $width * $height}]
        }
        dict set areas $label $total
    }

    # headers by corner
    set headers {}
    set settings {}
    foreach corner $corners {
        set values [bench::corner $corner]
        dict set settings $corner $values
        dict with values {}
        set header [bench::header [file join $folder header_$corner.spice] $process $vdd $vddl $temp]
        dict set headers $corner [list $header $vdd $vddl]
    }

    set jobs [jobs $netlist $headers $folder]
    puts stderr "els_compare: [llength $jobs] decks, $count at once"
    set figures {}
    foreach job $jobs result [bench::pool $jobs $count] {
        lassign [dict get $job key] label corner kind load
        dict set figures $label $corner $kind $load [outcome [dict get $job name] $result [dict get $job names]]
    }

    set seconds [expr {([clock milliseconds] - $started) / 1000.0}]
    set text [report $command [bench::revision] $seconds $count [llength $jobs] $settings $figures $areas $sizes]
    set path [bench::write_file [file join $root reports els_compare.md] $text]
    puts "els_compare: wrote [relative $path] in [format %.0f $seconds] s"
}

if {[info exists argv0] && [file tail $argv0] eq "els_compare.tcl"} {
    if {[lindex $argv 0] eq "-run"} {
        set failed [catch {els_compare::job [lrange $argv 1 end]} message]
    } else {
        set failed [catch {els_compare::main $argv} message]
    }
    if {$failed} {
        puts stderr $message
        exit 1
    }
}
