# Timing repair after the clock tree
source [file join [file dirname [info script]] padding.tcl]

# Read the SDC again with the tree built, so that port budgets count from the mean clock arrival
set ::clock_tree_built 1
source $::env(JDQ_SDC)
set_propagated_clock [all_clocks]

# Repair setup and hold, then legalise
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
