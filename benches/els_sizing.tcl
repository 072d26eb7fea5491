# usage: tclsh benches/els_sizing.tcl [-jobs N] [--extracted PATH] [--lef PATH]
#   [--candidates PATH] [--base PATH] [--report PATH]

set here [file dirname [file normalize [info script]]]
source [file join $here bench.tcl]

namespace eval els_sizing {
    variable root [file dirname $::here]
    variable cell mishift_els_1
    variable ports {A EN Y VDDH VDDL VSS}

    # the vmin bench reads both shifters, as signoff gives it them
    variable companion cells/mishift_lsup_1.spice

    variable scripts {
        static benches/static.tcl
        resume benches/resume.tcl
        vmin benches/vmin.tcl
        charge study/charge.tcl
        capacitance benches/capacitance.tcl
        energy benches/energy.tcl
        delay benches/delay.tcl
    }

    # longest first, so that the pool ends with short runs
    variable runs {
        {static tt} {resume tt} {vmin tt} {charge tt} {capacitance tt} {energy tt} {delay tt} {delay ss}
    }

    # key, bench, corner, printed line, heading and format of every figure
    # The rise and fall delays are edges of Y.
    variable figures {
        vddl_min vmin tt els_vddl_min_v {VDDL min (V)} %.4f
        tpd_rise_tt delay tt els_tpd_rise_50f_ns {A rise tt (ns)} %.3f
        tpd_fall_tt delay tt els_tpd_fall_50f_ns {A fall tt (ns)} %.3f
        tpd_tt delay tt els_tpd_50f_ns {A worst tt (ns)} %.3f
        en_rise_tt delay tt els_en_tpd_rise_50f_ns {EN rise tt (ns)} %.3f
        en_fall_tt delay tt els_en_tpd_fall_50f_ns {EN fall tt (ns)} %.3f
        en_tt delay tt els_en_tpd_50f_ns {EN worst tt (ns)} %.3f
        tpd_rise_ss delay ss els_tpd_rise_50f_ns {A rise ss (ns)} %.3f
        tpd_fall_ss delay ss els_tpd_fall_50f_ns {A fall ss (ns)} %.3f
        tpd_ss delay ss els_tpd_50f_ns {A worst ss (ns)} %.3f
        en_rise_ss delay ss els_en_tpd_rise_50f_ns {EN rise ss (ns)} %.3f
        en_fall_ss delay ss els_en_tpd_fall_50f_ns {EN fall ss (ns)} %.3f
        en_ss delay ss els_en_tpd_50f_ns {EN worst ss (ns)} %.3f
        energy_rise energy tt els_energy_rise_fj {energy rise (fJ)} %.1f
        energy_fall energy tt els_energy_fall_fj {energy fall (fJ)} %.1f
        static static tt els_idd_max_na {static (nA)} %.3g
        gap resume tt els_iddh_gap_na {gap (nA)} %.4g
        flips resume tt els_gap_flips {gap flips} %.0f
        charge charge tt least_charge_fc {least charge (fC)} %.1f
        en_cap capacitance tt els_en_cap_ff {EN cap (fF)} %.2f
        area draw - area_um2 {area (um2)} %.2f
        sites draw - sites {sites} %.0f
    }

    # targets of the sizing, on the figures above
    variable targets {
        vddl_min max 0.72
        tpd_tt max 1.0
        tpd_ss max 1.7
        en_tt max 0.6
        energy_fall max 600
        energy_rise max 573
        static max 100
        gap max 1000
        flips max 0
        charge min 53.8
        area max 220
        en_cap max 7
    }
}

# options

# the options, each path made absolute: a default from the project's root
# and a path given from the folder it was given in
proc els_sizing::options {arguments} {
    variable root
    set options [dict create jobs "" extracted build/extracted/mishift_els_1.spice \
        lef build/lef/mishift_els_1.lef candidates benches/els_candidates.tcl \
        base cells/mishift_els_1.spice report reports/els_sizing.md]
    dict for {key value} $options {
        if {$key ne "jobs"} {
            dict set options $key [file join $root $value]
        }
    }
    if {[llength $arguments] % 2} {
        error "els_sizing: options take a value each: $arguments"
    }
    foreach {option value} $arguments {
        set key [regsub {^--?} $option ""]
        if {$key eq $option || $key ni [dict keys $options]} {
            error "els_sizing: unknown option $option"
        }
        dict set options $key [expr {$key eq "jobs" ? $value : [file normalize $value]}]
    }
    set jobs [dict get $options jobs]
    if {$jobs eq ""} {
        set jobs 2
        catch {set jobs [exec nproc]}
    }
    if {![string is integer -strict $jobs] || $jobs < 1} {
        error "els_sizing: -jobs takes a count of one or more, not $jobs"
    }
    dict set options jobs $jobs
    return $options
}

