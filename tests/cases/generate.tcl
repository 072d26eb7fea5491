# usage: tclsh tests/cases/generate.tcl twice CELL.spice CELL OUT.spice
#        tclsh tests/cases/generate.tcl chain COUNT OUT.spice

proc write_case {path lines} {
    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle
}

# two copies of a cell in one subcircuit, sharing EN and the supplies
proc twice {source cell target} {
    set handle [open $source r]
    set devices [lsearch -all -inline -regexp [split [read $handle] \n] {^[Xx]}]
    close $handle
    set name [file rootname [file tail $target]]
    set shared {VDDH VDDL VSS EN}
    set lines [list "* two copies of $cell, written by tests/cases/generate.tcl" \
        ".subckt $name A1 A2 EN Y1 Y2 VDDH VDDL VSS"]
    foreach copy {1 2} {
        foreach line $devices {
            set words [regexp -all -inline {\S+} $line]
            set nets [lmap net [lrange $words 1 4] {
                expr {$net in $shared ? $net : ($net in {A Y} ? "$net$copy" : "${net}_$copy")}
            }]
            lappend lines [join [concat [lindex $words 0]_$copy $nets [lrange $words 5 end]]]
        }
    }
    lappend lines .ends
    write_case $target $lines
}

# a chain of hv inverters of count devices
proc chain {count target} {
    set name [file rootname [file tail $target]]
    set lines [list "* a chain of [expr {$count / 2}] hv inverters, written by tests/cases/generate.tcl" \
        ".subckt $name A Y VDDH VDDL VSS"]
    set input A
    for {set stage 1} {$stage <= $count / 2} {incr stage} {
        set output [expr {$stage == $count / 2 ? "Y" : "n$stage"}]
        lappend lines "XMN$stage $output $input VSS VSS sg13_hv_nmos w=0.6u l=0.45u ng=1" \
            "XMP$stage $output $input VDDH VDDH sg13_hv_pmos w=1.0u l=0.4u ng=1"
        set input $output
    }
    lappend lines .ends
    write_case $target $lines
}

[lindex $argv 0] {*}[lrange $argv 1 end]
