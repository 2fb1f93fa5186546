# Repair after clock tree synthesis

# Read the constraints again so that port budgets follow the built tree
set ::clock_tree_built 1
source $::env(SEQUENCER_SDC)
estimate_parasitics -placement

# Repair setup and hold at both corners
repair_timing_helper

# Legalise the repaired placement
source $::env(SEQUENCER_FLOW_DIR)/pad_tie_cells.tcl
detailed_placement
check_placement -verbose
