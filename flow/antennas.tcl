# Antenna repair after detailed routing
# The diodes are placed before pin access (flow/diodes.tcl), so this repair is a fallback for a net that detailed
# routing takes on another path than global routing did. Detailed routing reuses global routing's pin access,
# which knows no diode inserted since, and crashes on one (DRT's guide processor), so every route after a repair
# runs its own pin access.
set arguments [list -output_drc $::env(REPORTS_DIR)/5_route_drc.rpt -output_maze $::env(RESULTS_DIR)/maze.log \
  -droute_end_iter $::env(DETAILED_ROUTE_END_ITERATION) -verbose 1]

# Keep the violations of the first route for reading
set left [check_antennas -report_file $::env(REPORTS_DIR)/drt_antennas_first_route.log]

# Repair and route again while any is left
set pass 0
while {$left && $pass < $::env(MAX_REPAIR_ANTENNAS_ITER_DRT)} {
  repair_antennas
  detailed_route {*}$arguments
  incr pass
  set left [check_antennas]
}
puts "antennas: $pass repair passes after detailed routing"

# Stop the flow on any antenna left
if {$left} {
  error "antennas: $left nets break the antenna rules after $pass repair passes"
}
