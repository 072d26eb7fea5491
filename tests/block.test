# the block's figures and its GDS writer
source [file join [file dirname [file normalize [info script]]] common.tcl]

set python [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "python3"}]
set blocks [file join $cases block]

proc read_text {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# a copy of one of the case's files with some text exchanged
proc variant {name map} {
    global blocks
    set path [file join [tcltest::temporaryDirectory] [clock clicks]-$name]
    set handle [open $path w]
    puts -nonewline $handle [string map $map [read_text [file join $blocks $name]]]
    close $handle
    return $path
}

# a file of the given text
proc written {name text} {
    set path [file join [tcltest::temporaryDirectory] [clock clicks]-$name]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

# figures.py on the case, any of its files replaced; {status output}
proc figures {args} {
    global python root blocks
    set files [dict merge [list def [file join $blocks block_def.txt] log [file join $blocks route_log.txt] \
        rpt [file join $blocks route_drc.rpt]] $args]
    set status [catch {
        exec $python [file join $root block figures.py] [dict get $files def] [dict get $files log] \
            [dict get $files rpt] [file join [tcltest::temporaryDirectory] figures.txt] \
            [file join $blocks cells.lef] 2>@1
    } output]
    list $status [string trim [regsub {child process exited abnormally$} $output ""]]
}

# Every figure by hand: the inverter and five taps of 0.96 um on two rows of
# 9.6 um fill 6.72 of 19.2 um of row length; the taps' centres stand at
# 0.48, 6.24 and 9.12 um in one row and 0.48 and 9.12 um in the other.
test figures-case {the figures of a block whose figures are known by hand} -body {
    lassign [figures] status output
    list $status [join [lrange [split $output \n] 1 end] \n]
} -result {0 {die_um = 9.600 x 15.120
core_um = 9.600 x 15.120
rows = 2
cells = 1
taps = 5
fills = 1
utilisation_pct = 35.0
filled_pct = 37.5
tap_gap_um = 8.64
rows_with_taps = 2
wire_um Metal1 = 0.00
wire_um Metal2 = 6.00
wire_um Metal3 = 4.80
metal2_vertical_um = 6.00
metal2_vertical_over_cells_um = 4.00
pins_without_access = 0 of 2
route_iterations = 2
route_violations = 0}}

# OpenROAD rounds its totals to whole um; 4.8 um of Metal3 stands against 5
test figures-wire-inside {a layer 0.8 um off the router's total passes} -body {
    lindex [figures log [variant route_log.txt {"Metal3 = 5 um" "Metal3 = 4 um"}]] 0
} -result 0

test figures-wire-past {a layer 1.2 um off the router's total fails} -body {
    figures log [variant route_log.txt {"Metal3 = 5 um" "Metal3 = 6 um"}]
} -match glob -result {1 {figures: Metal3: 4.80 um summed from * against the detailed router's 6 um}}

test figures-wire-unlisted {a layer that the router's totals lack fails} -body {
    figures log [variant route_log.txt {"Total wire length on LAYER Metal3 = 5 um.\n" ""}]
} -match glob -result {1 {figures: Metal3: 4.80 um summed from * against the detailed router's None um}}

test figures-violations-disagree {a report that lists a violation the log does not count fails} -body {
    figures rpt [written route_drc.rpt "violation type: Short\n  srcs: net n1\n"]
} -match glob -result {1 {figures: * lists 1 violations and * ends with 0}}

test figures-no-log {a missing log fails} -body {
    figures log [file join $blocks none.log]
} -match glob -result {1 {figures: cannot read *none.log: No such file or directory}}

test figures-no-report {a missing violation report fails} -body {
    figures rpt [file join $blocks none.rpt]
} -match glob -result {1 {figures: cannot read *none.rpt: No such file or directory}}

test figures-unfinished {a log without a finished detailed route fails} -body {
    figures log [variant route_log.txt {"[INFO DRT-0198] Complete detail routing." ""}]
} -match glob -result {1 {figures: * holds no finished detailed route}}

test figures-no-access {a log without pin access figures fails} -body {
    figures log [variant route_log.txt {"#stdCellPinCnt" "#pins"}]
} -match glob -result {1 {figures: * has no pin access figures}}

test figures-cut-off {a DEF without its end fails} -body {
    figures def [variant block_def.txt {"END DESIGN" ""}]
} -match glob -result {1 {figures: * is cut off or is not DEF}}

test figures-count {a section that holds fewer entries than it says fails} -body {
    figures def [variant block_def.txt {"COMPONENTS 7 ;" "COMPONENTS 8 ;"}]
} -match glob -result {1 {figures: *: COMPONENTS says 8 entries and holds 7}}

test figures-no-view {a placed cell without a LEF view fails} -body {
    figures def [variant block_def.txt {"inv case_inv_1" "inv case_nand_1"}]
} -match glob -result {1 {figures: *: no LEF view of case_nand_1}}

test figures-after-via {a point after a via in one statement fails} -body {
    figures def [variant block_def.txt {"( 1200 5000 ) Via2_YX" "( 1200 5000 ) Via2_YX ( 1200 6000 )"}]
} -match glob -result {1 {figures: *: a point after a via in 'Metal2 ( 1200 5000 ) Via2_YX ( 1200 6000 )'}}

test figures-diagonal {a diagonal segment fails} -body {
    figures def [variant block_def.txt {"( 1200 1000 ) ( * 5000 )" "( 1200 1000 ) ( 1300 5000 )"}]
} -match glob -result {1 {figures: *: a diagonal segment in *}}

# the largest gap between taps, picked from unequal gaps in both orders,
# within a row and between rows
proc gap {rows} {
    global python root
    set cells {}
    set y 0
    foreach row $rows {
        foreach x $row {
            lappend cells "('t', 'case_tap_1', $x, $y, [expr {$x + 0.96}], [expr {$y + 7.56}])"
        }
        incr y 8
    }
    exec $python -c "import sys; sys.path.insert(0, sys.argv\[1\]); import figures; gap, rows = figures.tap_gaps(\[[join $cells ,]\]); print(f'{gap:.2f} {rows}')" \
        [file join $root block]
}

test tap-gap-orders {the widest gap between neighbouring taps, in either order within and across rows} -body {
    list [gap {{0 5.76 8.64}}] [gap {{0 2.88 8.64}}] [gap {{0 2.88 8.64} {0 8.64}}] [gap {{0 8.64} {0 2.88 8.64}}]
} -result {{5.76 1} {5.76 1} {8.64 2} {8.64 2}}

# block/gds.py on the case, with a GDS of each case cell written at test
# time: one Metal1 box over the cell's outline and the outline on 189/4, or
# two top cells for the named cell
set kit [file join $env(PDK_ROOT) ihp-sg13g2]
set layer_map [file join $kit libs.tech klayout tech sg13g2.map]
set tech_lef [file join $kit libs.ref sg13g2_stdcell lef sg13g2_tech.lef]

proc case_gds {folder {twice ""}} {
    global python
    file mkdir $folder
    set script {
import sys
import klayout.db as db
folder, twice = sys.argv[1], sys.argv[2]
for name, width in (("case_tap_1", 960), ("case_inv_1", 1920), ("case_fill_1", 480)):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    cell.shapes(layout.layer(8, 0)).insert(db.Box(0, 0, width, 7560))
    cell.shapes(layout.layer(189, 4)).insert(db.Box(0, 0, width, 7560))
    if name == twice:
        layout.create_cell("case_other")
    layout.write(f"{folder}/{name}.gds")
}
    exec $python -c $script $folder $twice
    lsort [glob -directory $folder *.gds]
}

# a copy of a case's DEF under a name that ends in .def, which the reader
# needs; the case itself is kept as text, because .gitignore hides .def files
proc as_def {path} {
    set copy [file join [tcltest::temporaryDirectory] [clock clicks]-block.def]
    file copy $path $copy
    return $copy
}

proc gds {def views} {
    global python root layer_map
    set out [file join [tcltest::temporaryDirectory] [clock clicks]-block.gds]
    set status [catch {
        exec -ignorestderr $python [file join $root block gds.py] $def $out $layer_map {*}$views 2>@1
    } output]
    list $status [string trim [regsub {child process exited abnormally$} $output ""]] $out
}

set case_views [case_gds [file join [tcltest::temporaryDirectory] gds-cells]]

# tap_d stands at (0, 7.56) flipped about x, so its box spans 7.56 to 15.12;
# the Metal3 wire from (1.2, 5.0) to (6.0, 5.0) is drawn on 30/0
test gds-placed {each cell lands as the DEF places it, flipped rows included, and the wires on the map's layers} -body {
    lassign [gds [as_def [file join $blocks block_def.txt]] [list $tech_lef [file join $blocks cells.lef] {*}$case_views]] status output out
    set script {
import sys
import klayout.db as db
layout = db.Layout()
layout.read(sys.argv[1])
top = layout.top_cell()
tap = [i for i in top.each_inst() if i.cell.name == "case_tap_1" and i.trans.is_mirror()]
print(top.name, len(tap), " ".join(str(i.bbox()) for i in tap))
metal3 = db.Region(top.begin_shapes_rec(layout.layer(30, 0)))
print(metal3.bbox().left <= 1200 and metal3.bbox().right >= 6000, metal3.bbox().center().y)
}
    list $status [exec $python -c $script $out]
} -result {0 {case_block 2 (0,7560;960,15120) (8640,7560;9600,15120)
True 5000}}

test gds-no-cell {a placed cell without GDS fails} -body {
    lrange [gds [as_def [file join $blocks block_def.txt]] [list $tech_lef [file join $blocks cells.lef] {*}[lrange $case_views 0 1]]] 0 1
} -match glob -result {1 {gds: no GDS of case_tap_1, which *.def places}}

test gds-no-lef {a placed cell without a LEF view fails} -body {
    set lef [variant cells.lef {"case_inv_1" "case_nor_1"}]
    lindex [gds [as_def [file join $blocks block_def.txt]] [list $tech_lef $lef {*}$case_views]] 1
} -match glob -result {gds: no LEF view of case_inv_1, which * places}

test gds-size {a LEF view whose size differs from the cell's outline fails} -body {
    set lef [variant cells.lef {"SIZE 1.920 BY 7.560" "SIZE 2.400 BY 7.560"}]
    lindex [gds [as_def [file join $blocks block_def.txt]] [list $tech_lef $lef {*}$case_views]] 1
} -result {gds: the outline of case_inv_1 on 189/4 is (0,0;1920,7560), and its LEF view is 2.400 by 7.560 um}

test gds-two-tops {a cell's GDS with two top cells fails} -body {
    set views [case_gds [file join [tcltest::temporaryDirectory] gds-twice] case_inv_1]
    lindex [gds [as_def [file join $blocks block_def.txt]] [list $tech_lef [file join $blocks cells.lef] {*}$views]] 1
} -match glob -result {gds: *case_inv_1.gds has 2 top cells, not one}

test gds-garbled-map {a map line that is not read fails} -body {
    global layer_map
    set saved $layer_map
    set layer_map [written bad.map "Metal1 NET 8\n"]
    set result [lindex [gds [as_def [file join $blocks block_def.txt]] [list $tech_lef [file join $blocks cells.lef] {*}$case_views]] 1]
    set layer_map $saved
    set result
} -match glob -result {gds: *bad.map line 1: cannot read 'Metal1 NET 8'}

test gds-cut-off {a DEF without its end fails} -body {
    lindex [gds [as_def [variant block_def.txt {"END DESIGN" ""}]] [list $tech_lef [file join $blocks cells.lef] {*}$case_views]] 1
} -match glob -result {gds: * is cut off or has no COMPONENTS section}

# the numbers that route.tcl reads
source [file join $root block views.tcl]

test block-lu-b {LU.b from the kit's rule values} -body {
    block::lu_b $kit_rules
} -result 20.0

test block-lu-b-missing {rule values without LU.b are an error} -body {
    block::lu_b [written rules.json "{\"drc_rules\": {\"LU_a\": 20.0}}"]
} -returnCodes error -match glob -result {block: no rule LU_b in *rules.json}

test block-lu-b-garbled {an LU.b that is no number is an error} -body {
    block::lu_b [written rules.json "{\"drc_rules\": {\"LU_b\": \"far\"}}"]
} -returnCodes error -match glob -result {block: no rule LU_b in *rules.json}

test block-site {the site's size from its LEF} -body {
    block::site_size [file join $blocks cells.lef]
} -result {0.480 7.560}

test block-site-missing {a LEF without a site size is an error} -body {
    block::site_size [written site.lef "VERSION 5.7 ;\nSITE case_site\n  CLASS CORE ;\nEND case_site\n"]
} -returnCodes error -match glob -result {block: *site.lef gives no site size}

test block-vddl {the VDDL rail of a cell's LEF, in the pin's Metal3 port} -body {
    block::vddl_rail [file join $cases frame cuts.lef]
} -result {1.950 2.250}

test block-vddl-missing {a LEF whose VDDL pin has no Metal3 is an error} -body {
    block::vddl_rail [written cuts.lef [string map {"LAYER Metal3" "LAYER Metal2"} \
        [read_text [file join $cases frame cuts.lef]]]]
} -returnCodes error -match glob -result {block: * has no VDDL rail on Metal3}

test block-widest {the widest macro among LEF files, in either order} -body {
    set wide [written wide.lef "MACRO case_wide\n  SIZE 25.440 BY 7.560 ;\nEND case_wide\n"]
    set narrow [file join $blocks cells.lef]
    list [block::widest [list $wide $narrow]] [block::widest [list $narrow $wide]]
} -result {25.44 25.44}

test block-widest-within {the widest macro of one file, listed before the narrower ones} -body {
    block::widest [written two.lef "MACRO case_a\n  SIZE 3.000 BY 7.560 ;\nEND case_a\nMACRO case_b\n  SIZE 1.000 BY 7.560 ;\nEND case_b\n"]
} -result 3.0

test block-widest-none {LEF files without a macro size are an error} -body {
    block::widest [list [written site.lef "SITE case_site\n  SIZE 0.480 BY 7.560 ;\nEND case_site\n"]]
} -returnCodes error -match glob -result {block: no macro size in *site.lef}

test block-no-file {a missing file is an error} -body {
    block::vddl_rail [file join $blocks none.lef]
} -returnCodes error -match glob -result {block: cannot read *none.lef}

cleanupTests
