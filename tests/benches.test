source [file join [file dirname [file normalize [info script]]] common.tcl]
foreach script {bench vmin worst soa vmin_report keepers delay tap} {
    source [file join $root benches $script.tcl]
}

proc read_case {name} {
    bench::read_file [file join $::cases $name]
}

# a search probe that works from a threshold up and records each supply
proc threshold_probe {threshold vddl} {
    lappend ::probed $vddl
    return [expr {$vddl >= $threshold}]
}

# search

test vmin-search-inside {the search ends just above a threshold inside its range} -body {
    set ::probed {}
    set lowest [vmin::search {threshold_probe 0.7} 1.2]
    list [expr {$lowest >= 0.7}] [expr {$lowest - 0.7 < 0.9 / 256}] [llength $::probed]
} -result {1 1 9}

test vmin-search-nominal-first {the nominal supply is simulated before the bisection} -body {
    set ::probed {}
    vmin::search {threshold_probe 0.7} 1.2
    lindex $::probed 0
} -result 1.2

test vmin-search-fails-nominal {a cell that fails at the nominal supply has no figure} -body {
    set ::probed {}
    list [vmin::search {threshold_probe 1.3} 1.2] $::probed
} -result {{} 1.2}

test vmin-search-floor {a cell that works everywhere ends one step above the floor} -body {
    expr {abs([vmin::search {threshold_probe 0.0} 1.2] - (0.3 + 0.9 / 256)) < 1e-12}
} -result 1

# settling of gate nets

test settle-high-past {a net just over 10% of VDDH below it is unsettled} -body {
    works::unsettled {mi {rise 0 fall 2.9699}} 3.3 1.2
} -result {{mi rests at 2.97 V after the fall of A}}

test settle-high-inside {a net just within 10% of VDDH below it is settled} -body {
    works::unsettled {mi {rise 0 fall 2.9701}} 3.3 1.2
} -result {}

test settle-low-past {a net just over 10% of VDDL above VSS is unsettled} -body {
    llength [works::unsettled {mo {rise 0.1201 fall 3.3}} 3.3 1.2]
} -result 1

test settle-low-inside {a net just within 10% of VDDL above VSS is settled} -body {
    works::unsettled {mo {rise 0.1199 fall 3.3}} 3.3 1.2
} -result {}

test settle-vddl-past {an lv net just over 10% of VDDL below VDDL is unsettled} -body {
    llength [works::unsettled {an {rise 0 fall 1.0799}} 3.3 1.2]
} -result 1

test settle-vddl-inside {an lv net just within 10% of VDDL below VDDL is settled} -body {
    works::unsettled {an {rise 0 fall 1.0801}} 3.3 1.2
} -result {}

test settle-supplies {supplies out of order are an error} -body {
    works::unsettled {mi {rise 0 fall 3.3}} 1.2 3.3
} -returnCodes error -match glob -result {works: supplies *out of order}

# verdict of one run

test verdict-good {a run in which Y switches and every gate net settles works} -body {
    vmin::verdict [read_case vmin_log.txt] {an mi mo}
} -result {1 {}}

test verdict-unsettled {Y switches but mi rests at 1.9 V, which does not work} -body {
    set text [string map {{node_mi_fall = 3.3} {node_mi_fall = 1.9}} [read_case vmin_log.txt]]
    vmin::verdict $text {an mi mo}
} -result {0 {{mi rests at 1.9 V after the fall of A}}}

test verdict-current {Y switches and settles but VDDH draws 100.01 nA, which does not work} -body {
    set text [string map {{ivddh_fall = 1.9132E-12} {ivddh_fall = 100.01E-9}} [read_case vmin_log.txt]]
    lindex [vmin::verdict $text {an mi mo}] 0
} -result 0

test verdict-missing-node {a gate net with no figure is an error} -body {
    vmin::verdict [read_case vmin_log.txt] {an mi mo ip}
} -returnCodes error -result {works: figure node_ip_rise is missing}

