# ----------------------------------------------------------------------------
# post_cts.tcl   Timing repair once the clock tree is built
# ----------------------------------------------------------------------------

# The flow has dropped SDC_FILE by this stage, so the path comes from the
# project's own variable.
set ::clock_tree_built 1
source $::env(NOOCEL_ROOT)/flow/sar_logic.sdc
repair_timing_helper
detailed_placement
