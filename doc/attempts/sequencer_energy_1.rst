Sequencer energy, attempt 1: one clock gate for each register group
====================================================================

Change: the input, data and phase registers each sit behind a clock gate of
their own, din is loaded on writes only, each array-line driver draws from
the supply of its line, and precharge is held off until the write window
closes.

Run: top testbench at typical on the Yosys netlist (9e34f18), then on the
routed netlist (CI run of 483d79b).

Result: 1.92 pJ an access on the Yosys netlist and 2.69 pJ on the routed
one, against the 2.0 pJ line. The routed netlist adds the port buffers, the
data clock tree and 22 hold delay cells.

Kept: yes. Design notes: Sequencer energy against its budget; Budget lines
on the routed sequencer.
