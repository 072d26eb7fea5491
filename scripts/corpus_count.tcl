# prints how many corpus netlists passed both drc and lvs in signoff's report
package require json

proc corpus_cells {config} {
    set handle [open $config r]
    set text [read $handle]
    close $handle
    if {![regexp {(?n)^cells\s*=\s*\[([^\]]*)\]} $text -> list]} {
        error "corpus: no cells list in $config"
    }
    set cells [regexp -all -inline {"[^"]+"} $list]
    if {![llength $cells]} {
        error "corpus: the cells list in $config is empty"
    }
    return [lmap cell $cells {string trim $cell \"}]
}

# cells clean in both checks, from the report's items
# A cell's items are named CELL, or CELL/RULE where a check lists what
# failed; a cell is clean when it has items and all of them pass.
proc corpus_clean {report cells} {
    set clean $cells
    foreach check {drc lvs} {
        if {![dict exists $report checks $check items]} {
            error "corpus: the report has no $check section"
        }
        set seen {}
        set failed {}
        foreach item [dict get $report checks $check items] {
            if {![dict exists $item name] || ![dict exists $item status]} {
                error "corpus: a $check item without a name or status"
            }
            set cell [lindex [split [dict get $item name] /] 0]
            lappend seen $cell
            if {[dict get $item status] ne "pass"} {
                lappend failed $cell
            }
        }
        foreach cell $cells {
            if {$cell ni $seen} {
                error "corpus: $check has no item for $cell"
            }
        }
        set clean [lmap cell $clean {expr {$cell ni $failed ? $cell : [continue]}}]
    }
    return $clean
}

proc corpus_main {config path} {
    if {![file readable $path]} {
        error "corpus: cannot read $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    if {[catch {json::json2dict $text} report]} {
        error "corpus: $path is not JSON"
    }
    set cells [corpus_cells $config]
    set clean [corpus_clean $report $cells]
    puts "corpus: [llength $clean] of [llength $cells] netlists drawn clean in drc and lvs"
    foreach cell $cells {
        if {$cell ni $clean} {
            puts "corpus: $cell is not clean"
        }
    }
}

if {[info exists argv0] && [file tail $argv0] eq "corpus_count.tcl"} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh scripts/corpus_count.tcl CONFIG REPORT"
        exit 64
    }
    if {[catch {corpus_main {*}$argv} message]} {
        puts stderr $message
        exit 2
    }
}
