# deliberate test bug helper: prints the box in um of the one diffusion
# contact column of a net in the hv NMOS band, as mishift draws the cell
# usage: tclsh tests/faults/drain_box.tcl CELL NET

lassign $argv cell net
set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
foreach part {rules template devices netlist layout} {
    source [file join $root mishift $part.tcl]
}
rules::load [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech klayout tech drc rule_decks sg13g2_tech_default.json]
template::check
set order {}
if {[file exists $root/cells/$cell.order]} {
    set handle [open $root/cells/$cell.order]
    set order [regexp -all -inline {\S+} [read $handle]]
    close $handle
}
layout::build [netlist::load $root/cells/$cell.spice $cell] $order

lassign [template::get ngate] band_bottom band_top
set columns {}
foreach pin [dict get $layout::pins $net] {
    lassign $pin x low high kind
    if {$kind eq "contact" && $low >= $band_bottom && $high <= $band_top} {
        lappend columns [list $x $low $high]
    }
}
if {[llength $columns] != 1} {
    puts stderr "drain_box: $net has [llength $columns] contact columns in the NMOS band, not one"
    exit 1
}
lassign [lindex $columns 0] x low high
set half [expr {[rule Cnt_a] / 2 + [rule M1_c1]}]
puts [format "%.3f %.3f %.3f %.3f" [expr {($x - $half) / 1000.0}] [expr {$low / 1000.0}] \
    [expr {($x + $half) / 1000.0}] [expr {$high / 1000.0}]]
