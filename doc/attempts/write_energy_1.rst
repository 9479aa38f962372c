Write branch energy, attempt 1: write-enable gates sized for their loads
=========================================================================

Change: the flow's constraints load each output with its line (13.0 fF on
each wde in place of 20 fF on every output), so the flow keeps every
write-enable gate an sg13g2_and2_1 (12 of 17 were and2_2).

Run: top testbench at typical with the constraints and a buf_16 sense
enable driver.

Result: 0.829 pJ an access against 0.870 pJ before and the 0.7 pJ line.

Kept: yes. Design notes: Sequencer and write energy on the routed netlist.
