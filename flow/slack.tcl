# ============================================================================
# slack.tcl  Worst slack of the routed logic at one Liberty corner
# ============================================================================

foreach liberty $::env(FLOW_LIB) {
  read_liberty $liberty
}
read_db   $::env(FLOW_ODB)
read_sdc  $::env(FLOW_SDC)
read_spef $::env(FLOW_SPEF)
set_propagated_clock [all_clocks]

set sta_recovery_removal_checks_enabled 1

report_checks -path_delay $::env(FLOW_CHECK) -format end -group_path_count 100000 -digits 4
