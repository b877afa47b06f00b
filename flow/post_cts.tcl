# Repair after the tree

# read the SDC again on the built tree
# SDC_FILE is unset by this step, so the flow passes the path as BRAFI_SDC_FILE.
set ::clock_tree_built 1
log_cmd estimate_parasitics -placement
source $::env(BRAFI_SDC_FILE)

# repair and legalise
repair_timing_helper
detailed_placement
check_placement -verbose
