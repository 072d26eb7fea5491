# the cuts and the obsolete line that mishift mends in Magic's LEF
source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $root mishift views.tcl]

rules::load $kit_rules

proc scratch_lef {name} {
    global cases
    set path [file join [tcltest::temporaryDirectory] $name-[clock clicks].lef]
    file copy [file join $cases frame cuts.lef] $path
    return $path
}

proc read_text {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# the lines between two markers, trimmed
proc block_of {text start end} {
    set lines {}
    set inside 0
    foreach line [split $text \n] {
        if {[string trim $line] eq $start} {
            set inside 1
            continue
        }
        if {$inside && [string trim $line] eq $end} {
            break
        }
        if {$inside} {
            lappend lines [string trim $line]
        }
    }
    return $lines
}

set metal {
    v1 {{150 1050 340 1240 A} {800 3000 990 3190 n1}}
    v2 {{800 2005 990 2195 VDDL}}
}

test cuts-port {a cut of a port's net goes into that pin's port, after its metal} -body {
    set path [scratch_lef port]
    views::add_cuts $path $metal {A A VDDL VDDL}
    set text [read_text $path]
    list [block_of [lindex [regexp -inline {PIN A.*END A} $text] 0] PORT END] \
        [block_of [lindex [regexp -inline {PIN VDDL.*END VDDL} $text] 0] PORT END]
} -result {{{LAYER Metal1 ;} {RECT 0.100 1.000 0.400 1.300 ;} {LAYER Via1 ;} {RECT 0.150 1.050 0.340 1.240 ;}} {{LAYER Metal3 ;} {RECT 0.000 1.950 1.920 2.250 ;} {LAYER Via2 ;} {RECT 0.800 2.005 0.990 2.195 ;}}}

test cuts-obstruction {a cut of an inner net goes into OBS, which is made where Magic wrote none} -body {
    set path [scratch_lef obs]
    views::add_cuts $path $metal {A A VDDL VDDL}
    block_of [read_text $path] OBS END
} -result {{LAYER Via1 ;} {RECT 0.800 3.000 0.990 3.190 ;}}

test cuts-spelling {a port's cuts go to the pin as the .subckt line spells it} -body {
    set path [scratch_lef spelling]
    set text [read_text $path]
    set handle [open $path w]
    puts -nonewline $handle [string map {"PIN A" "PIN a" "END A" "END a"} $text]
    close $handle
    views::add_cuts $path {v1 {{150 1050 340 1240 A}}} {A a}
    block_of [lindex [regexp -inline {PIN a.*END a} [read_text $path]] 0] PORT END
} -result {{LAYER Metal1 ;} {RECT 0.100 1.000 0.400 1.300 ;} {LAYER Via1 ;} {RECT 0.150 1.050 0.340 1.240 ;}}

test cuts-no-pin {a port whose pin the LEF lacks is an error} -body {
    set path [scratch_lef nopin]
    views::add_cuts $path {v1 {{150 1050 340 1240 Y}}} {Y Y}
} -returnCodes error -match glob -result {views: * has no port of pin Y for its cuts}

test cuts-two-ports {a pin with two ports is refused, because its cuts would go to one} -body {
    set path [scratch_lef twoports]
    set text [read_text $path]
    set handle [open $path w]
    puts -nonewline $handle [string map {"  END A\n" "    PORT\n      LAYER Metal1 ;\n        RECT 1.000 1.000 1.300 1.300 ;\n    END\n  END A\n"} $text]
    close $handle
    views::add_cuts $path $metal {A A VDDL VDDL}
} -returnCodes error -match glob -result {views: * gives pin A more than one port, and its cuts one}

test cuts-missing {a missing LEF is an error} -body {
    views::add_cuts [file join [tcltest::temporaryDirectory] none.lef] $metal {A A}
} -returnCodes error -match glob -result {couldn't open *}

test cuts-none {a cell without cuts keeps its LEF as it was} -body {
    set path [scratch_lef none]
    views::add_cuts $path {} {A A VDDL VDDL}
    string equal [read_text $path] [read_text [file join $cases frame cuts.lef]]
} -result 1

test lef-obsolete {the NOWIREEXTENSIONATPIN line is dropped and nothing else} -body {
    set path [scratch_lef obsolete]
    views::drop_obsolete $path
    set before [split [read_text [file join $cases frame cuts.lef]] \n]
    set after [split [read_text $path] \n]
    list [expr {[llength $before] - [llength $after]}] [lsearch -regexp $after NOWIREEXTENSIONATPIN] \
        [string equal [lreplace $before 1 1] $after]
} -result {1 -1 1}

# the built LEF of each drawn cell against its GDS, cut for cut
tcltest::testConstraint built [file exists [file join $root build gds mishift_els_1.gds]]
set python [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "python3"}]
test cuts-built {each built cell's LEF holds exactly the Via1 and Via2 cuts of its GDS} -constraints built -body {
    set script {
import re, sys
import klayout.db as db
root, cells = sys.argv[1], sys.argv[2:]
for cell in cells:
    layout = db.Layout()
    layout.read(f"{root}/build/gds/{cell}.gds")
    for number, name in ((19, "Via1"), (29, "Via2")):
        region = db.Region(layout.top_cell().begin_shapes_rec(layout.layer(number, 0)))
        drawn = sorted((b.left, b.bottom, b.right, b.top) for b in (p.bbox() for p in region.each()))
        written, layer = [], None
        for line in open(f"{root}/build/lef/{cell}.lef"):
            if m := re.match(r"\s+LAYER (\S+) ;", line):
                layer = m[1]
            elif (m := re.match(r"\s+RECT (\S+) (\S+) (\S+) (\S+) ;", line)) and layer == name:
                written.append(tuple(round(float(v) * 1000) for v in m.groups()))
        print(cell, name, "some" if drawn else "none", sorted(written) == drawn)
}
    exec $python -c $script $root mishift_lsup_1 mishift_els_1 mishift_isolo_1
} -result {mishift_lsup_1 Via1 some True
mishift_lsup_1 Via2 some True
mishift_els_1 Via1 some True
mishift_els_1 Via2 some True
mishift_isolo_1 Via1 some True
mishift_isolo_1 Via2 none True}

cleanupTests
