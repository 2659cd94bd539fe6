# ONE CORNER
read_liberty $::env(STA_LIB)
read_db $::env(STA_RESULTS)/6_final.odb
read_sdc $::env(STA_SDC)
# The flow extracts one RC corner from the platform's rules, and both Liberty corners use it
read_spef $::env(STA_RESULTS)/6_final.spef

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PATHS
check_setup -verbose
report_checks -path_delay max -format full_clock_expanded -digits 4
report_checks -path_delay min -format full_clock_expanded -digits 4
report_check_types -max_slew -max_capacitance -max_fanout -violators

# FIGURES
puts "endpoints = [llength [sta::endpoints]]"
puts "setup_slack_ns = [format %.4f [sta::worst_slack -max]]"
puts "hold_slack_ns = [format %.4f [sta::worst_slack -min]]"
