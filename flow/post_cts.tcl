# Timing repair on the built tree

# Budget the ports against the tree
set ::clock_tree_built 1
source $::env(PORT_BUDGET_SDC)
estimate_parasitics -placement

# Repair and legalise
repair_timing_helper
detailed_placement
check_placement -verbose
