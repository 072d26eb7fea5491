# delays of benches/parasitics.sp, extracted against schematic, and the
# wiring capacitance of an extracted netlist
# usage: tclsh benches/ratios.tcl NGSPICE_LOG EXTRACTED_NETLIST CELL

namespace eval ratios {
    variable cells {mishift_lsup_1 lsup sg13g2_LevelUp levelup}
    variable edges {rise fall}
    variable views {schematic extracted}
    variable scales {meg 1e6 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 g 1e9 t 1e12}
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
        if {![string is double -strict $value]} {
            error "ratios: $name is not a number: $value"
        }
        dict set figures $name $value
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
                    error "ratios: Y of $cell ($view) does not cross 50% of VDDH after A $direction (tpd = $value)"
                }
                lappend row $value
            }
            lappend row [expr {[lindex $row 3] / [lindex $row 2]}]
            lappend rows $row
        }
    }
    return $rows
}

# a SPICE value with an optional scale factor and unit, such as 57f or 2.1e-15
proc ratios::number {text} {
    variable scales
    if {![regexp -nocase {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|[fpnumkgt])?[a-z]*$} $text -> mantissa scale]} {
        error "ratios: not a SPICE number: $text"
    }
    if {$scale eq ""} {
        return [expr {double($mantissa)}]
    }
    expr {$mantissa * [dict get $scales [string tolower $scale]]}
}

# capacitors of one subcircuit as {net net farads}, net names in lower case
proc ratios::capacitors {text cell} {
    set inside 0
    set found 0
    set capacitors {}
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        set keyword [string tolower [lindex $words 0]]
        if {$keyword eq ".subckt"} {
            set inside [string equal -nocase [lindex $words 1] $cell]
            incr found $inside
            continue
        }
        if {$keyword eq ".ends"} {
            set inside 0
            continue
        }
        if {!$inside || ![string match c* $keyword]} {
            continue
        }
        if {[llength $words] < 4} {
            error "ratios: short capacitor line: $line"
        }
        lassign $words - first second value
        lappend capacitors [list [string tolower $first] [string tolower $second] [number $value]]
    }
    if {!$found} {
        error "ratios: no subcircuit $cell"
    }
    return $capacitors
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

proc ratios::read_file {path} {
    if {![file readable $path]} {
        error "ratios: cannot read $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

proc ratios::main {log netlist cell} {
    set rows [table [pick [read_file $log] [names]]]
    set capacitors [capacitors [read_file $netlist] $cell]
    set coupling [coupling $capacitors x xb]
    set x_total [total $capacitors x]
    set xb_total [total $capacitors xb]

    puts "| cell | edge | schematic (ps) | extracted (ps) | extracted/schematic |"
    puts "|---|---|---|---|---|"
    foreach row $rows {
        lassign $row name edge schematic extracted ratio
        puts [format "| %s | %s | %.1f | %.1f | %.3f |" $name $edge [expr {$schematic * 1e12}] [expr {$extracted * 1e12}] $ratio]
    }
    puts ""
    puts "| wiring capacitance of $cell | fF |"
    puts "|---|---|"
    puts [format "| x to xb | %.3f |" [expr {$coupling * 1e15}]]
    puts [format "| x, total | %.3f |" [expr {$x_total * 1e15}]]
    puts [format "| xb, total | %.3f |" [expr {$xb_total * 1e15}]]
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
