source [file join [file dirname [file normalize [info script]]] common.tcl]

rules::load $kit_rules
set corpus [file join $cases corpus]

# every pin of each signal net is reached from the net's first pin through
# the drawn metal, and no two of the nets listed reach each other
proc joined_apart {nets} {
    set result {}
    foreach net $nets {
        set shapes [reach {*}[rail_point $net]]
        foreach pin [dict get $layout::pins $net] {
            lassign $pin x low high
            if {![touched $shapes m1 $x [expr {($low + $high) / 2}]]} {
                lappend result "$net pin at $x not joined"
            }
        }
        foreach other $nets {
            if {$other ne $net && [touched $shapes {*}[rail_point $other]]} {
                lappend result "$net joined to $other"
            }
        }
    }
    return $result
}

# a corpus cell built once, and its layout restored on later calls
proc built {name} {
    global corpus built_cells
    if {![info exists built_cells($name)]} {
        layout::build [netlist::load [file join $corpus $name.spice] $name] {}
        set built_cells($name) [list $layout::shapes $layout::metal $layout::pins $layout::width $layout::opening]
    }
    lassign $built_cells($name) layout::shapes layout::metal layout::pins layout::width layout::opening
}

proc device {name g d s {kind n} {flavour hv}} {
    dict create name $name g $g d $d s $s b VSS kind $kind flavour $flavour w 1000 l 450 ng 1
}

test routing-buffered {the buffered-input shifter routes, every net joined and apart} -body {
    built lsup_buffered
    joined_apart {A an ab x xb Y}
} -result {}

test routing-down-shifter {the down-shifter's structure routes, every net joined and apart} -body {
    built lsdn_pair
    joined_apart {A ab x xb Y}
} -result {}

test routing-rows {a net takes more than one Metal2 row where one row reaches not all its columns} -body {
    built lsdn_pair
    set most 0
    foreach net {A ab x xb Y} {
        set rows [llength [lsearch -all -index 4 [dict get $layout::metal m2] $net]]
        set most [expr {max($most, $rows)}]
    }
    expr {$most > 1}
} -result 1

test routing-search-bounded {a search cut short by its count fails the net} -body {
    set saved $layout::row_sets_per_net
    set layout::row_sets_per_net 1
    catch {layout::build [netlist::load [file join $corpus lsdn_pair.spice] lsdn_pair] {}} message
    set layout::row_sets_per_net $saved
    string match "routing: no free Metal2 rows for net *" $message
} -result 1

test routing-partners {the latch nodes of a cross-coupled pair are partners} -body {
    layout::find_partners [list [device MP1 xb x VDDH p] [device MP2 x xb VDDH p] [device MN x Y VSS]]
} -result {xb x x xb}

test routing-partners-kind {an NMOS and a PMOS that gate each other are no pair} -body {
    layout::find_partners [list [device MP1 xb x VDDH p] [device MN x xb VSS]]
} -result {}

test routing-partners-supply {a gate on a supply makes no partner} -body {
    layout::find_partners [list [device MN1 VSS x VSS] [device MN2 x VSS VSS]]
} -result {}

# a partner's Metal2 on the next row costs its weighted parallel run, and
# one two rows away costs nothing
test routing-coupling {a row beside a partner's row costs its parallel run} -body {
    layout::reset
    set layout::partners {x xb xb x}
    layout::add m2 1000 2420 5000 2620 xb
    list [layout::coupling x {3000 2000 8000 2200}] [layout::coupling x {3000 1580 8000 1780}] \
        [layout::coupling Y {3000 2000 8000 2200}]
} -result [list [expr {$layout::coupling_weight * 2000}] 0 0]

test routing-fills {a pad under M1.b from its own net's shape is filled, not refused} -body {
    layout::reset
    set space [rule M1_b]
    layout::add m1 0 0 1000 200 x
    list [layout::fills [list 400 [expr {200 + $space - 5}] 610 800] x [dict get $layout::metal m1]] \
        [layout::fills [list 400 [expr {200 + $space}] 610 800] x [dict get $layout::metal m1]] \
        [layout::fills [list 400 [expr {200 + $space - 5}] 610 800] y [dict get $layout::metal m1]] \
        [layout::fills [list 1050 250 1260 800] x [dict get $layout::metal m1]]
} -result [list [list [list 400 200 610 [expr {200 + [rule M1_b] - 5}]]] {} {} -]

# a via whose left edge is at x0
proc via_at {x0 {y0 0}} {
    list $x0 $y0 [expr {$x0 + [rule V1_a]}] [expr {$y0 + [rule V1_a]}]
}

