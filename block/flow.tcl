# Place and route egstm_pulse_blk, from the repository root:
#   openroad -exit -no_init block/flow.tcl

source spec/template.tcl

set design egstm_pulse_blk
set kit $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
set out build/block
set threads [expr {[info exists ::env(NUM_CORES)] ? $::env(NUM_CORES) : 2}]
set seed 1

file mkdir $out
set_thread_count $threads

####################################
# libraries
####################################
read_lef $kit/lef/sg13g2_tech.lef
read_lef $kit/lef/sg13g2_stdcell.lef
read_lef build/lef/egstm_pgen_1.lef
read_lef build/lef/egstm_sa_1.lef
read_liberty $kit/lib/sg13g2_stdcell_typ_1p20V_25C.lib

####################################
# netlist
####################################
read_verilog block/pulse_or.v
link_design $design

####################################
# floorplan
####################################
# The core is sized for about 35% use, nearly square, and sits one row and
# eight sites inside the die so that it stays on the row and site grid.
set cell_area 0.0
foreach inst [[ord::get_db_block] getInsts] {
  set master [$inst getMaster]
  set cell_area [expr {$cell_area + [ord::dbu_to_microns [$master getWidth]] \
    * [ord::dbu_to_microns [$master getHeight]]}]
}
set row_height [dict get $egstm::template height]
set site_width [dict get $egstm::template site]
set core_area [expr {$cell_area / 0.35}]
set rows [expr {max(2, round(sqrt($core_area) / $row_height))}]
set sites [expr {int(ceil($core_area / ($rows * $row_height) / $site_width))}]
set core_width [expr {$sites * $site_width}]
set core_height [expr {$rows * $row_height}]
set margin_x [expr {8 * $site_width}]
set margin_y $row_height
initialize_floorplan -site [dict get $egstm::template site_name] \
  -die_area [list 0 0 [expr {$core_width + 2 * $margin_x}] [expr {$core_height + 2 * $margin_y}]] \
  -core_area [list $margin_x $margin_y [expr {$margin_x + $core_width}] [expr {$margin_y + $core_height}]]

# Tracks as the platform makes them, except that vertical Metal2 keeps the
# tech LEF's 0.48 um pitch, on which the row cells' pins are centred.
make_tracks Metal1 -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.48
make_tracks Metal2 -x_offset 0.0 -x_pitch [dict get $egstm::template pin_pitch] \
  -y_offset 0.0 -y_pitch [dict get $egstm::template track_grid]
make_tracks Metal3 -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.48
make_tracks Metal4 -x_offset 0.0 -x_pitch 0.42 -y_offset 0.0 -y_pitch 0.42
make_tracks Metal5 -x_offset 0.0 -x_pitch 3.48 -y_offset 0.0 -y_pitch 0.48
make_tracks TopMetal1 -x_offset 1.46 -x_pitch 2.28 -y_offset 1.46 -y_pitch 2.28
make_tracks TopMetal2 -x_offset 2.0 -x_pitch 4.0 -y_offset 2.0 -y_pitch 4.0

####################################
# global connections
####################################
add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
global_connect
set_voltage_domain -name {CORE} -power {VDD} -ground {VSS}

####################################
# power grid
####################################
# The platform's ring needs a core of 100 um, so we join the Metal1 rails
# with one TopMetal1 strap for each supply instead, and make those the pins.
set strap_width 2.2
set strap_offset [format %.2f [expr {$core_width / 4.0 - $strap_width / 2.0}]]
set strap_spacing [format %.2f [expr {$core_width / 2.0 - $strap_width}]]

define_pdn_grid -name {grid} -voltage_domains {CORE} -pins {TopMetal1}
add_pdn_stripe -grid {grid} -layer {Metal1} -width {0.44} -pitch {7.56} -offset {0} \
  -followpins
add_pdn_stripe -grid {grid} -layer {TopMetal1} -width $strap_width \
  -spacing $strap_spacing -pitch $core_width -offset $strap_offset
add_pdn_connect -grid {grid} -layers {Metal1 TopMetal1}
pdngen

####################################
# pins
####################################
place_pins -hor_layers Metal3 -ver_layers Metal2

####################################
# placement
####################################
global_placement -density 0.5
detailed_placement
check_placement -verbose

####################################
# routing
####################################
set_routing_layers -signal Metal2-Metal5
set_global_routing_layer_adjustment Metal2-Metal5 0.05
global_route -guide_file $out/route.guide
detailed_route -or_seed $seed \
  -output_drc $out/route_drc.rpt

# Stop on anything the router left, so that no dirty layout is merged.
if {[file size $out/route_drc.rpt] > 0} {
  error "detailed_route left violations, see $out/route_drc.rpt"
}

####################################
# fill
####################################
# Decap cells break rule M1.b, so the rows are filled with plain fill cells.
filler_placement {sg13g2_fill_2 sg13g2_fill_1}
global_connect
check_placement -verbose

####################################
# results
####################################
write_db $out/$design.odb
write_def $out/$design.def