test verdict-garbled {a figure that is not a number is an error} -body {
    vmin::verdict [string map {{node_mo_rise = 3.3} {node_mo_rise = 3.3x}} [read_case vmin_log.txt]] {an mi mo}
} -returnCodes error -result {bench: node_mo_rise is not a number: 3.3x}

test verdict-ngspice-error {an ngspice error in the log is an error} -body {
    vmin::verdict "Error: no such vector y\n[read_case vmin_log.txt]" {an mi mo}
} -returnCodes error -match glob -result {vmin: ngspice reported: Error*}

test verdict-no-crossing {a delay measure that fails because Y never crosses does not work and is no error} -body {
    set text [string map {{tpd_rise = 4.641E-10} {tpd_rise = -1}} [read_case vmin_log.txt]]
    vmin::verdict "Error: measure  tpd_rise  trig(TARG) : out of interval\n$text" {an mi mo}
} -result {0 {{Y does not cross 50% after A rises}}}

test verdict-other-measure {any other failed measure is an error} -body {
    vmin::verdict "Error: measure  y_rise_end  at : out of interval\n[read_case vmin_log.txt]" {an mi mo}
} -returnCodes error -match glob -result {vmin: ngspice reported: Error: measure  y_rise_end*}

test verdict-empty {an empty log is an error} -body {
    vmin::verdict "" {an mi mo}
} -returnCodes error -match glob -result {works: figure * is missing}

# the whole bench on a cell that works at no supply

test vmin-dead-cell {a cell that fails at the nominal supply is simulated there once and gets no figure} -body {
    set run [file join $scratch dead]
    set header [bench::header [file join $run header.spice] tt 3.3 1.2 25]
    set vmin::cells {vmin_dead dead_vddl_min_v}
    set lines [vmin::run [file join $cases vmin_dead.spice] $header $run 3.3 1.2]
    set searched [split [string trim [bench::read_file [file join $run search.log]]] \n]
    list $lines [llength $searched] [string match "vmin_dead VDDL 1.2000 V: Y does not cross*" [lindex $searched 0]]
} -result {{{vmin_dead does not work at the nominal VDDL of 1.2 V, so it has no lowest working VDDL}} 1 1}

# netlists

test subcircuit-gates {the gate nets of mishift_els_1 are its inner nets on a gate} -body {
    bench::gates [bench::subcircuit [read_case ../../cells/mishift_els_1.spice] mishift_els_1]
} -result {an ip mi mo my s}

test subcircuit-missing {a netlist without the cell is an error} -body {
    bench::subcircuit [read_case vmin_dead.spice] nokit_cell
} -returnCodes error -result {bench: no whole subcircuit nokit_cell in the netlist}

test subcircuit-open {a subcircuit without .ends is an error} -body {
    bench::subcircuit [string map {.ends {}} [read_case vmin_dead.spice]] vmin_dead
} -returnCodes error -result {bench: no whole subcircuit vmin_dead in the netlist}

test subcircuit-foreign {a device that is no MOS of the kit is an error} -body {
    bench::subcircuit [string map {sg13_hv_pmos nokit_pmos} [read_case vmin_dead.spice]] vmin_dead
} -returnCodes error -match glob -result {bench: vmin_dead holds a device that is not a MOS of the kit: XMPH*}

test subcircuit-port {a port with no node in the bench is an error} -body {
    bench::nodes {A B Y}
} -returnCodes error -result {bench: no node for port B}

test kit-ports {the kit cell's ports take the bench's names, whole words only} -body {
    bench::kit_names ".subckt sg13g2_LevelUp i iovdd o vdd vss\nX2 net4 i vss vss sg13_hv_nmos w=1.9u"
} -result ".subckt sg13g2_LevelUp A VDDH Y VDDL VSS\nX2 net4 A VSS VSS sg13_hv_nmos w=1.9u"

