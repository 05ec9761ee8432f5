# ============================================================================
# post_cts.tcl       Timing repair once the clock tree is built
# ============================================================================
# The SDC is read again so that the port budgets count from the tree's mean
# arrival. SDC_FILE is no longer set at this step, so its own name is used.
set ::clock_tree_built 1
source $::env(IGULO_SDC)

repair_timing_helper
detailed_placement
