# ecrow example block flow

# Views written beside their targets, removed by a failure
set partials {}

proc fail {message} {
    foreach path $::partials { file delete -force $path }
    puts stderr "flow: $message"
    exit 1
}

proc step {name} {
    puts "== flow: $name"
}

proc master_points {block} {
    set counts [dict create]
    foreach point [$block getAccessPoints] {
        set pin [$point getMPin]
        if {$pin eq "NULL"} { continue }
        set term [$pin getMTerm]
        dict incr counts "[[$term getMaster] getName] [$term getName]"
    }
    return $counts
}

proc write_whole {path text} {
    set partial [file join [file dirname $path] .[file tail $path].partial]
    set handle [open $partial w]
    puts -nonewline $handle $text
    close $handle
    set handle [open $partial r]
    set back [read $handle]
    close $handle
    if {$back ne $text} {
        file delete $partial
        fail "$path: the written file does not read back equal"
    }
    file rename -force $partial $path
}

# Take the inputs that make block sets
# BLOCK_DIR holds the netlist and settings.tcl that python -m ecrow.block writes.
foreach key {BLOCK_DIR BLOCK_TLEF BLOCK_LEF BLOCK_LIB} {
    if {![info exists ::env($key)] || $::env($key) eq ""} { fail "$key is not set" }
}
set dir $::env(BLOCK_DIR)
source [file join $dir settings.tcl]

# Remove the last run's views and access report, so that a failed run leaves none
foreach name [list $block_design.odb $block_design.def $block_design.gds access.rpt] {
    file delete -force [file join $dir $name]
}

# Read the technology, the cells and the netlist
step read
read_lef $::env(BLOCK_TLEF)
foreach lef $::env(BLOCK_LEF) { read_lef $lef }
read_liberty $::env(BLOCK_LIB)
read_verilog [file join $dir $block_design.v]
link_design $block_design

# Refuse a cell that the Liberty does not hold
# OpenROAD links a LEF master without a Liberty cell and only warns.
foreach inst [[ord::get_db_block] getInsts] {
    set master [[$inst getMaster] getName]
    if {[llength [get_lib_cells -quiet $master]] == 0} { fail "$::env(BLOCK_LIB) holds no cell $master" }
}

# Floorplan with a row height of margin on every side
# The margin holds the pins, and the shapes that cells draw past their outline (nwell and hvi, and the tap cell's psdm
# and p-tap).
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
if {[catch {detailed_route -output_drc $report -or_seed 1 -verbose 0} message]} {
    fail "the router stopped: $message"
}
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

# Write the database and the DEF beside their targets
step write
set block [ord::get_db_block]
set views [list [file join $dir $block_design.odb] [file join $dir $block_design.def]]
set partials [lmap path $views { string cat $path .partial }]
write_db [lindex $partials 0]
write_def [lindex $partials 1]

# Collect the pin access class of every instance and the signal pins it connects
step access
set classes [dict create]
foreach inst [$block getInsts] {
    set master [[$inst getMaster] getName]
    set index [$inst getPinAccessIdx]
    foreach iterm [$inst getITerms] {
        set term [$iterm getMTerm]
        if {[$term getSigType] in {POWER GROUND} || [$iterm getNet] eq "NULL"} { continue }
        dict set classes $master $index pins [$term getName] 1
        dict set classes $master $index orient [$inst getOrient] 1
    }
}

# Count each class's access points by clearing it and counting what goes
# Tcl can list the access points of all classes together but not those of one class. Clearing destroys the points,
# so this runs after the database is written.
set rows {}
set empty {}
foreach master [lsort [dict keys $classes]] {
    set cell [[ord::get_db] findMaster $master]
    foreach index [lsort -integer [dict keys [dict get $classes $master]]] {
        set before [master_points $block]
        $cell clearPinAccess $index
        set after [master_points $block]
        set orient [join [lsort [dict keys [dict get $classes $master $index orient]]] ,]
        foreach pin [lsort [dict keys [dict get $classes $master $index pins]]] {
            set key "$master $pin"
            set count [expr {([dict exists $before $key] ? [dict get $before $key] : 0)
                             - ([dict exists $after $key] ? [dict get $after $key] : 0)}]
            lappend rows "$master $pin $index $orient $count"
            if {$count < 1} { lappend empty "$master $pin (class $index, $orient)" }
        }
    }
}

# Print the counts, refuse a used pin without an access point, then write the report and move the views into place
set text "# Generated by block/flow.tcl from OpenROAD's pin access; do not edit.\n"
append text "# master pin class orientations access_points\n"
foreach row $rows {
    append text "$row\n"
    puts "flow: access $row"
}
if {[llength $rows] == 0} { fail "pin access found no used signal pin" }
if {[llength $empty] > 0} { fail "[llength $empty] used pins have no access point: [join $empty {, }]" }
write_whole [file join $dir access.rpt] $text
foreach path $views partial $partials { file rename -force $partial $path }
set partials {}
set counted [llength [concat {*}[lmap master [dict keys $classes] { dict keys [dict get $classes $master] }]]]
puts "flow: [llength [$block getInsts]] instances placed and routed, access points on [llength $rows] pins in $counted classes"
