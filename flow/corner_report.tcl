read_liberty $::env(CORNER_LIB)
read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(RESULTS_DIR)/6_final.sdc
read_spef $::env(RESULTS_DIR)/6_final.spef

# DERATES
# Set again after the SDC so that the figures never depend on write_sdc
# having carried them through the flow.
set_timing_derate -late 1.05
set_timing_derate -early 0.95
set_propagated_clock [all_clocks]

# TIMING
puts "corner $::env(CORNER_NAME)"
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_checks -path_delay max -digits 3
report_checks -path_delay min -digits 3

# ELECTRICAL
report_check_types -max_slew -max_capacitance -max_fanout -violators
puts "max slew violation count [sta::max_slew_violation_count]"
puts "max cap violation count [sta::max_capacitance_violation_count]"
puts "max fanout violation count [sta::max_fanout_violation_count]"

# ANTENNAS
check_antennas
