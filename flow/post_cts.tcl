# Timing repair after the clock tree

# Budget the ports against the built tree
set ::clock_tree_built 1
source $::env(WALSPAR_SDC)
estimate_parasitics -placement

# Free the drivers for hold repair
# The repair stops with RSZ-3009 when it must put a hold buffer in front of
# an instance marked dont_touch. Only sizing up and buffering are left from
# here on, so the drivers keep at least their own strength.
unset_dont_touch [get_cells *driver]

# Repair and legalise
repair_timing_helper
detailed_placement
check_placement -verbose
