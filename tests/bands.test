source [file join [file dirname [file normalize [info script]]] common.tcl]

set python [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "python3"}]
tcltest::testConstraint built [file exists [file join $root build gds mishift_fill_1.gds]]

# the test cells, made from the built filler in a root of their own
set cells_root [file join $scratch cells]
if {[tcltest::testConstraint built]} {
    exec $python [file join $root tests cases band_cells.py] [file join $root build gds mishift_fill_1.gds] \
        [file join $root lef mishift_site.lef] 1.8 $cells_root
}

# the band check from ROOT, as {status output}
proc bands {folder args} {
    global root python env
    set status [catch {
        exec -ignorestderr sh -c "cd '$folder' && exec \"\$0\" \"\$@\"" $python [file join $root tests bands.py] \
            {*}$args 2>@1
    } output]
    list $status $output
}

proc plan {args} {
    global cells_root
    lassign [bands $cells_root --plan run mishift_fill_1 {*}$args] status output
    if {$status} {
        error $output
    }
    return $output
}

proc group_of {output cell} {
    foreach line [split $output \n] {
        if {[regexp {^bands: group (\S+): (.*) \(} $line -> name members] && $cell in $members} {
            return $name
        }
    }
    error "no group holds $cell"
}

proc pieces {output pattern} {
    set found {}
    foreach line [split $output \n] {
        if {[regexp "^bands: piece $pattern" $line]} {
            lappend found $line
        }
    }
    return $found
}

test bands-depth-inside {a well one grid step inside the depth gives the cell a band} -constraints built -body {
    group_of [plan case_band_inside] case_band_inside
} -result case_band_inside

test bands-depth-outside {a well one grid step beyond the depth leaves the cell plain} -constraints built -body {
    group_of [plan case_band_outside] case_band_outside
} -result plain

test bands-differ-both-orders {bands that differ by one shape are two groups, in either order} -constraints built -body {
    set forward [plan case_band_one case_band_two]
    set backward [plan case_band_two case_band_one]
    list [group_of $forward case_band_one] [group_of $forward case_band_two] \
        [group_of $backward case_band_one] [group_of $backward case_band_two] \
        [expr {[llength [pieces $forward .*]] == [llength [pieces $backward .*]]}]
} -result {case_band_one case_band_two case_band_one case_band_two 1}

test bands-moved {a band moved by whole sites in a wider cell joins the group and is laid only as the other cell} -constraints built -body {
    set both [plan case_band_one case_band_moved]
    list [group_of $both case_band_moved] [llength [pieces $both {.*band of case_band_moved}]] \
        [expr {[llength [pieces $both {case_band_one under case_band_moved}]] > 0}]
} -result {case_band_one 0 1}

# the band is one site wide at 2.40 um in a cell of 4.80 um, so below a copy
# flipped across the rail it comes within 1.8 um of the copy at offsets -8
# to 9, in either mirror
test bands-self {a group is laid against itself at every offset where its band comes within the depth} -constraints built -body {
    set output [plan case_band_one]
    set plain {}
    set mirrored {}
    foreach line [pieces $output {case_band_one under case_band_one.*in the lower row}] {
        regexp {offset (-?\d+)} $line -> offset
        if {[string match *mirrored* $line]} {
            lappend mirrored $offset
        } else {
            lappend plain $offset
        }
    }
    list [lsort -integer $plain] [lsort -integer $mirrored]
} -result {{-8 -7 -6 -5 -4 -3 -2 -1 0 1 2 3 4 5 6 7 8 9} {-8 -7 -6 -5 -4 -3 -2 -1 0 1 2 3 4 5 6 7 8 9}}

test bands-plain-cells {a band is laid under every cell, the filler and a plain one too, and a plain cell under none} -constraints built -body {
    set output [plan case_band_plain case_band_one]
    list [expr {[llength [pieces $output {case_band_one under case_band_plain}]] > 0}] \
        [expr {[llength [pieces $output {case_band_one under mishift_fill_1}]] > 0}] \
        [llength [pieces $output {case_band_plain under}]] \
        [llength [pieces $output {mishift_fill_1 under}]]
} -result {1 1 0 0}

test bands-no-layout {a cell with no layout fails} -constraints built -body {
    bands $cells_root --plan run mishift_fill_1 case_nokit_cell
} -match glob -result {1 {*stacking: no case_nokit_cell.gds in build/gds*}}

test bands-unreadable-layout {a layout that is no GDS fails} -constraints built -body {
    set fake [file join $cells_root build gds case_band_garbled.gds]
    set handle [open $fake w]
    puts $handle "not a layout"
    close $handle
    file copy -force [file join $cells_root lef case_band_one.lef] [file join $cells_root lef case_band_garbled.lef]
    bands $cells_root --plan run mishift_fill_1 case_band_garbled
} -match glob -result {1 {*stacking: cannot read build/gds/case_band_garbled.gds*}}

test bands-no-lef {a layout with no LEF fails} -constraints built -body {
    file copy -force [file join $cells_root build gds case_band_one.gds] [file join $cells_root build gds case_band_nolef.gds]
    bands $cells_root --plan run mishift_fill_1 case_band_nolef
} -match glob -result {1 {*stacking: no case_band_nolef.lef in lef*}}

test bands-no-rules {a kit without the rule file fails} -constraints built -body {
    set saved $env(PDK_ROOT)
    set env(PDK_ROOT) [file join $scratch nokit]
    set result [bands $cells_root --plan run mishift_fill_1 case_band_one]
    set env(PDK_ROOT) $saved
    set result
} -match glob -result {1 {*bands: cannot read the rule values*}}

test bands-filler-mirror {a filler that is not its own mirror image is refused} -constraints built -body {
    set folder [file join $scratch lopsided]
    file mkdir [file join $folder build gds] [file join $folder lef]
    file copy -force [file join $cells_root lef mishift_site.lef] [file join $folder lef]
    file copy -force [file join $cells_root lef mishift_fill_1.lef] [file join $folder lef]
    set script {
import sys
import klayout.db as db
layout = db.Layout()
layout.read(sys.argv[1])
layout.top_cell().shapes(layout.layer(14, 0)).insert(db.Box(0, 300, 100, 500))
layout.write(sys.argv[2])
}
    exec $python -c $script [file join $cells_root build gds mishift_fill_1.gds] \
        [file join $folder build gds mishift_fill_1.gds]
    bands $folder --plan run mishift_fill_1 mishift_fill_1
} -match glob -result {1 {*not its own mirror image on pSD*}}

# the same marker seen with the band's cell in the lower row, and turned by
# half a turn (upper row, and mirrored across x where the other is mirrored)
test compare-place-turned {a marker gets one place with the band's cell in either row and either mirror} -body {
    set script {
import sys
sys.path.insert(0, sys.argv[1])
import stacking_compare
import klayout.db as db
groups = {"g": "G", "c": "plain"}
widths = {"g": 4000, "c": 3000}
place = stacking_compare.place
lower = place("R", db.Point(1500, -100), 0, "g", "c", False, 0, 3000, (1000, 2000), None, groups, widths, 1800)
upper = place("R", db.Point(1500, 100), 0, "c", "g", False, 3000, 0, None, (1000, 2000), groups, widths, 1800)
lower_mirrored = place("R", db.Point(1500, -100), 0, "g", "c", True, 0, 3000, (1000, 2000), None, groups, widths, 1800)
upper_mirrored = place("R", db.Point(-1500, 100), 0, "c", "g", True, -6000, -4000, None, (-2000, -1000), groups,
                       widths, 1800)
far = place("R", db.Point(9000, 0), 0, "g", "c", False, 0, 3000, (1000, 2000), None, groups, widths, 1800)
print(lower == upper, lower_mirrored == upper_mirrored, lower != lower_mirrored, far[1])
}
    exec $python -c $script [file join $root tests]
} -result {True True True None}

test compare-no-report {a DRC run that left no report fails} -body {
    set script {
import sys
sys.path.insert(0, sys.argv[1])
import stacking
stacking.markers(sys.argv[2])
}
    file mkdir [file join $scratch empty_run]
    list [catch {exec $python -c $script [file join $root tests] [file join $scratch empty_run] 2>@1} output] $output
} -match glob -result {1 {*left no report*}}

test bands-usage {too few arguments are refused} -body {
    bands $root --plan run mishift_fill_1
} -match glob -result {1 {*usage: bands.py*}}

# a marker counts only inside its piece's window, d around the bands
test bands-window {a marker one grid step inside the window counts, one outside does not, nor a latch-up marker} -body {
    set script {
import sys
sys.path.insert(0, sys.argv[1])
import bands
import klayout.db as db
records = [{"count": db.Box(0, -1800, 5000, 1800)}]
inside = bands.counted(records, [("r", db.Box(4995, 1790, 5005, 1799))])
outside = bands.counted(records, [("r", db.Box(5001, 0, 5010, 10))])
latch_up = bands.counted(records, [("LU.a", db.Box(100, 0, 110, 10))])
print(len(inside), len(outside), len(latch_up))
}
    exec $python -c $script [file join $root tests]
} -result {1 0 0}

file delete -force {*}[glob -nocomplain -directory $scratch *]
cleanupTests
file delete -force $scratch
