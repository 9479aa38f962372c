# Walspar sequencer constraints

# Define the clock
create_clock -name clk -period 2.0 [get_ports clk]
set_clock_uncertainty -setup 0.1 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Drive the ports
set inputs [all_inputs -no_clocks]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]

# Load each output with its line in the array, in pF
# Gate capacitance of one pin at typical, the larger of its rising and
# falling edge, from flow/array_loads.sp on the leaf cells' schematics
# (ngspice -b flow/array_loads.sp after make cells); slow gives up to 10%
# less and fast up to 10% more. Wire per slice from the drawn slice as
# extracted in the column testbench: 1.51 fF PRE_N and 6.58 fF SAE
# (6.67 fF since the latch's pull-ups were drawn, 1.5 fF more on the whole
# line, which is left out), 5.78 fF WDE, 2.61 fF D_OWN, 1.69 fF
# D_PREVIOUS, 3.60 fF SHIFT and 3.22 fF SHIFT_PREVIOUS (Magic's extraction
# of build/layout/column_slice.gds under signoff sim ... column), and the
# macro's 12 fF control routes of PRE_N and SAE (spice/walspar.sp). The
# row decoder is not drawn, so wle and a carry their gates alone.
#   sae     17 sense amplifier tails and precharge devices, 17 x 25.3 fF,
#           17 slices of wire, 17 x 6.58 fF, and the route, 12 fF: 554 fF
#   pre_n   17 precharge and equaliser gates, 17 x 3.53 fF, 17 slices of
#           wire, 17 x 1.51 fF, and the route, 12 fF: 98 fF
#   wle     the 2-to-4 predecoder's WLE (its delay chain and four NAND
#           stacks): 10.9 fF
#   a[1:0]  the 2-to-4 predecoder's A0 and A1: 9.0 and 8.1 fF
#   a[4:2]  the 3-to-8 predecoder's A0, A1 and A2: 18.8, 17.3 and 17.1 fF
#   wde     one write driver, 7.2 fF, and its slice's wire, 5.78 fF: 13.0 fF
#   d       D_OWN of one shift multiplexer and D_PREVIOUS of the next,
#           3.3 fF, and their wire, 4.30 fF: 7.6 fF
#   shift   SHIFT of one shift multiplexer and SHIFT_PREVIOUS of the next,
#           6.2 fF, and their wire, 6.82 fF: 13.1 fF
set_load 0.554 [get_ports sae]
set_load 0.098 [get_ports pre_n]
set_load 0.0109 [get_ports wle]
set_load 0.0090 [get_ports {a[0]}]
set_load 0.0081 [get_ports {a[1]}]
set_load 0.0188 [get_ports {a[2]}]
set_load 0.0173 [get_ports {a[3]}]
set_load 0.0171 [get_ports {a[4]}]
set_load 0.0130 [get_ports {wde[*]}]
set_load 0.0076 [get_ports {d[*]}]
set_load 0.0131 [get_ports {shift[*]}]

# Budget the ports from the registers' mean clock arrival
# Before the tree this is the clock port itself. The flow sources this file
# again once the tree is built, so that input hold counts from the registers
# and not from the port, where it would call for 0.6 ns of delay cells.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]
set_input_delay {*}$outside -max 0.4 $inputs
set_input_delay {*}$outside -min 0.0 $inputs

# Leave the repair pins untimed
# repair[4:0] are static pins, set before the clock starts and held while
# the macro runs, so no path from them changes within a clock period. They
# keep their input delay, and the repair decoder's paths to wde and shift
# are no setup or hold paths.
set_false_path -from [get_ports {repair[*]}]

# Leave the outputs without a hold check
# Every output goes to the array, which times these lines by its own
# phases. A -min output delay makes the flow put delay cells on the
# address and phase drivers to meet a hold check that the array does not
# have.
set_output_delay {*}$outside -max 0.4 [all_outputs]

# Derate cells and wires
set_timing_derate -early 0.95
set_timing_derate -late 1.05
