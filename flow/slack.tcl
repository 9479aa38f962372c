# Walspar sequencer slack at one corner

read_liberty $::env(SLACK_LIBERTY)
read_db $::env(FLOW_RESULTS)/6_final.odb

# Check that the flow kept every driver that the RTL instantiates
set kept [llength [get_cells *driver]]
if {$kept != 60} {
  error "expected 60 drivers, found $kept"
}

# Constrain against the built tree
# The SPEF is read after the SDC because a load set after the SPEF is timed
# wrongly until the SPEF is read again.
set ::clock_tree_built 1
source $::env(WALSPAR_SDC)
read_spef $::env(FLOW_RESULTS)/6_final.spef
set_propagated_clock [all_clocks]

# Derate cells and wires by 5%
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Report unclocked or unconstrained points
check_setup -verbose

# Report the worst paths and slacks
report_checks -path_delay max -format full_clock_expanded -digits 4
report_checks -path_delay min -format full_clock_expanded -digits 4
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
