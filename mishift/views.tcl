namespace eval views {
    variable order {
        nwell hvndiff hvpdiff ndiff pdiff hvpsd psd hvnsd nsd poly
        hvndc hvpdc ndc pdc hvpsc psc hvnsc nsc pc m1 v1 m2 v2 m3
    }
    variable types {m1 metal1 v1 via1 m2 metal2 v2 via2 m3 metal3}
}

proc views::um {nm} {
    return "[template::um $nm]um"
}

proc views::area {x0 y0 x1 y1} {
    box [um $x0] [um $y0] [um $x1] [um $y1]
}

# Magic draws via cuts with a border, so their areas grow by it.
proc views::paint_all {shapes} {
    variable order
    variable types
    set border [expr {([rule Mn_a] - [rule V1_a]) / 2}]
    foreach layer $order {
        set type [expr {[dict exists $types $layer] ? [dict get $types $layer] : $layer}]
        foreach shape [lsearch -all -inline -index 0 $shapes $layer] {
            lassign $shape - x0 y0 x1 y1
            if {$layer in {v1 v2}} {
                area [expr {$x0 - $border}] [expr {$y0 - $border}] [expr {$x1 + $border}] [expr {$y1 + $border}]
            } else {
                area $x0 $y0 $x1 $y1
            }
            paint $type
        }
    }
}

proc views::label_all {labels} {
    variable types
    foreach entry $labels {
        lassign $entry name layer x y index direction use
        area $x $y $x $y
        label $name c [dict get $types $layer]
        port make $index
        port class $direction
        port use $use
    }
}

proc views::internal {nm} {
    box 0 0 [um $nm] [um $nm]
    return [lindex [box values] 2]
}

proc views::write {cell width out} {
    set height [template::get row_height]
    property LEFclass CORE
    property LEFsite mishift_site
    property LEFsymmetry "X Y"
    property FIXED_BBOX "0 0 [internal $width] [internal $height]"
    file mkdir $out/mag $out/magic $out/lef
    set here [pwd]
    foreach {folder command} {mag save magic "gds write" lef "lef write"} {
        cd $out/$folder
        {*}$command $cell
        cd $here
    }
}

# site, which Magic does not write
proc views::write_site {out} {
    set handle [open $out/lef/mishift_site.lef w]
    puts $handle "VERSION 5.7 ;"
    puts $handle "SITE mishift_site"
    puts $handle "  CLASS CORE ;"
    puts $handle "  SYMMETRY X Y ;"
    puts $handle "  SIZE [template::um [template::get site_width]] BY [template::um [template::get row_height]] ;"
    puts $handle "END mishift_site"
    puts $handle ""
    puts $handle "END LIBRARY"
    close $handle
}

# tie implant past both edges
proc views::tie_implant {width} {
    lassign [template::get substrate_tie] tie_low tie_high
    set enclosure [rule pSD_c1]
    return [list [expr {-$enclosure}] [expr {$tie_low - $enclosure}] \
        [expr {$width + $enclosure}] [expr {$tie_high + $enclosure}]]
}

# rectangles for the finishing step
proc views::write_finish {cell width opening out} {
    lassign [template::get tgo] low high
    set side [template::get tgo_side]
    set rects [list [list ThickGateOx [expr {-$side}] $low [expr {$width + $side}] $high]]
    if {[llength $opening]} {
        lassign $opening x0 y0 x1 y1
        set margin [rule TGO_b]
        set x0 [expr {$x0 - $margin}]
        set x1 [expr {$x1 + $margin}]
        set y0 [template::strip_top]
        set y1 [expr {$y1 + $margin}]
        if {$x0 + $side < [rule TGO_f]} {
            set x0 [expr {-$side}]
        }
        if {$width + $side - $x1 < [rule TGO_f]} {
            error "finish: ThickGateOx right of the pocket would be narrower than TGO.f"
        }
        set rects [list \
            [list ThickGateOx [expr {-$side}] $low [expr {$width + $side}] $y0] \
            [list ThickGateOx [expr {-$side}] $y1 [expr {$width + $side}] $high] \
            [list ThickGateOx $x1 $y0 [expr {$width + $side}] $y1]]
        if {$x0 > -$side} {
            lappend rects [list ThickGateOx [expr {-$side}] $y0 $x0 $y1]
        }
    }
    if {[dict get $layout::frame ties]} {
        lappend rects [list pSD {*}[tie_implant $width]]
    }
    set handle [open $out/magic/$cell.finish w]
    puts $handle "replace ThickGateOx"
    foreach rect $rects {
        puts $handle "rect $rect"
    }
    close $handle
}

