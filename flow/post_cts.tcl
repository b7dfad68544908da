# timing repair after the clock tree

# Read the SDC again with the tree built, so that the clock is propagated.
set ::clock_tree_built 1
source $::env(POSTHERM_SDC)

# Repair hold and setup, then legalise.
repair_timing_helper
detailed_placement
check_placement -verbose
