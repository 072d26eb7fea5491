namespace eval netlist {
    namespace upvar ::devices supplies supplies
    variable scale {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6}
}

# a length in nm from a SPICE value in metres (1.9u, 450n, 4.5e-7)
proc netlist::length {text} {
    variable scale
    set value [string tolower $text]
    if {![regexp {^([-+]?[0-9]*\.?[0-9]+(?:e[-+]?[0-9]+)?)(meg|[fpnumk])?m?$} $value -> number suffix]} {
        error "not a length: $text"
    }
    set factor [expr {$suffix eq "" ? 1.0 : [dict get $scale $suffix]}]
    set nm [expr {$number * $factor * 1e9}]
    if {$nm <= 0} {
        error "not a positive length: $text"
    }
    return [expr {int(round($nm))}]
}

# joined lines with their first line numbers, comments dropped
proc netlist::lines {text} {
    set result {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        regsub {;.*} $line {} line
        regsub {\s\$.*} $line {} line
        set line [string trim $line]
        if {$line eq ""} {
            continue
        }
        if {[string index $line 0] eq "+"} {
            if {![llength $result]} {
                error "line $number: continuation with nothing before it"
            }
            lset result end 1 "[lindex $result end 1] [string range $line 1 end]"
            continue
        }
        lappend result [list $number $line]
    }
    return $result
}

# name, ports, spelling and devices of one subcircuit
# SPICE ignores case. Each net keeps one spelling, the supplies their
# upper-case names, and spelling holds each port as the .subckt line writes
# it, for its label.
proc netlist::load {path cell} {
    set found 0
    set inside 0
    set reading 0
    set ports {}
    set spelling {}
    set names {}
    set devices {}
    set seen {}
    set ended 0
    foreach entry [read_lines $path] {
        lassign $entry number line
        set where "netlist: $path line $number"
        if {$ended} {
            error "$where: '$line' after .end"
        }
        regexp {^\S+} $line head
        set head [string tolower $head]
        if {$head in {.lib .include}} {
            if {$reading} {
                error "$where: $head inside the subcircuit $cell"
            }
            continue
        }
        if {[catch {llength $line} count]} {
            error "$where: cannot split '$line'"
        }
        if {$head eq ".end"} {
            if {$inside} {
                error "$where: .end inside a subcircuit"
            }
            set ended 1
            continue
        }
        if {$head eq ".subckt"} {
            if {$inside} {
                error "$where: .subckt inside .subckt"
            }
            set inside 1
            set reading 0
            if {[string equal -nocase [lindex $line 1] $cell]} {
                if {$found} {
                    error "$where: a second subcircuit $cell"
                }
                set reading 1
                set found 1
                lassign [subcircuit $where $line $cell names] ports spelling
            }
            continue
        }
        if {$head eq ".param" && (!$inside || $reading)} {
            error "$where: $line: [unread]"
        }
        if {$head eq ".ends"} {
            if {!$inside} {
                error "$where: .ends with no .subckt"
            }
            set inside 0
            set reading 0
            continue
        }
        if {!$inside} {
            error "$where: '$line' outside a subcircuit"
        }
        if {!$reading} {
            continue
        }
        set device [device $where $line names]
        set name [dict get $device name]
        set key [string tolower $name]
        if {[dict exists $seen $key]} {
            lassign [dict get $seen $key] first spelled
            error "$where: device $name is named twice, as $spelled on line $first (SPICE ignores case)"
        }
        dict set seen $key [list $number $name]
        lappend devices $device
    }
    if {$inside} {
        error "netlist: $path ends inside a subcircuit"
    }
    if {!$found} {
        error "netlist: $path has no subcircuit $cell"
    }
    check_nets "netlist: $path" $cell $ports $devices
    check_gates "netlist: $path" $ports $devices
    return [dict create name $cell ports $ports spelling $spelling devices $devices]
}

proc netlist::read_lines {path} {
    if {![file readable $path]} {
        error "netlist: cannot read $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    if {[catch {lines $text} entries]} {
        error "netlist: $path: $entries"
    }
    return $entries
}

