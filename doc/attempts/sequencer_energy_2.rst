Sequencer energy, attempt 2: phase flops on the bare clock
==========================================================

Change: the phase flops are clocked by clk itself instead of the state
clock gate, and the data gate sits behind the address gate.

Run: top testbench at typical on the Yosys netlist, and on the routed
netlist with the constraints of the macro.

Result: 1.51 pJ on the Yosys netlist and 2.17 pJ routed, the only figures
near the line. At slow the column testbench missed its first access,
because reset released inside the flops' recovery time, din's setup and
rst_n's recovery broke the datasheet's limits, and the flow needed six
buf_4 delay cells to balance the clock.

Kept: no. Design notes: Sequencer energy against its budget; Sequencer and
write energy on the routed netlist.
