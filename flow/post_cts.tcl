# Timing repair after the clock tree

# Read the constraints again on the built tree. ORFS unsets SDC_FILE by this
# stage, so the path comes in PADTEMPADC_SDC.
set ::clock_tree_built 1
source $::env(PADTEMPADC_SDC)

# Repair setup and hold, then legalise
repair_timing_helper
detailed_placement
check_placement -verbose
