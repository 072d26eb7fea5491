# one characterisation job: an arc, or the leakage states, of one cell at
# one corner
# usage: tclsh char/job.tcl arc CELL CORNER PIN | states CELL CORNER

source [file join [file dirname [file normalize [info script]]] char.tcl]

proc main {arguments} {
    lassign $arguments kind cell corner pin
    switch -- $kind {
        arc {
            if {[llength $arguments] != 4} {
                error "usage: char/job.tcl arc CELL CORNER PIN"
            }
            char::run_arc $cell $corner $pin
        }
        states {
            if {[llength $arguments] != 3} {
                error "usage: char/job.tcl states CELL CORNER"
            }
            char::run_states $cell $corner
        }
        default {
            error "usage: char/job.tcl arc CELL CORNER PIN | states CELL CORNER"
        }
    }
}

if {[catch {main $argv} message]} {
    puts stderr $message
    exit 1
}