test vmin-deck-edges {the vmin bench drives A with the 0.2 ns transition and holds EN low} -body {
    set deck [vmin::deck header.spice cells.spice mishift_els_1 {A EN Y VDDH VDDL VSS} {} 3.3 1.2]
    list [regexp -line {^VPA pa 0 (.*)$} $deck -> source] [string equal $source [bench::pattern 0 {1 23}]] \
        [regexp -line {^VE en 0 0$} $deck] [regexp -line {^X1 a en y vddh vddl 0 mishift_els_1$} $deck]
} -result {1 1 1 1}

# worst of several figures

test worst-rise {the rising delay is taken when it is the larger} -body {
    worst::pick {tpd_rise 2e-9 tpd_fall 1e-9} {tpd_rise tpd_fall}
} -result {2e-9 tpd_rise}

test worst-fall {the falling delay is taken when it is the larger} -body {
    worst::pick {tpd_rise 1e-9 tpd_fall 2e-9} {tpd_rise tpd_fall}
} -result {2e-9 tpd_fall}

test worst-missing {a missing delay is an error} -body {
    worst::pick {tpd_rise 1e-9} {tpd_rise tpd_fall}
} -returnCodes error -result {worst: figure tpd_fall is missing}

test worst-negative {a negative current is an error} -body {
    worst::pick {idd_a0_en0 1e-9 idd_a1_en0 -1e-12} {idd_a0_en0 idd_a1_en0}
} -returnCodes error -result {worst: figure idd_a1_en0 is negative: -1e-12}

test worst-report {the delay bench prints its worst delay in ns} -body {
    lrange [worst::report delay "tpd_rise = 6.6E-10\ntpd_fall = 1.0578E-09\nen_tpd_rise = 1e-9\nen_tpd_fall = 1e-9\n"] 0 1
} -result {{worst of els_tpd_50f_ns is tpd_fall} {els_tpd_50f_ns = 1.0578}}

test worst-report-en-rise {the worst EN delay is Y rising after EN falls when that edge is the slower} -body {
    lrange [worst::report delay "tpd_rise = 6.6E-10\ntpd_fall = 1.0578E-09\nen_tpd_rise = 1.0208E-09\nen_tpd_fall = 2.5966E-10\n"] 2 3
} -result {{worst of els_en_tpd_50f_ns is en_tpd_rise} {els_en_tpd_50f_ns = 1.0208}}

test worst-report-en-fall {the worst EN delay is Y falling after EN rises when that edge is the slower} -body {
    lrange [worst::report delay "tpd_rise = 6.6E-10\ntpd_fall = 1.0578E-09\nen_tpd_rise = 2.5966E-10\nen_tpd_fall = 1.0208E-09\n"] 2 3
} -result {{worst of els_en_tpd_50f_ns is en_tpd_fall} {els_en_tpd_50f_ns = 1.0208}}

test worst-report-en-missing {a delay log without an EN edge is an error} -body {
    worst::report delay "tpd_rise = 6.6E-10\ntpd_fall = 1.0578E-09\nen_tpd_rise = 2.5966E-10\n"
} -returnCodes error -result {worst: figure en_tpd_fall is missing}

test worst-report-garbled {a garbled delay is an error} -body {
    worst::report delay "tpd_rise = 6.6E-10\ntpd_fall = 1.0578E-0x9\n"
} -returnCodes error -result {bench: tpd_fall is not a number: 1.0578E-0x9}

test worst-report-unknown {a bench with no figures of its own is an error} -body {
    worst::report nokit "tpd_rise = 1e-9\n"
} -returnCodes error -result {worst: no figures for bench nokit}

# safe operation

test soa-pairs {each pair of nets of an lv device is taken once, hv devices not at all} -body {
    soa::pairs {ports {A VDDL VSS} devices {
        {XMPI an A VDDL VDDL sg13_lv_pmos}
        {XMNI an A VSS VSS sg13_lv_nmos}
        {XMN1 x A VSS VSS sg13_hv_nmos}}}
} -result {{A VDDL} {A an} {VDDL an} {A VSS} {VSS an}}

test soa-probe {ports are probed on the bench's nodes and VSS is ground} -body {
    list [soa::probe A {A VSS}] [soa::probe VSS {A VSS}] [soa::probe an {A VSS}]
} -result {v(a) 0 v(x1.an)}

