# delays of mishift_lsup_1 and sg13g2_LevelUp at tt, each from its schematic
# and from the netlist that signoff extract writes, and the wiring
# capacitance of the cross-coupled pair, for reports/parasitics.md
# usage: tclsh benches/parasitics.tcl

set here [file dirname [file normalize [info script]]]
source [file join $here bench.tcl]
source [file join $here ratios.tcl]

namespace eval parasitics {
    variable root [file dirname $::here]
    variable corner tt
    variable load 7.5f
    variable edges {1 11}
    variable ports {A VDDH VDDL VSS Y}
}

proc parasitics::schematic {cell} {
    variable root
    global env
    if {$cell eq "sg13g2_LevelUp"} {
        return [file join $env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_io cdl sg13g2_io.cdl]
    }
    return [file join $root cells $cell.spice]
}

# a fresh extraction of one cell, logged in the run folder
proc parasitics::extract {config cell folder} {
    variable root
    set path [file join $root build extracted $cell.spice]
    file delete $path
    set log [file join $folder extract_$cell.log]
    if {[catch {exec sh -c {cd "$1" && exec signoff extract "$2" "$3"} sh $root signoff/$config.toml $cell > $log 2>@1}]} {
        error "parasitics: signoff extract signoff/$config.toml $cell failed, see $log (make all draws build/gds)"
    }
    if {![file exists $path] || [file size $path] == 0} {
        error "parasitics: signoff extract wrote no $path"
    }
    return [bench::read_file $path]
}

# one subcircuit under a new name and the bench's port names
# The kit's CDL writes its MOS devices as M lines, which become instances of
# the kit's MOS subcircuits. Its substrate node sub! is VSS, so the ptap1 tie
# between the two is dropped.
proc parasitics::take {text cell name} {
    variable ports
    if {[string match sg13g2_* $cell]} {
        set text [bench::kit_names $text]
    }
    regsub -all -line {^.*\sptap1\s.*$} $text {} text
    set text [string map {sub! VSS " / " " "} $text]
    set found [bench::walk $text $cell]
    if {[lsort [dict get $found ports]] ne $ports} {
        error "parasitics: ports of $cell are [dict get $found ports], not $ports in some order"
    }
    if {[llength [dict get $found devices]] == 0} {
        error "parasitics: $cell has no MOS device"
    }
    set lines [list ".subckt $name [dict get $found ports]"]
    foreach line [dict get $found lines] {
        lappend lines [expr {[string match -nocase m* $line] ? "X$line" : $line}]
    }
    lappend lines ".ends $name"
    return [join $lines \n]\n
}

proc parasitics::deck {header files cells} {
    variable load
    variable edges
    set lines [list "mishift_lsup_1 and sg13g2_LevelUp delays, schematic against extracted" \
        ".include \"$header\""]
    foreach file $files {
        lappend lines ".include \"$file\""
    }
    lappend lines "VH vddh 0 {vdd}" "VL vddl 0 {vddl}" \
        "VPA pa 0 [bench::pattern 0 $edges]" "BA a 0 v=v(pa)*v(vddl)"
    set measures {}
    set echoes {}
    foreach {name label view ports} $cells {
        set y y_${label}_$view
        lappend lines "X${label}_$view [bench::nodes $ports [dict replace $bench::wired Y $y]] $name" "C${label}_$view $y 0 $load"
        foreach edge {rise fall} {
            set figure tpd_${label}_${view}_$edge
            lappend measures "let $figure = -1" \
                "meas tran $figure trig v(a) val=\$&a_half $edge=1 targ v($y) val=\$&y_half $edge=1"
            lappend echoes "echo \"$figure = \$&$figure\""
        }
    }
    lappend lines ".options method=gear reltol=1e-4 abstol=1e-15" \
        ".control" "tran 10p 22n 0 10p" \
        "let a_half = v(vddl)\[0\]/2" "let y_half = v(vddh)\[0\]/2" \
        {*}$measures "echo" {*}$echoes ".endc" ".end"
    return [join $lines \n]\n
}

proc parasitics::main {} {
    variable root
    variable corner
    set folder [file join $root build parasitics run-[pid]]
    file delete -force $folder
    file mkdir $folder
    set settings [bench::corner $corner]
    set header [bench::header [file join $folder header.spice] [dict get $settings process] \
        [dict get $settings vdd] [dict get $settings vddl] [dict get $settings temp]]

    set files {}
    set cells {}
    set extracted {}
    foreach {cell label config} {mishift_lsup_1 lsup mishift sg13g2_LevelUp levelup kit} {
        dict set extracted $cell [extract $config $cell $folder]
        foreach view {schematic extracted} {
            set text [expr {$view eq "schematic" ? [bench::read_file [schematic $cell]] : [dict get $extracted $cell]}]
            set name ${cell}_$view
            set taken [take $text $cell $name]
            lappend files [bench::write_file [file join $folder $cell.$view.spice] $taken]
            lappend cells $name $label $view [dict get [bench::walk $taken $name] ports]
        }
    }

    set may_fail [ratios::names]
    set log [bench::simulate [file join $folder parasitics.sp] [deck $header $files $cells] $may_fail]
    puts "run: $folder"
    puts ""
    puts [join [ratios::lines $log [dict get $extracted mishift_lsup_1] mishift_lsup_1] \n]
}

if {[info exists argv0] && [file tail $argv0] eq "parasitics.tcl"} {
    if {[catch parasitics::main message]} {
        puts stderr $message
        exit 1
    }
}
