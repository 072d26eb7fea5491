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

set corpus [file join $cases corpus]

test layout-gates-on-rails {gates on VSS, VDDH and VDDL are joined to their rails} -body {
    layout::build [netlist::load [file join $corpus case_gate_rails.spice] case_gate_rails] {}
    list [gate_joined XMNOFF VSS VSS] [gate_joined XMPOFF VDDH VDDH] [gate_joined XMNL VDDL VDDL] \
        [gate_joined XMN A A]
} -result {1 1 1 1}

test layout-gates-on-rails-apart {joining the gates to the rails shorts no two nets} -body {
    layout::build [netlist::load [file join $corpus case_gate_rails.spice] case_gate_rails] {}
    set pairs {}
    foreach {a b} {VSS VDDH VSS VDDL VDDH VDDL VSS Y VDDH Y VDDL Y A Y VSS A VDDH A} {
        lappend pairs [nets_joined $a $b]
    }
    set pairs
} -result {0 0 0 0 0 0 0 0 0}

test layout-tie {gates on the far rail reach it across the other band} -body {
    layout::build [netlist::load [file join $corpus case_tie.spice] case_tie] {}
    list [gate_joined XMN VDDH VDDH] [gate_joined XMP VSS VSS] [nets_joined VSS VDDH] \
        [nets_joined HI VSS] [nets_joined LO VDDH]
} -result {1 1 0 0 0}

test layout-lower-case-supply {a lower-case vss is the VSS rail, labelled as the port is written} -body {
    layout::build [netlist::load [file join $corpus case_lower_vss.spice] case_lower_vss] {}
    list [lsort [dict keys $layout::pins]] [lindex [lsearch -inline -index 0 $layout::labels vss] 1] \
        [nets_joined VSS Y]
} -result {{A Y} m1 0}

test layout-output-direction {a port with a diffusion pin is an output, one with gates only an input} -body {
    layout::build [netlist::load [file join $cases inverter.spice] case_inverter] {}
    lmap label $layout::labels {expr {[lindex $label 0] in {A Y} ? [list [lindex $label 0] [lindex $label 5]] : [continue]}}
} -result {{A input} {Y output}}

# one device of a cell changed, as a netlist would give it
proc changed {cell device args} {
    set devices [dict get $cell devices]
    set index [lsearch -exact [lmap entry $devices {dict get $entry name}] $device]
    lset devices $index [dict replace [lindex $devices $index] {*}$args]
    dict replace $cell devices $devices
}

set inverter [netlist::load [file join $cases inverter.spice] case_inverter]
set shifter [netlist::load [file join $root cells mishift_lsup_1.spice] mishift_lsup_1]

test layout-short-gate {an hv NMOS gate 10 nm under Gat.a3 is refused} -body {
    layout::build [changed $inverter XMN l 440] {}
} -returnCodes error -result {layout: XMN has l = 0.440 um, under the Gat.a3 least of 0.450 um}

test layout-short-pmos-gate {an hv PMOS gate 10 nm under Gat.a4 is refused} -body {
    layout::build [changed $inverter XMP l 390] {}
} -returnCodes error -result {layout: XMP has l = 0.390 um, under the Gat.a4 least of 0.400 um}

test layout-shortest-gates {hv gates at Gat.a3 and Gat.a4 are drawn} -body {
    layout::build [changed [changed $inverter XMN l 450] XMP l 400] {}
} -result 2400

test layout-narrow {a finger 10 nm too narrow for a contact is refused} -body {
    layout::build [changed $inverter XMN w 290] {}
} -returnCodes error -result {layout: XMN has fingers of 0.290 um, narrower than a contact needs (0.300 um)}

test layout-narrowest {a finger just wide enough for a contact is drawn} -body {
    layout::build [changed $inverter XMN w 300] {}
} -result 2400