test soa-largest-first {the first pair is named when it is the larger} -body {
    soa::largest "pair0 = 1.4\npair1 = 1.2\n" {{A an} {A VDDL}}
} -result {1.4 {A an}}

test soa-missing {a pair with no figure is an error} -body {
    soa::largest "pair0 = 1.2\n" {{A an} {A VDDL}}
} -returnCodes error -result {worst: figure pair1 is missing}

test soa-largest {the largest pair is named} -body {
    soa::largest "pair0 = 1.2\npair1 = 1.3\n" {{A an} {A VDDL}}
} -result {1.3 {A VDDL}}

test soa-garbled {a pair figure that is no number is an error} -body {
    soa::largest "pair0 = 1.2\npair1 = 1.3V\n" {{A an} {A VDDL}}
} -returnCodes error -result {bench: pair1 is not a number: 1.3V}

test soa-pattern {A and EN toggle with the 0.2 ns transition where their state changes} -body {
    list [string equal [soa::pattern 0] [bench::pattern 0 {80 120 160}]] [string equal [soa::pattern 1] [bench::pattern 0 {100 140}]]
} -result {1 1}

# the lv devices of mishift_lsup_1 see at most VDDL when both supplies are
# up, so the bench's figure at tt lies just above 1.2 V
test soa-hand {the largest lv voltage of mishift_lsup_1 at tt is VDDL within 0.1 V} -body {
    set run [file join $scratch soa]
    set netlist [file join $root cells mishift_lsup_1.spice]
    set tt [bench::corner tt]
    set header [bench::header [file join $run header.spice] tt [dict get $tt vdd] [dict get $tt vddl] [dict get $tt temp]]
    set found [bench::subcircuit [read_case ../../cells/mishift_lsup_1.spice] mishift_lsup_1]
    set largest 0
    foreach order {hv_first lv_first} {
        lassign [soa::run [file join $run $order] $header $netlist mishift_lsup_1 $found $order] value
        set largest [expr {max($largest, $value)}]
    }
    expr {abs($largest - [dict get $tt vddl]) < 0.1}
} -result 1

test verdict-series-node {a series node off every rail does not count when it drives no gate} -body {
    vmin::verdict "[read_case vmin_log.txt]node_mx_rise = 1.11\n" {an mi mo}
} -result {1 {}}

# the keeper's and MN1's currents again, as C dV/dt on 1 pF from 0.2 ns to
# 1.2 ns, after the start-up glitch and before the voltage across either has
# moved by more than 5%
test keeper-ratio-second {the keeper to MN1 ratio agrees with charge on a capacitor within 5%} -body {
    set run [file join $scratch ratio]
    set ratio [keepers::ratio $run 1.9 0.95]
    set header [bench::header [file join $run header.spice] sf 3.6 1.2 -40]
    set text [join [list "keeper and MN1 on capacitors" ".include \"$header\"" \
        "VH vddh 0 {vdd}" "VG g 0 0.95" \
        "XK k 0 vddh vddh sg13_hv_pmos w=0.3u l=1.9u ng=1" "CK k 0 1p" \
        "XN n g 0 0 sg13_hv_nmos w=4.0u l=0.45u ng=2" "CN n 0 1p" ".ic v(k)=0 v(n)=3.6" \
        ".control" "tran 1p 1.2n uic" \
        "meas tran rise find v(k) at=1.2n" "meas tran fall find v(n) at=1.2n" \
        "meas tran rise_start find v(k) at=0.2n" "meas tran fall_start find v(n) at=0.2n" \
        "let keeper = rise - rise_start" "let pull_down = fall_start - fall" \
        "echo \"keeper = \$&keeper\"" "echo \"pull_down = \$&pull_down\"" ".endc" ".end"] \n]
    set values [bench::figures [bench::simulate [file join $run charge.sp] $text]]
    set keeper [expr {[dict get $values keeper] * 1e-12 / 1e-9}]
    set pull_down [expr {[dict get $values pull_down] * 1e-12 / 1e-9}]
    set second [expr {$keeper / $pull_down}]
    list [expr {abs($ratio - $second) < 0.05 * $second}] [format %.2f $ratio] [format %.2f $second]
} -result {1 0.23 0.23}

