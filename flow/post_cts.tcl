# Timing repair after the clock tree

# Read the constraints again now that the tree exists, so that the port delays count from the
# registers' mean clock arrival, then repair setup and hold at both corners
set ::clock_tree_built 1
source $::env(DONACYC_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
