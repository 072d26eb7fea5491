# ports and MOS devices of one subcircuit in a netlist text, as both the
# schematics and Magic's extraction write them

namespace eval subcircuit {}

# returns a dict with ports and devices, each device a list
# {name model drain gate source bulk}
proc subcircuit::read {text cell} {
    set ports {}
    set devices {}
    set inside 0
    foreach line [split [string map [list "\n+" " "] $text] \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 0 || [string index [lindex $words 0] 0] eq "*"} {
            continue
        }
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt" && [lindex $words 1] eq $cell} {
            set ports [lrange $words 2 end]
            set inside 1
            continue
        }
        if {!$inside} {
            continue
        }
        if {$first eq ".ends"} {
            set inside 2
            break
        }
        if {[string index $first 0] in {x m} && [regexp {^sg13_(lv|hv)_(nmos|pmos)$} [lindex $words 5]]} {
            lappend devices [lrange $words 0 5]
        } elseif {[string index $first 0] in {x m}} {
            error "subcircuit: $cell holds a device that is not a MOS of the kit: $line"
        }
    }
    if {$inside != 2} {
        error "subcircuit: no whole subcircuit $cell in the netlist"
    }
    if {[llength $devices] == 0} {
        error "subcircuit: $cell has no MOS device"
    }
    return [dict create ports $ports devices $devices]
}

# internal nets on the gate of any device
proc subcircuit::gates {found} {
    set gates {}
    foreach device [dict get $found devices] {
        set gate [lindex $device 2]
        if {$gate ni [dict get $found ports] && $gate ni $gates} {
            lappend gates $gate
        }
    }
    return [lsort $gates]
}

# the node of a bench that each port takes, from a dict of port to node
proc subcircuit::nodes {ports wired} {
    set nodes {}
    foreach port $ports {
        if {![dict exists $wired $port]} {
            error "subcircuit: no node for port $port"
        }
        lappend nodes [dict get $wired $port]
    }
    return $nodes
}
