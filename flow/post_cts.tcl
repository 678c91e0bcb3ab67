# ------------------------------------------------------------------
# post_cts.tcl  Timing repair after the clock tree
# ------------------------------------------------------------------

# port delays against the built tree
set ::clock_tree_built 1
read_sdc $::env(JIALNA_CAL_SDC)

# The SDC's set_load is timed wrongly until the parasitics are
# estimated again.
estimate_parasitics -placement

# repair and legalise
repair_timing_helper
detailed_placement
check_placement -verbose
