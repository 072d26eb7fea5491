source [file join [file dirname [file normalize [info script]]] common.tcl]

# a copy of the kit's rule file with one rule taken out
proc without_rule {name} {
    global kit_rules
    set handle [open $kit_rules r]
    set text [read $handle]
    close $handle
    set text [regsub "\"$name\":\[^,\]*," $text ""]
    set path [file join [tcltest::temporaryDirectory] without-$name.json]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

test rules-kit {the kit's rule file reads, by the deck's names} -body {
    rules::load $kit_rules
    list [rule NW_b1] [rule Cnt_a] [rule Mn_b]
} -result {1800 160 210}

test rules-garbled {a garbled rule file is refused} -body {
    rules::load [file join $cases rules_garbled.json]
} -returnCodes error -match glob -result {rules: *rules_garbled.json is not valid JSON*}

test rules-missing-file {a missing rule file is refused} -body {
    rules::load [file join $cases no_such_rules.json]
} -returnCodes error -match glob -result {rules: cannot read rule file *}

test rules-missing-key {a rule the file lacks stops the lookup} -body {
    rules::load [without_rule NW_b1]
    rule NW_b1
} -returnCodes error -match glob -result {rules: no rule named NW_b1 in *}

test rules-magic-garbled {Magic exits non-zero on a garbled rule file and leaves no view} -body {
    lassign [synthesise case_inverter [list MISHIFT_RULES [file join $cases rules_garbled.json] \
        MISHIFT_NETLIST [file join $cases inverter.spice]]] code output out
    list $code [regexp {mishift: rules: .*is not valid JSON} $output] [views_left $out case_inverter]
} -result {1 1 {}}

test rules-magic-missing-key {Magic exits non-zero on a missing rule and leaves no view} -body {
    lassign [synthesise case_inverter [list MISHIFT_RULES [without_rule NW_b1] \
        MISHIFT_NETLIST [file join $cases inverter.spice]]] code output out
    list $code [regexp {mishift: rules: no rule named NW_b1} $output] [views_left $out case_inverter]
} -result {1 1 {}}

# a copy of the kit's rule file with one rule set to a value in um
proc with_rule {name value} {
    global kit_rules
    set handle [open $kit_rules r]
    set text [read $handle]
    close $handle
    set text [regsub "\"$name\":\\s*\[0-9.\]+" $text "\"$name\": $value"]
    set path [file join [tcltest::temporaryDirectory] with-$name.json]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

# Magic checks with the kit's own tech file, whatever rule file mishift read
test rules-magic-drc {a drawing in which Magic's DRC finds errors stops and leaves no view} -body {
    rules::load [with_rule M1_b 0.1]
    set loosened [rule M1_b]
    lassign [synthesise lsup_case_a [list MISHIFT_RULES [with_rule M1_b 0.1] \
        MISHIFT_NETLIST [file join $cases corpus lsup_case_a.spice]]] code output out
    list $loosened $code [regexp {mishift: Magic's DRC finds [1-9][0-9]* errors in lsup_case_a: .*M1\.b} $output] \
        [views_left $out lsup_case_a]
} -result {100 1 1 {}}

test rules-magic-good {with the kit's rules the same cell is drawn} -body {
    lassign [synthesise case_inverter [list MISHIFT_NETLIST [file join $cases inverter.spice]]] code output out
    list $code [views_left $out case_inverter]
} -result {0 {mag/case_inverter.mag magic/case_inverter.gds lef/case_inverter.lef magic/case_inverter.finish}}

file delete -force {*}[glob -nocomplain -directory $scratch *]
cleanupTests
file delete -force $scratch
