source [file join [file dirname [file normalize [info script]]] common.tcl]

rules::load $kit_rules

test netlist-read {a schematic reads into devices with w, l and ng in nm} -body {
    set cell [netlist::load [file join $cases inverter.spice] case_inverter]
    list [dict get $cell ports] [lmap device [dict get $cell devices] {
        dict with device { list $name $model $d $g $s $b $w $l $ng }
    }]
} -result {{A Y VDDH VDDL VSS} {{XMN sg13_hv_nmos Y A VSS VSS 1000 450 1} {XMP sg13_hv_pmos Y A VDDH VDDH 1500 450 1}}}

test netlist-garbled-value {a garbled value is refused with its line} -body {
    netlist::load [file join $cases garbled.spice] case_garbled
} -returnCodes error -match glob -result {netlist: *garbled.spice line 3: not a length: 1.5q}

test netlist-short-line {a device line without its terminals is refused} -body {
    netlist::load [file join $cases short_line.spice] case_short
} -returnCodes error -match glob -result {netlist: *short_line.spice line 2: a device needs d g s b and a model*}

test netlist-unknown-device {a device the kit does not have is refused} -body {
    netlist::load [file join $cases unknown_device.spice] case_unknown
} -returnCodes error -match glob -result {netlist: *unknown_device.spice line 2: unknown device nokit_nmos}

test netlist-missing-cell {a file without the cell is refused} -body {
    netlist::load [file join $cases inverter.spice] case_other
} -returnCodes error -match glob -result {netlist: *inverter.spice has no subcircuit case_other}

test netlist-too-wide {an hv NMOS finger 10 nm wider than its band is refused} -body {
    layout::build [netlist::load [file join $cases too_wide.spice] case_too_wide] {}
} -returnCodes error -match glob -result {layout: XMN has fingers of 3.430 um, wider than the hv NMOS band of 3.420 um}

test netlist-widest {fingers as wide as both bands are drawn} -body {
    layout::build [netlist::load [file join $cases widest.spice] case_widest] {}
} -result 2400

test netlist-case {names are read whatever their case, supplies in upper case} -body {
    set cell [netlist::load [file join $cases mixed_case.spice] case_mixed]
    list [dict get $cell ports] [lmap device [dict get $cell devices] {
        dict with device { list $name $model $d $g $s $b }
    }]
} -result {{A Y VDDH VDDL VSS} {{XMN sg13_hv_nmos Y A VSS VSS} {XMP sg13_hv_pmos Y A VDDH VDDH}}}

test netlist-port-spelling {a supply port written in lower case keeps that spelling for its label} -body {
    set cell [netlist::load [file join $cases corpus case_lower_vss.spice] case_lower_vss]
    list [dict get $cell ports] [dict get $cell spelling VSS] [lsort -unique [lmap device [dict get $cell devices] {dict get $device s}]]
} -result {{A Y VDDH VDDL VSS} vss {VDDH VSS}}

test netlist-no-output {an output left off the .subckt line is refused with its name} -body {
    netlist::load [file join $cases no_port_y.spice] case_no_y
} -returnCodes error -match glob -result {netlist: *no_port_y.spice: net Y joins NMOS and PMOS diffusion but drives no gate and is no port of case_no_y*}

test netlist-no-input {an input left off the .subckt line is refused with its name} -body {
    netlist::load [file join $cases no_port_a.spice] case_no_a
} -returnCodes error -match glob -result {netlist: *no_port_a.spice: net A drives the gate of XMN, XMP but no device drives it*}

test netlist-dangling {a drain that leads nowhere is refused} -body {
    netlist::load [file join $cases dangling.spice] case_dangling
} -returnCodes error -match glob -result {netlist: *dangling.spice: net n1 ends on the drain of XMN2 and leads nowhere*}

test netlist-series-node {the node inside a series stack is legal} -body {
    set cell [netlist::load [file join $cases nand.spice] case_nand]
    llength [dict get $cell devices]
} -result 4

test netlist-no-supply-port {a cell without one of the three supply ports is refused} -body {
    netlist::load [file join $cases no_vddl_port.spice] case_no_vddl
} -returnCodes error -match glob -result {netlist: *no_vddl_port.spice: case_no_vddl has no port VDDL, *}

