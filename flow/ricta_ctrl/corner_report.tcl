# SLACK
# Runs after the final extraction, so the timing is on the routed parasitics. Every
# group (clk, asynchronous) gives its worst path end, and the worst of them counts.
set report_file $::env(REPORTS_DIR)/6_corner_slack.rpt
set report [open $report_file w]

foreach corner $::env(CORNERS) {
  foreach {check delay} {setup max hold min} {
    set ends [find_timing_paths -path_delay $delay -scenes $corner -group_path_count 1]
    if { [llength $ends] == 0 } {
      close $report
      error "no $check path at corner $corner"
    }
    set worst ""
    foreach end $ends {
      if { $worst == "" || [$end slack] < $worst } {
        set worst [$end slack]
      }
    }
    puts $report "${corner}_${check}_slack_ns [sta::format_time $worst 4]"
  }
}

# AREA
set block [ord::get_db_block]
set dbu [$block getDbUnitsPerMicron]
set die [$block getDieArea]
set die_um2 [expr {double([$die dx]) * [$die dy] / ($dbu * $dbu)}]
set cell_um2 0.0
foreach inst [$block getInsts] {
  set master [$inst getMaster]
  if { [$master getType] != "CORE_SPACER" } {
    set cell_um2 [expr {$cell_um2 + double([$master getWidth]) * [$master getHeight] / ($dbu * $dbu)}]
  }
}
puts $report [format "die_area_um2 %.1f" $die_um2]
puts $report [format "cell_area_um2 %.1f" $cell_um2]
close $report
