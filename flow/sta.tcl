# One corner of the routed controller: its Liberty alone, the extracted parasitics and the SDC with its derate.
foreach name {STRAKE_ODB STRAKE_SPEF STRAKE_SDC STRAKE_LIB} {
  if {![info exists ::env($name)] || ![file exists $::env($name)]} {
    puts stderr "sta: $name names no file"
    exit 1
  }
}

read_liberty $::env(STRAKE_LIB)
read_db $::env(STRAKE_ODB)
set ::clock_tree_built 1
puts "read_sdc begin"
read_sdc $::env(STRAKE_SDC)
puts "read_sdc end"
read_spef $::env(STRAKE_SPEF)

# CHECKS
puts "check_setup begin"
check_setup -verbose
puts "check_setup end"
report_checks -path_delay max -group_path_count 1 -format full_clock_expanded
report_checks -path_delay min -group_path_count 1 -format full_clock_expanded
report_check_types -max_slew -max_capacitance -max_fanout -violators

# SLACK
report_worst_slack -max -digits 3
report_worst_slack -min -digits 3

# SIZE
set block [ord::get_db_block]
set micron [$block getDbUnitsPerMicron]
set die [$block getDieArea]
set core [$block getCoreArea]
set cells 0
set taps 0
set fills 0
set area 0.0
foreach inst [$block getInsts] {
  set master [$inst getMaster]
  switch -glob [$master getType] {
    CORE_SPACER { incr fills; continue }
    CORE_WELLTAP { incr taps }
  }
  incr cells
  set area [expr {$area + double([$master getWidth]) * [$master getHeight] / $micron / $micron}]
}
puts [format "size die_area_um2 = %.1f" [expr {double([$die dx]) * [$die dy] / $micron / $micron}]]
puts [format "size core_area_um2 = %.1f" [expr {double([$core dx]) * [$core dy] / $micron / $micron}]]
puts [format "size cell_area_um2 = %.1f" $area]
puts "size cells = $cells"
puts "size tap_cells = $taps"
puts "size fill_cells = $fills"

if {[info exists ::env(STRAKE_POWER)] && $::env(STRAKE_POWER)} {
  report_power
}