test netlist-port-twice {a port listed twice, in any case, is refused} -body {
    netlist::load [file join $cases port_twice.spice] case_port_twice
} -returnCodes error -match glob -result {netlist: *port_twice.spice line 1: port y is listed twice}

proc read_case {file cell} {
    global cases
    set netlist [netlist::load [file join $cases $file] $cell]
    list [dict get $netlist ports] [lmap device [dict get $netlist devices] {
        dict with device { list $name $model $d $g $s $b $w $l $ng }
    }]
}

test netlist-exported {an xschem export of an inverter reads as the plain netlist does} -body {
    read_case exported_inverter.spice case_exported
} -result {{A Y VDDH VDDL VSS} {{XM1 sg13_hv_nmos Y A VSS VSS 1000 450 1} {XM2 sg13_hv_pmos Y A VDDH VDDH 1500 450 1}}}

test netlist-end {a .end after the subcircuits is read} -body {
    llength [lindex [read_case end_card.spice case_end] 1]
} -result 2

test netlist-after-end {a line after .end is refused} -body {
    netlist::load [file join $cases after_end.spice] case_after_end
} -returnCodes error -match glob -result {netlist: *after_end.spice line 7: 'XMN2 Y A VSS VSS *' after .end}

test netlist-end-inside {a .end inside the subcircuit is refused} -body {
    netlist::load [file join $cases end_inside.spice] case_end_inside
} -returnCodes error -match glob -result {netlist: *end_inside.spice line 5: .end inside a subcircuit}

test netlist-dollar {a $ after white space starts a comment, a $ inside a name does not} -body {
    read_case dollar_comment.spice case_dollar
} -result {{A B Y VDDH VDDL VSS} {{XMN1 sg13_hv_nmos Y A {n$1} VSS 1000 450 1} {XMN2 sg13_hv_nmos {n$1} B VSS VSS 1000 450 1} {XMP1 sg13_hv_pmos Y A VDDH VDDH 1000 450 1} {XMP2 sg13_hv_pmos Y B VDDH VDDH 1000 450 1}}}

test netlist-lib {.lib and .include outside the subcircuit are passed over} -body {
    llength [lindex [read_case lib_include.spice case_lib] 1]
} -result 2

test netlist-lib-inside {a .lib inside the subcircuit is refused} -body {
    netlist::load [file join $cases lib_inside.spice] case_lib_inside
} -returnCodes error -match glob -result {netlist: *lib_inside.spice line 3: .lib inside the subcircuit case_lib_inside}

test netlist-diffusion {diffusion and stress parameters are read and not used} -body {
    read_case diffusion.spice case_diffusion
} -result {{A Y VDDH VDDL VSS} {{XMN sg13_hv_nmos Y A VSS VSS 1000 450 1} {XMP sg13_hv_pmos Y A VDDH VDDH 1500 450 1}}}

test netlist-diffusion-garbled {a diffusion parameter that is no number is refused} -body {
    netlist::load [file join $cases diffusion_garbled.spice] case_diffusion_garbled
} -returnCodes error -match glob -result {netlist: *diffusion_garbled.spice line 2: as=wide is no number}

test netlist-subckt-parameter {a parameter on the .subckt line is refused as one} -body {
    netlist::load [file join $cases subckt_param.spice] case_subckt_param
} -returnCodes error -match glob -result {netlist: *subckt_param.spice line 2: wn=0.8u on the .subckt line: parameters and expressions are not read; write the value, for example w=0.8u}

test netlist-subckt-params {params: on the .subckt line is refused} -body {
    netlist::load [file join $cases subckt_params.spice] case_subckt_params
} -returnCodes error -match glob -result {netlist: *subckt_params.spice line 1: PARAMS: wn=0.8u wp=1.5u on the .subckt line: parameters and expressions are not read*}

test netlist-param-line {a .param line is refused} -body {
    netlist::load [file join $cases param_line.spice] case_param_line
} -returnCodes error -match glob -result {netlist: *param_line.spice line 1: .param wn=0.8u: parameters and expressions are not read*}

