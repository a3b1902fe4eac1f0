# Sign-off timing of the routed controller

# Read the routed design at one corner
read_db $::env(RESULTS)/6_final.odb
read_liberty $::env(LIB)
read_spef $::env(RESULTS)/6_final.spef

# Constrain the analog lines to this corner's blanking gap
source $::env(FLOW_DIR)/constraint.sdc
set_propagated_clock [all_clocks]

# Derate every delay by 5%
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Report the worst paths and the figures
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded
set corner $::env(CORNER)
puts "figure $corner setup_slack_ns = [format %.4f [worst_slack -max]]"
puts "figure $corner hold_slack_ns = [format %.4f [worst_slack -min]]"
