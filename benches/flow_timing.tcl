read_liberty $env(FLOW_LIBERTY)
read_db $env(FLOW_ODB)
read_sdc $env(FLOW_SDC)
set_propagated_clock [all_clocks]
read_spef $env(FLOW_SPEF)

# each path group's worst endpoint, setup then hold
report_checks -path_delay max -group_path_count 1 -format end -digits 4
report_checks -path_delay min -group_path_count 1 -format end -digits 4

# counts and areas, with filler and tap cells left out
set block [ord::get_db_block]
set units [expr {double([[ord::get_db_tech] getDbUnitsPerMicron])}]
set cells 0
set flops 0
set cell_area 0.0
foreach inst [$block getInsts] {
  set master [$inst getMaster]
  if {[$master isFiller] || [$master getType] ne "CORE"} {
    continue
  }
  incr cells
  if {[$master isSequential]} {
    incr flops
  }
  set cell_area [expr {$cell_area + [$master getWidth] * [$master getHeight] / ($units * $units)}]
}
set die [$block getDieArea]
set core [$block getCoreArea]
puts "design cells $cells"
puts "design flops $flops"
puts "design die_area_um2 [expr {[$die dx] * [$die dy] / ($units * $units)}]"
puts "design core_area_um2 [expr {[$core dx] * [$core dy] / ($units * $units)}]"
puts "design cell_area_um2 $cell_area"