# candidates

# the candidates of a file of candidate commands, as a list of {name edits}
# The file is read in a safe interpreter, which knows no other command.
proc els_sizing::candidates {path} {
    variable cell
    variable found {}
    set text [bench::read_file $path]
    set interp [interp create -safe]
    foreach command [$interp eval {info commands}] {
        $interp hide $command
    }
    $interp alias candidate els_sizing::collect
    set failed [catch {$interp eval $text} message]
    interp delete $interp
    if {$failed} {
        error "els_sizing: $path: $message"
    }
    set names {}
    foreach candidate $found {
        set name [lindex $candidate 0]
        if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $name]} {
            error "els_sizing: candidate name '$name' is not a letter followed by letters, digits and underscores"
        }
        if {[string equal -nocase $name $cell] || [string equal -nocase $name extracted]} {
            error "els_sizing: candidate name $name is taken by the drawn cell's own rows"
        }
        if {[string tolower $name] in $names} {
            error "els_sizing: candidate $name is named twice"
        }
        lappend names [string tolower $name]
    }
    return $found
}

proc els_sizing::collect {args} {
    variable found
    if {[llength $args] != 2} {
        error "candidate takes a name and a list of edits: $args"
    }
    lappend found $args
}

# lines of a netlist, continuations joined, and the index of the .subckt
# and .ends lines of the cell
proc els_sizing::lines {text} {
    variable cell
    set lines [split [string map [list "\n+" " "] $text] \n]
    set start -1
    set end -1
    set index 0
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt" && [string equal -nocase [lindex $words 1] $cell]} {
            set start $index
        } elseif {$first eq ".ends" && $start >= 0 && $end < 0} {
            set end $index
        }
        incr index
    }
    if {$start < 0 || $end < 0} {
        error "els_sizing: no whole subcircuit $cell in the netlist"
    }
    return [list $lines $start $end]
}

# the index of an instance's line inside the cell, or -1
proc els_sizing::find {lines start end name} {
    for {set index [expr {$start + 1}]} {$index < $end} {incr index} {
        set first [lindex [regexp -all -inline {\S+} [lindex $lines $index]] 0]
        if {[string equal -nocase $first $name]} {
            return $index
        }
    }
    return -1
}

# the netlist text with the edits of a candidate made in turn
proc els_sizing::apply {text edits} {
    variable cell
    variable ports
    lassign [lines $text] lines start end
    foreach edit $edits {
        set name [lindex $edit 0]
        if {$name eq "add"} {
            set device [lrange $edit 1 end]
            if {[llength $device] < 6} {
                error "els_sizing: an added device needs a name, four nets and a model: $device"
            }
            if {[find $lines $start $end [lindex $device 0]] >= 0} {
                error "els_sizing: added device [lindex $device 0] is already in $cell"
            }
            set lines [linsert $lines $end [join $device]]
            incr end
            continue
        }
        set index [find $lines $start $end $name]
        if {$index < 0} {
            error "els_sizing: edit names $name, which is not an instance of $cell"
        }
        set changes [lrange $edit 1 end]
        if {$changes eq "none"} {
            set lines [lreplace $lines $index $index]
            incr end -1
            continue
        }
        if {[llength $changes] == 0} {
            error "els_sizing: edit of $name changes nothing"
        }
        set line [lindex $lines $index]
        foreach change $changes {
            if {![regexp {^(w|l|ng)=(\S+)$} $change -> key value]} {
                error "els_sizing: edit of $name takes w=, l=, ng= or none, not $change"
            }
            if {$key eq "ng" ? (![string is integer -strict $value] || $value < 1)
                : ([catch {bench::number $value} number] || $number <= 0)} {
                error "els_sizing: edit of $name gives $key a value that is not read: $value"
            }
            if {![regsub -nocase "(\\s)$key=\\S+" $line "\\1$key=$value" line]} {
                append line " $key=$value"
            }
        }
        lset lines $index $line
    }
    set result [join $lines \n]
    set found [bench::subcircuit $result $cell]
    if {[lsort [dict get $found ports]] ne [lsort $ports]} {
        error "els_sizing: $cell has ports [dict get $found ports], not $ports"
    }
    return $result
}

