# Cell count, areas and antenna check of the routed block

foreach name {LAYOUT_ODB LAYOUT_DIR} {
    if {![info exists ::env($name)] || $::env($name) eq ""} { error "$name is not set" }
}

read_db $::env(LAYOUT_ODB)
set block [ord::get_db_block]
set dbu [$block getDbUnitsPerMicron]

# Standard cells, leaving out fill and well taps
set cells 0
set area 0.0
foreach inst [$block getInsts] {
    set master [$inst getMaster]
    if {[$master getType] in {CORE_SPACER CORE_WELLTAP}} continue
    incr cells
    set area [expr {$area + double([$master getWidth]) * [$master getHeight] / $dbu / $dbu}]
}
set core [$block getCoreArea]
set core_area [expr {double([$core dx]) * [$core dy] / $dbu / $dbu}]

check_antennas -report_file $::env(LAYOUT_DIR)/antenna.rpt
set antenna_nets [ant::antenna_violation_count]

puts [format "cells = %d" $cells]
puts [format "area_um2 = %.1f" $area]
puts [format "core_area_um2 = %.1f" $core_area]
puts [format "core_width_um = %.2f" [expr {double([$core dx]) / $dbu}]]
puts [format "core_height_um = %.2f" [expr {double([$core dy]) / $dbu}]]
puts [format "antenna_violations = %d" $antenna_nets]
