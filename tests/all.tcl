# runs every tests/*.test in its own tclsh and sums tcltest's totals

set here [file dirname [file normalize [info script]]]
set passed 0
set failed 0
set broken {}
foreach file [lsort [glob -directory $here *.test]] {
    set name [file tail $file]
    set status [catch {exec [info nameofexecutable] $file 2>@1} output]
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