test routing-via-space {a via a step inside V1.b of another is refused, at V1.b and a step past accepted, whatever the nets} -body {
    layout::reset
    layout::add v1 {*}[via_at 0] x
    set edge [rule V1_a]
    set result {}
    foreach net {x y} {
        foreach gap [list [expr {[rule V1_b] - 5}] [rule V1_b] [expr {[rule V1_b] + 5}]] {
            lappend result [expr {[layout::clash v1 [via_at [expr {$edge + $gap}]] $net] ne ""}]
        }
    }
    set result
} -result {1 0 0 1 0 0}

test routing-via-overlap {a via of one net over part of another is refused, the same via is not} -body {
    layout::reset
    layout::add v1 {*}[via_at 0] x
    list [expr {[layout::clash v1 [via_at 50] x] ne ""}] [expr {[layout::clash v1 [via_at 0] x] ne ""}]
} -result {1 0}

# a U of one net: two stripes on a bar, gap apart
test routing-notch {a Metal1 notch a step inside M1.b is refused, at M1.b and a step past accepted} -body {
    set result {}
    foreach gap [list [expr {[rule M1_b] - 5}] [rule M1_b] [expr {[rule M1_b] + 5}]] {
        layout::reset
        layout::add m1 0 0 [expr {320 + $gap}] 200 x
        layout::add m1 0 0 160 2000 x
        lappend result [expr {[layout::clash m1 [list [expr {160 + $gap}] 0 [expr {320 + $gap}] 2000] x] ne ""}]
    }
    set result
} -result {1 0 0}

# two columns of one net, each a stripe, a pad and a via on one row
proc column_at {x} {
    set half [template::size metal_half]
    set pad_half [template::size pad_half]
    set pad_end [template::size pad_end]
    set via_half [template::size via_half]
    list $x [list [list m1 [list [expr {$x - $half}] 0 [expr {$x + $half}] 2000]] \
        [list m1 [list [expr {$x - $pad_half}] [expr {1000 - $pad_end}] [expr {$x + $pad_half}] [expr {1000 + $pad_end}]]] \
        [list v1 [list [expr {$x - $via_half}] [expr {1000 - $via_half}] [expr {$x + $via_half}] [expr {1000 + $via_half}]]]]
}

test routing-crowded-vias {columns of one route whose vias come a step inside V1.b are refused, in either order} -body {
    layout::reset
    set result {}
    foreach gap [list [expr {[rule V1_b] - 5}] [rule V1_b]] {
        set one [column_at 1000]
        set two [column_at [expr {1000 + [rule V1_a] + $gap}]]
        lappend result [layout::crowded x [list $one $two]] [layout::crowded x [list $two $one]]
    }
    set result
} -result {1 1 0 0}

test routing-crowded-notch {columns of one route whose stripes leave a gap a step inside M1.b are refused} -body {
    layout::reset
    set half [template::size metal_half]
    set result {}
    foreach gap [list [expr {[rule M1_b] - 5}] [rule M1_b]] {
        set x [expr {1000 + 2 * $half + $gap}]
        set one [list 1000 [list [list m1 [list [expr {1000 - $half}] 0 [expr {1000 + $half}] 2000]]]]
        set two [list $x [list [list m1 [list [expr {$x - $half}] 500 [expr {$x + $half}] 3000]]]]
        lappend result [layout::crowded x [list $one $two]] [layout::crowded x [list $two $one]]
    }
    set result
} -result {1 1 0 0}

# a via drawn twice in one place is one via
test routing-case-vias {a conventional shifter whose two drops of one net once left Via1 under V1.b has none} -body {
    built lsup_case_a
    set vias [dict get $layout::metal v1]
    set close {}
    for {set i 0} {$i < [llength $vias]} {incr i} {
        for {set j [expr {$i + 1}]} {$j < [llength $vias]} {incr j} {
            lassign [lindex $vias $i] ax0 ay0 ax1 ay1
            lassign [lindex $vias $j] x0 y0 x1 y1
            if {[lrange [lindex $vias $i] 0 3] ne [list $x0 $y0 $x1 $y1] &&
                max($x0 - $ax1, $ax0 - $x1, $y0 - $ay1, $ay0 - $y1) < [rule V1_b]} {
                lappend close [list [lindex $vias $i] [lindex $vias $j]]
            }
        }
    }
    set close
} -result {}

test routing-units {pins of one column split where more than a row pitch lies between them} -body {
    set pitch [template::get pin_pitch]
    set low {1000 500 900 gate G1}
    list [dict keys [layout::units [list $low [list 1000 [expr {900 + $pitch + 5}] 2000 gate G2]]]] \
        [dict keys [layout::units [list [list 1000 [expr {900 + $pitch}] 2000 gate G2] $low]]] \
        [dict keys [layout::units [list $low {1480 500 900 contact {}}]]]
} -result {{1000/0 1000/1} 1000/0 {1000/0 1480/0}}

