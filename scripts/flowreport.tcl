# =============================================================================
# flowreport.tcl  Routed logic timed at one corner
# =============================================================================

# Run by benches/flow.py in openroad, with the corner's Liberty alone loaded,
# and read back by scripts/flowmeas.py.

foreach library $::env(FLOW_LIBS) {
  read_liberty $library
}
read_db   $::env(FLOW_ODB)
read_sdc  $::env(FLOW_SDC)
read_spef $::env(FLOW_SPEF)

set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# -----------------------------------------------------------------------------
# Timing
# -----------------------------------------------------------------------------

puts "corner $::env(FLOW_CORNER)"
report_units
report_worst_slack -max -digits 3
report_worst_slack -min -digits 3
report_checks -path_delay max -digits 3 -format full_clock_expanded
report_checks -path_delay min -digits 3 -format full_clock_expanded

# -----------------------------------------------------------------------------
# Wiring
# -----------------------------------------------------------------------------

set unrouted 0
foreach net [[ord::get_db_block] getNets] {
  if {[$net isSpecial] || [$net getSigType] in {POWER GROUND}} {
    continue
  }
  set pins [expr {[llength [$net getITerms]] + [llength [$net getBTerms]]}]
  if {$pins >= 2 && [$net getWire] eq "NULL"} {
    incr unrouted
  }
}
puts "unrouted nets $unrouted"

# -----------------------------------------------------------------------------
# Area and power
# -----------------------------------------------------------------------------

report_design_area
report_power -digits 6