# ports of the .subckt line and their spellings
proc netlist::subcircuit {where line cell namesVar} {
    upvar 1 $namesVar names
    if {[llength $line] < 3} {
        error "$where: $cell has no ports"
    }
    plain $where $line
    set ports {}
    set spelling {}
    set first [lsearch -regexp [string tolower $line] {=|^params:$}]
    if {$first >= 0} {
        error "$where: [lrange $line $first end] on the .subckt line: [unread]"
    }
    foreach port [lrange $line 2 end] {
        if {[dict exists $names [string tolower $port]]} {
            error "$where: port $port is listed twice"
        }
        if {[supply_like $port]} {
            error "$where: port $port is named as a supply, but a cell has three supply ports,\
                VDDH, VDDL and VSS"
        }
        set net [net_name names $port]
        lappend ports $net
        dict set spelling $net $port
    }
    return [list $ports $spelling]
}

# a supply name other than the cell's own three
# AVDD or DVSS as well as VDD, and the names of other libraries' rails
proc netlist::supply_like {port} {
    variable supplies
    set name [string tolower $port]
    if {$name in [string tolower $supplies]} {
        return 0
    }
    expr {[regexp {^[a-z]?(vdd|vss|vcc|vee|gnd)} $name] || $name in {vpwr vgnd vpb vnb}}
}

# one device line
proc netlist::device {where line namesVar} {
    upvar 1 $namesVar names
    if {[string index [string tolower [lindex $line 0]] 0] ne "x"} {
        error "$where: only X instances of the kit's MOS devices are read, not '$line'"
    }
    plain $where $line
    set name [lindex $line 0]
    set words [string tolower [lrange $line 1 end]]
    set at [lsearch -exact [lmap word $words {devices::known $word}] 1]
    if {$at < 0} {
        if {[llength $line] < 6} {
            error "$where: a device needs d g s b and a model: '$line'"
        }
        set first [lsearch -glob $words *=*]
        set model [lindex $words [expr {$first < 0 ? "end" : $first - 1}]]
        if {$model eq ""} {
            error "$where: a device needs d g s b and a model: '$line'"
        }
        error "$where: unknown device $model"
    }
    if {$at != 4} {
        error "$where: $name has $at terminals before its model [lindex $words $at],\
            where a MOS device has four (d g s b)"
    }
    lassign $line name d g s b model
    set model [string tolower $model]
    lassign [devices::of_model $model] kind flavour
    set device [dict create name $name model $model kind $kind flavour $flavour ng 1]
    foreach terminal {d g s b} net [list $d $g $s $b] {
        dict set device $terminal [net_name names $net]
    }
    set device [parameters $where $device [lrange $line 6 end]]
    foreach key {w l} {
        if {![dict exists $device $key]} {
            error "$where: $name has no $key"
        }
    }
    if {[dict get $device w] % [dict get $device ng] != 0} {
        error "$where: w of $name does not divide into [dict get $device ng] fingers on the 1 nm grid"
    }
    return $device
}

proc netlist::unread {} {
    return "parameters and expressions are not read; write the value, for example w=0.8u"
}

