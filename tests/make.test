source [file join [file dirname [file normalize [info script]]] common.tcl]

# a copy of the sources in which make can draw and fail freely
set tree [file join $scratch tree]
file mkdir $tree
foreach part {Makefile mishift cells scripts} {
    file copy [file join $root $part] $tree
}

# make in the copy after env(1) sets or unsets variables, as {status output}
proc make_in {environment args} {
    global tree
    set status [catch {exec env {*}$environment make --no-print-directory -C $tree {*}$args 2>@1} output]
    list $status $output
}

proc views_of {cell} {
    global tree
    views_left [file join $tree build] $cell
}

proc up_to_date {target} {
    lindex [make_in {} -q $target] 0
}

# a built view made older than its sources, so that make redraws it
proc age {target} {
    global tree
    file mtime [file join $tree $target] [expr {[clock seconds] - 100}]
}

set tap build/gds/mishift_tap_1.gds
set order [file join $tree cells mishift_tap_1.order]

test make-draws {make draws a cell and then has nothing left to do} -body {
    list [lindex [make_in {} $tap] 0] [views_of mishift_tap_1] [up_to_date $tap]
} -result {0 {mag/mishift_tap_1.mag magic/mishift_tap_1.gds lef/mishift_tap_1.lef gds/mishift_tap_1.gds magic/mishift_tap_1.finish} 0}

test make-order-added {a new order file redraws its cell} -body {
    make_in {} $tap
    close [open $order w]
    up_to_date $tap
} -cleanup {
    file delete $order
} -result 1

test make-order-edited {an edited order file redraws its cell} -body {
    close [open $order w]
    make_in {} $tap
    after 20
    set handle [open $order a]
    puts $handle " "
    close $handle
    up_to_date $tap
} -cleanup {
    file delete $order
} -result 1

test make-order-removed {a removed order file redraws its cell} -body {
    close [open $order w]
    make_in {} $tap
    file delete $order
    up_to_date $tap
} -result 1

test make-lef-missing {a LEF view deleted on its own is drawn again} -body {
    make_in {} build/lef/mishift_tap_1.lef
    file delete [file join $tree build lef mishift_tap_1.lef]
    list [up_to_date build/lef/mishift_tap_1.lef] [lindex [make_in {} build/lef/mishift_tap_1.lef] 0] \
        [file exists [file join $tree build lef mishift_tap_1.lef]]
} -result {1 0 1}

test make-site-missing {a deleted site view is written again} -body {
    make_in {} build/lef/mishift_site.lef
    file delete [file join $tree build lef mishift_site.lef]
    list [up_to_date build/lef/mishift_site.lef] [lindex [make_in {} build/lef/mishift_site.lef] 0] \
        [file exists [file join $tree build lef mishift_site.lef]]
} -result {1 0 1}

test make-no-pdk {a build that stops before Magic leaves no view of its cell} -body {
    make_in {} $tap
    age $tap
    lassign [make_in {-u PDK_ROOT} $tap] status output
    list $status [regexp {mishift: PDK_ROOT is not set} $output] [views_of mishift_tap_1]
} -result {1 1 {}}

test make-finish-fails {a failed finishing step leaves no view of its cell} -body {
    make_in {} $tap
    age $tap
    lassign [make_in {PYTHON_EXE=false} $tap] status output
    list $status [regexp {mishift: the finishing step failed for mishift_tap_1} $output] [views_of mishift_tap_1]
} -result {1 1 {}}

test make-no-schematic {a cell with no schematic is named} -body {
    lassign [make_in {} build/gds/nosuch.gds] status output
    list $status [regexp {mishift: no schematic cells/nosuch.spice for the cell nosuch} $output]
} -result {1 1}

test make-shows-cause {a failed drawing shows the mishift line that says why} -body {
    file copy -force [file join $cases no_port_y.spice] [file join $tree cells case_no_y.spice]
    lassign [make_in {} build/gds/case_no_y.gds] status output
    list $status [regexp {mishift: netlist: \S+ net Y joins NMOS and PMOS diffusion} $output] [views_of case_no_y]
} -cleanup {
    file delete [file join $tree cells case_no_y.spice]
} -result {1 1 {}}

test make-time-out {a drawing stopped by the time-out says so} -body {
    make_in {} $tap
    age $tap
    lassign [make_in {MAGIC_SECONDS=0.01} $tap] status output
    list $status [regexp {mishift: the time-out of 0.01 s was reached while Magic drew mishift_tap_1} $output] \
        [views_of mishift_tap_1]
} -result {1 1 {}}

file delete -force {*}[glob -nocomplain -directory $scratch *]
cleanupTests
file delete -force $scratch
