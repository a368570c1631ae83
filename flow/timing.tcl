# MUDIF sequencer corner timing

# Load one corner
read_liberty $::env(MUDIF_LIB)
read_db $::env(MUDIF_ODB)
read_spef $::env(MUDIF_SPEF)
set ::clock_tree_built 1
source $::env(MUDIF_SDC)

# Report the worst paths
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_checks -path_delay min_max -format full_clock_expanded -digits 4

# Count electrical violations
# report_check_types must come first, because the fanout count alone crashes
# this OpenROAD build (signal 11 in CheckFanouts).
report_check_types -max_slew -max_capacitance -max_fanout -violators

# Print the figures
puts [format "setup_slack_ns = %.4f" [worst_slack -max]]
puts [format "hold_slack_ns = %.4f" [worst_slack -min]]
puts "max_slew_violations = [sta::max_slew_violation_count]"
puts "max_capacitance_violations = [sta::max_capacitance_violation_count]"
puts "max_fanout_violations = [sta::max_fanout_violation_count]"
