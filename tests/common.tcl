package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
foreach part {rules template netlist layout} {
    source [file join $root mishift $part.tcl]
}
set scratch [file join $root build tests [file rootname [file tail [info script]]]-[pid]]
file mkdir $scratch
tcltest::configure -tmpdir $scratch
set kit_rules [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech klayout tech drc rule_decks sg13g2_tech_default.json]

# runs the synthesiser in Magic as make does, into a fresh folder with stale
# views planted; returns {status output folder}
proc synthesise {cell settings} {
    global root env
    set out [file join [tcltest::temporaryDirectory] run-[pid]-[clock clicks]]
    foreach folder {mag magic lef gds} extension {mag gds lef gds} {
        file mkdir $out/$folder
        set handle [open $out/$folder/$cell.$extension w]
        puts $handle stale
        close $handle
    }
    set saved [array get env MISHIFT_*]
    foreach {key value} $settings {
        set env($key) $value
    }
    set env(MISHIFT_CELL) $cell
    set env(MISHIFT_OUT) $out
    set rc [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
    set status [catch {
        exec -ignorestderr timeout 120 magic -dnull -noconsole -rcfile $rc \
            [file join $root mishift build.tcl] < /dev/null 2>@1
    } output options]
    set code [expr {$status ? [lindex [dict get $options -errorcode] end] : 0}]
    foreach key [array names env MISHIFT_*] {
        unset env($key)
    }
    array set env $saved
    return [list $code $output $out]
}

proc views_left {out cell} {
    set left {}
    foreach path [list mag/$cell.mag magic/$cell.gds lef/$cell.lef gds/$cell.gds magic/$cell.finish] {
        if {[file exists $out/$path]} {
            lappend left $path
        }
    }
    return $left
}
