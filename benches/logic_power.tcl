read_liberty $env(LOGIC_LIBERTY)
read_verilog $env(LOGIC_NETLIST)
link_design perlite_logic

# clocks at their rates in lock
foreach {name period} $env(LOGIC_CLOCKS) {
  create_clock -name $name -period $period [get_ports $name]
}

read_vcd -scope $env(LOGIC_SCOPE) $env(LOGIC_VCD)
report_activity_annotation
report_power -digits 6

# cells on each clock, and the clock net's own load, which no cell of the netlist drives
set scene [sta::cmd_scene]
foreach {name period} $env(LOGIC_CLOCKS) {
  set net [get_nets $name]
  set cells [get_cells -of_objects [get_pins -of_objects $net -filter "direction==input"]]
  set total 0.0
  foreach cell $cells {
    set total [expr {$total + [lindex [sta::instance_power $cell $scene] 3]}]
  }
  puts "clock $name period_ns $period cells [llength $cells] power_w $total load_f [$net capacitance $scene max]"
}
puts "cells [llength [get_cells *]]"
