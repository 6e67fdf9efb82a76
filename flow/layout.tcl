# =============================================================================
# layout.tcl                Antennas, unrouted nets and cells of the layout
# =============================================================================
read_db $::env(FLOW_RESULTS)/6_final.odb
set block [ord::get_db_block]

check_antennas

# Unrouted nets
# A net with two or more terminals and no wire is unrouted, power aside.
set unrouted 0
foreach net [$block getNets] {
    if {[$net getSigType] in {POWER GROUND}} continue
    set terminals [expr {[llength [$net getITerms]] + [llength [$net getBTerms]]}]
    if {$terminals > 1 && [$net getWire] eq "NULL"} { incr unrouted }
}
puts "unrouted nets: $unrouted"

# Cells and die
set cells 0
foreach instance [$block getInsts] {
    if {![[$instance getMaster] isFiller]} { incr cells }
}
set die   [$block getDieArea]
set scale [$block getDbUnitsPerMicron]
puts "cells: $cells"
puts [format "die: %.3f x %.3f um" [expr {double([$die dx]) / $scale}] [expr {double([$die dy]) / $scale}]]
