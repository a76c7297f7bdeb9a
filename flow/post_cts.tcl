# Timing repair after the tree
# The SDC is sourced again once the tree is built, because the port budgets count from the mean
# clock arrival at the registers, which only exists now.
set ::clock_tree_built 1
source $::env(SAFIQ_SDC)
estimate_parasitics -placement

repair_timing_helper

source [file join [file dirname [info script]] padding.tcl]
detailed_placement
check_placement -verbose
estimate_parasitics -placement
