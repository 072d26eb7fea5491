source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $root benches bench.tcl]

proc case {name} {
    file join $::cases $name
}

# numbers

test number-scales {every scale suffix, in lower and upper case} -body {
    set values {}
    foreach suffix {t g meg k mil m u n p f a} {
        foreach text [list 2$suffix 2[string toupper $suffix]] {
            lappend values [format %.6g [bench::number $text]]
        }
    }
    return $values
} -result {2e+12 2e+12 2e+09 2e+09 2e+06 2e+06 2000 2000 5.08e-05 5.08e-05 0.002 0.002 2e-06 2e-06 2e-09 2e-09 2e-12 2e-12 2e-15 2e-15 2e-18 2e-18}

test number-mixed-case {Meg is mega and not milli} -body {
    bench::number 1.5Meg
} -result 1500000.0

test number-plain {numbers without a suffix, with exponents and signs} -body {
    lmap text {1e-9 -2.5E+3 .5 7. +3} {bench::number $text}
} -result {1e-9 -2500.0 0.5 7.0 3.0}

test number-leading-zero {a leading zero is decimal, not octal} -body {
    bench::number 010
} -result 10.0

test number-unknown-scale {a suffix that is no scale is an error} -body {
    bench::number 2.3e-10ps
} -returnCodes error -result {bench: unknown scale ps in 2.3e-10ps}

test number-unit {a unit after the scale is an error too} -body {
    bench::number 1.5fF
} -returnCodes error -result {bench: unknown scale ff in 1.5fF}

test number-hexadecimal {a hexadecimal number is no SPICE number} -body {
    bench::number 0x10
} -returnCodes error -result {bench: not a number: 0x10}

test number-nan {nan is no number} -body {
    bench::number nan
} -returnCodes error -result {bench: not a number: nan}

test number-empty {an empty value is no number} -body {
    bench::number ""
} -returnCodes error -result {bench: not a number: }

test farads-unit {a capacitor value may end in F after its scale} -body {
    lmap text {2fF 0.5pF 2f 1.5e-15} {format %.6g [bench::farads $text]}
} -result {2e-15 5e-13 2e-15 1.5e-15}

test farads-garbled {a capacitor value with digits after its scale is an error} -body {
    bench::farads 2.0e-15f5
} -returnCodes error -result {bench: not a number: 2.0e-15f5}

# figures of a log

test figures-read {name = number lines are read and other lines are passed over} -body {
    bench::figures "Circuit: delay\ntpd_rise            =  7.92e-10 targ=  1.95e-09\ntpd_rise = 7.92185E-10\nload = 50f\n"
} -result {tpd_rise 7.92185e-10 load 5e-14}

test figures-garbled {a figure that is no number is an error} -body {
    bench::figures "tpd_rise = 7.9e-10x\n"
} -returnCodes error -result {bench: tpd_rise is not a number: 7.9e-10x}

test figure-missing {a figure that is not there is an error} -body {
    bench::figure {tpd_rise 1e-9} tpd_fall
} -returnCodes error -result {bench: figure tpd_fall is missing}

# corners

test corners-limits {the signoff corners of the limits file} -body {
    set corners [bench::corners]
    list [dict keys $corners] [dict get $corners ss process] [dict get $corners ss vdd] \
        [dict get $corners ss temp] [dict get $corners ss params]
} -result {{tt ss ff} ss 3.0 125 {vddl 1.08}}

test corner-vddl {a corner by name takes vddl from its parameters} -body {
    set corner [bench::corner ff]
    list [dict get $corner process] [dict get $corner vdd] [dict get $corner vddl] [dict get $corner temp]
} -result {ff 3.6 1.32 -40}

test corner-unknown {a corner that the file does not name is an error} -body {
    bench::corner sf
} -returnCodes error -result {bench: no corner sf}

test corner-no-vddl {a corner without vddl is an error for the benches} -body {
    bench::corner core [case limits_no_vddl.toml]
} -returnCodes error -result {bench: corner core has no vddl}

test corners-other-table {a table after the last corner ends it} -body {
    dict get [bench::corners [case limits_no_vddl.toml]] core
} -result {process tt vdd 1.2 temp 25 params {}}

