source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $root benches els_sizing.tcl]

set schematic [bench::read_file [file join $cases els_landed.spice]]

# a row in which every figure meets its target exactly at its limit, with
# some cells replaced
proc row_of {args} {
    set cells {}
    foreach {key bench corner line heading format} $els_sizing::figures {
        dict set cells $key {value 1}
    }
    foreach {key sense limit} $els_sizing::targets {
        dict set cells $key [list value $limit]
    }
    foreach {key cell} $args {
        dict set cells $key $cell
    }
    return $cells
}

# the pick of two rows in both orders of the list
proc pick_both {first second} {
    list [els_sizing::pick [list one $first two $second]] [els_sizing::pick [list two $second one $first]]
}

proc result_of {status output} {
    dict create ran 1 status $status output $output errors ""
}

# the pick

test pick-area {of two candidates that meet every target, the smaller is picked in either order} -body {
    pick_both [row_of area {value 200}] [row_of area {value 210}]
} -result {one one}

test pick-area-delay {the smaller area wins over the lesser delay} -body {
    pick_both [row_of area {value 210} tpd_tt {value 0.8}] [row_of area {value 200} tpd_tt {value 0.9}]
} -result {two two}

test pick-delay-tie {of two equal areas, the lesser worst delay at tt is picked in either order} -body {
    pick_both [row_of area {value 200} tpd_tt {value 0.95}] [row_of area {value 200} tpd_tt {value 0.9}]
} -result {two two}

test pick-fewer-misses {when none meets every target, the fewest missed targets win over area} -body {
    pick_both [row_of gap {value 2000} area {value 210}] [row_of gap {value 2000} static {value 200} area {value 150}]
} -result {one one}

test pick-miss-delay {with as many misses each, the lesser delay wins and area does not count} -body {
    pick_both [row_of gap {value 2000} area {value 150} tpd_tt {value 0.95}] [row_of static {value 200} area {value 210} tpd_tt {value 0.9}]
} -result {two two}

test pick-missing-figure {a candidate without a critical charge misses that target, whatever its area} -body {
    set short [row_of charge {notrun "no study/charge.tcl"} area {value 150}]
    list [els_sizing::misses $short] [pick_both $short [row_of area {value 210}]]
} -result {charge {two two}}

test pick-missing-delay {a missing delay is taken as the longest} -body {
    pick_both [row_of gap {value 2000} tpd_tt {error "delay exited with status 1"}] [row_of static {value 200} tpd_tt {value 0.99}]
} -result {two two}

test misses-not-numbers {an error and not run miss their target, and none meets a lower bound} -body {
    els_sizing::misses [row_of vddl_min {error "vmin exited with status 1"} charge none en_cap {notrun "not printed"}]
} -result {vddl_min en_cap}

test misses-none-upper {none misses an upper bound} -body {
    els_sizing::misses [row_of gap none]
} -result {gap}

test misses-limits {each target is met at its limit and missed just past it} -body {
    set wrong {}
    foreach {key sense limit} $els_sizing::targets {
        set past [expr {$sense eq "max" ? ($limit == 0 ? 1 : $limit * 1.001) : $limit * 0.999}]
        if {[els_sizing::misses [row_of $key [list value $limit]]] ne ""
            || [els_sizing::misses [row_of $key [list value $past]]] ne $key} {
            lappend wrong $key
        }
    }
    set wrong
} -result {}

test pick-empty {a pick from no candidate is an error} -body {
    els_sizing::pick {}
} -returnCodes error -result {els_sizing: no candidate to pick from}

# edits

test edit-unknown {an edit that names an instance not in the cell is an error} -body {
    els_sizing::apply $schematic {{XMN1 w=8.0u} {XMN9 w=1.0u}}
} -returnCodes error -result {els_sizing: edit names XMN9, which is not an instance of mishift_els_1}

test edit-sizes {w, l and ng of an instance are replaced and the rest of its line kept} -body {
    set text [els_sizing::apply $schematic {{XMN1 w=8.0u ng=4} {XMKI l=0.9u}}]
    lsearch -all -inline -regexp [split $text \n] {^XM(N1|KI) }
} -result {{XMN1 mi A ne VSS sg13_hv_nmos w=8.0u l=0.45u ng=4} {XMKI mi ip VDDH VDDH sg13_hv_pmos w=0.3u l=0.9u ng=1}}

