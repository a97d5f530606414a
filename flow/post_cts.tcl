# Port budgets count from the built tree from here on. ORFS erases SDC_FILE
# before this stage, so the path comes under our own name.
set ::clock_tree_built 1
source $::env(PHASE_UPDATE_SDC)

estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
estimate_parasitics -placement
