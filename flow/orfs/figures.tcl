set report [open $::env(REPORTS_DIR)/6_flow_figures.rpt w]

# worst slack of each corner
foreach corner $::env(CORNERS) {
  puts $report [format "setup %s %.4f" $corner [sta::worst_slack -corner $corner -max]]
  puts $report [format "hold %s %.4f" $corner [sta::worst_slack -corner $corner -min]]
}

# die
lassign [ord::get_die_area] x0 y0 x1 y1
puts $report [format "die_area %.1f" [expr {($x1 - $x0) * ($y1 - $y0)}]]

close $report
