source [file join [file dirname [file normalize [info script]]] common.tcl]

rules::load $kit_rules
set nand [netlist::load [file join $cases nand.spice] case_nand]

proc gate_x {net} {
    lindex [lsearch -inline -index 3 [dict get $layout::pins $net] gate] 0
}

test layout-shared {the series NMOS pair shares its middle diffusion} -body {
    layout::build $nand {}
    llength [lsearch -all -index 3 [dict get $layout::pins n1] contact]
} -result 1

test layout-order-default {without an order file the netlist order holds} -body {
    layout::build $nand {}
    expr {[gate_x A] < [gate_x B]}
} -result 1

test layout-order-file {an order file puts its devices first} -body {
    layout::build $nand {XMN2 XMP2}
    expr {[gate_x B] < [gate_x A]}
} -result 1

test layout-order-unknown {an order file naming a device the netlist lacks is refused} -body {
    layout::build $nand {XMN3}
} -returnCodes error -result {layout: the order file names XMN3, which the netlist has not}

test layout-body {a body off the template's supply is refused} -body {
    set cell [dict replace $nand devices [lreplace [dict get $nand devices] 0 0 \
        [dict replace [lindex [dict get $nand devices] 0] b n1]]]
    layout::build $cell {}
} -returnCodes error -result {layout: the body of XMN1 is n1, the template ties it to VSS}

file delete -force {*}[glob -nocomplain -directory $scratch *]
cleanupTests
file delete -force $scratch
