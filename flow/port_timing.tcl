# Walspar sequencer input timing at one corner

read_liberty $::env(SLACK_LIBERTY)
read_db $::env(FLOW_RESULTS)/6_final.odb

# Constrain from the clk port
# The tree flag stays unset, so the SDC's budgets count from the clk port
# and carry no reference pin, which the later delays could not replace.
source $::env(WALSPAR_SDC)
read_spef $::env(FLOW_RESULTS)/6_final.spef
set_propagated_clock [all_clocks]
set_input_delay 0.0 -clock clk [all_inputs -no_clocks]

# Derate cells and wires by 5%
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Report the worst check from each input
puts "period [format %.4f [get_property [get_clocks clk] period]]"
foreach port [get_ports {ce we addr[*] din[*] rst_n}] {
  foreach side {max min} {
    set ends [find_timing_paths -from $port -path_delay $side -group_path_count 1 -endpoint_path_count 1]
    if {[llength $ends] != 1} {
      error "[get_full_name $port] has [llength $ends] $side paths"
    }
    set end [lindex $ends 0]
    puts [format "port %s %s %.4f %s" [get_full_name $port] [$end check_role] \
      [expr {[$end slack] * 1e9}] [get_full_name [$end pin]]]
  }
}
