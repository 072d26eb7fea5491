# characterises the library at its corners, as many ngspice jobs at once as
# there are cores, and writes build/lib/mishift_CORNER.lib
# usage: tclsh char/characterise.tcl [-jobs N] CORNERS CELLS

source [file join [file dirname [file normalize [info script]]] char.tcl]
source [file join $char_here liberty.tcl]

proc start {job} {
    global running
    set command [list [info nameofexecutable] [file join $::char_here job.tcl] {*}$job]
    set pipe [open |[list {*}$command 2>@1] r]
    fconfigure $pipe -blocking 0
    dict set running $pipe [list $job "" [clock milliseconds]]
    fileevent $pipe readable [list collect $pipe]
}

proc collect {pipe} {
    global running finished failures
    lassign [dict get $running $pipe] job output began
    append output [read $pipe]
    if {![eof $pipe]} {
        dict set running $pipe [list $job $output $began]
        return
    }
    fconfigure $pipe -blocking 1
    set failed [catch {close $pipe} message]
    dict unset running $pipe
    set seconds [expr {([clock milliseconds] - $began) / 1000.0}]
    dict incr ::corner_seconds [lindex $job 2] [expr {round($seconds)}]
    if {$failed} {
        lappend failures "$job: [string trim $output]"
        puts "char: $job failed after [format %.0f $seconds] s"
    } else {
        puts "char: $job [format %.0f $seconds] s"
    }
    incr finished
}

proc main {arguments} {
    global running finished failures
    set jobs 2
    catch {set jobs [exec nproc]}
    if {[lindex $arguments 0] eq "-jobs"} {
        set jobs [lindex $arguments 1]
        set arguments [lrange $arguments 2 end]
    }
    if {![string is integer -strict $jobs] || $jobs < 1 || [llength $arguments] != 2} {
        error "usage: char/characterise.tcl \[-jobs N\] CORNERS CELLS"
    }
    lassign $arguments corners cells
    foreach cell $cells {
        char::cell $cell
    }

    set running {}
    set ::corner_seconds {}
    set finished 0
    set failures {}
    set waiting [char::jobs $cells $corners]
    set began [clock milliseconds]
    while {[llength $waiting] || [dict size $running]} {
        while {[llength $waiting] && [dict size $running] < $jobs} {
            start [lindex $waiting 0]
            set waiting [lrange $waiting 1 end]
        }
        vwait finished
    }
    if {[llength $failures]} {
        error "char: [llength $failures] jobs failed\n[join $failures \n]"
    }

    foreach corner $corners {
        set path [file join $char::root build lib mishift_$corner.lib]
        bench::write_file $path [liberty::library $corner $cells]
        puts "char: wrote $path"
    }
    dict for {corner seconds} $::corner_seconds {
        puts "char: corner $corner took $seconds s of job time"
    }
    puts "char: [format %.0f [expr {([clock milliseconds] - $began) / 1000.0}]] s with $jobs jobs"
}

if {[catch {main $argv} message]} {
    puts stderr $message
    exit 1
}
