# runs every tests/*.test in its own tclsh, as many at once as there are
# cores, and sums tcltest's totals

set here [file dirname [file normalize [info script]]]
set files [lsort [glob -directory $here *.test]]
set jobs 2
catch {set jobs [exec nproc]}

proc start {file} {
    global running
    set pipe [open |[list [info nameofexecutable] $file 2>@1] r]
    fconfigure $pipe -blocking 0
    dict set running $pipe [list [file tail $file] ""]
    fileevent $pipe readable [list collect $pipe]
}

proc collect {pipe} {
    global running finished
    lassign [dict get $running $pipe] name output
    append output [read $pipe]
    if {![eof $pipe]} {
        dict set running $pipe [list $name $output]
        return
    }
    fconfigure $pipe -blocking 1
    catch {close $pipe}
    dict unset running $pipe
    dict set finished $name $output
}

set running {}
set finished {}
set waiting $files
while {[llength $waiting] || [dict size $running]} {
    while {[llength $waiting] && [dict size $running] < $jobs} {
        start [lindex $waiting 0]
        set waiting [lrange $waiting 1 end]
    }
    vwait finished
}

set passed 0
set failed 0
set broken {}
foreach file $files {
    set name [file tail $file]
    set output [dict get $finished $name]
    puts $output
    if {![regexp -line {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total pass skip fail]} {
        lappend broken $name
        incr failed
        continue
    }
    if {$skip} {
        lappend broken "$name skipped $skip"
    }
    incr passed $pass
    incr failed [expr {$fail + $skip}]
}
foreach name $broken {
    puts "broken or skipped: $name"
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
