# Places and routes mishift_block with OpenROAD.
# run as: openroad -no_init -exit block/route.tcl, from the project's root,
# with PDK_ROOT set; MISHIFT_BLOCK_OUT names the output folder (build/block)
# Writes mishift_block.def and mishift_block.odb, and the detailed router's
# violations in route_drc.rpt.

set kit $::env(PDK_ROOT)/ihp-sg13g2
set out [expr {[info exists ::env(MISHIFT_BLOCK_OUT)] ? $::env(MISHIFT_BLOCK_OUT) : "build/block"}]
file mkdir $out

# the floorplan in sites and rows; the side margin is a whole number of
# Metal2 pitches (0.48 um), and the lower and upper margins of rows, which
# are whole Metal3 pitches (0.42 um), so both track grids meet the rows' pin
# grid
set site_width 0.48
set row_height 7.56
set sites_per_row 200
set rows 5
set side 10.08
set ends [expr {2 * $row_height}]
# the detailed router's iteration limit
set route_iterations 20

set cells {mishift_lsup_1 mishift_els_1 mishift_isolo_1 mishift_tap_1 mishift_fill_1 mishift_fill_2 mishift_fill_4}
set fills {mishift_fill_4 mishift_fill_2 mishift_fill_1}

read_lef $kit/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef
read_lef lef/mishift_site.lef
foreach cell $cells {
    read_lef lef/$cell.lef
}
read_liberty lib/mishift_tt.lib
read_verilog block/mishift_block.v
link_design mishift_block

# The tap distance comes from the deck's latch-up rule LU.b, the longest
# distance from n+ diffusion in the p-well to a substrate tie. A tap every
# twice that distance leaves no point of a row farther than LU.b from one.
proc lu_b {kit} {
    set path $kit/libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json
    set handle [open $path r]
    set text [read $handle]
    close $handle
    if {![regexp {"LU_b"\s*:\s*([0-9.]+)} $text -> value]} {
        error "route: no rule LU_b in $path"
    }
    return $value
}

set core_width [expr {$sites_per_row * $site_width}]
set core_height [expr {$rows * $row_height}]
initialize_floorplan -site mishift_site \
    -die_area [list 0 0 [expr {$core_width + 2 * $side}] [expr {$core_height + 2 * $ends}]] \
    -core_area [list $side $ends [expr {$side + $core_width}] [expr {$ends + $core_height}]]

# tracks on the technology LEF's pitches, offset so that the vertical ones
# pass over the cells' pin columns at 0.24 + 0.48 k um from each row start
make_tracks Metal1 -x_offset 0.24 -x_pitch 0.48 -y_offset 0 -y_pitch 0.42
make_tracks Metal2 -x_offset 0.24 -x_pitch 0.48 -y_offset 0 -y_pitch 0.42
make_tracks Metal3 -x_offset 0.24 -x_pitch 0.48 -y_offset 0 -y_pitch 0.42
make_tracks Metal4 -x_offset 0.24 -x_pitch 0.48 -y_offset 0 -y_pitch 0.42
make_tracks Metal5 -x_offset 0.24 -x_pitch 0.48 -y_offset 0 -y_pitch 0.42

set distance [expr {2 * [lu_b $kit]}]
tapcell -distance $distance -tapcell_master mishift_tap_1 -endcap_master mishift_tap_1

# supplies: the rails join in each row, the global connections tie every
# cell's supply pins to the block's supply nets
add_global_connection -net VDDH -pin_pattern {^VDDH$} -power
add_global_connection -net VDDL -pin_pattern {^VDDL$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
global_connect
set_voltage_domain -name CORE -power VDDH -ground VSS -secondary_power VDDL
define_pdn_grid -name grid -voltage_domains CORE -pins {Metal5}
add_pdn_stripe -grid grid -layer Metal1 -width 0.44 -followpins -nets {VDDH VSS}
# VDDL over the cells' Metal3 rails: 1.95 to 2.25 um above a normal row's
# lower edge, 5.31 to 5.61 um above a flipped row's
add_pdn_stripe -grid grid -layer Metal3 -width 0.30 -pitch [expr {2 * $row_height}] -offset 1.95 -nets VDDL
add_pdn_stripe -grid grid -layer Metal3 -width 0.30 -pitch [expr {2 * $row_height}] \
    -offset [expr {$row_height + 5.31}] -nets VDDL
add_pdn_stripe -grid grid -layer Metal4 -width 1.2 -pitch 30.72 -offset 4.8 -spacing 1.2 -nets {VDDH VDDL VSS}
add_pdn_stripe -grid grid -layer Metal5 -width 1.2 -pitch 15.12 -offset 3.0 -spacing 1.2 -nets {VDDH VDDL VSS} \
    -extend_to_boundary
add_pdn_connect -grid grid -layers {Metal1 Metal4}
add_pdn_connect -grid grid -layers {Metal3 Metal4}
add_pdn_connect -grid grid -layers {Metal4 Metal5}
pdngen

place_pins -hor_layers Metal3 -ver_layers Metal4
global_placement -density 0.7 -skip_initial_place
detailed_placement
filler_placement $fills
check_placement -verbose

set_routing_layers -signal Metal2-Metal5
global_route
detailed_route -droute_end_iter $route_iterations -output_drc $out/route_drc.rpt -verbose 1

write_def $out/mishift_block.def
write_db $out/mishift_block.odb
