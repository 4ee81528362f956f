# After the tree: read the SDC again so that the ports count from the built tree's mean clock arrival,
# then repair setup and hold at both corners and legalise.
set ::clock_tree_built 1
read_sdc $::env(SEQ_SDC_FILE)
estimate_parasitics -placement
repair_timing_helper -max_iterations $::env(SEQ_REPAIR_ITERATIONS)
detailed_placement
check_placement -verbose
