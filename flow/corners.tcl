# Worst slack at each corner, on the routed and extracted design

set report [open $::env(REPORTS_DIR)/6_corners.rpt w]
foreach corner $::env(CORNERS) {
  foreach {check side} {setup -max hold -min} {
    puts $report [format "%s %s %.4f ps" $corner $check [worst_slack $side -corner $corner]]
  }
}
close $report
