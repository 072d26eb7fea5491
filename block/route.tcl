set kit $::env(PDK_ROOT)/ihp-sg13g2
set out [expr {[info exists ::env(MISHIFT_BLOCK_OUT)] ? $::env(MISHIFT_BLOCK_OUT) : "build/block"}]
file mkdir $out

# floorplan
# The side margins are whole Metal2 pitches and the lower and upper margins
# whole rows, so the track grids meet the cells' pin grid in every row.
set sites_per_row 200
set rows 5
set route_iterations 20

# every committed cell view
read_lef $kit/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef
read_lef lef/mishift_site.lef
set views [lsearch -all -inline -not [lsort [glob lef/mishift_*.lef]] lef/mishift_site.lef]
foreach path $views {
    read_lef $path
}
set fills [lmap path [lsort -decreasing -dictionary [glob lef/mishift_fill_*.lef]] {file rootname [file tail $path]}]
read_liberty lib/mishift_tt.lib
read_verilog block/mishift_block.v
link_design mishift_block

source [file join [file dirname [info script]] views.tcl]
lassign [block::site_size lef/mishift_site.lef] site_width row_height
lassign [block::vddl_rail lef/mishift_tap_1.lef] vddl_low vddl_high
set side [expr {21 * $site_width}]
set ends [expr {2 * $row_height}]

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

# Every cell ties its own substrate and well, so the taps at twice LU.b are
# row ends and extra ties. The lowest and highest rows get a tap at every
# distance, and the widest cell must fit between two.
set distance [expr {2 * [block::lu_b $kit/libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json]}]
set tap_width [block::widest lef/mishift_tap_1.lef]
set widest [block::widest $views]
if {$distance - $tap_width < $widest} {
    error "route: taps every $distance um leave [expr {$distance - $tap_width}] um, less than the widest cell's $widest um"
}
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
# VDDL over the cells' Metal3 rails, in normal and in flipped rows
set vddl_width [expr {$vddl_high - $vddl_low}]
add_pdn_stripe -grid grid -layer Metal3 -width $vddl_width -pitch [expr {2 * $row_height}] -offset $vddl_low \
    -nets VDDL
add_pdn_stripe -grid grid -layer Metal3 -width $vddl_width -pitch [expr {2 * $row_height}] \
    -offset [expr {2 * $row_height - $vddl_high}] -nets VDDL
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
