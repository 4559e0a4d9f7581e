# WORST SLACK OF EACH CORNER
# The stock reports give the worst path over both corners only.
set report $::env(REPORTS_DIR)/6_corners.rpt
file delete $report
foreach name $::env(CORNERS) {
  foreach delay {max min} {
    sta::redirect_file_append_begin $report
    puts "Corner: $name $delay"
    report_checks -scenes $name -path_delay $delay -format slack_only -digits 4
    sta::redirect_file_end
  }
}
