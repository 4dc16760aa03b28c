# ----------------------------------------------------------------------------
# post_cts.tcl  --  timing repair after the clock tree
# ----------------------------------------------------------------------------

# Port delays and propagated clocks follow the built tree only once the
# constraints are read again with clock_tree_built set
set ::clock_tree_built 1
read_sdc $::env(LANE_SDC_FILE)
estimate_parasitics -placement

repair_timing_helper

detailed_placement
check_placement -verbose
