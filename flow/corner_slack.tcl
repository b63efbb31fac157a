report_checks -path_delay max -scenes slow -format full_clock_expanded \
  > $::env(REPORTS_DIR)/6_setup_slow.rpt
report_checks -path_delay min -scenes fast -format full_clock_expanded \
  > $::env(REPORTS_DIR)/6_hold_fast.rpt