test edit-remove-add {an instance is removed, a device is added, and the order file loses the removed one} -body {
    set base [file join $scratch base mishift_els_1.spice]
    bench::write_file $base $schematic
    file copy -force [file join $cases els_landed.order] [file join $scratch base mishift_els_1.order]
    set folder [file join $scratch swapped]
    set netlist [els_sizing::write_candidate $folder $base {{XMPH none} {add XMNX mo EN VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1}}]
    set names [lmap device [dict get [bench::read_subcircuit $netlist mishift_els_1] devices] {lindex $device 0}]
    set order [regexp -all -inline {\S+} [bench::read_file [file join $folder mishift_els_1.order]]]
    list [expr {"XMPH" in $names}] [lindex $names end] [expr {"XMPH" in $order}] [llength $order]
} -result {0 XMNX 0 25}

test edit-removed-twice {an instance removed cannot be edited after} -body {
    els_sizing::apply $schematic {{XMPH none} {XMPH w=1.0u}}
} -returnCodes error -result {els_sizing: edit names XMPH, which is not an instance of mishift_els_1}

test edit-key {a parameter other than w, l and ng is an error} -body {
    els_sizing::apply $schematic {{XMN1 m=2}}
} -returnCodes error -result {els_sizing: edit of XMN1 takes w=, l=, ng= or none, not m=2}

test edit-value {a width that is no number is an error} -body {
    els_sizing::apply $schematic {{XMN1 w=wide}}
} -returnCodes error -result {els_sizing: edit of XMN1 gives w a value that is not read: wide}

test edit-fingers {a finger count that is no whole number is an error} -body {
    els_sizing::apply $schematic {{XMN1 ng=1.5}}
} -returnCodes error -result {els_sizing: edit of XMN1 gives ng a value that is not read: 1.5}

test edit-empty {an edit that changes nothing is an error} -body {
    els_sizing::apply $schematic {{XMN1}}
} -returnCodes error -result {els_sizing: edit of XMN1 changes nothing}

test edit-add-existing {an added device with the name of an instance is an error} -body {
    els_sizing::apply $schematic {{add XMN1 mo EN VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1}}
} -returnCodes error -result {els_sizing: added device XMN1 is already in mishift_els_1}

test edit-add-short {an added line without a model is an error} -body {
    els_sizing::apply $schematic {{add XMNX mo EN VSS}}
} -returnCodes error -result {els_sizing: an added device needs a name, four nets and a model: XMNX mo EN VSS}

test edit-add-foreign {an added device that is no MOS of the kit is an error} -body {
    els_sizing::apply $schematic {{add XMNX mo EN VSS VSS nokit_nmos w=0.5u}}
} -returnCodes error -match glob -result {bench: mishift_els_1 holds a device that is not a MOS of the kit: *}

test edit-no-cell {a base without mishift_els_1 is an error} -body {
    els_sizing::apply [read_file_of tap_resistors.spice] {}
} -setup {
    proc read_file_of {name} {bench::read_file [file join $::cases $name]}
} -returnCodes error -result {els_sizing: no whole subcircuit mishift_els_1 in the netlist}

test edit-brief {the edits in short form, and the drawn cell without edits} -body {
    list [els_sizing::brief {{XMN1 w=8.0u ng=4} {XMPH none}}] [els_sizing::brief {}]
} -result {{XMN1 w=8.0u ng=4, XMPH none} {drawn cell}}

# candidate files

test candidates-read {candidates are read in the order of the file} -body {
    lmap candidate [els_sizing::candidates [file join $cases els_candidates_two.tcl]] {
        list [lindex $candidate 0] [llength [lindex $candidate 1]]
    }
} -result {{wide 2} {swapped 2}}

test candidates-twice {a name given twice, in any case, is an error} -body {
    els_sizing::candidates [file join $cases els_candidates_twice.tcl]
} -returnCodes error -result {els_sizing: candidate Wide is named twice}