# the edits in short form
proc els_sizing::brief {edits} {
    if {[llength $edits] == 0} {
        return "drawn cell"
    }
    return [join [lmap edit $edits {join $edit}] ", "]
}

# writes a candidate's netlist, and its order file without the instances
# it removes
proc els_sizing::write_candidate {folder base edits} {
    variable cell
    set netlist [file join $folder $cell.spice]
    bench::write_file $netlist [apply [bench::read_file $base] $edits]\n
    set removed {}
    foreach edit $edits {
        if {[lrange $edit 1 end] eq "none"} {
            lappend removed [string tolower [lindex $edit 0]]
        }
    }
    set order [file join [file dirname $base] $cell.order]
    if {[file exists $order]} {
        set names {}
        foreach name [regexp -all -inline {\S+} [bench::read_file $order]] {
            if {[string tolower $name] ni $removed} {
                lappend names $name
            }
        }
        bench::write_file [file join $folder $cell.order] [join $names \n]\n
    }
    return $netlist
}

# area

# area in um2 and the sites of a LEF macro
proc els_sizing::area {lef site} {
    variable cell
    if {![regexp {\ySIZE\s+(\S+)\s+BY\s+(\S+)\s*;} [bench::read_file $site] -> pitch]} {
        error "els_sizing: no SIZE in $site"
    }
    set text [bench::read_file $lef]
    if {![regexp "MACRO\\s+$cell\\s.*?\\ySIZE\\s+(\\S+)\\s+BY\\s+(\\S+)\\s*;" $text -> width height]} {
        error "els_sizing: no SIZE of $cell in $lef"
    }
    foreach value [list $pitch $width $height] {
        if {![bench::decimal $value] || $value <= 0} {
            error "els_sizing: a size in $lef or $site is not a positive number: $value"
        }
    }
    set sites [expr {$width / $pitch}]
    if {abs($sites - round($sites)) > 1e-6} {
        error "els_sizing: $cell is $width um wide, not a whole number of $pitch um sites"
    }
    return [dict create area_um2 [expr {$width * $height}] sites [expr {round($sites)}]]
}

# runs

