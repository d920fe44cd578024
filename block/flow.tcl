# ecrow example block flow

proc fail {message} {
    puts stderr "flow: $message"
    exit 1
}

proc step {name} {
    puts "== flow: $name"
}

# Take the inputs that make block sets
# BLOCK_DIR holds the netlist and settings.tcl that python -m ecrow.block writes.
foreach key {BLOCK_DIR BLOCK_TLEF BLOCK_LEF BLOCK_LIB} {
    if {![info exists ::env($key)] || $::env($key) eq ""} { fail "$key is not set" }
}
set dir $::env(BLOCK_DIR)
source [file join $dir settings.tcl]

# Remove the last run's views, so that a failed run leaves none
foreach suffix {odb def} { file delete -force [file join $dir $block_design.$suffix] }

# Read the technology, the cells and the netlist
step read
read_lef $::env(BLOCK_TLEF)
foreach lef $::env(BLOCK_LEF) { read_lef $lef }
read_liberty $::env(BLOCK_LIB)
read_verilog [file join $dir $block_design.v]
link_design $block_design

# Floorplan with a row height of margin on every side
# The margin holds the pins, and the shapes that cells draw past their outline (the tap cell's psdm).
step floorplan
initialize_floorplan -site $block_site -utilization $block_utilisation -aspect_ratio 1 \
    -core_space $block_row_height
make_tracks

# Insert taps, which also end every row
# tapcell places a tap every two distances in a row and shifts alternate rows by one distance,
# so half the tap pitch keeps every row within the pitch.
step taps
tapcell -tapcell_master $block_tap_cell -endcap_master $block_tap_cell -distance [expr {$block_tap_pitch / 2.0}]

# Build the power grid: the cells' met1 rails and met4 straps
step power
add_global_connection -net VPWR -pin_pattern {^VPWR$} -power
add_global_connection -net VGND -pin_pattern {^VGND$} -ground
global_connect
set_voltage_domain -power VPWR -ground VGND
define_pdn_grid -name grid -voltage_domains Core
add_pdn_stripe -grid grid -layer met1 -width $block_rail_width -followpins
add_pdn_stripe -grid grid -layer met4 -width $block_strap_width -pitch $block_strap_pitch \
    -offset [expr {$block_strap_pitch / 2.0}]
add_pdn_connect -grid grid -layers {met1 met4}
pdngen

# Place the cells, the pins beside them, the cells again, then fill every free site
step place
set density [expr {$block_utilisation / 100.0 + 0.1}]
global_placement -skip_io -density $density
lassign $block_pin_layers vertical horizontal
place_pins -ver_layers $vertical -hor_layers $horizontal
global_placement -density $density
detailed_placement
report_design_area
filler_placement $block_fill_cells
check_placement -verbose

# Route above li1, which carries pins only
step route
set_routing_layers -signal $block_signal_layers
global_route
set report [file join $dir drc.rpt]
detailed_route -output_drc $report -or_seed 1 -verbose 0
set violations [detailed_route_num_drvs]
if {$violations > 0} { fail "the router left $violations violations (see $report)" }

# Refuse any signal net with two or more pins and no wire
set unrouted {}
foreach net [[ord::get_db_block] getNets] {
    if {[$net getSigType] in {POWER GROUND}} { continue }
    if {[$net getITermCount] + [$net getBTermCount] < 2} { continue }
    if {[$net getWire] eq "NULL"} { lappend unrouted [$net getName] }
}
if {[llength $unrouted] > 0} { fail "[llength $unrouted] nets are not routed: [lrange $unrouted 0 4]" }

# Write the database and the DEF
step write
write_db [file join $dir $block_design.odb]
write_def [file join $dir $block_design.def]
puts "flow: [llength [[ord::get_db_block] getInsts]] instances placed and routed"
