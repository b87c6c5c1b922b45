set checks_file $::env(REPORTS_DIR)/6_final_checks.rpt
set channel [open $checks_file w]

# WORST SLACK
foreach corner $::env(CORNERS) {
  puts $channel [format "setup slack %s %.4f" $corner [sta::worst_slack -max -corner $corner]]
  puts $channel [format "hold slack %s %.4f" $corner [sta::worst_slack -min -corner $corner]]
}

# ANTENNAS
set antenna_nets [check_antennas -report_file $::env(REPORTS_DIR)/6_final_antennas.rpt]
puts $channel "antenna violations $antenna_nets"
close $channel

# CROSSINGS
foreach corner $::env(CORNERS) {
  foreach group {window_into_div_clk count_into_clk_ref} {
    report_checks -path_delay max -corner $corner -path_group $group -group_path_count 100 \
      -digits 4 >> $checks_file
  }
}
