# ILLA gain control after the clock tree

# Read the constraints again, so the port budgets follow the built tree
set ::clock_tree_built 1
source $::env(ILLA_SDC)

# Repair against them and legalise
repair_timing_helper
detailed_placement
