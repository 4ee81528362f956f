# budgets from the built tree
set ::clock_tree_built 1
read_sdc $::env(SEQ_SDC_FILE)

# setup and hold repair
estimate_parasitics -placement
repair_timing_helper -max_iterations $::env(SEQ_REPAIR_ITERATIONS)

# legalise
detailed_placement
check_placement -verbose
