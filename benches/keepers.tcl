# keeper length against the lowest working VDDL and the static current of
# mishift_els_1, on the schematic, into reports/els_keepers.md
# usage: tclsh benches/keepers.tcl

set here [file dirname [file normalize [info script]]]
source [file join $here bench.tcl]
source [file join $here vmin.tcl]
source [file join $here static.tcl]

namespace eval keepers {
    variable root [file dirname $::here]
    variable lengths {none 0.4 0.9 1.9 3.9}
    variable drawn 1.9

    # the skewed corner of the lowest-supply study, beside the signoff ones
    variable study {sf {process sf vdd 3.6 vddl 1.2 temp -40}}
}

# a signoff corner by name, or the study corner
proc keepers::corner {name} {
    variable study
    if {[dict exists $study $name]} {
        return [dict get $study $name]
    }
    return [bench::corner $name]
}

# the schematic with both keepers at one length, or without them
proc keepers::variant {text length} {
    set lines {}
    set changed 0
    foreach line [split $text \n] {
        if {[regexp {^XMK[IO] } $line]} {
            incr changed
            if {$length eq "none"} {
                continue
            }
            if {![regsub { l=[0-9.]+u } $line " l=${length}u " line]} {
                error "keepers: no length on $line"
            }
        }
        lappend lines $line
    }
    if {$changed != 2} {
        error "keepers: the schematic holds $changed keepers XMKI and XMKO, not 2"
    }
    return [join $lines \n]
}

proc keepers::header {folder name} {
    set corner [corner $name]
    return [bench::header [file join $folder header-$name.spice] [dict get $corner process] \
        [dict get $corner vdd] [dict get $corner vddl] [dict get $corner temp]]
}

# the static bench of signoff, run here on the schematic
proc keepers::static {folder netlist name} {
    set corner [corner $name]
    set lines [static::run [file join $folder static-$name] [header $folder $name] $netlist [dict get $corner vdd] [dict get $corner vddl]]
    return [bench::figure [bench::figures [join $lines \n]] els_idd_max_na]
}

# drain current of one keeper at full gate drive over that of MN1 with its
# gate at vddl, both with VDDH across them
proc keepers::ratio {folder length vddl} {
    set header [header $folder sf]
    set text [join [list "keeper against MN1" ".include \"$header\"" \
        "VH vddh 0 [dict get [corner sf] vdd]" "VG g 0 $vddl" \
        "XK d 0 vddh vddh sg13_hv_pmos w=0.3u l=${length}u ng=1" "VK d 0 0" \
        "XN n g 0 0 sg13_hv_nmos w=4.0u l=0.45u ng=2" "VN vddh n 0" \
        ".control" "op" \
        "echo \"keeper = \$&i(vk)\"" "echo \"pull_down = \$&i(vn)\"" ".endc" ".end"] \n]\n
    set values [bench::figures [bench::simulate [file join $folder ratio-$length.sp] $text]]
    return [expr {abs([bench::figure $values keeper]) / abs([bench::figure $values pull_down])}]
}

proc keepers::main {} {
    variable root
    variable lengths
    variable drawn
    set folder [file join $root build keepers]
    file delete -force $folder
    set schematic [bench::read_file [file join $root cells mishift_els_1.spice]]
    set vmin::cells {mishift_els_1 els_vddl_min_v}
    set rows {}
    foreach length $lengths {
        set run [file join $folder $length]
        set netlist [bench::write_file [file join $run cells.spice] [variant $schematic $length]]
        set row [list $length]
        foreach name {tt sf} {
            set corner [corner $name]
            set vddl [dict get $corner vddl]
            set line [lindex [vmin::run $netlist [header $run $name] [file join $run vmin-$name] [dict get $corner vdd] $vddl] 0]
            if {![regexp {= (\S+)} $line -> lowest]} {
                set lowest "fails at $vddl V"
            }
            lappend row $lowest
        }
        # without keepers the mirror nodes can drift for longer than the
        # static bench waits, which is a result here and not a failed run
        foreach name {tt ss} {
            if {[catch {static $run $netlist $name} current options]} {
                if {![string match "history: *is not settled*" $current]} {
                    return -options $options $current
                }
                set current "not settled"
            } else {
                set current [format %.3g $current]
            }
            lappend row $current
        }
        if {$length eq "none"} {
            lappend row "" ""
        } else {
            set lowest [lindex $row 2]
            if {![string is double -strict $lowest]} {
                set lowest 0.95
            }
            lappend row [format %.3f [ratio $run $length $lowest]] [format %.3f [ratio $run $length 0.95]]
        }
        lappend rows $row
        puts stderr "keeper length $length: $row"
    }

    set describe {}
    foreach name {tt ss sf} {
        set corner [corner $name]
        lappend describe "[dict get $corner vdd] V, [dict get $corner vddl] V and [dict get $corner temp] C at $name"
    }
    set lines [list "<!-- generated by benches/keepers.tcl (make report-keepers); do not edit -->" "" \
        "# Keepers of mishift_els_1" "" \
        "Both keepers, MKI on mi and MKO on mo, are 0.3 um wide and take the length in the first column. The drawn cell uses ${drawn} um. Each row is a run of the schematic with the vmin bench's search, with EN low, and with the static bench of signoff (benches/static.tcl), whose figure is the settled supply current of the four states of A and EN, worst over the histories into each, or not settled where that bench found the current still moving after 100 s. In both the input transition is 0.2 ns from 20% to 80%. VDDH, VDDL and temperature are [join [lrange $describe 0 end-1] {, }] and [lindex $describe end]. tt and ss are the corners of signoff/mishift.limits.toml, and sf is the skewed corner of the lowest-supply study. The ratio is the drain current of one keeper with its gate at VSS over that of MN1 (4.0/0.45 um) with its gate at the given VDDL, both with VDDH across them, at sf and -40 C." "" \
        "| keeper length (um) | lowest VDDL, tt (V) | lowest VDDL, sf -40 C (V) | static current, tt (nA) | static current, ss (nA) | keeper / MN1 at the sf lowest VDDL | keeper / MN1 at 0.95 V |" \
        "|---|---|---|---|---|---|---|"]
    foreach row $rows {
        lappend lines "| [join $row { | }] |"
    }
    lappend lines "" "Made by `make report-keepers` on commit [bench::revision]."
    bench::write_file [file join $root reports els_keepers.md] [join $lines \n]\n
}

if {[info exists argv0] && [file tail $argv0] eq "keepers.tcl"} {
    if {[catch keepers::main message]} {
        puts stderr $message
        exit 1
    }
}
