# ---------------------------------------------------------------------------
# layout_facts.tcl    antenna check, cell count and area of the routed block
# ---------------------------------------------------------------------------
read_db $::env(FLOW_ODB)
check_antennas

# Taps and fillers are left out of the count
set block [ord::get_db_block]
set micron [$block getDbUnitsPerMicron]
set cells 0
set area 0.0
foreach inst [$block getInsts] {
    set master [$inst getMaster]
    if {[$master getType] ne "CORE"} continue
    incr cells
    set area [expr {$area + double([$master getWidth]) * [$master getHeight] / ($micron * $micron)}]
}
puts "cells = $cells"
puts "area_um2 = [format %.1f $area]"
