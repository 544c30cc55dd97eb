# Antenna diodes before pin access
# A net that detailed routing lengthens a little past the rule costs a second route, so the diodes are placed with
# a margin on the ratio, on a first global route, before ORFS runs pin_access. Jumpers are left out because they
# change only this route, which ORFS routes again. flow/route_diodes.tcl does the same for the nets that the repair
# after global routing changes.
proc giera_place_diodes {} {
  set margin $::env(GIERA_ANTENNA_MARGIN)

  # Route once to find the long nets
  global_route {*}$::env(GLOBAL_ROUTE_ARGS)

  # Insert diodes with a margin on the antenna ratio
  set diodes [repair_antennas -diode_only -ratio_margin $margin -iterations $::env(MAX_REPAIR_ANTENNAS_ITER_GRT)]
  puts "diodes: $diodes inserted before pin access, ratio margin $margin %"

  # Legalize the placement around the new diodes, padded as ORFS pads it after global routing
  set pad $::env(CELL_PAD_IN_SITES_DETAIL_PLACEMENT)
  set_placement_padding -global -left $pad -right $pad
  detailed_placement
  check_placement -verbose
}

giera_place_diodes
