foreach name {FLOW_LIB FLOW_ODB FLOW_SPEF FLOW_SDC FLOW_OUT} {
  if {![info exists ::env($name)]} {
    puts stderr "report.tcl: $name is not set"
    exit 1
  }
}
set out $::env(FLOW_OUT)

# DESIGN
read_liberty $::env(FLOW_LIB)
read_db $::env(FLOW_ODB)
read_sdc $::env(FLOW_SDC)
read_spef $::env(FLOW_SPEF)
set_propagated_clock [all_clocks]
report_parasitic_annotation -report_unannotated > $out/parasitics.rpt

# LOGIC CELLS
# Fill, decoupling and tap cells carry no logic
set cells 0
set area 0.0
foreach inst [[ord::get_db_block] getInsts] {
  set master [$inst getMaster]
  if {[$master getType] ne "CORE" || [string match *decap* [$master getName]]} {
    continue
  }
  incr cells
  set area [expr {$area + [$master getWidth] * [$master getHeight] / 1.0e6}]
}
puts "logic_cells = $cells"
puts "logic_area_um2 = [format %.1f $area]"

# ANTENNAS
check_antennas

# TIMING
# The constraints as applied, which carry the derate
write_sdc -no_timestamp $out/applied.sdc
report_checks -path_delay max -group_path_count 100000 -endpoint_path_count 1 -format end > $out/setup.rpt
report_checks -path_delay min -group_path_count 100000 -endpoint_path_count 1 -format end > $out/hold.rpt
report_checks -path_delay max -fields {slew cap fanout} -digits 3 > $out/setup_path.rpt
report_checks -path_delay min -fields {slew cap fanout} -digits 3 > $out/hold_path.rpt
report_worst_slack -max -digits 4 > $out/worst.rpt
report_worst_slack -min -digits 4 >> $out/worst.rpt

# The step of a move, from the div_clk flops of the program to ratio
report_checks -path_delay max -from [get_clocks div_clk] -to [get_ports ratio*] -group_path_count 100 \
  -endpoint_path_count 1 -format end > $out/ratio_step.rpt

# POWER
if {[info exists ::env(FLOW_VCD)]} {
  read_vcd -scope $::env(FLOW_SCOPE) $::env(FLOW_VCD)
  report_activity_annotation -report_unannotated > $out/annotation.rpt

  # Pins by the origin of their activity
  set pins [get_pins -hierarchical *]
  set origins [dict create]
  foreach pin $pins {
    dict incr origins [lindex [get_property $pin activity] 2]
  }
  puts "netlist_pins = [llength $pins]"
  dict for {origin count} $origins {
    puts "pins_$origin = $count"
  }
  report_power -digits 6 > $out/power.rpt
}