# name = value lines of a bench's output, each value a number, none, yes or no
proc els_sizing::parse {text} {
    set figures {}
    foreach line [split $text \n] {
        if {![regexp {^\s*([A-Za-z_][\w#]*)\s*=\s*(.*?)\s*$} $line -> name value]} {
            continue
        }
        if {$value eq "none"} {
            dict set figures $name none
        } elseif {$value in {yes no}} {
            dict set figures $name $value
        } elseif {[catch {bench::number $value} number]} {
            error "figure $name is not a number: $value"
        } else {
            dict set figures $name $number
        }
    }
    return $figures
}

# a run's outcome from its result dict (ran, status, output, errors):
# {figures DICT}, {error TEXT} or {notrun TEXT}
proc els_sizing::outcome {bench result} {
    if {![dict get $result ran]} {
        return [list notrun [dict get $result errors]]
    }
    set status [dict get $result status]
    set output [dict get $result output]
    if {$status != 0} {
        set last "no message"
        foreach text [list $output [dict get $result errors]] {
            if {[string trim $text] ne ""} {
                set last [lindex [split [string trim $text] \n] end]
            }
        }
        return [list error "$bench exited with status $status: $last"]
    }
    if {$bench eq "draw"} {
        return [list figures [dict get $result figures]]
    }
    if {[regexp -line {^\S+ does not work at the nominal VDDL.*$} $output line]} {
        return [list error $line]
    }
    if {[catch {parse $output} figures]} {
        return [list error "$bench: $figures"]
    }
    return [list figures $figures]
}

# one cell of the table: {value NUMBER}, {none}, {notrun TEXT} or {error TEXT}
proc els_sizing::cell {bench outcome line} {
    lassign $outcome kind detail
    if {$kind ne "figures"} {
        return $outcome
    }
    if {[dict exists $detail $line]} {
        set value [dict get $detail $line]
        return [expr {$value eq "none" ? {none} : [list value $value]}]
    }
    return [list error "$bench printed no $line"]
}

# the cells of a row from the outcomes of its runs, keyed by {bench corner}
proc els_sizing::row {outcomes} {
    variable figures
    set cells {}
    foreach {key bench corner line heading format} $figures {
        set run [list $bench $corner]
        if {![dict exists $outcomes $run]} {
            dict set cells $key [list error "no run of $bench at $corner"]
            continue
        }
        set outcome [dict get $outcomes $run]
        dict set cells $key [cell $bench $outcome $line]
    }
    return $cells
}

# the pick

# targets a row misses; a figure that is not a number misses its target
# A least charge of none means that no pulse up to the study's top upset Y,
# which meets a lower bound.
proc els_sizing::misses {cells} {
    variable targets
    set missed {}
    foreach {key sense limit} $targets {
        lassign [dict get $cells $key] kind value
        if {$kind eq "none" && $sense eq "min"} {
            continue
        }
        if {$kind ne "value" || ($sense eq "max" ? $value > $limit : $value < $limit)} {
            lappend missed $key
        }
    }
    return $missed
}

proc els_sizing::number_or_inf {cell} {
    lassign $cell kind value
    return [expr {$kind eq "value" ? $value : Inf}]
}

# the candidate that meets every target with the least area, ties to the
# lesser worst A to Y delay at tt; else the fewest missed targets, then the
# lesser delay; the first in the list where all of these are equal
proc els_sizing::pick {rows} {
    set best ""
    set best_key ""
    foreach {name cells} $rows {
        set missed [llength [misses $cells]]
        set area [expr {$missed == 0 ? [number_or_inf [dict get $cells area]] : 0}]
        set key [list $missed $area [number_or_inf [dict get $cells tpd_tt]]]
        if {$best eq "" || [better $key $best_key]} {
            set best $name
            set best_key $key
        }
    }
    if {$best eq ""} {
        error "els_sizing: no candidate to pick from"
    }
    return $best
}

# whether one key of the pick comes strictly before another
proc els_sizing::better {key other} {
    foreach mine $key theirs $other {
        if {$mine < $theirs} {
            return 1
        }
        if {$mine > $theirs} {
            return 0
        }
    }
    return 0
}

# the jobs of one row: each bench and corner of the runs in a folder of its
# own, and the drawing of a candidate
proc els_sizing::jobs {row netlist folder headers draw} {
    variable root
    variable scripts
    variable runs
    variable companion
    variable cell
    set jobs {}
    foreach run $runs {
        lassign $run bench corner
        set script [dict get $scripts $bench]
        if {![file exists [file join $root $script]]} {
            error "els_sizing: no $script"
        }
        set place [file join $folder $bench-$corner]
        set used $netlist
        if {$bench eq "vmin"} {
            set used [bench::write_file [file join $place cells.spice] \
                "[bench::read_file $netlist]\n[bench::read_file [file join $root $companion]]"]
        }
        lassign [dict get $headers $corner] header values
        dict with values {}
        set command [list [info nameofexecutable] [file join $root $script]]
        if {$bench eq "charge"} {
            lappend command -corner $corner -jobs 1 $used $cell $place
        }
        lappend jobs [dict create row $row run $run name "$row $bench $corner" folder $place \
            command $command \
            environment [list SIGNOFF_NETLIST $used SIGNOFF_HEADER $header SIGNOFF_DIR $place \
                SIGNOFF_VDD $vdd SIGNOFF_VDDL $vddl SIGNOFF_CORNER $corner SIGNOFF_PROCESS $process SIGNOFF_TEMP $temp]]
    }
    if {$draw} {
        set place [file join $folder draw]
        lappend jobs [dict create row $row run {draw -} name "$row draw" folder $place \
            command [list [file join $root mishift draw] $cell $netlist $place] environment {}]
    }
    return $jobs
}

# report

proc els_sizing::show {cell format notes} {
    global env
    variable root
    upvar $notes list
    lassign $cell kind value
    switch -- $kind {
        value { return [format $format $value] }
        none { return none }
        notrun { return "not run" }
    }
    set paths [list $root/ ""]
    if {[info exists env(PDK_ROOT)]} {
        lappend paths $env(PDK_ROOT) {$PDK_ROOT}
    }
    lappend list [string map $paths $value]
    return "error [llength $list]"
}

# a figure's heading without its unit
proc els_sizing::label {key} {
    variable figures
    foreach {name bench corner line heading format} $figures {
        if {$name eq $key} {
            return [regsub { \([^)]*\)$} $heading ""]
        }
    }
    error "els_sizing: no figure $key"
}

proc els_sizing::headings {} {
    variable figures
    set headings {}
    foreach {key bench corner line heading format} $figures {
        lappend headings $heading
    }
    return $headings
}

proc els_sizing::table_row {label cells edits notes} {
    variable figures
    variable targets
    upvar $notes list
    set row [list $label]
    foreach {key bench corner line heading format} $figures {
        lappend row [show [dict get $cells $key] $format list]
    }
    set missed [lmap key [misses $cells] {label $key}]
    lappend row [expr {[llength $missed] ? "[llength $missed]: [join $missed {, }]" : "0"}] $edits
    return "| [join $row { | }] |"
}

proc els_sizing::targets_row {} {
    variable figures
    variable targets
    set limits {}
    foreach {key sense limit} $targets {
        dict set limits $key "$sense $limit"
    }
    set row [list targets]
    foreach {key bench corner line heading format} $figures {
        lappend row [expr {[dict exists $limits $key] ? [dict get $limits $key] : ""}]
    }
    lappend row "" ""
    return "| [join $row { | }] |"
}

# extracted over schematic for each A to Y delay
proc els_sizing::ratios {extracted schematic} {
    set lines [list "| delay | schematic (ns) | extracted (ns) | extracted / schematic |" "|---|---|---|---|"]
    foreach {key label} {tpd_rise_tt "A to Y rise, tt" tpd_fall_tt "A to Y fall, tt" tpd_tt "A to Y worst, tt"
        tpd_rise_ss "A to Y rise, ss" tpd_fall_ss "A to Y fall, ss" tpd_ss "A to Y worst, ss"} {
        set cells [list [dict get $schematic $key] [dict get $extracted $key]]
        set row [list $label]
        foreach cell $cells {
            lassign $cell kind value
            switch -- $kind {
                value { lappend row [format %.3f $value] }
                notrun { lappend row "not run" }
                default { lappend row $kind }
            }
        }
        lassign $cells first second
        if {[lindex $first 0] eq "value" && [lindex $second 0] eq "value" && [lindex $first 1] > 0} {
            lappend row [format %.3f [expr {[lindex $second 1] / [lindex $first 1]}]]
        } else {
            lappend row "none"
        }
        lappend lines "| [join $row { | }] |"
    }
    return $lines
}

# every charge line of the charge study, by row
proc els_sizing::charges {outcomes names} {
    set columns {}
    foreach name $names {
        lassign [dict get $outcomes $name {charge tt}] kind detail
        if {$kind eq "figures"} {
            foreach line [dict keys $detail charge_*] {
                if {$line ni $columns} {
                    lappend columns $line
                }
            }
        }
    }
    if {[llength $columns] == 0} {
        return {}
    }
    set columns [lsort $columns]
    set lines [list "| row | [join $columns { | }] |" "|[string repeat ---| [expr {[llength $columns] + 1}]]"]
    foreach name $names {
        lassign [dict get $outcomes $name {charge tt}] kind detail
        set row [list $name]
        foreach column $columns {
            if {$kind ne "figures"} {
                lappend row [expr {$kind eq "notrun" ? "not run" : "error"}]
            } elseif {![dict exists $detail $column]} {
                lappend row missing
            } else {
                set value [dict get $detail $column]
                lappend row [expr {$value eq "none" ? "none" : [format %.1f $value]}]
            }
        }
        lappend lines "| [join $row { | }] |"
    }
    return $lines
}

proc els_sizing::relative {path} {
    variable root
    set path [file normalize $path]
    if {[string first $root/ $path] == 0} {
        return [string range $path [string length $root/] end]
    }
    return $path
}

proc els_sizing::report {command commit seconds order rows edits outcomes picked extracted_path} {
    variable cell
    variable figures
    set notes {}
    set headings [headings]
    set lines [list "Generated by benches/els_sizing.tcl, `$command`, on commit $commit." "" \
        "# Sizing of $cell" "" \
        "Each candidate is the schematic of $cell with the edits in its last column, and the candidate $cell is the schematic itself. Each candidate is drawn by mishift/draw with the cell's order file, less the devices it removes, and extracted by signoff extract, and every bench runs on the schematic and on the extracted netlist. The row extracted $cell is the netlist that signoff extract wrote from the drawn cell ([relative $extracted_path]). Every figure comes from a bench run as signoff runs it, with the netlist and a model header of the corner of signoff/mishift.limits.toml, in a run folder under build/els_sizing. The lowest VDDL is the vmin bench's search at tt. Delays are those of the delay bench at 50 fF with a 0.2 ns transition (20% to 80%), from A with EN low and from EN with A high, and rise and fall name the edge of Y. The energy is the VDDH energy per edge of Y at 7.5 fF with EN low (benches/energy.tcl), static is the static bench's settled current (els_idd_max_na), gap and gap flips come from the resume bench, and the least charge from the critical-charge study (study/charge.tcl). The EN capacitance is the largest charge into or out of EN over a full EN edge, over VDDH, with A high and with A low (benches/capacitance.tcl). The area and sites are those of the LEF that mishift/draw wrote for the candidate. Error N is the Nth entry under Errors." "" \
        "The targets hold for the extracted cell, so the pick is made on the extracted rows. It meets every target with the least area, ties going to the lesser worst A to Y delay at tt. Where no candidate meets every target it is the one with the fewest missed targets, then the lesser delay. A figure that is not a number misses its target, except that a least charge of none (no upset up to the study's top charge) meets its bound." "" \
        "## Extracted" "" \
        "| candidate | [join $headings { | }] | missed targets | edits |" \
        "|[string repeat ---| [expr {[llength $headings] + 3}]]" \
        [targets_row]]
    foreach name $order {
        set label [expr {$name eq $picked ? "**$name** (pick)" : $name}]
        lappend lines [table_row $label [dict get $rows $name/extracted] [dict get $edits $name] notes]
    }
    lappend lines [table_row "extracted $cell" [dict get $rows extracted] "drawn cell" notes]
    lappend lines "" "## Schematic" "" \
        "| candidate | [join $headings { | }] | missed targets | edits |" \
        "|[string repeat ---| [expr {[llength $headings] + 3}]]" \
        [targets_row]
    foreach name $order {
        lappend lines [table_row $name [dict get $rows $name] [dict get $edits $name] notes]
    }
    lappend lines "" "## Extracted over schematic" "" \
        "The drawn cell's delays at 50 fF, the extracted netlist's over the schematic's." ""
    lappend lines {*}[ratios [dict get $rows extracted] [dict get $rows $cell]]
    set charge [charges $outcomes [concat $order [lmap name $order {string cat $name /extracted}] extracted]]
    if {[llength $charge]} {
        lappend lines "" "## Critical charge" "" "Each line of the critical-charge study in fC, or none where the study printed none." "" {*}$charge
    }
    if {[llength $notes]} {
        lappend lines "" "## Errors" ""
        set number 0
        foreach note $notes {
            lappend lines "[incr number]. $note"
        }
    }
    lappend lines "" [format "The run took %.0f s." $seconds]
    return [join $lines \n]\n
}

# main

proc els_sizing::main {arguments} {
    variable root
    variable cell
    variable runs
    variable scripts
    set started [clock milliseconds]
    set options [options $arguments]
    set command [join [concat [list tclsh benches/els_sizing.tcl] [lmap word $arguments {
        expr {[file exists $word] ? [relative $word] : $word}
    }]]]
    cd $root
    foreach key {extracted lef base candidates} {
        if {![file readable [dict get $options $key]]} {
            error "els_sizing: cannot read [dict get $options $key] (the $key option)"
        }
    }
    set candidates [candidates [dict get $options candidates]]
    set folder [file join $root build els_sizing]
    file delete -force $folder
    file mkdir $folder
    set site [file join $root lef mishift_site.lef]

    set headers {}
    foreach corner [lsort -unique [lmap run $runs {lindex $run 1}]] {
        set values [bench::corner $corner]
        set path [bench::header [file join $folder $corner.spice] [dict get $values process] \
            [dict get $values vdd] [dict get $values vddl] [dict get $values temp]]
        dict set headers $corner [list $path $values]
    }

    set order {}
    set edits {}
    set netlists {}
    set base [dict get $options base]
    foreach candidate [concat [list [list $cell {}]] $candidates] {
        lassign $candidate name list
        dict set netlists $name [write_candidate [file join $folder $name] $base $list]
        lappend order $name
        dict set edits $name [brief $list]
    }
    bench::subcircuit [bench::read_file [dict get $options extracted]] $cell
    set count [dict get $options jobs]

    # drawings, then their extraction
    set draws {}
    foreach name $order {
        lappend draws {*}[lrange [jobs $name [dict get $netlists $name] [file join $folder $name] $headers 1] end end]
    }
    puts stderr "els_sizing: [llength $draws] drawings, $count at once"
    set outcomes {}
    set extracts {}
    foreach job $draws result [bench::pool $draws $count] {
        set name [dict get $job row]
        if {[dict get $result status] == 0} {
            if {[catch {area [file join [dict get $job folder] lef $cell.lef] $site} figures]} {
                dict set outcomes $name {draw -} [list error $figures]
                continue
            }
            dict set result figures $figures
            set place [file join $folder $name]
            lappend extracts [dict create row $name run {extract -} name "$name extract" folder [file join $place extract-job] \
                command [list signoff extract [bench::extract_config $place $cell] $cell --to [file join $place extracted] --out [file join $place extract-log]] \
                environment {}]
        }
        dict set outcomes $name {draw -} [outcome draw $result]
    }
    set drawn {}
    foreach job $extracts result [bench::pool $extracts $count] {
        set name [dict get $job row]
        set path [file join $folder $name extracted $cell.spice]
        if {[dict get $result status] == 0 && [file readable $path]} {
            dict set drawn $name $path
        } elseif {[dict get $result status] == 0} {
            dict set outcomes $name/extracted {extract -} [list error "signoff extract wrote no [relative $path]"]
        } else {
            dict set outcomes $name/extracted {extract -} [outcome extract $result]
        }
    }

    # benches on each schematic, each extracted candidate and the drawn cell
    set jobs {}
    foreach name $order {
        lappend jobs {*}[lrange [jobs $name [dict get $netlists $name] [file join $folder $name] $headers 0] 0 end]
        if {[dict exists $drawn $name]} {
            lappend jobs {*}[jobs $name/extracted [dict get $drawn $name] [file join $folder $name extracted] $headers 0]
        }
    }
    lappend jobs {*}[jobs extracted [dict get $options extracted] [file join $folder extracted] $headers 0]

    # longest runs first over every row
    set ranked {}
    foreach job $jobs {
        lappend ranked [list [lsearch -index 0 $runs [lindex [dict get $job run] 0]] $job]
    }
    set jobs [lmap pair [lsort -integer -index 0 $ranked] {lindex $pair 1}]
    puts stderr "els_sizing: [llength $jobs] runs of [expr {2 * [llength $order] + 1}] rows, $count at once"
    foreach job $jobs result [bench::pool $jobs $count] {
        dict set outcomes [dict get $job row] [dict get $job run] [outcome [lindex [dict get $job run] 0] $result]
    }

    set rows {}
    foreach name [concat $order [lmap name $order {string cat $name /extracted}] extracted] {
        foreach run $runs {
            if {![dict exists $outcomes $name $run]} {
                set reason [expr {[dict exists $outcomes $name {extract -}]
                    ? [lindex [dict get $outcomes $name {extract -}] 1] : "no [dict get $scripts [lindex $run 0]]"}]
                dict set outcomes $name $run [list error $reason]
            }
        }
        set owner [lindex [split $name /] 0]
        if {$owner eq "extracted"} {
            dict set outcomes $name {draw -} [expr {[catch {area [dict get $options lef] $site} figures]
                ? [list error $figures] : [list figures $figures]}]
        } elseif {![dict exists $outcomes $name {draw -}]} {
            dict set outcomes $name {draw -} [dict get $outcomes $owner {draw -}]
        }
        dict set rows $name [row [dict get $outcomes $name]]
    }
    set picked [pick [concat {*}[lmap name $order {list $name [dict get $rows $name/extracted]}]]]
    set seconds [expr {([clock milliseconds] - $started) / 1000.0}]
    set text [report $command [bench::revision] $seconds $order $rows $edits $outcomes $picked [dict get $options extracted]]
    bench::write_file [dict get $options report] $text
    puts "els_sizing: picked $picked; [expr {[llength $draws] + [llength $extracts] + [llength $jobs]}] runs in [format %.0f $seconds] s; wrote [relative [dict get $options report]]"
}

if {[info exists argv0] && [file tail $argv0] eq "els_sizing.tcl"} {
    if {[catch {els_sizing::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
