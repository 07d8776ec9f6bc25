# Unrouted signal nets after detailed routing, for the flow's figures. A net with two or more
# pins and no wire counts, as in the flow's own design_is_routed, which only stops the run.
set unrouted 0
foreach net [[ord::get_db_block] getNets] {
  if { [$net isSpecial] || [$net getSigType] in {POWER GROUND} } {
    continue
  }
  if { [$net getITermCount] + [$net getBTermCount] > 1 && [$net getWire] eq "NULL" } {
    puts "unrouted net [$net getName]"
    incr unrouted
  }
}
set report [open $::env(REPORTS_DIR)/5_route_unrouted.rpt w]
puts $report "unrouted nets $unrouted"
close $report
