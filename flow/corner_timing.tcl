# ============================================================================
# corner_timing.tcl    worst setup and hold paths of each corner
# ============================================================================

foreach corner $::env(CORNERS) {
    set report $::env(REPORTS_DIR)/6_timing_$corner.rpt
    report_checks -corner $corner -path_delay max -digits 3 > $report
    report_checks -corner $corner -path_delay min -digits 3 >> $report
}
