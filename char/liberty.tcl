# the Liberty file of one corner from the characteriser's results
# usage: tclsh char/liberty.tcl CORNER OUTPUT CELL ...

source [file join [file dirname [file normalize [info script]]] char.tcl]

namespace eval liberty {
    variable indent "  "
}

proc liberty::number {value} {
    if {![string is double -strict $value]} {
        error "liberty: not a number: $value"
    }
    set text [format %.6g $value]
    if {$text eq "-0"} {
        set text 0
    }
    return $text
}

proc liberty::list_text {values} {
    set words {}
    foreach value $values {
        lappend words [number $value]
    }
    return "\"[join $words {, }]\""
}

# width and height of a macro in a LEF file, in um
proc liberty::lef_size {path} {
    set text [bench::read_file $path]
    if {![regexp {\n\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;} $text -> width height]} {
        error "liberty: $path has no SIZE"
    }
    return [list $width $height]
}

proc liberty::table {lines depth group template index_1 index_2 values} {
    variable indent
    set pad [string repeat $indent $depth]
    set count [llength $index_2]
    if {[llength $values] != [llength $index_1] * $count} {
        error "liberty: $group has [llength $values] values for a [llength $index_1] by $count table"
    }
    lappend lines "$pad$group ($template) \{" \
        "$pad${indent}index_1 ([list_text $index_1]);" \
        "$pad${indent}index_2 ([list_text $index_2]);" \
        "$pad${indent}values ( \\"
    set rows {}
    for {set row 0} {$row < [llength $index_1]} {incr row} {
        lappend rows "$pad$indent$indent[list_text [lrange $values [expr {$row * $count}] [expr {$row * $count + $count - 1}]]]"
    }
    lappend lines "[join $rows ", \\\n"] \\" "$pad$indent);" "$pad\}"
    return $lines
}

# a when condition of Liberty for a dict of pin levels
proc liberty::when {vector} {
    set terms {}
    foreach {pin level} $vector {
        lappend terms [expr {$level ? $pin : "!$pin"}]
    }
    return [join $terms &]
}

# the supplies whose current the cell's internal energy and leakage count
proc liberty::rails {cell} {
    set rails {}
    foreach {pin supply} [dict get [char::cell $cell] pins] {
        if {$supply ni $rails} {
            lappend rails $supply
        }
    }
    return [lsort $rails]
}

proc liberty::cell_text {cell corner} {
    variable indent
    set description [char::cell $cell]
    set size [lef_size [file join $char::root build lef $cell.lef]]
    set area [expr {[lindex $size 0] * [lindex $size 1]}]
    set lines [list "${indent}cell ($cell) \{" "$indent${indent}area : [number $area];"]
    set inputs [char::inputs $cell]
    set rails [rails $cell]
    set enable [expr {[dict exists $description enable] ? [dict get $description enable] : ""}]
    set pad "$indent$indent"

    if {[llength $inputs] == 0} {
        lappend lines "${pad}dont_touch : true;" "${pad}dont_use : true;"
    }
    if {[dict exists $description filler] && [dict get $description filler]} {
        lappend lines "${pad}is_filler_cell : true;"
    }
    if {[dict exists $description shifter]} {
        lassign [dict get $description shifter] type input output
        lappend lines "${pad}is_level_shifter : true;" "${pad}level_shifter_type : $type;" \
            "${pad}input_voltage_range ([join [lmap value $input {number $value}] {, }]);" \
            "${pad}output_voltage_range ([join [lmap value $output {number $value}] {, }]);"
    }
    if {[dict exists $description enable]} {
        lappend lines "${pad}is_isolation_cell : true;"
    }

    # leakage
    if {[llength $inputs]} {
        set states [dict get [char::result $corner $cell states] states]
        set total 0.0
        set entries {}
        foreach state $states {
            lassign $state vector high low
            set watts [dict create VDDH $high VDDL $low]
            set sum 0.0
            foreach rail $rails {
                set sum [expr {$sum + [dict get $watts $rail]}]
                lappend entries [list [when $vector] $rail [dict get $watts $rail]]
            }
            set total [expr {$total + $sum}]
        }
        lappend lines "${pad}cell_leakage_power : [number [expr {$total / [llength $states] * 1e12}]];"
        foreach entry $entries {
            lassign $entry condition rail watts
            lappend lines "${pad}leakage_power () \{" "$pad${indent}when : \"$condition\";" \
                "$pad${indent}related_pg_pin : $rail;" "$pad${indent}value : [number [expr {$watts * 1e12}]];" "$pad\}"
        }
    }

    # supplies
    foreach {rail type} {VDDH primary_power VDDL primary_power VSS primary_ground} {
        lappend lines "${pad}pg_pin ($rail) \{" "$pad${indent}pg_type : $type;" "$pad${indent}voltage_name : $rail;"
        if {$rail eq "VDDH"} {
            lappend lines "$pad${indent}std_cell_main_rail : true;"
        }
        lappend lines "$pad\}"
    }

    # inputs
    set arcs {}
    foreach pin $inputs {
        set result [char::result $corner $cell $pin]
        dict set arcs $pin $result
        set capacitance [dict get $result tables capacitance]
        set rise [dict get $capacitance rise]
        set fall [dict get $capacitance fall]
        lappend lines "${pad}pin ($pin) \{" "$pad${indent}direction : input;" \
            "$pad${indent}related_power_pin : [char::supply $cell $pin];" \
            "$pad${indent}related_ground_pin : VSS;" \
            "$pad${indent}capacitance : [number [expr {($rise + $fall) / 2}]];" \
            "$pad${indent}rise_capacitance : [number $rise];" \
            "$pad${indent}fall_capacitance : [number $fall];"
        if {[dict exists $description shifter] && $pin ne $enable} {
            lappend lines "$pad${indent}level_shifter_data_pin : true;"
        }
        if {$enable ne ""} {
            if {$pin eq $enable} {
                lappend lines "$pad${indent}isolation_cell_enable_pin : true;"
                if {[dict exists $description shifter]} {
                    lappend lines "$pad${indent}level_shifter_enable_pin : true;"
                }
            } else {
                lappend lines "$pad${indent}isolation_cell_data_pin : true;"
            }
        }
        lappend lines "$pad\}"
    }

    # output
    if {[llength $inputs]} {
        set output [dict get $description output]
        set deep "$pad$indent$indent"
        lappend lines "${pad}pin ($output) \{" "$pad${indent}direction : output;" \
            "$pad${indent}function : \"[dict get $description function]\";" \
            "$pad${indent}related_power_pin : [char::supply $cell $output];" \
            "$pad${indent}related_ground_pin : VSS;" \
            "$pad${indent}max_capacitance : [number [lindex $char::loads end]];" \
            "$pad${indent}max_transition : [number [lindex $char::transitions end]];"
        dict for {pin result} $arcs {
            set tables [dict get $result tables]
            lappend lines "$pad${indent}timing () \{" "${deep}related_pin : \"$pin\";" \
                "${deep}timing_sense : [dict get $result sense];" "${deep}timing_type : combinational;"
            foreach {group kind direction} {cell_rise delay rise rise_transition slew rise cell_fall delay fall fall_transition slew fall} {
                set lines [table $lines 4 $group delay_template $char::transitions $char::loads \
                    [dict get $tables $kind $direction]]
            }
            lappend lines "$pad$indent\}"
            foreach rail $rails {
                set kind energy_[string tolower $rail]
                lappend lines "$pad${indent}internal_power () \{" "${deep}related_pin : \"$pin\";" \
                    "${deep}related_pg_pin : $rail;"
                foreach {group direction} {rise_power rise fall_power fall} {
                    set lines [table $lines 4 $group energy_template $char::transitions $char::loads \
                        [dict get $tables $kind $direction]]
                }
                lappend lines "$pad$indent\}"
            }
        }
        lappend lines "$pad\}"
    }
    lappend lines "$indent\}"
    return $lines
}