test routing-first {a band's device at an index moves to the front for the chain finder} -body {
    list [layout::first {a b c} 0] [layout::first {a b c} 2]
} -result {{a b c} {c a b}}

test routing-better {the narrower cell wins, then the less wiring, in either order} -body {
    list [layout::better {960 500} {1440 100}] [layout::better {1440 100} {960 500}] \
        [layout::better {960 100} {960 500}] [layout::better {960 500} {960 100}] \
        [layout::better {960 100} {960 100}]
} -result {1 0 1 0 0}

test routing-placements {placements come in rising weighted distance, each index under its size} -body {
    list [layout::placements {2 2 2 2 3 2 2} 0] [layout::placements {2 2 2 2 3 2 2} 1] \
        [llength [layout::placements {2 2 2 2 3 2 2} 2]] [layout::placements {1 1 1 1 1 1 1} 1]
} -result {{{0 0 0 0 0 0 0}} {{0 0 0 0 1 0 0} {0 1 0 0 0 0 0} {1 0 0 0 0 0 0}} 8 {}}

test routing-arrange {arrangement 0 keeps the chains, others reorder and turn them} -body {
    set one [list [list [device M1 a b c] s]]
    set two [list [list [device M2 d e f] s]]
    set chains [list $one $two]
    set names {}
    foreach arrangement {0 1 2} {
        set arranged [layout::arrange $chains $arrangement]
        lappend names [lmap chain $arranged {
            list [dict get [lindex $chain 0 0] name] [lindex $chain 0 1]
        }]
    }
    list [layout::arrangements 2] {*}$names
} -result {8 {{M1 s} {M2 s}} {{M2 s} {M1 s}} {{M1 d} {M2 s}}}

test routing-order-file {with an order file the chains keep its order} -body {
    set cell [netlist::load [file join $corpus lsup_buffered.spice] lsup_buffered]
    layout::build $cell {XMN2 XMN1}
    set xs {}
    foreach net {an ab} {
        lappend xs [lindex [lsearch -inline -index 3 [lsearch -all -inline -index 4 [dict get $layout::pins $net] XMN*] gate] 0]
    }
    expr {[lindex $xs 0] < [lindex $xs 1]}
} -result 1

# names of a band's chains, each device with the net it starts from
proc chain_names {devices ordered} {
    set layout::ordered $ordered
    set hp [lmap device $devices {expr {[dict get $device kind] eq "p" ? $device : [continue]}}]
    set names [lmap chain [layout::band_chains $hp] {
        lmap link $chain {
            lassign $link device side
            list [dict get $device name] [dict get $device $side]
        }
    }]
    set layout::ordered 0
    return $names
}

test chains-width-first {without an order file a chain takes a device of its own width first} -body {
    chain_names [dict get [netlist::load [file join $cases ordered_chain.spice] ordered_chain] devices] 0
} -result {{{XP2 n1} {XP4 VDDH}} {{XP1 VDDH} {XP3 n2}}}

test chains-ordered {with an order file a chain takes the next device named, on either side} -body {
    chain_names [dict get [netlist::load [file join $cases ordered_chain.spice] ordered_chain] devices] 1
} -result {{{XP2 n1} {XP1 VDDH} {XP3 n2}} {{XP4 VDDH}}}

test routing-ring-high {the pocket's guard ring stands NW.f below the VDDH NWell} -body {
    built lsup_buffered
    lassign $layout::opening - - - top
    expr {[template::get nwell_bottom] - $top}
} -result [rule NW_f]

# Metal2 half of Mn.b from both side edges keeps Mn.b to an abutted cell
test routing-edges {no Metal2 comes within half of Mn.b of a side edge} -body {
    set close {}
    foreach name {lsup_buffered lsdn_pair hv_aoi21} {
        built $name
        foreach rect [dict get $layout::metal m2] {
            lassign $rect x0 - x1
            if {$x0 < [rule Mn_b] / 2 || $x1 > $layout::width - [rule Mn_b] / 2} {
                lappend close "$name $rect"
            }
        }
    }
    set close
} -result {}

test routing-inner-tracks {joints and drops keep off the two edge tracks} -body {
    layout::reset
    set layout::width 2400
    layout::inner_tracks
} -result {720 1200 1680}

file delete -force {*}[glob -nocomplain -directory $scratch *]
cleanupTests
file delete -force $scratch
