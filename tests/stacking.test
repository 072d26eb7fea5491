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

tcltest::testConstraint built [file exists [file join $root build gds mishift_fill_1.gds]]

test stacking-no-layout {a cell with no layout fails before any DRC run} -body {
    stacking mishift_fill_1 case_nokit_cell
} -match glob -result {1 {*stacking: no case_nokit_cell.gds in build/gds, build/corpus/gds*}}

test stacking-filler-width {a filler wider than one site whose shapes do not repeat every site is refused} -constraints built -body {
    stacking mishift_lsup_1 mishift_fill_1
} -match glob -result {1 {*stacking: the filler mishift_lsup_1 is wider than one site and not the same at every site on *}}

test stacking-usage {too few arguments are refused} -body {
    stacking mishift_fill_1
} -match glob -result {1 {*usage: stacking.py RUN_DIR FILLER CELL*}}

test stacking-no-lef {a layout with no LEF fails} -constraints built -body {
    file mkdir [file join $root build gds]
    set fake [file join $root build gds case_stacking_nolef.gds]
    file copy -force [file join $root build gds mishift_fill_1.gds] $fake
    set result [stacking mishift_fill_1 case_stacking_nolef]
    file delete $fake
    set result
} -match glob -result {1 {*stacking: no case_stacking_nolef.lef in lef, build/corpus/lef*}}

# stacking.one_site on cells written at test time, in a layout of its own
proc one_site {script args} {
    global root env
    set python [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "python3"}]
    set status [catch {
        exec $python -c "import sys; sys.path.insert(0, sys.argv\[1\]); import stacking\n$script" \
            [file join $root tests] {*}$args 2>@1
    } output]
    list $status [string trim [regsub {child process exited abnormally$} $output ""]]
}

set periodic {
import klayout.db as db
layout = db.Layout()
layout.dbu = 0.001
cell = layout.create_cell("case_two_sites")
metal, well = layout.layer(8, 0), layout.layer(31, 0)
cell.shapes(metal).insert(db.Box(0, -220, 960, 220))
cell.shapes(well).insert(db.Box(-620, 4620, 1580, 8330))
for x in (240, 720):
    cell.shapes(layout.layer(6, 0)).insert(db.Box(x - 80, -80, x + 80, 80))
}

# The two-site case has a contact at 0.24 and 0.72 um, a rail and a well
# 0.62 um past both edges; one site of it keeps the rail and contact of the
# first site and the well from -0.62 to 0.48 + 0.62 um.
test stacking-one-site {a two-site filler whose shapes repeat every site gives one site of it} -body {
    one_site [join [list $periodic {
derived = stacking.one_site(layout, cell, 960, 480)
for number in ((8, 0), (31, 0), (6, 0)):
    print(number, [str(shape.bbox()) for shape in derived.shapes(layout.layer(*number)).each()])
}] \n]
} -result {0 {(8, 0) ['(0,-220;480,220)']
(31, 0) ['(-620,4620;1100,8330)']
(6, 0) ['(160,-80;320,80)']}}

test stacking-one-site-differs {a two-site filler with a shape in one site only is refused} -body {
    one_site [join [list $periodic {
cell.shapes(layout.layer(1, 0)).insert(db.Box(600, 1000, 900, 1200))
stacking.one_site(layout, cell, 960, 480)
}] \n]
} -result {1 {stacking: the filler case_two_sites is wider than one site and not the same at every site on 1/0}}

test stacking-one-site-whole {a filler that is no whole number of sites wide is refused} -body {
    one_site [join [list $periodic {
stacking.one_site(layout, cell, 700, 480)
}] \n]
} -result {1 {stacking: the filler case_two_sites is not a whole number of sites wide}}

test stacking-one-site-one {a one-site filler is taken as it is} -body {
    one_site [join [list $periodic {
print(stacking.one_site(layout, cell, 480, 480).name)
}] \n]
} -result {0 case_two_sites}

test stacking-tap-derived {the filler derived from the built tap, laid at both its sites, gives the tap back} -constraints built -body {
    one_site {
import klayout.db as db
layout = db.Layout()
layout.read(sys.argv[2])
tap = layout.top_cell()
derived = stacking.one_site(layout, tap, 960, 480)
print(derived.name, derived.bbox())
} [file join $root build gds mishift_tap_1.gds]
} -result {0 {mishift_tap_1_one_site (-620,-420;1100,8330)}}

file delete -force {*}[glob -nocomplain -directory $scratch *]
cleanupTests
file delete -force $scratch