proc liberty::library {corner_name cells} {
    variable indent
    set corner [char::corner $corner_name]
    set name mishift_$corner_name
    set vdd [dict get $corner vdd]
    set lines [list \
        "/* generated by char/liberty.tcl from the characteriser's ngspice runs on build/extracted; do not edit */" \
        "library ($name) \{" \
        "${indent}delay_model : table_lookup;" \
        "${indent}time_unit : \"1ns\";" \
        "${indent}voltage_unit : \"1V\";" \
        "${indent}current_unit : \"1uA\";" \
        "${indent}capacitive_load_unit (1, pf);" \
        "${indent}leakage_power_unit : \"1pW\";" \
        "${indent}pulling_resistance_unit : \"1kohm\";" \
        "${indent}input_threshold_pct_rise : 50;" \
        "${indent}input_threshold_pct_fall : 50;" \
        "${indent}output_threshold_pct_rise : 50;" \
        "${indent}output_threshold_pct_fall : 50;" \
        "${indent}slew_lower_threshold_pct_rise : $char::low_pct;" \
        "${indent}slew_lower_threshold_pct_fall : $char::low_pct;" \
        "${indent}slew_upper_threshold_pct_rise : $char::high_pct;" \
        "${indent}slew_upper_threshold_pct_fall : $char::high_pct;" \
        "${indent}slew_derate_from_library : 1;" \
        "${indent}default_max_transition : [number [lindex $char::transitions end]];" \
        "${indent}nom_process : 1;" \
        "${indent}nom_temperature : [number [dict get $corner temp]];" \
        "${indent}nom_voltage : [number $vdd];" \
        "${indent}voltage_map (VDDH, [number $vdd]);" \
        "${indent}voltage_map (VDDL, [number [dict get $corner vddl]]);" \
        "${indent}voltage_map (VSS, 0);" \
        "${indent}operating_conditions ($corner_name) \{" \
        "$indent${indent}process : 1;" \
        "$indent${indent}temperature : [number [dict get $corner temp]];" \
        "$indent${indent}voltage : [number $vdd];" \
        "$indent\}" \
        "${indent}default_operating_conditions : $corner_name;" \
        "${indent}lu_table_template (delay_template) \{" \
        "$indent${indent}variable_1 : input_net_transition;" \
        "$indent${indent}variable_2 : total_output_net_capacitance;" \
        "$indent${indent}index_1 ([list_text $char::transitions]);" \
        "$indent${indent}index_2 ([list_text $char::loads]);" \
        "$indent\}" \
        "${indent}power_lut_template (energy_template) \{" \
        "$indent${indent}variable_1 : input_transition_time;" \
        "$indent${indent}variable_2 : total_output_net_capacitance;" \
        "$indent${indent}index_1 ([list_text $char::transitions]);" \
        "$indent${indent}index_2 ([list_text $char::loads]);" \
        "$indent\}"]
    foreach cell $cells {
        lappend lines {*}[cell_text $cell $corner_name]
    }
    lappend lines "\}"
    return [join $lines \n]\n
}

proc liberty::main {arguments} {
    if {[llength $arguments] < 3} {
        error "usage: char/liberty.tcl CORNER OUTPUT CELL ..."
    }
    lassign $arguments corner output
    bench::write_file $output [library $corner [lrange $arguments 2 end]]
}

if {[info exists argv0] && [file tail $argv0] eq "liberty.tcl"} {
    if {[catch {liberty::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
