# timing repair on the built tree
# The flow has unset SDC_FILE by now, so the constraints come under a name of their own.
set ::clock_tree_built 1
read_sdc $::env(LOGIC_SDC_FILE)
repair_timing_helper
detailed_placement
check_placement -verbose
