# Per-corner slack, unrouted nets and area of the routed design
set report [open $::env(REPORTS_DIR)/6_tamseq_figures.rpt w]

foreach corner $::env(CORNERS) {
  set scene [sta::find_scene $corner]
  foreach {name side} {setup_slack max hold_slack min} {
    puts $report "$name $corner [format %.4f [expr {[sta::worst_slack_scene $scene $side] * 1e9}]]"
  }
}

# A signal net with two or more pins and no wire is unrouted.
set unrouted 0
foreach net [[ord::get_db_block] getNets] {
  if {[$net getSigType] in {POWER GROUND}} { continue }
  if {[llength [$net getITerms]] + [llength [$net getBTerms]] < 2} { continue }
  if {[$net getWire] eq "NULL"} { incr unrouted }
}
puts $report "unrouted_nets $unrouted"

set area 0.0
foreach inst [[ord::get_db_block] getInsts] {
  set master [$inst getMaster]
  if {[$master isFiller]} { continue }
  set area [expr {$area + [$master getWidth] * [$master getHeight]}]
}
set dbu [[ord::get_db_block] getDbUnitsPerMicron]
puts $report "cell_area_um2 [format %.1f [expr {$area / $dbu / $dbu}]]"
close $report
