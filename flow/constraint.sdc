# Walspar sequencer constraints

# Define the clock
create_clock -name clk -period 2.0 [get_ports clk]
set_clock_uncertainty -setup 0.1 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Drive and load the ports
set inputs [all_inputs -no_clocks]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# Budget the ports from the registers' mean clock arrival
# Before the tree this is the clock port itself. The flow sources this file
# again once the tree is built, so that input hold counts from the registers
# and not from the port, where it would call for 0.6 ns of delay cells.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]
set_input_delay {*}$outside -max 0.4 $inputs
set_input_delay {*}$outside -min 0.0 $inputs

# Leave the outputs without a hold check
# Every output goes to the array, which times these lines by its own
# phases. A -min output delay makes the flow put delay cells on the
# address and phase drivers to meet a hold check that the array does not
# have.
set_output_delay {*}$outside -max 0.4 [all_outputs]

# Derate cells and wires
set_timing_derate -early 0.95
set_timing_derate -late 1.05
