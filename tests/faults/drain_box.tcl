# deliberate test bug helper: prints the box in um of the one diffusion
# contact column of a net in the hv NMOS band, as mishift draws the cell;
# with a device, a line for each column of that net next to the device's
# own gates
# usage: tclsh tests/faults/drain_box.tcl CELL NET ?DEVICE?

lassign $argv cell net device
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
if {$device ne ""} {
    set gates {}
    dict for {gate_net list} $layout::pins {
        foreach pin $list {
            if {[lindex $pin 3] eq "gate" && [lindex $pin 4] eq $device} {
                lappend gates [lindex $pin 0]
            }
        }
    }
    if {[llength $gates] == 0} {
        puts stderr "drain_box: $device has no gate in the layout"
        exit 1
    }
    set nearest {}
    foreach column $columns {
        set distance [tcl::mathfunc::min {*}[lmap gate $gates {expr {abs($gate - [lindex $column 0])}}]]
        lappend nearest [list $distance $column]
    }
    set nearest [lsort -integer -index 0 $nearest]
    set least [lindex $nearest 0 0]
    set columns [lmap pair $nearest {expr {[lindex $pair 0] == $least ? [lindex $pair 1] : [continue]}}]
}
if {$device eq "" && [llength $columns] != 1} {
    puts stderr "drain_box: $net has [llength $columns] contact columns in the NMOS band, not one"
    exit 1
}
set half [expr {[rule Cnt_a] / 2 + [rule M1_c1]}]
foreach column $columns {
    lassign $column x low high
    puts [format "%.3f %.3f %.3f %.3f" [expr {($x - $half) / 1000.0}] [expr {$low / 1000.0}] \
        [expr {($x + $half) / 1000.0}] [expr {$high / 1000.0}]]
}