test netlist-brace-value {a value in braces is refused} -body {
    netlist::load [file join $cases brace_value.spice] case_brace
} -returnCodes error -match glob -result {netlist: *brace_value.spice line 2: w={wn}: parameters and expressions are not read; write the value, for example w=0.8u}

test netlist-quoted-value {a quoted value is refused} -body {
    netlist::load [file join $cases quoted_value.spice] case_quoted
} -returnCodes error -match glob -result {netlist: *quoted_value.spice line 3: w='1.5 \* wn': parameters and expressions are not read*}

test netlist-parameters-elsewhere {parameters in a subcircuit that is not read are passed over} -body {
    llength [lindex [read_case param_other.spice case_param_other] 1]
} -result 2

test netlist-five-pins {a device with five terminals is refused with the count} -body {
    netlist::load [file join $cases five_pins.spice] case_five_pins
} -returnCodes error -match glob -result {netlist: *five_pins.spice line 3: XMN has 5 terminals before its model sg13_hv_nmos, where a MOS device has four (d g s b)}

test netlist-three-pins {a device with three terminals is refused with the count} -body {
    netlist::load [file join $cases three_pins.spice] case_three_pins
} -returnCodes error -match glob -result {netlist: *three_pins.spice line 3: XMN has 3 terminals before its model sg13_hv_nmos, where*}

test netlist-five-pins-unknown {the model of an unknown device is the word before its parameters} -body {
    netlist::load [file join $cases five_pins_unknown.spice] case_five_unknown
} -returnCodes error -match glob -result {netlist: *five_pins_unknown.spice line 3: unknown device nokit_nmos}

test netlist-name-twice {two devices whose names differ only in case are refused} -body {
    netlist::load [file join $cases name_twice.spice] case_name_twice
} -returnCodes error -match glob -result {netlist: *name_twice.spice line 4: device xmn1 is named twice, as XMN1 on line 3 (SPICE ignores case)}

test netlist-name-near {devices whose names differ in one character are read} -body {
    lmap device [lindex [read_case name_near.spice case_name_near] 1] {lindex $device 0}
} -result {XMN1 xmn11 XMP1 XMP2}

test netlist-port-vdd {a port named VDD is refused, naming the three supply ports} -body {
    netlist::load [file join $cases port_vdd.spice] case_port_vdd
} -returnCodes error -match glob -result {netlist: *port_vdd.spice line 2: port VDD is named as a supply, but a cell has three supply ports, VDDH, VDDL and VSS}

test netlist-port-vddh1 {a port named VDDH1 beside VDDH is refused} -body {
    netlist::load [file join $cases port_vddh1.spice] case_port_vddh1
} -returnCodes error -match glob -result {netlist: *port_vddh1.spice line 2: port VDDH1 is named as a supply*}

# the VDD case with its extra port renamed
proc port_named {name} {
    global cases
    set handle [open [file join $cases port_vdd.spice]]
    set text [string map [list " VDD " " $name "] [read $handle]]
    close $handle
    set path [makeFile $text port_$name.spice]
    if {![catch {netlist::load $path case_port_vdd} message]} {
        return read
    }
    if {[string match "*port $name is named as a supply*" $message]} {
        return refused
    }
    return $message
}

test netlist-supply-names {supply names of other libraries and with one leading letter are refused} -body {
    lmap name {vdd VDDHX vddl2 AVDD dvss Vss1 GND agnd VCC VEE VPWR vgnd VPB vnb} {port_named $name}
} -result {refused refused refused refused refused refused refused refused refused refused refused refused refused refused}

test netlist-signal-names {names a step away from a supply's are signals} -body {
    lmap name {VD VDH ABVDD VPWR1 NVB EN_VDD} {port_named $name}
} -result {read read read read read read}

test netlist-source-only {a net on sources alone that is no port is refused with its name} -body {
    netlist::load [file join $cases source_only.spice] case_source_only
} -returnCodes error -match glob -result {netlist: *source_only.spice: net VDD touches only sources and bodies (XMP1, XMP2) and is no port of case_source_only, so nothing supplies it}

test netlist-sources-and-drain {a net on two sources and a drain is legal} -body {
    llength [lindex [read_case sources_and_drain.spice case_sources_drain] 1]
} -result 6