# refuses {expr} and quoted values
proc netlist::plain {where line} {
    if {[regexp {[^\s{}'"]*(?:\{[^\}]*\}?|'[^']*'?|"[^"]*"?|\})} $line item]} {
        error "$where: $item: [unread]"
    }
}

proc netlist::parameters {where device words} {
    foreach parameter $words {
        if {![regexp {^([A-Za-z_]+)=(\S+)$} $parameter -> key value]} {
            error "$where: cannot read parameter '$parameter'"
        }
        set key [string tolower $key]
        switch -- $key {
            w - l {
                if {[catch {length $value} nm]} {
                    error "$where: $nm"
                }
                dict set device $key $nm
            }
            ng {
                if {![string is integer -strict $value] || $value < 1} {
                    error "$where: ng must be a whole number, not $value"
                }
                dict set device ng $value
            }
            m {
                if {$value ne "1"} {
                    error "$where: m=$value is not drawn, use ng"
                }
            }
            ad - as - pd - ps - nrd - nrs - sa - sb - sd {
                if {![regexp -nocase {^[-+]?[0-9]*\.?[0-9]+(e[-+]?[0-9]+)?[a-z]*$} $value]} {
                    error "$where: $key=$value is no number"
                }
            }
            default {
                error "$where: unknown parameter $key"
            }
        }
    }
    return $device
}

# one spelling per net, whatever the case it is written in
proc netlist::net_name {namesVar net} {
    variable supplies
    upvar 1 $namesVar names
    set key [string tolower $net]
    if {![dict exists $names $key]} {
        set index [lsearch -exact [string tolower $supplies] $key]
        dict set names $key [expr {$index >= 0 ? [lindex $supplies $index] : $net}]
    }
    return [dict get $names $key]
}

# supply ports, and internal nets that are driven and lead somewhere
# The node inside a series stack does both. A net on sources and bodies
# alone is a supply that is no port, so those devices float.
proc netlist::check_nets {where cell ports devices} {
    variable supplies
    foreach supply $supplies {
        if {$supply ni $ports} {
            error "$where: $cell has no port $supply, and every cell carries the VDDH, VDDL and VSS rails"
        }
    }
    set gates {}
    set terminals {}
    set bodies {}
    foreach device $devices {
        set name [dict get $device name]
        dict lappend gates [dict get $device g] $name
        dict lappend bodies [dict get $device b] $name
        foreach terminal {d s} {
            dict lappend terminals [dict get $device $terminal] [list $name [dict get $device kind] $terminal]
        }
    }
    set nets [lsort -unique [concat [dict keys $gates] [dict keys $terminals] [dict keys $bodies]]]
    foreach net $nets {
        if {$net in $ports} {
            continue
        }
        set driven [expr {[dict exists $gates $net] ? [dict get $gates $net] : {}}]
        set touched [expr {[dict exists $terminals $net] ? [dict get $terminals $net] : {}}]
        set drains [lsearch -all -inline -index 2 $touched d]
        if {![llength $driven] && ![llength $drains]} {
            set wells [expr {[dict exists $bodies $net] ? [dict get $bodies $net] : {}}]
            set names [lsort -unique [concat [lmap entry $touched {lindex $entry 0}] $wells]]
            error "$where: net $net touches only sources and bodies ([join $names {, }]) and is no port\
                of $cell, so nothing supplies it"
        }
        if {![llength $touched]} {
            error "$where: net $net drives the gate of [join $driven {, }] but no device drives it\
                and it is no port of $cell"
        }
        if {[llength $driven]} {
            continue
        }
        set kinds [lsort -unique [lmap entry $touched {lindex $entry 1}]]
        if {[llength $kinds] > 1} {
            error "$where: net $net joins NMOS and PMOS diffusion but drives no gate and is no port\
                of $cell, so it is an output that goes nowhere"
        }
        if {[llength $touched] == 1} {
            error "$where: net $net ends on the drain of [lindex $touched 0 0]\
                and leads nowhere, for it drives no gate and is no port of $cell"
        }
    }
}

# thin-oxide gates kept off VDDH
# A net that hv devices alone drive can swing to VDDH. A net that an lv
# device drives as well, as in the down-shifter's cross-coupled pair, and
# every port are taken as lv.
proc netlist::check_gates {where ports devices} {
    set drivers {}
    foreach device $devices {
        foreach terminal {d s} {
            dict lappend drivers [dict get $device $terminal] [dict get $device name] [dict get $device flavour]
        }
    }
    foreach device $devices {
        if {[dict get $device flavour] ne "lv"} {
            continue
        }
        set name [dict get $device name]
        set gate [dict get $device g]
        if {$gate eq "VDDH"} {
            error "$where: the gate of lv device $name is on VDDH, which no thin-oxide gate may see"
        }
        if {$gate in $ports} {
            continue
        }
        set flavours [dict values [dict get $drivers $gate]]
        if {"lv" ni $flavours} {
            set names [lsort -unique [dict keys [dict get $drivers $gate]]]
            error "$where: the gate of lv device $name is on net $gate, which only hv devices drive\
                ([join $names {, }]), so it can see VDDH"
        }
    }
}
