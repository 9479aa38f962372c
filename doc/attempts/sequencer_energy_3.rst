Sequencer energy, attempt 3: the routed netlist's buffers and hold cells
========================================================================

Change: the flow's constraints describe the macro, the port buffers come
off din and addr, and the data clock tree is built of sg13g2_buf_1 and
sg13g2_buf_2. Tried and rejected on the flow's figures: no port buffers at
all (ce hold 0.128 ns and rst_n recovery 0.69 ns against 0.1 and 0.2 ns),
a hold margin of 0 without the 22 delay cells (addr hold 0.27 ns against
0.1 ns), only small delay cells (38 of them, 0.05 pJ more), two data clock
gates (six tree buffers, 0.08 pJ more) and area mapping (2.56 pJ, but
clock to wordline 2.000 ns at slow).

Run: top testbench at typical on 617d02f.

Result: 2.63 pJ against the 2.0 pJ line. The state clock gate (0.31 pJ)
and the four state flops (0.69 pJ) switch on every edge of back-to-back
accesses and take 1.0 pJ that no gating removes, and the delay cells that
the published 0.1 ns hold needs take 0.21 pJ.

Kept: the constraints, the unbuffered din and addr and the small tree
buffers. Design notes: Sequencer and write energy on the routed netlist.
