# ==============================================================================
# post_cts.tcl  Constraints on the built tree, then timing repair
# ==============================================================================

# The flow has dropped SDC_FILE by this step, so the path comes in under a
# name of its own.
set ::clock_tree_built 1
read_sdc $::env(TRIM_SDC_FILE)

repair_timing_helper
detailed_placement
check_placement -verbose
