# Timing repair after the clock tree

# Read the constraints again with the tree built
set ::clock_tree_built 1
source $::env(OSTRA_SDC_FILE)

repair_timing_helper
detailed_placement
