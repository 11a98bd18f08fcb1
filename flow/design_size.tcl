# =============================================================================
# design_size.tcl     Cell count and areas of the routed logic
# =============================================================================

read_db $::env(RESULTS_DIR)/6_final.odb

set block [ord::get_db_block]
set units [expr {double([$block getDefUnits])}]

# Logic cells
# Fill, decap and tap cells carry no logic and are left out of the count.
set cells 0
set cell_area 0.0
foreach instance [$block getInsts] {
    set master [$instance getMaster]
    if {[$master isFiller] || [$master getType] eq "CORE_WELLTAP"} {
        continue
    }
    if {[string match *decap* [$master getName]]} {
        continue
    }
    incr cells
    set area      [expr {[$master getWidth] * [$master getHeight] / $units / $units}]
    set cell_area [expr {$cell_area + $area}]
}

set core [$block getCoreArea]
set core_area [expr {[$core dx] * [$core dy] / $units / $units}]

puts "cells = $cells"
puts [format "cell_area_um2 = %.1f" $cell_area]
puts [format "core_area_um2 = %.1f" $core_area]