# keepers

test keepers-variant {both keepers take the length, or are left out} -body {
    set text [read_case ../../cells/mishift_els_1.spice]
    list [regexp -all -line {^XMK[IO] .* l=0\.9u } [keepers::variant $text 0.9]] \
        [regexp -all -line {^XMK[IO] } [keepers::variant $text none]]
} -result {2 0}

test keepers-variant-missing {a schematic without both keepers is an error} -body {
    keepers::variant [read_case vmin_dead.spice] 0.9
} -returnCodes error -result {keepers: the schematic holds 0 keepers XMKI and XMKO, not 2}

test keepers-corners {tt and ss come from the limits file and sf from the study} -body {
    list [dict get [keepers::corner ss] vddl] [dict get [keepers::corner sf] temp]
} -result {1.08 -40}

# delay

test delay-deck {the delay bench drives A with the 0.2 ns transition, holds EN low and loads Y with 50 fF} -body {
    set deck [delay::deck header.spice cells.spice {A EN Y VDDH VDDL VSS} 3.3 1.2]
    list [regexp -line {^VPA pa 0 (.*)$} $deck -> source] [string equal $source [bench::pattern 0 {1 11}]] \
        [regexp -line {^VE en 0 0$} $deck] [regexp -line {^CL y 0 50f$} $deck]
} -result {1 1 1 1}

test delay-en-deck {EN toggles from high with the 0.2 ns transition on VDDH while A stays at VDDL, and both edges are timed at half VDDH} -body {
    set deck [delay::en_deck header.spice cells.spice {A EN Y VDDH VDDL VSS} 3.3 1.2]
    list [regexp -line {^VPE pe 0 (.*)$} $deck -> source] [string equal $source [bench::pattern 1 {1 11}]] \
        [regexp -line {^BE en 0 v=v\(pe\)\*v\(vddh\)$} $deck] [regexp -line {^VA a 0 1.2$} $deck] [regexp -line {^CL y 0 50f$} $deck] \
        [regexp -line {^meas tran en_tpd_rise trig v\(en\) val=\$&half fall=1 targ v\(y\) val=\$&half rise=1$} $deck] \
        [regexp -line {^meas tran en_tpd_fall trig v\(en\) val=\$&half rise=1 targ v\(y\) val=\$&half fall=1$} $deck] \
        [regexp -line {^let half = v\(vddh\)\[0\]/2$} $deck]
} -result {1 1 1 1 1 1 1 1}

test delay-edges {each edge is printed in ns} -body {
    delay::edges "tpd_rise = 6.6E-10\ntpd_fall = 1.0578E-09\nen_tpd_rise = 1.0208E-09\nen_tpd_fall = 2.5966E-10\n"
} -result {{els_tpd_rise_50f_ns = 0.66} {els_tpd_fall_50f_ns = 1.0578} {els_en_tpd_rise_50f_ns = 1.0208} {els_en_tpd_fall_50f_ns = 0.25966}}

test delay-edges-missing {a log without an EN edge is an error} -body {
    delay::edges "tpd_rise = 6.6E-10\ntpd_fall = 1.0578E-09\nen_tpd_rise = 1.0208E-09\n"
} -returnCodes error -result {bench: figure en_tpd_fall is missing}

test delay-edges-garbled {an EN edge that is no number is an error} -body {
    delay::edges "tpd_rise = 6.6E-10\ntpd_fall = 1.0578E-09\nen_tpd_rise = 1.0208E-0x9\nen_tpd_fall = 2.5966E-10\n"
} -returnCodes error -result {bench: en_tpd_rise is not a number: 1.0208E-0x9}