test layout-pocket-pmos-wide {an lv PMOS finger 10 nm wider than the VDDL NWell allows is refused} -body {
    layout::build [changed $shifter XMPI w 1310 ng 1] {}
} -returnCodes error -result {layout: XMPI has fingers of 1.310 um, wider than the lv pocket of 1.300 um}

test layout-pocket-pmos-widest {an lv PMOS finger as wide as the VDDL NWell allows is drawn} -body {
    expr {[layout::build [changed $shifter XMPI w 1300 ng 1] {}] > 0}
} -result 1

test layout-pocket-nmos-wide {lv NMOS so wide that the guard ring nears the VDDH NWell are refused} -body {
    layout::build [changed $shifter XMNI w 3220] {}
} -returnCodes error -match glob -result {layout: the pocket's guard ring would reach * um, closer to the VDDH NWell than NW.f allows*}

test layout-device-too-long {a device whose fingers need more than the widest cell is refused} -body {
    layout::build [changed $inverter XMN l 2000 ng 21 w 21000] {}
} -returnCodes error -match glob -result {layout: XMN needs 50.400 um for its fingers at l = 2.000 um, more than the widest cell of 48.000 um*}

test layout-cell-too-wide {a cell past the widest, though each device fits, is refused} -body {
    layout::build [changed $inverter XMN l 2000 ng 20 w 20000] {}
} -returnCodes error -result {layout: the cell would be 49.440 um wide, more than the widest cell of 48.000 um}

test layout-cell-widest {a cell under the widest is drawn} -body {
    layout::build [changed $inverter XMN l 2000 ng 19 w 19000] {}
} -result 47040

file delete -force {*}[glob -nocomplain -directory $scratch *]
# frames of cells without devices
set frames [file join $cases frame]
set empty [netlist::load [file join $frames empty.spice] case_empty]

proc layers_drawn {} {
    lsort -unique [lmap shape $layout::shapes {lindex $shape 0}]
}

test frame-read {a frame file gives the sites and the ties} -body {
    layout::read_frame [file join $frames three.frame]
} -result {sites 3 ties no}

test frame-default-ties {a frame file that names only the sites keeps the ties} -body {
    layout::read_frame [file join $frames two_tied.frame]
} -result {sites 2 ties yes}

test frame-garbled {a frame file line that is not read is an error} -body {
    layout::read_frame [file join $frames garbled.frame]
} -returnCodes error -match glob -result {layout: *garbled.frame line 2: cannot read 'width 2'}

test frame-zero {a frame of no sites is refused} -body {
    layout::read_frame [file join $frames zero.frame]
} -returnCodes error -match glob -result {layout: *zero.frame line 1: cannot read 'sites 0'}

test frame-missing {a missing frame file is an error} -body {
    layout::read_frame [file join $frames none.frame]
} -returnCodes error -match glob -result {layout: cannot read the frame file *none.frame}

test frame-fill {a frame of three sites without ties draws rails, wells and the VDDL rail only} -body {
    set width [layout::build $empty {} [layout::read_frame [file join $frames three.frame]]]
    list $width [layers_drawn]
} -result {1440 {m1 m3 nwell}}

test frame-devices {a frame file for a cell with devices is refused} -body {
    layout::build $nand {} {sites 3 ties no}
} -returnCodes error -result {layout: a frame file is for a cell without devices, and case_nand has 4}

test frame-tie-area-short {ties on one site leave pSD under pSD.k, which is refused} -body {
    layout::build $empty {} [layout::read_frame [file join $frames one_tied.frame]]
} -returnCodes error -result {layout: a cell 0.480 um wide has 0.1944 um2 of pSD at its substrate tie, less than pSD.k (0.25 um2)}

test frame-tie-area-enough {ties on two sites meet pSD.k} -body {
    set width [layout::build $empty {} [layout::read_frame [file join $frames two_tied.frame]]]
    list $width [expr {"hvpsd" in [layers_drawn]}]
} -result {960 1}

cleanupTests
file delete -force $scratch
