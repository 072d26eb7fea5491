package require json

namespace eval rules {
    variable values {}
    variable source ""
    variable loads 0
}

proc rules::load {path} {
    variable values
    variable source
    if {![file readable $path]} {
        error "rules: cannot read rule file $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    if {[catch {json::json2dict $text} data]} {
        error "rules: $path is not valid JSON ([string trim $data])"
    }
    if {[catch {dict exists $data drc_rules} found] || !$found} {
        error "rules: $path has no drc_rules object"
    }
    set values [dict get $data drc_rules]
    if {[catch {dict size $values}]} {
        error "rules: drc_rules in $path is not an object"
    }
    set source $path
    incr rules::loads
}

# value in nm by the deck's name
proc rule {name} {
    set raw [rules::raw $name]
    return [expr {int(round($raw * 1000.0))}]
}

proc rules::raw {name} {
    variable values
    variable source
    if {![dict exists $values $name]} {
        error "rules: no rule named $name in $source"
    }
    set raw [dict get $values $name]
    if {![string is double -strict $raw]} {
        error "rules: rule $name in $source is not a number ($raw)"
    }
    return $raw
}
