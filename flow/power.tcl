# ----------------------------------------------------------------------------
# power.tcl  routed area and power at tt from one activity file
# ----------------------------------------------------------------------------

read_liberty $::env(POWER_LIBERTY)
read_db      $::env(POWER_ODB)
read_spef    $::env(POWER_SPEF)

set ::clock_tree_built 1
read_sdc $::env(POWER_SDC)
set_propagated_clock [all_clocks]
read_vcd -scope $::env(POWER_SCOPE) $::env(POWER_VCD)

# ------------------------------------------------------------------ area
# Fill and tap cells are left out of the cell area.
set block [ord::get_db_block]
set unit  [$block getDbUnitsPerMicron]

proc rect_um2 {rect unit} {
    return [expr {double([$rect dx]) * [$rect dy] / $unit / $unit}]
}

set cell_area 0.0
foreach instance [$block getInsts] {
    set master [$instance getMaster]
    if {[$master getType] in {CORE_SPACER CORE_WELLTAP}} continue
    set cell_area [expr {$cell_area + double([$master getWidth]) * [$master getHeight] / $unit / $unit}]
}

puts "---- area"
puts "die_um2 [format %.1f [rect_um2 [$block getDieArea] $unit]]"
puts "core_um2 [format %.1f [rect_um2 [$block getCoreArea] $unit]]"
puts "cell_um2 [format %.1f $cell_area]"

# ------------------------------------------------------------------ power
puts "---- power"
report_power -digits 6
puts "---- end"
