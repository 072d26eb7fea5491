source [file join [file dirname [file normalize [info script]]] common.tcl]

# a copy of the synthesiser beside views of other cells that must stay
set tree [file join $scratch tree]
file mkdir $tree
file copy [file join $root mishift] $tree

proc plant {} {
    global tree
    set planted {}
    foreach path {space.gds build/gds/mishift_tap_1.gds build/lef/mishift_tap_1.lef build/lef/mishift_site.lef
            build/mag/mishift_tap_1.mag build/magic/mishift_tap_1.finish build/gds/a.b.gds build/lef/space.lef} {
        file mkdir [file dirname [file join $tree $path]]
        set handle [open [file join $tree $path] w]
        puts $handle planted
        close $handle
        lappend planted $path
    }
    return $planted
}

proc draw {cell netlist} {
    global tree
    set status [catch {exec -ignorestderr env --chdir=$tree mishift/draw $cell $netlist build 2>@1} output]
    list $status $output
}

proc read_file {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

proc missing {planted} {
    global tree
    lmap path $planted {expr {[file exists [file join $tree $path]] ? [continue] : $path}}
}

set handle [open [file join $cases cell_names.txt] r]
set names [lsearch -all -inline -not -regexp [split [read $handle] \n] {^\s*(#|$)}]
close $handle

foreach entry $names {
    lassign $entry name outcome
    if {$outcome ne "refused"} {
        continue
    }
    test draw-name-[string map {" " _} $name] "the cell name '$name' is refused and no file is removed" -body {
        set planted [plant]
        lassign [draw $name [file join $cases inverter.spice]] status output
        list $status [regexp {mishift: the cell name '.*' is refused} $output] [missing $planted]
    } -result {1 1 {}}
}

test draw-name-drawn {a name of letters, digits and underscores is drawn and removes only its own views} -body {
    set planted [plant]
    lassign [draw case_name_9 [file join $cases case_name_9.spice]] status output
    list $status [regexp {mishift: case_name_9 drawn in [0-9.]+ s} $output] [missing $planted] \
        [file exists [file join $tree build gds case_name_9.gds]]
} -result {0 1 {} 1}

test draw-names-listed {the list of cell name cases holds a drawn name and the refused ones} -body {
    lsort -unique [lmap entry $names {lindex $entry 1}]
} -result {drawn refused}

test draw-cases-generated {the committed large cases are what their generator writes} -body {
    set generator [file join $cases generate.tcl]
    exec tclsh $generator twice [file join $cases els_landed.spice] mishift_els_1 [file join $scratch els_twice.spice]
    exec tclsh $generator chain 40 [file join $scratch hv_chain40.spice]
    list [expr {[read_file [file join $scratch els_twice.spice]] eq [read_file [file join $cases els_twice.spice]]}] \
        [expr {[read_file [file join $scratch hv_chain40.spice]] eq [read_file [file join $cases hv_chain40.spice]]}]
} -result {1 1}

# Twice mishift_els_1 is wider than the widest cell in every placement. The
# time is printed, not judged.
test draw-twice {a cell of 52 devices is drawn or refused, and its time printed} -body {
    set started [clock milliseconds]
    lassign [draw els_twice [file join $cases els_twice.spice]] status output
    puts "els_twice, 52 devices: exit $status in [expr {([clock milliseconds] - $started) / 1000.0}] s"
    list $status [regexp {mishift: layout: the cell would be \S+ um wide, more than the widest cell} $output]
} -result {1 1}

test draw-chain {a chain of 40 hv devices is drawn, and its time printed} -body {
    set started [clock milliseconds]
    lassign [draw hv_chain40 [file join $cases hv_chain40.spice]] status output
    puts "hv_chain40, 40 devices: exit $status in [expr {([clock milliseconds] - $started) / 1000.0}] s"
    list $status [regexp {mishift: hv_chain40 \S+ um wide, Magic DRC count 0} $output]
} -result {0 1}

file delete -force {*}[glob -nocomplain -directory $scratch *]
cleanupTests
file delete -force $scratch
