source [file join [file dirname [file normalize [info script]]] bench.tcl]

namespace eval ratios {
    variable cells {mishift_lsup_1 lsup sg13g2_LevelUp levelup}
    variable edges {rise fall}
    variable views {schematic extracted}
}

proc ratios::names {} {
    variable cells
    variable edges
    variable views
    set names {}
    foreach {cell label} $cells {
        foreach view $views {
            foreach edge $edges {
                lappend names tpd_${label}_${view}_$edge
            }
        }
    }
    return $names
}

# the named figures out of the name = value lines of a log
proc ratios::pick {text names} {
    set figures {}
    foreach line [split $text \n] {
        if {![regexp {^\s*([a-z0-9_]+)\s*=\s*(\S+)\s*$} $line -> name value]} {
            continue
        }
        if {$name ni $names} {
            continue
        }
        if {[dict exists $figures $name]} {
            error "ratios: $name is printed twice"
        }
        if {[catch {bench::number $value} parsed]} {
            error "ratios: $name is not a number: $value"
        }
        dict set figures $name $parsed
    }
    foreach name $names {
        if {![dict exists $figures $name]} {
            error "ratios: figure $name is missing"
        }
    }
    return $figures
}

# rows of cell, edge, schematic and extracted delay in s, and their ratio
# The deck leaves a delay at -1 when Y never crosses half of VDDH, and a
# crossing before the one of A is no delay either.
proc ratios::table {figures} {
    variable cells
    variable edges
    set rows {}
    foreach {cell label} $cells {
        foreach edge $edges {
            set row [list $cell $edge]
            foreach view {schematic extracted} {
                set value [dict get $figures tpd_${label}_${view}_$edge]
                if {$value <= 0} {
                    set direction [expr {$edge eq "rise" ? "rises" : "falls"}]
                    error "ratios: Y of $cell ($view) does not cross 50% of VDDH after A $direction (tpd = [format %g $value])"
                }
                lappend row $value
            }
            lappend row [expr {[lindex $row 3] / [lindex $row 2]}]
            lappend rows $row
        }
    }
    return $rows
}

# capacitors of one subcircuit as {net net farads}, net names in lower case
proc ratios::capacitors {text cell} {
    lmap capacitor [bench::capacitors $text $cell] {
        lassign $capacitor first second farads
        list [string tolower $first] [string tolower $second] $farads
    }
}

proc ratios::coupling {capacitors net other} {
    set net [string tolower $net]
    set other [string tolower $other]
    set sum 0.0
    set count 0
    foreach capacitor $capacitors {
        lassign $capacitor first second value
        if {($first eq $net && $second eq $other) || ($first eq $other && $second eq $net)} {
            set sum [expr {$sum + $value}]
            incr count
        }
    }
    if {!$count} {
        error "ratios: no capacitor between $net and $other"
    }
    return $sum
}

# every capacitor with one end on the net; one with both ends there adds nothing
proc ratios::total {capacitors net} {
    set net [string tolower $net]
    set sum 0.0
    set count 0
    foreach capacitor $capacitors {
        lassign $capacitor first second value
        if {($first eq $net) != ($second eq $net)} {
            set sum [expr {$sum + $value}]
            incr count
        }
    }
    if {!$count} {
        error "ratios: no capacitor on $net"
    }
    return $sum
}

# delay and wiring capacitance tables
proc ratios::lines {log netlist cell} {
    set rows [table [pick $log [names]]]
    set capacitors [capacitors $netlist $cell]
    set coupling [coupling $capacitors x xb]
    set x_total [total $capacitors x]
    set xb_total [total $capacitors xb]
    set an_total [total $capacitors an]

    set lines {}
    lappend lines "| cell | edge | schematic (ps) | extracted (ps) | extracted/schematic |" "|---|---|---|---|---|"
    foreach row $rows {
        lassign $row name edge schematic extracted ratio
        lappend lines [format "| %s | %s | %.1f | %.1f | %.3f |" $name $edge [expr {$schematic * 1e12}] [expr {$extracted * 1e12}] $ratio]
    }
    lappend lines "" "| wiring capacitance of $cell | fF |" "|---|---|"
    lappend lines [format "| x to xb | %.3f |" [expr {$coupling * 1e15}]]
    lappend lines [format "| x, total | %.3f |" [expr {$x_total * 1e15}]]
    lappend lines [format "| xb, total | %.3f |" [expr {$xb_total * 1e15}]]
    lappend lines [format "| an, total | %.3f |" [expr {$an_total * 1e15}]]
    return $lines
}

proc ratios::main {log netlist cell} {
    puts [join [lines [bench::read_file $log] [bench::read_file $netlist] $cell] \n]
}

if {[info exists argv0] && [file tail $argv0] eq "ratios.tcl"} {
    if {[llength $argv] != 3} {
        puts stderr "usage: tclsh benches/ratios.tcl NGSPICE_LOG EXTRACTED_NETLIST CELL"
        exit 64
    }
    if {[catch {ratios::main {*}$argv} message]} {
        puts stderr $message
        exit 2
    }
}
