# Routed timing at one corner

# Load the routed block
read_liberty $::env(FLOW_LIBERTY)
read_db $::env(FLOW_RESULTS)/6_final.odb
read_spef $::env(FLOW_RESULTS)/6_final.spef
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
report_parasitic_annotation -report_unannotated
check_setup -verbose

# Report worst slack with the derate of the SDC
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_checks -path_delay max -format full_clock_expanded -digits 4
report_checks -path_delay min -format full_clock_expanded -digits 4

# Count electrical limit violations
# The report must come before the counts, because the fanout count alone crashes openroad.
report_check_types -max_slew -max_capacitance -max_fanout -violators
puts "max slew violation count [sta::max_slew_violation_count]"
puts "max capacitance violation count [sta::max_capacitance_violation_count]"
puts "max fanout violation count [sta::max_fanout_violation_count]"

# Check antennas on the final routing
check_antennas