test delay-edges-negative {a negative edge is an error} -body {
    delay::edges "tpd_rise = 6.6E-10\ntpd_fall = 1.0578E-09\nen_tpd_rise = -1e-12\nen_tpd_fall = 2.5966E-10\n"
} -returnCodes error -result {delay: en_tpd_rise is negative: -1e-12}

test delay-unset {the delay bench outside signoff is an error} -body {
    set saved [array get env SIGNOFF_*]
    foreach name [array names env SIGNOFF_*] {
        unset env($name)
    }
    set failed [catch delay::main message]
    array set env $saved
    list $failed $message
} -result {1 {bench: SIGNOFF_NETLIST is not set}}

test delay-no-cell {a netlist without mishift_els_1 is an error} -body {
    delay::run [file join $cases vmin_dead.spice] header.spice [file join $scratch delay_dead] 3.3 1.2
} -returnCodes error -result {bench: no whole subcircuit mishift_els_1 in the netlist}

test delay-exit {the command exits non-zero when its simulation fails} -body {
    set run [file join $scratch delay_exit]
    bench::write_file [file join $run nokit.spice] ".lib \"nokit.lib\" mos_tt\n"
    set status [catch {
        exec env SIGNOFF_NETLIST=[file join $root cells mishift_els_1.spice] SIGNOFF_HEADER=[file join $run nokit.spice] \
            SIGNOFF_DIR=$run SIGNOFF_VDD=3.3 SIGNOFF_VDDL=1.2 [info nameofexecutable] [file join $root benches delay.tcl] 2>@1
    } output]
    list $status [string match "bench: ngspice reported on *" $output]
} -result {1 1}

test delay-run {the worst delays from A and from EN at tt are printed in ns with the edges that gave them} -body {
    set run [file join $scratch delay]
    set tt [bench::corner tt]
    set header [bench::header [file join $run header.spice] tt [dict get $tt vdd] [dict get $tt vddl] [dict get $tt temp]]
    set lines [delay::run [file join $root cells mishift_els_1.spice] $header $run [dict get $tt vdd] [dict get $tt vddl]]
    set figures [bench::figures [bench::read_file [file join $run delay.log]]]
    set figures [dict merge $figures [bench::figures [bench::read_file [file join $run delay_en.log]]]]
    set result {}
    foreach {figure rise fall} {els_tpd_50f_ns tpd_rise tpd_fall els_en_tpd_50f_ns en_tpd_rise en_tpd_fall} {which value} [lrange $lines 0 3] {
        set rising [dict get $figures $rise]
        set falling [dict get $figures $fall]
        set edge [expr {$rising > $falling ? $rise : $fall}]
        lappend result [string equal $which "worst of $figure is $edge"] \
            [string equal $value "$figure = [format %.6g [expr {max($rising, $falling) * 1e9}]]"]
    }
    lappend result [llength $lines]
} -result {1 1 1 1 8}

# tap

test tap-current-hand {a tap with 1 Gohm on VDDH and 1.2 Gohm on VDDL draws 3.3 nA plus 1 nA} -body {
    set folder [file join $scratch tap]
    file mkdir $folder
    set header [bench::header [file join $folder header.spice] tt 3.3 1.2 25]
    set line [lindex [tap::run [file join $cases tap_resistors.spice] $header $folder 3.3 1.2] 0]
    regexp {^tap_idd_na = (\S+)$} $line -> value
    expr {abs($value - 4.3) < 0.001}
} -result 1

test tap-ports {a tap netlist without the VDDL port is refused} -body {
    set folder [file join $scratch tap_ports]
    file mkdir $folder
    set header [bench::header [file join $folder header.spice] tt 3.3 1.2 25]
    tap::run [file join $cases tap_two_ports.spice] $header $folder 3.3 1.2
} -returnCodes error -match glob -result {*not VDDH, VDDL and VSS*}

test tap-no-netlist {a missing netlist is refused} -body {
    tap::run [file join $cases no_such_tap.spice] header $scratch 3.3 1.2
} -returnCodes error -match glob -result {*cannot read*}

file delete -force {*}[glob -nocomplain -directory $scratch *]
cleanupTests
file delete -force $scratch
