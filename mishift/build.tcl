set here [file dirname [file normalize [info script]]]

proc setting {name default} {
    global env
    if {[info exists env($name)] && $env($name) ne ""} {
        return $env($name)
    }
    return $default
}

# progress lines, flushed because Magic's standard output is a pipe
proc say {text} {
    puts "mishift: $text"
    flush stdout
}

proc read_words {path} {
    set handle [open $path r]
    set words [regexp -all -inline {\S+} [read $handle]]
    close $handle
    return $words
}

proc build {here} {
    set cell [setting MISHIFT_CELL ""]
    if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $cell]} {
        error "the cell name '$cell' is refused: a cell name starts with a letter and holds only letters,\
            digits and underscores, as the kit's cell names do"
    }
    set out [file normalize [setting MISHIFT_OUT build]]
    foreach stale [list mag/$cell.mag magic/$cell.gds magic/$cell.finish lef/$cell.lef gds/$cell.gds] {
        file delete -force -- $out/$stale
    }
    foreach source {rules template devices netlist layout views} {
        source $here/$source.tcl
    }
    set deck [setting PDK_ROOT ""]/ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json
    rules::load [setting MISHIFT_RULES $deck]
    template::check
    set netlist [netlist::load [setting MISHIFT_NETLIST cells/$cell.spice] $cell]
    set order {}
    set order_file [setting MISHIFT_ORDER cells/$cell.order]
    if {[file exists $order_file]} {
        set order [read_words $order_file]
    }
    set frame {}
    set frame_file [setting MISHIFT_FRAME cells/$cell.frame]
    if {[file exists $frame_file]} {
        set frame [layout::read_frame $frame_file]
    }
    set ::cell $cell
    proc layout::report {text} {
        say "$::cell: $text"
    }
    set width [layout::build $netlist $order $frame]

    # paint, and Magic's own DRC
    random seed 20261219
    load $cell -force
    views::paint_all $layout::shapes
    views::label_all $layout::labels
    select top cell
    drc check
    drc catchup
    set count [drc list count total]
    if {$count} {
        error "Magic's DRC finds $count errors in $cell: [drc listall why]"
    }

    views::write $cell $width $out
    set ports {}
    set spelling [dict get $netlist spelling]
    foreach port [dict get $netlist ports] {
        dict set ports $port [expr {[dict exists $spelling $port] ? [dict get $spelling $port] : $port}]
    }
    views::add_cuts $out/lef/$cell.lef $layout::metal $ports
    views::drop_obsolete $out/lef/$cell.lef
    views::write_site $out
    views::write_finish $cell $width $layout::opening $out
    say "$cell [template::um $width] um wide, Magic DRC count $count"
}

if {[catch {build $here} message]} {
    puts stderr "mishift: $message"
    exit 1
}
exit 0