test corners-no-key {a corner without its temperature is an error} -body {
    bench::corners [case limits_no_temp.toml]
} -returnCodes error -match glob -result {bench: the corner at *limits_no_temp.toml line 10 has no temp}

test corners-garbled {a line of a corner that is no key and value is an error} -body {
    bench::corners [case limits_garbled.toml]
} -returnCodes error -match glob -result {bench: *limits_garbled.toml line 6 is not a key and value: vdd 3.3}

test corners-none {a file with no corner is an error} -body {
    bench::corners [case limits_no_corner.toml]
} -returnCodes error -match glob -result {bench: *limits_no_corner.toml has no corner}

test corners-name-twice {a corner name given twice is an error} -body {
    bench::corners [case limits_name_twice.toml]
} -returnCodes error -match glob -result {bench: *limits_name_twice.toml names corner tt twice}

test corners-key-twice {a key given twice in one corner is an error} -body {
    bench::corners [case limits_key_twice.toml]
} -returnCodes error -match glob -result {bench: *limits_key_twice.toml line 8 gives vdd a second time}

test corners-missing-file {a limits file that is not there is an error} -body {
    bench::corners [case no_such.toml]
} -returnCodes error -match glob -result {bench: cannot read *no_such.toml}

# model headers

test header-lines {a header loads both MOS libraries at the process and sets the seed, temperature and supplies} -body {
    set path [bench::header [file join $scratch header.spice] sf 3.6 1.2 -40]
    lmap line [split [string trim [bench::read_file $path]] \n] {
        regsub {"[^"]*/} $line {"}
    }
} -result {{.lib "cornerMOSlv.lib" mos_sf} {.lib "cornerMOShv.lib" mos_sf} {.option seed=1} {.temp -40} {.param vdd=3.6} {.param vddl=1.2}}

test header-process {a process that the kit has no corner of is an error} -body {
    bench::header [file join $scratch header.spice] nokit 3.3 1.2 25
} -returnCodes error -result {bench: no process corner nokit}

test header-garbled {a supply that is no number is an error} -body {
    bench::header [file join $scratch header.spice] tt 3.3V 1.2 25
} -returnCodes error -result {bench: vdd 3.3V is not a number}

# logs

test errors-clean {a log without errors gives none} -body {
    bench::errors [bench::read_file [case works_log.txt]]
} -result {}

test errors-ngspice {an ngspice error is found} -body {
    bench::errors [bench::read_file [case bench_error_log.txt]]
} -result {{Error: no such vector y}}

test errors-measure-allowed {a failed measure that may fail is no error, nor are the lines that miss its value} -body {
    bench::errors [bench::read_file [case bench_measure_log.txt]] {tpd_rise}
} -result {}

test errors-measure-refused {a failed measure that may not fail is an error} -body {
    bench::errors [bench::read_file [case bench_measure_log.txt]] {tpd_fall}
} -result {{Error: measure  tpd_rise  trig(TARG) : out of interval} {Error: &tpd_rise: no such variable.} {meas tran tpd_rise trig v(a) val=0.6 rise=1 targ v(y) val=1.65 rise=1 failed!}}

test errors-lower-case {an error reported in lower case is found} -body {
    bench::errors "could not find a valid modelname\n"
} -result {{could not find a valid modelname}}

test errors-figure-named-error {a figure whose name starts with error is no error} -body {
    bench::errors "error = 0.01\n"
} -result {}

# ngspice runs

test simulate-runs {a deck runs in its own folder and its log is returned} -body {
    set text [bench::simulate [file join $scratch divider divider.sp] [bench::read_file [case bench_divider.sp]]]
    list [bench::figure [bench::figures $text] b] [file exists [file join $scratch divider divider.log]]
} -result {0.75 1}

test simulate-home {no start-up file of the user's is read outside signoff} -body {
    set home [file join $scratch home]
    bench::write_file [file join $home .spiceinit] "echo \"home_init = 1\"\n"
    set saved $env(HOME)
    set env(HOME) $home
    set failed [catch {bench::simulate [file join $scratch home_run divider.sp] [bench::read_file [case bench_divider.sp]]} text]
    set env(HOME) $saved
    list $failed [dict exists [bench::figures $text] home_init]
} -result {0 0}

