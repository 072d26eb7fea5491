# the finishing step and the layer numbers it takes from the kit
source [file join [file dirname [file normalize [info script]]] common.tcl]

set python [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "python3"}]
set finish [file join $root mishift finish.py]

# a kit folder that holds only the given layer table
proc kit_with {table} {
    global cases
    set kit [file join [tcltest::temporaryDirectory] kit-[clock clicks]]
    set tech [file join $kit ihp-sg13g2 libs.tech klayout tech]
    file mkdir $tech
    file copy [file join $cases $table] [file join $tech sg13g2.lyp]
    return $kit
}

# runs a Python command with PDK_ROOT set to kit, or unset when kit is
# empty; returns {status output}
proc run_in {kit command} {
    global env
    set saved [array get env PDK_ROOT]
    unset -nocomplain env(PDK_ROOT)
    if {$kit ne ""} {
        set env(PDK_ROOT) $kit
    }
    set status [catch {exec {*}$command 2>@1} output]
    regsub {\nchild process exited abnormally$} $output {} output
    unset -nocomplain env(PDK_ROOT)
    array set env $saved
    return [list $status $output]
}

# a cell of one ThickGateOx and one Metal1 square, as Magic might write it
proc small_gds {} {
    global python
    set path [file join [tcltest::temporaryDirectory] small-[clock clicks].gds]
    exec $python -c {
import sys
import klayout.db as db
layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("small")
top.shapes(layout.layer(44, 0)).insert(db.Box(0, 0, 3000, 3000))
top.shapes(layout.layer(8, 0)).insert(db.Box(0, 0, 400, 400))
layout.write(sys.argv[1])
} $path
    return $path
}

proc shapes_of {path} {
    global python
    exec $python -c {
import sys
import klayout.db as db
layout = db.Layout()
layout.read(sys.argv[1])
for index in layout.layer_indexes():
    info = layout.get_info(index)
    print(f"{info.layer}/{info.datatype} {db.Region(layout.top_cell().begin_shapes_rec(index))}")
} $path
}

proc finish_with {kit} {
    global python finish cases
    set target [file join [tcltest::temporaryDirectory] finished-[clock clicks].gds]
    set result [run_in $kit [list $python $finish [small_gds] [file join $cases oxide_rects.finish] $target]]
    lappend result [file exists $target]
}

test finish-kit-numbers {the kit's own layer table gives ThickGateOx, pSD and NWell their drawing numbers} -body {
    run_in $env(PDK_ROOT) [list $python -c {
import sys
sys.path.insert(0, sys.argv[1])
import finish
layers = finish.kit_layers(finish.layer_table())
print(" ".join(f"{name} {layers[name][0]}/{layers[name][1]}" for name in finish.NAMES))
} [file join $root mishift]]
} -result {0 {ThickGateOx 44/0 pSD 14/0 NWell 31/0}}

test finish-shapes {Magic's ThickGateOx is replaced by the merged rectangles, and pSD is added} -body {
    set target [file join [tcltest::temporaryDirectory] finished.gds]
    lassign [run_in $env(PDK_ROOT) [list $python $finish [small_gds] [file join $cases oxide_rects.finish] $target]] \
        status output
    list $status [split [shapes_of $target] \n]
} -result {0 {{44/0 (-270,-420;-270,2000;500,2000;500,440;1000,440;1000,-420)} {8/0 (0,0;0,400;400,400;400,0)} {14/0 (-30,-180;-30,180;1000,180;1000,-180)}}}

test finish-no-oxide {a layer table without ThickGateOx.drawing is refused, and no GDS is written} -body {
    finish_with [kit_with layers_no_oxide.lyp]
} -match glob -result {1 {finish: */sg13g2.lyp names no layer ThickGateOx.drawing} 0}

test finish-bad-source {a layer whose source is not LAYER/DATATYPE is refused} -body {
    finish_with [kit_with layers_bad_source.lyp]
} -match glob -result {1 {finish: */sg13g2.lyp gives ThickGateOx.drawing the source '44', not LAYER/DATATYPE} 0}

test finish-garbled {a layer table cut off in the middle is refused} -body {
    finish_with [kit_with layers_garbled.lyp]
} -match glob -result {1 {finish: cannot read the layer table */sg13g2.lyp: *} 0}

test finish-no-table {a kit folder without the layer table is refused} -body {
    finish_with [file join $cases nokit]
} -match glob -result {1 {finish: cannot read the layer table */nokit/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp: No such file or directory} 0}

test finish-no-kit {PDK_ROOT unset is refused} -body {
    finish_with ""
} -match glob -result {1 {finish: PDK_ROOT is not set*} 0}

cleanupTests
