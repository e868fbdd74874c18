# Port budgets on the built tree
set ::clock_tree_built 1
read_sdc $::env(PORT_SDC)
estimate_parasitics -placement

# repair at both corners, then legalise
repair_timing_helper
detailed_placement
check_placement -verbose
