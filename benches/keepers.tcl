# keeper length against the lowest working VDDL and the static current of
# mishift_els_1, on the schematic, into reports/els_keepers.md
# usage: tclsh benches/keepers.tcl

set here [file dirname [file normalize [info script]]]
source [file join $here vmin.tcl]
source [file join $here worst.tcl]

namespace eval keepers {
    variable root [file dirname $::here]
    variable lengths {none 0.4 0.9 1.9 3.9}
    variable drawn 1.9
    variable corners {
        tt {tt 3.3 1.2 25}
        ss {ss 3.0 1.08 125}
        sf {sf 3.6 1.2 -40}
    }
}

proc keepers::write_file {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# the schematic with both keepers at one length, or without them
proc keepers::variant {text length} {
    set lines {}
    foreach line [split $text \n] {
        if {[regexp {^XMK[IO] } $line]} {
            if {$length eq "none"} {
                continue
            }
            if {![regsub { l=[0-9.]+u } $line " l=${length}u " line]} {
                error "keepers: no length on $line"
            }
        }
        lappend lines $line
    }
    return [join $lines \n]
}

proc keepers::header {folder corner} {
    variable corners
    return [vmin::header [file join $folder header-$corner.spice] {*}[dict get $corners $corner]]
}

# the static bench of signoff, run here on the schematic
proc keepers::static {folder netlist corner} {
    variable root
    set body [works::read_log [file join $root benches static.sp]]
    set text "static current\n.include \"[header $folder $corner]\"\n.include \"$netlist\"\n[join [lrange [split $body \n] 1 end] \n]"
    set lines [worst::report static [works::simulate [file join $folder static-$corner.sp] $text]]
    regexp {els_idd_max_na = (\S+)} [lindex $lines end] -> current
    return $current
}

# drain current of one keeper at full gate drive over that of MN1 with its
# gate at vddl, both with VDDH across them
proc keepers::ratio {folder netlist length vddl} {
    variable corners
    set header [header $folder sf]
    set text [join [list "keeper against MN1" ".include \"$header\"" \
        "VH vddh 0 {vdd}" "VG g 0 $vddl" \
        "XK d 0 vddh vddh sg13_hv_pmos w=0.3u l=${length}u ng=1" "VK d 0 0" \
        "XN n g 0 0 sg13_hv_nmos w=4.0u l=0.45u ng=2" "VN vddh n 0" \
        ".control" "set num_threads=1" "op" \
        "echo \"keeper = \$&i(vk)\"" "echo \"pull_down = \$&i(vn)\"" ".endc" ".end"] \n]\n
    set values [works::parse [works::simulate [file join $folder ratio-$length.sp] $text]]
    return [expr {abs([dict get $values keeper]) / abs([dict get $values pull_down])}]
}

proc keepers::main {} {
    variable root
    variable lengths
    variable drawn
    variable corners
    set folder [file join $root build keepers]
    file delete -force $folder
    file mkdir $folder
    set schematic [works::read_log [file join $root cells mishift_els_1.spice]]
    set rows {}
    foreach length $lengths {
        set run [file join $folder $length]
        file mkdir $run
        set netlist [file join $run cells.spice]
        write_file $netlist [variant $schematic $length]
        set vmin::cells {mishift_els_1 els_vddl_min_v}
        set row [list $length]
        foreach corner {tt sf} {
            lassign [dict get $corners $corner] process vddh vddl
            set line [lindex [vmin::run $netlist [header $run $corner] [file join $run vmin-$corner] $vddh $vddl] 0]
            lappend row [expr {[regexp {= (\S+)} $line -> lowest] ? $lowest : "fails at $vddl V"}]
        }
        foreach corner {tt ss} {
            lappend row [format %.3g [static $run $netlist $corner]]
        }
        if {$length eq "none"} {
            lappend row "" ""
        } else {
            set lowest [lindex $row 2]
            if {![string is double -strict $lowest]} {
                set lowest 0.95
            }
            lappend row [format %.3f [ratio $run $netlist $length $lowest]] [format %.3f [ratio $run $netlist $length 0.95]]
        }
        lappend rows $row
        puts stderr "keeper length $length: $row"
    }

    set lines [list "<!-- written by benches/keepers.tcl (make report-keepers); do not edit -->" "" \
        "# Keepers of mishift_els_1" "" \
        "Both keepers, MKI on mi and MKO on mo, are 0.3 um wide and take the length in the first column. The drawn cell uses ${drawn} um. Each row is a run of the schematic, with the vmin bench's search and the static bench of signoff/mishift.toml. tt is 3.3 V, 1.2 V and 25 C, ss is 3.0 V, 1.08 V and 125 C, sf is 3.6 V, 1.2 V and -40 C. The ratio is the drain current of one keeper with its gate at VSS over that of MN1 (4.0/0.45 um) with its gate at the given VDDL, both with VDDH across them, at sf and -40 C." "" \
        "| keeper length (um) | lowest VDDL, tt (V) | lowest VDDL, sf -40 C (V) | static current, tt (nA) | static current, ss (nA) | keeper / MN1 at the sf lowest VDDL | keeper / MN1 at 0.95 V |" \
        "|---|---|---|---|---|---|---|"]
    foreach row $rows {
        lappend lines "| [join $row { | }] |"
    }
    write_file [file join $root reports els_keepers.md] [join $lines \n]\n
}

if {[info exists argv0] && [file tail $argv0] eq "keepers.tcl"} {
    if {[catch keepers::main message]} {
        puts stderr $message
        exit 1
    }
}
