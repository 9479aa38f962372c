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
# The shift lines are decoded from the static repair pins alone, whose
# paths are false (see the SDC), so they are the only endpoints left
# untimed on purpose. Any other unconstrained endpoint is still reported.
check_setup -verbose -no_input_delay -no_output_delay -multiple_clock -no_clock -loops -generated_clocks
set static {}
foreach port [get_ports {shift[*]}] {
  lappend static [get_full_name $port]
}
if {[llength $static] != 16} {
  error "expected 16 shift lines, found [llength $static]"
}
set untimed {}
foreach finding [sta::check_timing_cmd 0 0 0 0 1 0 0] {
  foreach endpoint [lrange $finding 1 end] {
    if {$endpoint ni $static} {
      lappend untimed $endpoint
    }
  }
}
if {[llength $untimed] == 1} {
  puts "Warning: There is 1 unconstrained endpoint."
} elseif {[llength $untimed] > 1} {
  puts "Warning: There are [llength $untimed] unconstrained endpoints."
}
foreach endpoint $untimed {
  puts "  $endpoint"
}

# Report the worst paths and slacks
report_checks -path_delay max -format full_clock_expanded -digits 4
report_checks -path_delay min -format full_clock_expanded -digits 4
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
