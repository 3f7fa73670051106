# Soard decoder post-CTS repair

# Re-read the constraints on the built tree
# ORFS clears SDC_FILE before this step, so the path comes in as SOARD_SDC.
set ::clock_tree_built 1
source $::env(SOARD_SDC)

# Repair setup and hold, then legalise
repair_timing_helper
detailed_placement
check_placement -verbose
