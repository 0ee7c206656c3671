# ==============================================================================
# post_cts.tcl: constraints again and timing repair after the tree
# ==============================================================================

# SDC_FILE is cleared by this stage, so the path comes in as PROLUX_SDC.
set ::clock_tree_built 1
read_sdc $::env(PROLUX_SDC)

repair_timing_helper
detailed_placement
check_placement -verbose