test candidates-base {the drawn cell's name is taken by its own row} -body {
    els_sizing::candidates [file join $cases els_candidates_base.tcl]
} -returnCodes error -result {els_sizing: candidate name mishift_els_1 is taken by the drawn cell's own rows}

test candidates-command {a file with any command but candidate is an error} -body {
    els_sizing::candidates [file join $cases els_candidates_command.tcl]
} -returnCodes error -match glob -result {els_sizing: *els_candidates_command.tcl: invalid command name "set"}

test candidates-example {the committed example file reads, and each candidate's edits apply} -body {
    set candidates [els_sizing::candidates [file join $root benches els_candidates.tcl]]
    set drawn [bench::read_file [file join $root cells mishift_els_1.spice]]
    foreach candidate $candidates {
        els_sizing::apply $drawn [lindex $candidate 1]
    }
    expr {[llength $candidates] > 0}
} -result 1

# bench outputs

test outcome-garbled {a figure that is no number fails every figure of its run, with no zero} -body {
    set outcome [els_sizing::outcome delay [result_of 0 [bench::read_file [file join $cases els_delay_garbled.txt]]]]
    set cells [els_sizing::row [dict create {delay tt} $outcome]]
    list $outcome [dict get $cells tpd_tt] [dict get $cells en_rise_tt]
} -result {{error {delay: figure els_tpd_50f_ns is not a number: 0.89766ns?}} {error {delay: figure els_tpd_50f_ns is not a number: 0.89766ns?}} {error {delay: figure els_tpd_50f_ns is not a number: 0.89766ns?}}}

test outcome-status {a bench that exits non-zero is an error with its last message, whatever it printed} -body {
    els_sizing::outcome static [dict create ran 1 status 1 output "els_idd_max_na = 0.04\n" errors "history: a0_en0 is not settled\n"]
} -result {error {static exited with status 1: history: a0_en0 is not settled}}

test outcome-missing {a line that the bench must print and did not is an error} -body {
    set cells [els_sizing::row [dict create {resume tt} [els_sizing::outcome resume [result_of 0 "els_wrong_ends = 0\n"]]]]
    list [dict get $cells gap] [dict get $cells flips]
} -result {{error {resume printed no els_iddh_gap_na}} {error {resume printed no els_gap_flips}}}

test outcome-none {a charge line of none is read as none} -body {
    set output "charge_mi_fall_a0_en0_fc = 53.8\ncharge_mo_rise_a1_en0_fc = none\nleast_charge_fc = none\n"
    set cells [els_sizing::row [dict create {charge tt} [els_sizing::outcome charge [result_of 0 $output]]]]
    dict get $cells charge
} -result none

test outcome-vmin-dead {a cell that fails at its nominal VDDL has an error and no figure} -body {
    set output "mishift_els_1 does not work at the nominal VDDL of 1.2 V, so it has no lowest working VDDL\nlsup_vddl_min_v = 0.8344\n"
    set cells [els_sizing::row [dict create {vmin tt} [els_sizing::outcome vmin [result_of 0 $output]]]]
    dict get $cells vddl_min
} -result {error {mishift_els_1 does not work at the nominal VDDL of 1.2 V, so it has no lowest working VDDL}}

test outcome-not-run {a run whose script does not exist is not run in every figure} -body {
    set cells [els_sizing::row [dict create {charge tt} [els_sizing::outcome charge [dict create ran 0 errors "no study/charge.tcl"]]]]
    dict get $cells charge
} -result {notrun {no study/charge.tcl}}

test outcome-no-run {a figure whose run is not in the row is an error} -body {
    dict get [els_sizing::row {}] static
} -result {error {no run of static at tt}}

# area

test area-lef {the area is the LEF's size and the sites its width over the site's} -body {
    set figures [els_sizing::area [file join $cases els_sizing.lef] [file join $root lef mishift_site.lef]]
    list [format %.4f [dict get $figures area_um2]] [dict get $figures sites]
} -result {192.3264 53}

test area-odd {a width that is no whole number of sites is an error} -body {
    els_sizing::area [file join $cases els_sizing_odd.lef] [file join $root lef mishift_site.lef]
} -returnCodes error -result {els_sizing: mishift_els_1 is 25.500 um wide, not a whole number of 0.480 um sites}

test area-no-size {a LEF without the cell's size is an error} -body {
    els_sizing::area [file join $cases tap_resistors.spice] [file join $root lef mishift_site.lef]
} -returnCodes error -match glob -result {els_sizing: no SIZE of mishift_els_1 in *tap_resistors.spice}

test area-missing {a missing LEF is an error} -body {
    els_sizing::area [file join $cases no_such.lef] [file join $root lef mishift_site.lef]
} -returnCodes error -match glob -result {bench: cannot read *no_such.lef}

# options and runs

test options-unknown {an unknown option is an error} -body {
    els_sizing::options {-corners tt}
} -returnCodes error -result {els_sizing: unknown option -corners}

test options-jobs {a count of jobs that is not a whole number of one or more is an error} -body {
    els_sizing::options {-jobs 0}
} -returnCodes error -result {els_sizing: -jobs takes a count of one or more, not 0}

test options-both-forms {one and two dashes are both read, and a path given is taken from the working folder} -body {
    set options [els_sizing::options {--jobs 3 -extracted x.spice}]
    list [dict get $options jobs] [string equal [dict get $options extracted] [file join [pwd] x.spice]] \
        [string equal [dict get $options lef] [file join $root build lef mishift_els_1.lef]]
} -result {3 1 1}

test main-no-extracted {a missing extracted netlist fails before any run} -body {
    els_sizing::main [list --extracted [file join $cases no_such_extracted.spice] -jobs 1]
} -returnCodes error -match glob -result {els_sizing: cannot read *no_such_extracted.spice (the extracted option)}

test jobs-row {each run of a row has its own folder and the corner's supplies, and vmin reads both shifters} -body {
    set headers [dict create tt [list tt.spice [bench::corner tt]] ss [list ss.spice [bench::corner ss]]]
    set netlist [file join $root cells mishift_els_1.spice]
    set jobs [els_sizing::jobs wide $netlist [file join $scratch jobs] $headers 1]
    set runs [lmap job $jobs {dict get $job run}]
    set delay [lindex $jobs [lsearch -exact $runs {delay ss}]]
    set vmin [lindex $jobs [lsearch -exact $runs {vmin tt}]]
    set cells [bench::read_file [dict get [dict get $vmin environment] SIGNOFF_NETLIST]]
    list [expr {[file exists [file join $root study charge.tcl]] ? [llength $runs] - 1 : [llength $runs]}] \
        [lindex $runs end] [dict get $delay environment SIGNOFF_VDD] [dict get $delay environment SIGNOFF_VDDL] \
        [file tail [dict get $delay environment SIGNOFF_DIR]] \
        [regexp -all -line {^\.subckt (mishift_els_1|mishift_lsup_1) } $cells]
} -result {8 {draw -} 3.0 1.08 delay-ss 2}

test pool-status {each job's output and exit status come back in the order of the jobs} -body {
    set script [file join $cases els_sizing_job.tcl]
    set jobs {}
    foreach {value status} {1.5 0 2.5 3 3.5 0} {
        lappend jobs [dict create name job$value folder [file join $scratch pool $value] environment {SIGNOFF_VDD 3.3} \
            command [list [info nameofexecutable] $script $value $status]]
    }
    lmap result [bench::pool $jobs 2] {
        list [dict get $result status] [string trim [dict get $result output]] [string trim [dict get $result errors]]
    }
} -result {{0 {figure = 1.5} {stopping with 0}} {3 {figure = 2.5} {stopping with 3}} {0 {figure = 3.5} {stopping with 0}}}

# report

test report-rows {the report names its maker first, marks the pick, and lists errors as notes} -body {
    set rows [dict create mishift_els_1 [row_of area {value 210}] wide [row_of area {value 200}] \
        mishift_els_1/extracted [row_of area {value 210}] wide/extracted [row_of area {value 200}] \
        extracted [row_of tpd_tt {value 1.2} static {error "static exited with status 1: not settled"}]]
    set edits [dict create mishift_els_1 "drawn cell" wide "XMN1 w=8.0u"]
    set outcomes [dict create mishift_els_1 {{charge tt} {notrun x}} wide {{charge tt} {notrun x}} extracted {{charge tt} {notrun x}} \
        mishift_els_1/extracted {{charge tt} {notrun x}} wide/extracted {{charge tt} {notrun x}}]
    set text [els_sizing::report "tclsh benches/els_sizing.tcl" 0123abc 12.3 {mishift_els_1 wide} $rows $edits $outcomes wide \
        build/extracted/mishift_els_1.spice]
    set lines [split $text \n]
    list [string match "Generated by benches/els_sizing.tcl, `tclsh benches/els_sizing.tcl`, on commit 0123abc." [lindex $lines 0]] \
        [llength [lsearch -all -glob $lines "| targets | max 0.72 |*"]] \
        [llength [lsearch -all -glob $lines "| \\*\\*wide\\*\\* (pick) |*| 0 | XMN1 w=8.0u |"]] \
        [llength [lsearch -all -glob $lines "| extracted mishift_els_1 |*| error 1 |*| 2: A worst tt, static | drawn cell |"]] \
        [llength [lsearch -all -exact $lines "1. static exited with status 1: not settled"]] \
        [llength [lsearch -all -glob $lines "| A to Y worst, tt | 1.000 | 1.200 | 1.200 |"]]
} -result {1 2 1 1 1 1}

test report-charges {every charge line of the study is a column, and a row without the study is not run} -body {
    set output "charge_mo_rise_a1_en0_fc = none\ncharge_mi_fall_a0_en0_fc = 60.12\nleast_charge_fc = 60.12\n"
    set outcomes [dict create one [dict create {charge tt} [els_sizing::outcome charge [result_of 0 $output]]] \
        two [dict create {charge tt} {notrun "no study/charge.tcl"}]]
    els_sizing::charges $outcomes {one two}
} -result {{| row | charge_mi_fall_a0_en0_fc | charge_mo_rise_a1_en0_fc |} |---|---|---| {| one | 60.1 | none |} {| two | not run | not run |}}

test report-no-charges {without any charge line there is no charge table} -body {
    els_sizing::charges [dict create one [dict create {charge tt} {notrun "no study/charge.tcl"}]] one
} -result {}

file delete -force {*}[glob -nocomplain -directory $scratch *]
cleanupTests
file delete -force $scratch
