# Timing repair after CTS, with the SDC read again and the clocks propagated
set ::clock_tree_built 1
read_sdc $::env(OCARINA_SDC)
repair_timing_helper
detailed_placement
check_placement -verbose
