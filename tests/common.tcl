package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
foreach part {rules template devices netlist layout} {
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

# connectivity of the drawn metal by geometry alone
# Shapes on one layer join where they touch, and a via joins the layers above
# and below where it overlaps them. Returns the shapes reached from those
# under a point.
proc reach {layer x y} {
    set conductors {}
    foreach shape $layout::shapes {
        if {[lindex $shape 0] in {m1 v1 m2 v2 m3}} {
            lappend conductors $shape
        }
    }
    set joins {m1 {m1 v1} v1 {v1 m1 m2} m2 {m2 v1 v2} v2 {v2 m2 m3} m3 {m3 v2}}
    set reached {}
    set queue {}
    foreach shape $conductors {
        if {[lindex $shape 0] eq $layer && [covers $shape $x $y]} {
            lappend queue $shape
            dict set reached $shape 1
        }
    }
    while {[llength $queue]} {
        set shape [lindex $queue 0]
        set queue [lrange $queue 1 end]
        lassign $shape from x0 y0 x1 y1
        foreach other $conductors {
            lassign $other to u0 v0 u1 v1
            if {[dict exists $reached $other] || $to ni [dict get $joins $from]} {
                continue
            }
            set strict [expr {$to ne $from}]
            set dx [expr {min($x1, $u1) - max($x0, $u0)}]
            set dy [expr {min($y1, $v1) - max($y0, $v0)}]
            if {$strict ? ($dx > 0 && $dy > 0) : ($dx >= 0 && $dy >= 0 && $dx + $dy > 0)} {
                dict set reached $other 1
                lappend queue $other
            }
        }
    }
    return [dict keys $reached]
}

proc covers {shape x y} {
    lassign $shape - x0 y0 x1 y1
    expr {$x0 <= $x && $x <= $x1 && $y0 <= $y && $y <= $y1}
}

proc touched {shapes layer x y} {
    foreach shape $shapes {
        if {[lindex $shape 0] eq $layer && [covers $shape $x $y]} {
            return 1
        }
    }
    return 0
}

# the middle of a device's poly contact, found under the gate pin that the
# layout recorded
proc gate_pad {net device} {
    foreach pin [dict get $layout::pins $net] {
        lassign $pin x low high kind name
        if {$kind ne "gate" || $name ne $device} {
            continue
        }
        foreach shape [lsearch -inline -all -index 0 $layout::shapes pc] {
            lassign $shape - x0 y0 x1 y1
            if {$x0 <= $x && $x <= $x1 && $y0 >= $low && $y1 <= $high} {
                return [list [expr {($x0 + $x1) / 2}] [expr {($y0 + $y1) / 2}]]
            }
        }
    }
    error "no poly contact under a gate pin of $device on $net"
}

# points on the three rails and the first pin of a net
proc rail_point {net} {
    set x [expr {$layout::width / 2}]
    switch -- $net {
        VSS { return [list m1 $x 0] }
        VDDH { return [list m1 $x [template::get row_height]] }
        VDDL { return [list m3 $x [template::vddl_centre]] }
    }
    lassign [lindex [dict get $layout::pins $net] 0] x low high
    return [list m1 $x [expr {($low + $high) / 2}]]
}

# whether the Metal1 over a gate's poly contact is joined to a net
proc gate_joined {device gate net} {
    lassign [gate_pad $gate $device] x y
    touched [reach {*}[rail_point $net]] m1 $x $y
}

proc nets_joined {a b} {
    touched [reach {*}[rail_point $a]] {*}[rail_point $b]
}
