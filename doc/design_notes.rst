Design notes
============

Each entry is a design failure met while building Walspar, with its cause
and the fix. Figures name the run that produced them.

Sequencer clock power in idle
-----------------------------

The first synthesised sequencer kept its phase flip-flops on a clock gate
that was always open. In the first top testbench run at typical (sparse
solver, prototype periphery) the sequencer branch drew 293 uA with no
request pending, which alone is half of the 0.6 mA supply row. The Liberty
figures predicted about a third of that. The phase gate now opens only while
``ce`` is high or an access is running, so an idle macro clocks only the
three gate latches.

Address against wordline enable
-------------------------------

With one clock gate for all 24 input flip-flops, the registered address
settled 115 ps after wordline enable rose at E0 in an ngspice run of the
sequencer at typical, so the previous row could see a wordline pulse during
a write. The address and data registers now have gates of their own, and the
2-to-4 predecoder delays the rising edge of wordline enable by 0.23 ns at
typical and 0.34 ns at slow. The top testbench counts any pulse on an
unselected wordline as an error and prints the settling margin.

Access device of the bitcell
----------------------------

The architecture's first 0.3/0.45 um access device gave a mean read current of 4.7 uA at
sf in a 30-sample mismatch run, short of the 6 uA that a 40 fF bitline needs
to reach 100 mV well inside the sense time. The access device is now
0.6/0.6 um and the pull-down 0.9/0.55 um, which keeps the cell ratio at 1.64
and gives 6.4 uA mean at sf.

Sense amplifier offset at the fast corner
-----------------------------------------

With a short tail device the StrongARM input pair left saturation at the fast
corner and the offset spread reached 17 mV sigma. A 4/0.5 um tail limits the
current so the input pair stays in saturation. The mean plus 3 sigma offset
at fast is now 42.3 mV against the 50 mV row.

Operating point with KLU
------------------------

KLU ran the top testbench about 2.5 times faster than the default solver,
but it found no operating point for the whole macro (dynamic and true gmin
stepping and source stepping all failed), while the sequencer alone
converged. The singular nodes were the PSP models' internal noise nodes,
whose conductance goes to extremes in an off device. The array testbenches
use the default solver.

Run time of the top testbench
-----------------------------

The design review budgets 15 minutes a top testbench run. The first full run
at typical (four runs at once through ``signoff sim``, default solver,
reltol 1e-3) had not finished after 30 minutes. A 25 ns window of the same
netlist took 610 s alone on one core (gear) and 540 s (trapezoidal), so a
whole run takes about 35 minutes of one core. The netlist holds about 4,800
PSP devices: the sequencer 1,546, the column periphery 1,088, the slices 816,
the load rows 768, the decoder 314 and the spare rows 144. The accesses now
start two clocks earlier and the ripple testbench stops after six accesses,
whose third read meets the ripple's trough. The 15-minute budget is still
missed, so a whole sign-off run takes more than the 30 minutes aimed at.

Operating point at the slow corner
----------------------------------

At the slow corner (ss, 1.08 V, -40 C) the column testbench found no
operating point: gmin stepping and source stepping failed at the internal
clock inverter of the address clock gate. A node set that puts the clock
gates' inverters at the levels of a low clock was not enough with the cells'
initial conditions in place. A 1 Tohm shunt on every node of the column
testbench lets source stepping converge (a 2 ns trial at slow held the
preloaded cells), and the node set stays in all three array testbenches as
the solver's first guess.

Sequencer energy against its budget
-----------------------------------

In the top testbench at typical the sequencer branch averaged 277 uA over
eight alternating accesses, 3.3 pJ an access against the 1.5 pJ of the architecture's energy
budget, even with its phase flip-flops clocked only during an access. The
whole macro stays at 478 uA against the 0.6 mA row, because the array,
sense, write and decoder branches together take 200 uA against the 4.1 pJ
that the architecture's budget gave them. How the sequencer's current divides
between its 57 output buffers, its 24 input flip-flops and its clock gates has
not been measured yet, and no fix has been tried.

Sense and wordline timing at the slow corner
--------------------------------------------

The sense amplifier resolves in 0.37 ns at slow against the 0.3 ns of the
architecture's timing budget, and wordline enable to the far end of a wordline takes
0.85 ns there. Wider latch devices did not help below about 0.6 V of
overdrive at 1.08 V and -40 C. Clock to dout through the spare path is still
4.03 ns at slow against the 6 ns row, so the budget lines are left as
measured.