# Magic's LEF writer leaves the Via1 and Via2 cuts out, and a router then
# lays its own cut beside a hidden one. Magic writes the whole metal of a
# port's net into the pin's one port, so the net's cuts go there, and all
# others into OBS.
proc views::add_cuts {path metal ports} {
    set by_pin {}
    set obstructions {}
    foreach {layer name} {v1 Via1 v2 Via2} {
        if {![dict exists $metal $layer]} {
            continue
        }
        foreach cut [lsort -index 1 -integer [lsort -index 0 -integer [dict get $metal $layer]]] {
            lassign $cut x0 y0 x1 y1 net
            set line "        RECT [template::um $x0] [template::um $y0] [template::um $x1] [template::um $y1] ;"
            if {[dict exists $ports $net]} {
                dict lappend by_pin [dict get $ports $net] $name $line
            } else {
                lappend obstructions $name $line
            }
        }
    }
    set handle [open $path r]
    set lines [split [read $handle] \n]
    close $handle
    set out {}
    set pin ""
    set in_port 0
    set in_obs 0
    set written {}
    set ported {}
    foreach line $lines {
        if {[regexp {^  PIN (\S+)$} $line -> pin]} {
        } elseif {$pin ne "" && $line eq "    PORT"} {
            if {$pin in $ported} {
                error "views: $path gives pin $pin more than one port, and its cuts one"
            }
            lappend ported $pin
            set in_port 1
        } elseif {$in_port && $line eq "    END"} {
            if {[dict exists $by_pin $pin]} {
                lappend out {*}[layer_blocks [dict get $by_pin $pin]]
                lappend written $pin
            }
            set in_port 0
        } elseif {[regexp {^  END (\S+)$} $line -> name] && $name eq $pin} {
            set pin ""
        } elseif {$line eq "  OBS"} {
            set in_obs 1
        } elseif {$in_obs && $line eq "  END"} {
            lappend out {*}[layer_blocks $obstructions]
            set obstructions {}
            set in_obs 0
        } elseif {[regexp {^END (\S+)$} $line -> name] && $name ne "LIBRARY" && [llength $obstructions]} {
            lappend out "  OBS" {*}[layer_blocks $obstructions] "  END"
            set obstructions {}
        }
        lappend out $line
    }
    foreach pin [dict keys $by_pin] {
        if {$pin ni $written} {
            error "views: $path has no port of pin $pin for its cuts"
        }
    }
    if {[llength $obstructions]} {
        error "views: $path has no macro end for the cuts in OBS"
    }
    set handle [open $path w]
    puts -nonewline $handle [join $out \n]
    close $handle
}

# LEF layer blocks
proc views::layer_blocks {pairs} {
    set blocks {}
    set current ""
    foreach {name line} $pairs {
        if {$name ne $current} {
            lappend blocks "      LAYER $name ;"
            set current $name
        }
        lappend blocks $line
    }
    return $blocks
}

# Magic writes NOWIREEXTENSIONATPIN, which LEF 5.6 made obsolete and every
# reader warns about.
proc views::drop_obsolete {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set kept [lsearch -all -inline -not -regexp [split $text \n] {^\s*NOWIREEXTENSIONATPIN\s}]
    set handle [open $path w]
    puts -nonewline $handle [join $kept \n]
    close $handle
}
