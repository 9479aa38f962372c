Write branch energy, attempt 2: unbuffered data inputs and a small tree
=======================================================================

Change: the port buffers come off din and addr, and the data clock tree is
built of the kit's smallest buffers, which moves the data flops' and the d
drivers' timing.

Run: top testbench at typical on 617d02f.

Result: 0.835 pJ an access against the 0.7 pJ line, within the run-to-run
spread of attempt 1.

Kept: yes, for the sequencer's energy. Design notes: Sequencer and write
energy on the routed netlist.
