# Antenna diodes before pin access
# ORFS repairs antennas after global routing with no margin on the ratio, so a net that detailed routing lengthens
# a little breaks the rule and costs a second route. The diodes are placed here with a margin, on a first global
# route, before ORFS runs pin_access. Jumpers are left out because they change only this route, which ORFS routes
# again.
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
