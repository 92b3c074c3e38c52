# ==============================================================================
# report.tcl : routing violations or one corner's slack
# ==============================================================================

set report  $::env(REPORT)
set figures $::env(FIGURES_FILE)
file delete -force $figures

proc checked_slack {kind} {
  set slack [sta::worst_slack $kind]
  # OpenSTA returns a huge slack when no path is constrained.
  if {![string is double -strict $slack] || abs($slack) > 1e3} {
    error "no $kind slack: '$slack'"
  }
  return [format %.3f $slack]
}

# ---- Violations of the final design ------------------------------------------
if {$report eq "route"} {
  read_db $::env(RESULTS_DIR)/6_final.odb
  set block [ord::get_db_block]

  # The router's own checker runs again on the final design.
  drt::check_drc -output_file $::env(REPORTS_DIR)/final_drc.rpt
  set category [$block findMarkerCategory DRC]
  if {$category eq "NULL"} {
    error "check_drc made no DRC category"
  }
  set drc [$category getMarkerCount]
  set antenna [check_antennas -report_file $::env(REPORTS_DIR)/final_antennas.log]

  set lines [list "route_violations = [expr {$drc + $antenna}]"]

# ---- Slack at one corner -----------------------------------------------------
} elseif {$report in {slow fast}} {
  foreach library $::env([string toupper $report]_LIB_FILES) {
    read_liberty $library
  }
  read_db $::env(RESULTS_DIR)/6_final.odb
  read_sdc $::env(SDC_FILE)
  set_propagated_clock [all_clocks]

  # OpenRCX extraction of the routed design, nominal RC at both corners
  read_spef $::env(RESULTS_DIR)/6_final.spef

  set lines [list \
    "setup_slack_${report}_ns = [checked_slack -max]" \
    "hold_slack_${report}_ns = [checked_slack -min]"]

} else {
  error "REPORT must be route, slow or fast, not '$report'"
}

# ---- Figures -----------------------------------------------------------------
set channel [open $figures.part w]
puts $channel [join $lines \n]
close $channel
file rename -force $figures.part $figures
