namespace eval netlist {
    variable kinds {
        sg13_lv_nmos {n lv}
        sg13_lv_pmos {p lv}
        sg13_hv_nmos {n hv}
        sg13_hv_pmos {p hv}
    }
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
        set semicolon [string first ";" $line]
        if {$semicolon >= 0} {
            set line [string trim [string range $line 0 [expr {$semicolon - 1}]]]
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

# a dict: name, ports, devices (each a dict of name kind flavour d g s b w l ng)
proc netlist::load {path cell} {
    variable kinds
    if {![file readable $path]} {
        error "netlist: cannot read $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set found 0
    set inside 0
    set reading 0
    set ports {}
    set devices {}
    if {[catch {lines $text} entries]} {
        error "netlist: $path: $entries"
    }
    foreach entry $entries {
        lassign $entry number line
        set where "netlist: $path line $number"
        if {[catch {llength $line} count]} {
            error "$where: cannot split '$line'"
        }
        set head [string tolower [lindex $line 0]]
        if {$head eq ".subckt"} {
            if {$inside} {
                error "$where: .subckt inside .subckt"
            }
            set inside 1
            set reading 0
            if {[lindex $line 1] eq $cell} {
                if {$found} {
                    error "$where: a second subcircuit $cell"
                }
                set reading 1
                set found 1
                set ports [lrange $line 2 end]
                if {![llength $ports]} {
                    error "$where: $cell has no ports"
                }
            }
            continue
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
        if {[string index $head 0] ne "x"} {
            error "$where: only X instances of the kit's MOS devices are read, not '$line'"
        }
        if {$count < 6} {
            error "$where: a device needs d g s b and a model: '$line'"
        }
        lassign $line name d g s b model
        if {![dict exists $kinds $model]} {
            error "$where: unknown device $model"
        }
        lassign [dict get $kinds $model] kind flavour
        set device [dict create name $name model $model kind $kind flavour $flavour \
            d $d g $g s $s b $b ng 1]
        foreach parameter [lrange $line 6 end] {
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
                default {
                    error "$where: unknown parameter $key"
                }
            }
        }
        foreach key {w l} {
            if {![dict exists $device $key]} {
                error "$where: $name has no $key"
            }
        }
        if {[dict get $device w] % [dict get $device ng] != 0} {
            error "$where: w of $name does not divide into [dict get $device ng] fingers on the 1 nm grid"
        }
        lappend devices $device
    }
    if {$inside} {
        error "netlist: $path ends inside a subcircuit"
    }
    if {!$found} {
        error "netlist: $path has no subcircuit $cell"
    }
    return [dict create name $cell ports $ports devices $devices]
}