test simulate-kit-models {the kit's compiled models load with an empty HOME} -body {
    set run [file join $scratch models]
    set header [bench::header [file join $run header.spice] tt 3.3 1.2 25]
    set saved $env(HOME)
    set env(HOME) [file join $scratch empty]
    file mkdir $env(HOME)
    set failed [catch {bench::simulate [file join $run nmos.sp] [join [list "hv nmos" ".include \"$header\"" \
        "VD d 0 3.3" "VG g 0 1.2" "XN d g 0 0 sg13_hv_nmos w=1u l=0.45u ng=1" \
        ".control" "op" "echo \"id = \$&i(vd)\"" ".endc" ".end"] \n]} text]
    set env(HOME) $saved
    list $failed [expr {!$failed && [bench::figure [bench::figures $text] id] < 0}]
} -result {0 1}

test simulate-syntax {a deck with a line that ngspice ignores fails} -body {
    bench::simulate [file join $scratch syntax syntax.sp] [bench::read_file [case bench_syntax.sp]]
} -returnCodes error -match glob -result {bench: ngspice reported on *syntax.sp: Warning: 'r1 a' is not a valid resistor instance line, ignored!}

test simulate-no-model {a deck with a model that is not loaded fails} -body {
    bench::simulate [file join $scratch no_model no_model.sp] [bench::read_file [case bench_no_model.sp]]
} -returnCodes error -match glob -result {bench: ngspice reported on *no_model.sp: Error: unknown subckt*}

# input edges

# times of the 20% and 80% points of each edge of a pwl text, in ns
proc edge_points {text} {
    regexp {^pwl\((.*)\)$} $text -> inside
    set points [lmap word $inside {expr {[string match *n $word] ? [string range $word 0 end-1] : $word}}]
    set edges {}
    foreach {t0 v0 t1 v1} [lrange $points 2 end] {
        set span [expr {$t1 - $t0}]
        set low [expr {$v1 > $v0 ? 0.2 : 0.8}]
        set high [expr {$v1 > $v0 ? 0.8 : 0.2}]
        lappend edges [list [expr {$t0 + abs($low - $v0) * $span}] [expr {$t0 + abs($high - $v0) * $span}]]
    }
    return $edges
}

test pattern-transition {the 20% and 80% points of every edge are 0.2 ns apart} -body {
    lmap edge [edge_points [bench::pattern 0 {1 11 20}]] {
        lassign $edge first second
        expr {abs($second - $first - 0.2) < 1e-9}
    }
} -result {1 1 1}

test pattern-levels {a pattern toggles from its starting level at each time} -body {
    bench::pattern 1 {5}
} -result {pwl(0 1 5n 1 5.33333333333n 0)}

test pattern-ramp {the ramp is the 0.2 ns transition over 60% of the swing} -body {
    list [format %.6f [bench::ramp_ns]] [format %.6f $bench::ramp_ns]
} -result {0.333333 0.333333}

test pattern-falling-times {times that fall are an error} -body {
    bench::pattern 0 {5 3}
} -returnCodes error -result {bench: edge times must rise: 5 3}

test pattern-overlap-past {an edge that starts before the last one ends is an error} -body {
    bench::pattern 0 {1 1.3333}
} -returnCodes error -result {bench: edge times must rise: 1 1.3333}

test pattern-overlap-inside {an edge that starts just after the last one ends is taken} -body {
    bench::pattern 0 {1 1.3334}
} -result {pwl(0 0 1n 0 1.33333333333n 1 1.3334n 1 1.66673333333n 0)}

test pattern-level {a level that is neither 0 nor 1 is an error} -body {
    bench::pattern 2 {1}
} -returnCodes error -result {bench: a pattern starts at 0 or 1, not 2}

test pattern-garbled {a time that is no number is an error} -body {
    bench::pattern 0 {1 2ns}
} -returnCodes error -result {bench: edge times must rise: 1 2ns}

# subcircuits

test subcircuit-read {ports and devices of a subcircuit} -body {
    set found [bench::read_subcircuit [case vmin_dead.spice] vmin_dead]
    list [dict get $found ports] [lindex [dict get $found devices] 0] [llength [dict get $found devices]]
} -result {{A Y VDDH VDDL VSS} {XMPI an A VDDL VDDL sg13_lv_pmos} 5}

