# Routing checks of the routed controller

read_db $::env(RESULTS)/6_final.odb

# Count the router's remaining DRC violations
set report $::env(REPORTS)/5_route_drc.rpt
set file [open $report r]
set drc 0
foreach line [split [read $file] "\n"] {
  if {[string match "violation type:*" [string trim $line]]} {
    incr drc
  }
}
close $file

# Check antennas on the final wires
check_antennas
set antenna [ant::antenna_violation_count]

# Count signal nets with two or more pins and no wire
set unrouted 0
foreach net [[ord::get_db_block] getNets] {
  if {[$net getSigType] in {POWER GROUND}} {
    continue
  }
  if {[llength [$net getITerms]] + [llength [$net getBTerms]] < 2} {
    continue
  }
  if {[$net getWire] eq "NULL"} {
    incr unrouted
  }
}

set block [ord::get_db_block]
set area [expr {[[$block getDieArea] area] / double([$block getDbUnitsPerMicron]) ** 2}]
puts "figure checks drc_violations = $drc"
puts "figure checks antenna_violations = $antenna"
puts "figure checks unrouted_nets = $unrouted"
puts "figure checks die_area_um2 = [format %.1f $area]"
