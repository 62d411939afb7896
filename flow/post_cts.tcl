# Timing repair against the built tree

# Port budgets from the tree
# SDC_FILE is unset at this stage, so the flow passes the path as SEQUENCER_SDC.
set ::clock_tree_built 1
read_sdc $::env(SEQUENCER_SDC)
estimate_parasitics -placement

# Repair and legalise
repair_timing_helper
detailed_placement
check_placement -verbose
