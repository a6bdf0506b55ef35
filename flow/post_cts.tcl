# Timing repair after the clock tree

# Reload the constraints so that the port budgets count from the built tree
set ::clock_tree_built 1
read_sdc $::env(BLETA_SDC)
estimate_parasitics -placement

# Repair setup and hold at both corners
repair_timing_helper

# Legalise what the repair moved
detailed_placement
check_placement -verbose
