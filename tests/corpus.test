source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $root scripts corpus_count.tcl]

set config [file join $cases corpus_config.toml]

proc report {drc lvs} {
    dict create checks [dict create drc [dict create items $drc] lvs [dict create items $lvs]]
}

proc item {name status} {
    dict create name $name status $status
}

test corpus-count {a cell counts only when both checks pass} -body {
    corpus_main $config [file join $cases corpus_report.json]
} -output "corpus: 1 of 2 netlists drawn clean in drc and lvs\ncorpus: two is not clean\n"

test corpus-either-check {a failure in either check, in either order, keeps a cell out} -body {
    list [corpus_clean [report [list [item one fail] [item two pass]] [list [item one pass] [item two pass]]] {one two}] \
        [corpus_clean [report [list [item one pass] [item two pass]] [list [item one pass] [item two fail]]] {one two}]
} -result {two one}

test corpus-rule-items {a cell whose failing items are named by rule counts as not clean} -body {
    corpus_main $config [file join $cases corpus_report_rules.json]
} -output "corpus: 1 of 2 netlists drawn clean in drc and lvs\ncorpus: two is not clean\n"

test corpus-rule-item-alone {a failing rule item alone keeps its cell out, in either check} -body {
    list [corpus_clean [report [list [item one pass] [item two/M1.b fail]] [list [item one pass] [item two pass]]] {one two}] \
        [corpus_clean [report [list [item one pass] [item two pass]] [list [item one/port_order fail] [item one pass] [item two pass]]] {one two}]
} -result {one two}

test corpus-missing-item {a cell with no item is an error, not a pass} -body {
    corpus_clean [report [list [item one pass]] [list [item one pass] [item two pass]]] {one two}
} -returnCodes error -result {corpus: drc has no item for two}

test corpus-missing-section {a report without lvs fails} -body {
    corpus_main $config [file join $cases corpus_report_no_lvs.json]
} -returnCodes error -result {corpus: the report has no lvs section}

test corpus-garbled {a cut-off report fails} -body {
    corpus_main $config [file join $cases corpus_report_garbled.json]
} -returnCodes error -match glob -result {corpus: * is not JSON}

test corpus-missing-report {a missing report fails} -body {
    corpus_main $config [file join $cases no_such_report.json]
} -returnCodes error -match glob -result {corpus: cannot read *}

test corpus-no-cells {a configuration without a cells list fails} -body {
    corpus_cells [file join $cases corpus_report.json]
} -returnCodes error -match glob -result {corpus: no cells list in *}

file delete -force {*}[glob -nocomplain -directory $scratch *]
cleanupTests
file delete -force $scratch
