Write branch energy, attempt 3: area mapping in synthesis
=========================================================

Change: synthesis maps for area, which gives the decode smaller cells.

Run: top testbench at typical, the sequencer screened alone with the top
testbench's stimulus and one supply per cell group.

Result: 0.842 pJ an access against the 0.7 pJ line. About 0.47 pJ of the
branch is the sequencer's own drivers of wde, d and shift, already the
kit's smallest cells, and the rest is the array's wde and d lines and the
16 dout bits that every read moves into their loads.

Kept: no, it added a gate to the wordline path. Design notes: Sequencer and
write energy on the routed netlist.
