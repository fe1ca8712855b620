# Timing repair after the clock tree

# Read the constraints again with the tree built, so that port budgets and repair see the
# propagated clocks. SDC_FILE is unset in this step, hence the flow's own variable.
set ::clock_tree_built 1
source $::env(SLITX_SDC)
estimate_parasitics -placement

# Repair setup and hold on both corners
repair_timing_helper

# Legalise the repaired placement
source $::env(SLITX_FLOW)/conb_padding.tcl
detailed_placement
check_placement -verbose