test netlist-body-only {a body on a net of its own is refused} -body {
    netlist::load [file join $cases body_only.spice] case_body_only
} -returnCodes error -match glob -result {netlist: *body_only.spice: net nw touches only sources and bodies (XMP) and is no port*}

test netlist-lv-gate-hv-net {an lv gate on a net that only hv devices drive is refused with its device} -body {
    netlist::load [file join $cases lv_gate_hv_net.spice] case_lv_gate_hv
} -returnCodes error -match glob -result {netlist: *lv_gate_hv_net.spice: the gate of lv device XMPO is on net x, which only hv devices drive (XMNA, XMPA), so it can see VDDH}

test netlist-lv-gate-vddh {an lv gate on VDDH is refused} -body {
    netlist::load [file join $cases lv_gate_vddh.spice] case_lv_gate_vddh
} -returnCodes error -match glob -result {netlist: *lv_gate_vddh.spice: the gate of lv device XMNL is on VDDH, which no thin-oxide gate may see}

test netlist-lv-gate-mixed {an lv gate on a net that an hv and an lv device drive is legal} -body {
    llength [lindex [read_case lv_gate_mixed.spice case_lv_gate_mixed] 1]
} -result 4

test netlist-lv-gate-rails {lv gates on a port, VDDL and VSS are legal} -body {
    llength [lindex [read_case lv_gate_rails.spice case_lv_gate_rails] 1]
} -result 4

test netlist-magic-no-output {Magic exits non-zero on an output left off the ports and leaves no view} -body {
    lassign [synthesise case_no_y [list MISHIFT_NETLIST [file join $cases no_port_y.spice]]] code output out
    list $code [regexp {mishift: netlist: .*net Y joins NMOS and PMOS diffusion} $output] [views_left $out case_no_y]
} -result {1 1 {}}

test netlist-magic-no-unit {a length without a unit stops the run at once, naming the device} -body {
    lassign [synthesise case_no_unit [list MISHIFT_NETLIST [file join $cases no_unit.spice]]] code output out
    list $code [regexp {mishift: layout: XMP needs \S+ um for its fingers at l = 450000.000 um, more than the widest cell} $output] \
        [views_left $out case_no_unit]
} -result {1 1 {}}

test netlist-magic-garbled {Magic exits non-zero on a garbled netlist and leaves no view} -body {
    lassign [synthesise case_garbled [list MISHIFT_NETLIST [file join $cases garbled.spice]]] code output out
    list $code [regexp {mishift: netlist: .*line 3: not a length: 1.5q} $output] [views_left $out case_garbled]
} -result {1 1 {}}

test netlist-magic-unknown {Magic exits non-zero on an unknown device and leaves no view} -body {
    lassign [synthesise case_unknown [list MISHIFT_NETLIST [file join $cases unknown_device.spice]]] code output out
    list $code [regexp {unknown device nokit_nmos} $output] [views_left $out case_unknown]
} -result {1 1 {}}

test netlist-magic-too-wide {Magic exits non-zero on a device wider than its band and leaves no view} -body {
    lassign [synthesise case_too_wide [list MISHIFT_NETLIST [file join $cases too_wide.spice]]] code output out
    list $code [regexp {wider than the hv NMOS band} $output] [views_left $out case_too_wide]
} -result {1 1 {}}

test netlist-magic-exported {Magic draws the xschem export of an inverter} -body {
    lassign [synthesise case_exported [list MISHIFT_NETLIST [file join $cases exported_inverter.spice]]] code output out
    list $code [regexp {mishift: case_exported \S+ um wide, Magic DRC count 0} $output] [views_left $out case_exported]
} -result {0 1 {mag/case_exported.mag magic/case_exported.gds lef/case_exported.lef magic/case_exported.finish}}

test netlist-magic-source-only {Magic exits non-zero on a supply that is no port and leaves no view} -body {
    lassign [synthesise case_source_only [list MISHIFT_NETLIST [file join $cases source_only.spice]]] code output out
    list $code [regexp {mishift: netlist: .*net VDD touches only sources and bodies} $output] [views_left $out case_source_only]
} -result {1 1 {}}

file delete -force {*}[glob -nocomplain -directory $scratch *]
cleanupTests
file delete -force $scratch
