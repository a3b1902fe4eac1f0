# Routing checks of the routed controller

read_db $::env(RESULTS)/6_final.odb

# Check antennas on the final wires
check_antennas
puts "figure checks antenna_violations = [ant::antenna_violation_count]"

# List every signal net with its pin count and whether it has a wire
set block [ord::get_db_block]
set file [open $::env(NETS) w]
foreach net [$block getNets] {
  if {[$net getSigType] in {POWER GROUND}} {
    continue
  }
  set pins [expr {[llength [$net getITerms]] + [llength [$net getBTerms]]}]
  set wired [expr {[$net getWire] ne "NULL"}]
  puts $file "[$net getName] $pins $wired"
}
close $file

set area [expr {[[$block getDieArea] area] / double([$block getDbUnitsPerMicron]) ** 2}]
puts "figure checks die_area_um2 = [format %.1f $area]"
