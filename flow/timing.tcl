# Sequencer timing at one corner

set results $::env(FLOW_RESULTS)

# Design, one Liberty corner and parasitics
read_liberty $::env(FLOW_LIBERTY)
read_db $results/6_final.odb
read_spef $results/6_final.spef

# Derates before the budgets
# The SDC measures the mean clock arrival when it is read, so the derates are set first.
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05
set sta_recovery_removal_checks_enabled 1

# Constraints with the built tree
set ::clock_tree_built 1
read_sdc $::env(SEQUENCER_SDC)
set_propagated_clock [all_clocks]

# Coverage checks
report_parasitic_annotation -report_unannotated
check_setup -verbose -unconstrained_endpoints -multiple_clock -no_clock -loops

# Worst paths
report_checks -path_delay max -format full_clock_expanded -fields {slew cap input_pins} -digits 3
report_checks -path_delay min -format full_clock_expanded -fields {slew cap input_pins} -digits 3
report_checks -path_delay max -to [all_registers -async_pins] -digits 3
report_checks -path_delay min -to [all_registers -async_pins] -digits 3

# Figures in ns
puts "setup_slack = [format %.4f [sta::time_sta_ui [sta::worst_slack_cmd max]]]"
puts "hold_slack = [format %.4f [sta::time_sta_ui [sta::worst_slack_cmd min]]]"
