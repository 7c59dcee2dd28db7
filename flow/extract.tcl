# Routed design to parasitics and netlist

read_db $::env(ROUTED_ODB)

# Count the logic cells and their area
set block [ord::get_db_block]
set cells 0
set area 0.0
set units [$block getDbUnitsPerMicron]
foreach inst [$block getInsts] {
  set master [$inst getMaster]
  if { [$master isFiller] || [$master getType] == "CORE_SPACER" } {
    continue
  }
  incr cells
  set area [expr { $area + double([$master getWidth]) * [$master getHeight] / $units / $units }]
}
puts "cells $cells"
puts [format "area_um2 %.1f" $area]

# Extract and write the views that OpenSTA reads
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(RCX_RULES)
write_spef $::env(ROUTED_SPEF)
set fillers {}
foreach master [[ord::get_db] getLibs] {
  foreach cell [$master getMasters] {
    if { [$cell isFiller] || [$cell getType] == "CORE_SPACER" } {
      lappend fillers [$cell getName]
    }
  }
}
write_verilog -remove_cells $fillers $::env(ROUTED_NETLIST)
