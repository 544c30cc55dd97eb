# Antenna diodes on the final global route
# The repair after global routing adds buffers and reroutes nets that the diodes before pin access never saw.
# ORFS's own antenna repair there fixes them with jumpers and with diodes at no margin on the ratio, which detailed
# routing does not keep, so that repair is skipped (SKIP_ANTENNA_REPAIR) and the diodes go in here with the margin
# of flow/diodes.tcl and no jumpers.

# Count the antenna cells of the design
proc giera_count_diodes {} {
  set count 0
  foreach inst [[ord::get_db_block] getInsts] {
    if {[[$inst getMaster] getType] eq "CORE_ANTENNACELL"} {
      incr count
    }
  }
  return $count
}

set margin $::env(GIERA_ANTENNA_MARGIN)
set before [giera_count_diodes]

# Insert diodes on the repaired route
repair_antennas -diode_only -ratio_margin $margin -iterations $::env(MAX_REPAIR_ANTENNAS_ITER_GRT)
puts "route_diodes: [expr {[giera_count_diodes] - $before}] inserted after the repair, ratio margin $margin %"
check_placement -verbose
check_antennas -report_file $::env(REPORTS_DIR)/grt_antennas.log

# Write the guides again for viewing, since detailed routing reads them from the database
write_guides $::env(RESULTS_DIR)/route.guide
