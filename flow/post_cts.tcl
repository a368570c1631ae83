# MUDIF post-tree repair

# Read the SDC again with the tree built
set ::clock_tree_built 1
source $::env(MUDIF_SDC)

# Repair setup and hold, then legalise
repair_timing_helper
detailed_placement
check_placement -verbose
