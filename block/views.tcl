# the numbers that block/route.tcl reads from the kit's rule values and the
# committed LEF views

namespace eval block {}

proc block::text {path} {
    if {[catch {open $path r} handle]} {
        error "block: cannot read $path"
    }
    set text [read $handle]
    close $handle
    return $text
}

# LU.b in um, the longest distance from n+ diffusion in the p-well to a
# substrate tie
proc block::lu_b {path} {
    if {![regexp {"LU_b"\s*:\s*([0-9]+(?:\.[0-9]+)?)\s*[,\}]} [text $path] -> value]} {
        error "block: no rule LU_b in $path"
    }
    return $value
}

# width and height of the site in um
proc block::site_size {path} {
    set inside 0
    foreach line [split [text $path] \n] {
        if {[regexp {^\s*SITE\s} $line]} {
            set inside 1
        } elseif {$inside && [regexp {^\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;} $line -> width height]} {
            return [list $width $height]
        } elseif {[regexp {^\s*END\s} $line]} {
            set inside 0
        }
    }
    error "block: $path gives no site size"
}

# lower and upper edge of the VDDL rail on Metal3 in um, from a cell's LEF
proc block::vddl_rail {path} {
    set text [text $path]
    if {![regexp {PIN VDDL\s(.*?)END VDDL} $text -> pin]
        || ![regexp {LAYER Metal3 ;\s+RECT\s+\S+\s+(\S+)\s+\S+\s+(\S+)\s*;} $pin -> low high]} {
        error "block: $path has no VDDL rail on Metal3"
    }
    return [list $low $high]
}

# width of the widest macro in um among LEF files
proc block::widest {paths} {
    set widest 0
    foreach path $paths {
        set found 0
        foreach line [split [text $path] \n] {
            if {[regexp {^\s*MACRO\s} $line]} {
                set found 1
            } elseif {$found && [regexp {^\s*SIZE\s+([0-9.]+)\s+BY\s+[0-9.]+\s*;} $line -> width]} {
                set widest [expr {max($widest, $width)}]
                set found 0
            }
        }
    }
    if {$widest == 0} {
        error "block: no macro size in [join $paths {, }]"
    }
    return $widest
}
