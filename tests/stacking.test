source [file join [file dirname [file normalize [info script]]] common.tcl]

# runs the stacking check from the project's root; returns {status output}
proc stacking {args} {
    global root env scratch
    set python [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "python3"}]
    set status [catch {
        exec -ignorestderr sh -c "cd '$root' && exec \"\$0\" \"\$@\"" $python tests/stacking.py \
            [file join $scratch run] {*}$args 2>@1
    } output]
    list $status $output
}

tcltest::testConstraint built [file exists [file join $root build gds mishift_tap_1.gds]]

test stacking-no-layout {a cell with no layout fails before any DRC run} -body {
    stacking mishift_tap_1 case_nokit_cell
} -match glob -result {1 {*stacking: no case_nokit_cell.gds in build/gds, build/corpus/gds*}}

test stacking-filler-width {a filler wider than one site is refused} -constraints built -body {
    stacking mishift_lsup_1 mishift_tap_1
} -match glob -result {1 {*stacking: the filler mishift_lsup_1 must be one of the cells and one site wide*}}

test stacking-usage {too few arguments are refused} -body {
    stacking mishift_tap_1
} -match glob -result {1 {*usage: stacking.py RUN_DIR FILLER CELL*}}

test stacking-no-lef {a layout with no LEF fails} -constraints built -body {
    file mkdir [file join $root build gds]
    set fake [file join $root build gds case_stacking_nolef.gds]
    file copy -force [file join $root build gds mishift_tap_1.gds] $fake
    set result [stacking mishift_tap_1 case_stacking_nolef]
    file delete $fake
    set result
} -match glob -result {1 {*stacking: no case_stacking_nolef.lef in lef, build/corpus/lef*}}

file delete -force {*}[glob -nocomplain -directory $scratch *]
cleanupTests
file delete -force $scratch