test subcircuit-missing-cell {a netlist without the cell is an error} -body {
    bench::read_subcircuit [case vmin_dead.spice] nokit_cell
} -returnCodes error -result {bench: no whole subcircuit nokit_cell in the netlist}

test subcircuit-unterminated {a subcircuit without .ends is an error} -body {
    bench::read_subcircuit [case subcircuit_open.spice] open_inverter
} -returnCodes error -result {bench: no whole subcircuit open_inverter in the netlist}

test subcircuit-unknown-device {a device that is no MOS of the kit is an error} -body {
    bench::read_subcircuit [case subcircuit_foreign.spice] foreign_inverter
} -returnCodes error -result {bench: foreign_inverter holds a device that is not a MOS of the kit: XMP Y A VDDH VDDH nokit_pmos w=1.0u l=0.4u ng=1}

test subcircuit-unread-line {a line that is neither device, capacitor nor resistor is an error} -body {
    bench::subcircuit ".subckt diode_cell A VSS\nD1 A VSS dantenna\n.ends" diode_cell
} -returnCodes error -result {bench: diode_cell holds a line that is not read: D1 A VSS dantenna}

test subcircuit-internal {internal nets and those on a gate} -body {
    set found [bench::read_subcircuit [case vmin_dead.spice] vmin_dead]
    list [bench::internal $found] [bench::gates $found]
} -result {{an x} an}

test capacitors-read {capacitors of one subcircuit, with their values in farads} -body {
    lmap capacitor [bench::capacitors [bench::read_file [case parasitics_caps.spice]] shifter] {
        lassign $capacitor first second farads
        list $first $second [format %.3g $farads]
    }
} -result {{x xb 1.5e-15} {XB x 5e-16} {x VSS 2e-15} {xb VDDH 2.5e-16} {A Y 3e-15} {x X 7e-15}}

test capacitors-garbled {a capacitor without a value in farads is an error} -body {
    bench::capacitors [bench::read_file [case parasitics_caps_garbled.spice]] shifter
} -returnCodes error -result {bench: capacitor Cw1 of shifter has no value in farads: 2.0e-15f5}

# ports

test nodes-default {the ports of both shifters take the bench's nodes} -body {
    list [bench::nodes {A EN Y VDDH VDDL VSS}] [bench::nodes {A Y VDDH VDDL VSS}]
} -result {{a en y vddh vddl 0} {a y vddh vddl 0}}

test nodes-wired {a map of its own replaces the default} -body {
    bench::nodes {A Y VSS} {A a Y y_kit VSS 0}
} -result {a y_kit 0}

test nodes-no-node {a port with no node is an error} -body {
    bench::nodes {A B Y}
} -returnCodes error -result {bench: no node for port B}

test kit-names {the kit cell's ports take the bench's names, whole words only} -body {
    bench::kit_names ".subckt sg13g2_LevelUp i iovdd o vdd vss\nX2 net4 i vss vss sg13_hv_nmos w=1.9u\nX3 io i_n vdd2 ovdd sg13_lv_pmos"
} -result ".subckt sg13g2_LevelUp A VDDH Y VDDL VSS\nX2 net4 A VSS VSS sg13_hv_nmos w=1.9u\nX3 io i_n vdd2 ovdd sg13_lv_pmos"

# reports

test revision {the revision is the commit, with a note of changes not in it} -body {
    regexp {^[0-9a-f]{40}( with uncommitted changes)?$} [bench::revision]
} -result 1

file delete -force {*}[glob -nocomplain -directory $scratch *]
test extract-config {the extraction configuration names the drawing and schematic beside it} -body {
    set folder [file join $root build tests extract-config-[pid]]
    set text [bench::read_file [bench::extract_config $folder mishift_els_1]]
    set here [string range $folder [string length $root/] end]
    list [string match "*layout = \"$here/draw/gds/{cell}.gds\"*" $text] \
        [string match "*schematic = \"$here/{cell}.spice\"*" $text] [expr {[string first {cells = ["mishift_els_1"]} $text] >= 0}]
} -result {1 1 1}

test extract-config-outside {a folder outside the project is an error} -body {
    bench::extract_config /tmp/nokit mishift_els_1
} -returnCodes error -result {bench: /tmp/nokit is outside the project}

cleanupTests
file delete -force $scratch
