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
``ce`` is high or an access is running, so an idle macro clocks only its
gate latches.

Address against wordline enable
-------------------------------

With one clock gate for all 24 input flip-flops, the registered address
settled 115 ps after wordline enable rose at E0 in an ngspice run of the
sequencer at typical, so the previous row could see a wordline pulse during
a write. The address registers now have a gate of their own, and the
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

Later, with no operating point searched (``tran ... uic``), KLU was slower
than the default sparse solver: a 12 ns window of the top testbench at
typical had not finished after 4.5 minutes with KLU, against 87 s with the
default solver on the same netlist. The array testbenches keep the default
solver.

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

The node set and the shunt have since gone: no array testbench searches an
operating point any more (see the next two notes).

Sequencer energy against its budget
-----------------------------------

In the top testbench at typical the sequencer branch averaged 277 uA over
eight alternating accesses, 3.3 pJ an access against the 1.5 pJ of the
architecture's energy budget, even with its phase flip-flops clocked only
during an access. The whole macro stays at 478 uA against the 0.6 mA row,
because the array, sense, write and decoder branches together take 200 uA
against the 4.1 pJ that the architecture's budget gave them.

To find where the charge goes, the synthesised sequencer was run alone in
ngspice at typical with the top testbench's stimulus, averaged over the same
eight accesses. Each cell group had its own supply, and every output passed
a 0 V source into its real load: 17 extracted column slices (wordlines
grounded), the row decoder and the 12 fF control routes. The run drew 282 uA at f9238e1, against 286 uA
in the top testbench, so the split below stands for the macro. Load is the
charge that flows out through the outputs of a group, and the rest of that
group's figure is the cells' own switching.

.. list-table:: Sequencer energy an access at typical, standalone run
   :header-rows: 1

   * - Cell group
     - f9238e1
     - After the change
     - Of which load
   * - Clock gates (and the data clock buffer)
     - 597 fJ
     - 515 fJ
     -
   * - Phase and write flip-flops (4)
     - 642 fJ
     - 641 fJ
     -
   * - Input flip-flops (24)
     - 669 fJ
     - 657 fJ
     -
   * - Decode and next-state logic
     - 340 fJ
     - 316 fJ
     -
   * - pre_n, sae and wle drivers
     - 608 fJ
     - 608 fJ
     - 123, 365 and 21 fJ
   * - wde drivers (17)
     - 391 fJ
     - 231 fJ
     - 153 fJ
   * - a drivers (5)
     - 39 fJ
     - 39 fJ
     - 17 fJ
   * - d drivers (16)
     - 103 fJ
     - 55 fJ
     - 31 fJ
   * - shift drivers (16)
     - 0
     - 0
     - 0
   * - Total
     - 3.39 pJ (282 uA)
     - 3.06 pJ (255 uA)
     - 0.71 pJ

The waves of the same run show no glitches on the outputs or on the decode
nets. Every net toggled as often as the access sequence requires, and the
state clock ran on every edge because the testbench requests an access
every fifth clock.

Three changes were made. The data registers now take the address gate's
clock through a buffer instead of a gate of their own, because a gate's
internal clock inverters switch on every edge whether it is open or not.
The address flip-flops stay directly on their gate, whose load grows only by
the buffer's input, so the address still settles before wle rises at E0.
The 17 wde drivers and the 16 d drivers are now the kit's smallest buffer,
because each wde line carries one write driver (about 13 fF) and each d line
two multiplexer inputs. The static shift lines also get the smallest buffer,
which saves area and leakage only. The pre_n, sae, wle and a drivers are
unchanged.

The top testbench was run at typical on both netlists (f9238e1 from its own
deck with only the sequencer swapped, repair 5). With one gate fewer on the
clock pin, pre_n, wle and sae switch 9 to 13 ps earlier from the clock and
wde 8 to 27 ps earlier, so the order of the edges is kept. The address
settles 21 ps closer to the wordline, because wle rises earlier and the
address gate carries the buffer's input.
At slow the top testbench (repair 5) gave no errors, an ordering gap of
0.836 ns, an address gap of 0.600 ns and 221 uA in the sequencer branch.

.. list-table:: Top testbench at typical, repair 5
   :header-rows: 1

   * - Figure
     - f9238e1
     - After the change
   * - Sequencer branch (VDD_LOGIC)
     - 285.9 uA
     - 259.0 uA
   * - Whole macro
     - 509.4 uA
     - 484.9 uA
   * - Ordering gap (access_order)
     - 0.518 ns
     - 0.516 ns
   * - Address settling (address_settle)
     - 0.379 ns
     - 0.359 ns
   * - Errors
     - 0
     - 0 (also at repair 0 and 31)

The remaining 3.1 pJ could not reach 1.5 pJ with that structure. The
outputs' loads took 0.71 pJ, of which sense enable alone took 0.37 pJ, the
four phase and write flip-flops clocked on every edge 0.64 pJ, and the 24
input flip-flops 0.66 pJ.

Array-line drivers on their own lines
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The architecture's energy budget books sense enable with the sense
amplifiers, precharge with the bitlines and the wordline with the decoder,
but the drivers of those lines drew from the sequencer's supply. Each
driver that the RTL instantiates now takes its supply from the line that it
serves: pre_n from VDD_ARRAY, sae from VDD_SENSE, wle and a from VDD_DECODE,
and wde, d and shift from VDD_WRITE (``netlist_to_spice.py --supply``, set in
``flow/run.sh``). The sequencer branch then holds the registers, the clock
gates and the decode logic.

In the same change three flip-flop loads were cut. The data registers load
din on writes only, through a clock gate of their own, so that a read
leaves d still. ``write_access`` moved to the phase clock and is cleared at
E4, so it can only rise at E0 together with bit 2 of the phase, and the
write window is decoded from the two (``phase[2] & write_access``) without a
fourth phase flip-flop. The window reaches the 17 per-column gates through
three small buffers, because the kit's Liberty allows a fanout of 8 and the
flow cannot buffer a net whose loads it must keep.

Precharge against the write drivers at E3
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first top testbench run of that netlist at typical gave no errors, but
the array branch rose from 90 to 121 uA. Its waves showed wde0 falling
0.24 ns after pre_n had turned precharge on at E3, so for that time every
written column's precharge devices fought a write driver that held the
bitline at VSS, about 0.6 pC a write. The decoded write window has one gate
and one buffer more than the old write flip-flop, which had fallen just
before pre_n. Precharge is now held off until the buffered window has
closed (``precharge_off = phase[2] | write_window[0]``), so the order holds
by construction. The array branch fell to 81 uA, below the 90 uA of the
earlier netlists, which had overlapped for a shorter time. The extra OR
gate delays precharge release at E0 as well, and the ordering gap at
typical fell from 0.53 to 0.42 ns.

Phase flip-flops on the bare clock
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Because the testbench requests an access every fifth clock, the phase gate
is open on every edge and only adds its own switching. With the phase
flip-flops on the bare clock and the data gate behind the address gate the
sequencer branch at typical fell to 126.0 uA (1.51 pJ), but three faults
followed, and the change was not kept:

- At slow the column testbench missed its first access. The reset
  synchroniser, then clocked through two gates, released the phase
  flip-flops 0.46 ns before their next edge, inside the flip-flops'
  recovery time with the slow edge of the reset net. A buffer on the
  reset net mended it.
- Sense enable moved 0.11 ns closer to the wordline at slow (D from 1.42 to
  1.31 ns), and the column read at ss, 1.08 V, 105 C fell to 98.8 mV against
  the 100 mV row. A delay cell in the sae path restored D to 1.49 ns and the
  read to 113.8 mV.
- The flow balanced the bare clock against the two gate levels of the data
  clock with six buf_4 delay cells, which switch on every edge in the routed
  sequencer and are not in the simulated netlist, and repaired hold on ce
  with eight buffers, which left the setup slack at slow at -0.171 ns.

The kept netlist puts every register group behind one gate of its own
(address, data and phase), so the tree reaches them at the same depth and
the flow inserts no delay cells. The reset synchroniser stays on the
address gate and sense enable needs no delay cell.

.. list-table:: Sequencer energy an access at typical, standalone run of the kept netlist
   :header-rows: 1

   * - Cell group
     - 8584c25
     - Kept netlist
   * - Clock gates
     - 515 fJ
     - 531 fJ (three gates)
   * - Phase and write flip-flops
     - 641 fJ (four)
     - 624 fJ (three phase, write_access)
   * - Input flip-flops
     - 657 fJ (24)
     - 427 fJ (23, data on writes only)
   * - Decode and next-state logic
     - 316 fJ
     - 291 fJ
   * - Sequencer branch
     - 3.06 pJ (255 uA)
     - 1.87 pJ (156 uA)
   * - Array-line drivers and their loads, now on the lines' own supplies
     -
     - 0.98 pJ

The standalone run was made as before: the synthesised netlist in ngspice
at typical with the top testbench's stimulus and each cell group on its own
supply, averaged over the same eight accesses. The script that splits the
supplies was run from the build folder and is not part of the project.

.. list-table:: Top testbench at typical, repair 5
   :header-rows: 1

   * - Figure
     - 8584c25
     - Bare-clock phase flip-flops
     - Kept netlist
   * - Sequencer branch (VDD_LOGIC)
     - 259.0 uA
     - 126.0 uA
     - 159.9 uA
   * - Array and precharge (VDD_ARRAY)
     - 94 uA
     - 120.5 uA
     - 80.6 uA
   * - Whole macro
     - 484.9 uA
     - 457.5 uA
     - 425.9 uA
   * - Ordering gap (access_order)
     - 0.516 ns
     - 0.506 ns
     - 0.420 ns
   * - Address settling (address_settle)
     - 0.359 ns
     - 0.254 ns
     - 0.382 ns

The kept sequencer takes 1.92 pJ an access in the top testbench against the
1.5 pJ of the architecture's budget. Three recorded attempts did not reach
it: the shared gate and sized drivers (3.1 pJ), the drivers on their lines
with din on writes only (1.92 pJ), and the bare-clock phase flip-flops
(1.51 pJ simulated, but not routable without delay cells that the
simulation leaves out). The budget assumed 35 fJ a flip-flop clock and one
clock gate, and three gates and 27 flip-flops take 1.58 pJ in the run above
before any decode logic. The line stays open in ``signoff/pending`` until
the energy budget is re-planned. The whole macro takes 426 uA at typical,
inside its 0.6 mA row.

Sense and wordline timing at the slow corner
--------------------------------------------

The sense amplifier resolves in 0.37 ns at slow against the 0.3 ns of the
architecture's timing budget, and wordline enable to the far end of a wordline takes
0.85 ns there. Wider latch devices did not help below about 0.6 V of
overdrive at 1.08 V and -40 C. Clock to dout through the spare path is still
4.03 ns at slow against the 6 ns row, so the budget lines are left as
measured.

Operating-point search in the array testbenches
-----------------------------------------------

A clean-clone CI run took 119 minutes and ended with the top and ripple runs
at slow stopped by their 100-minute limit; the ripple run had spent 18
minutes finding its operating point by gmin stepping. Timing one top
testbench run at typical on one core showed that the operating point took
most of every array run. Started with ``tran ... uic`` from the cells'
initial states and the default sparse solver, the same run (schematic slice,
the tree of d834574 with the uic start) took 493 s of one core against 39
minutes, with the same figures: no errors, order gap 0.51 ns, address gap
0.38 ns, supply current 478.6 uA. At slow, on the same schematic slice, the
top run finished in about 9.5 minutes of one core (no errors, order gap 0.80
ns, address gap 0.62 ns, 397 uA) and the ripple run in 8.7 minutes (no
errors, lowest supply in a read window 1.032 V). The top, ripple, column and
macro testbenches now start this way, and the node set and the 1 Tohm shunt
of the slow-corner note are gone.

Supply step into the extracted slice
------------------------------------

With the extracted slice in place, the powered start (supplies at VDD from
the first time point) stopped at 25 fs of the top testbench at typical:
"Timestep too small", at the macro's wordline 0, which the extracted slice
couples to the bitlines and to VDD_ARRAY. Setting every supply node to VDD by
``.ic`` as well stopped at the initial time point instead, at the macro's
data line 0. A supply that rises from 0 in 0.2 ns while the cells keep their
initial states ran; at 2 ns every one of the 102 preloaded cells of the
trial still held its state. The array testbenches ramp the supply, the
ripple testbench by a ramp in series with its sine source. The whole top
run at typical then took 7.9 minutes wall for its four runs at once (31 CPU
minutes), with no errors, order gap 0.52 ns, address gap 0.38 ns and 509 uA
(``signoff sim signoff/walspar.toml top --corner tt``, the tree committed as
db19adf).

Drawing the column slice
------------------------

Four faults were met while drawing ``layout/column_slice.tcl``, each found
by Magic's extraction or by the sign-off's LVS of the slice alone:

- The first bitcells had poly crossing bare substrate, with no diffusion
  under the gates, so Magic extracted no devices there. Each device strip now
  paints its diffusion under the gate (the strip procedure).
- Widths halved with Tcl's integer division came out wrong. Sizes are now
  divided by 2.0, and the drawing procedure snaps each corner to the 5 nm
  grid once.
- The sense amplifier's dummies were not shorted, so LVS found seven input
  devices against the schematic's five. The dummies are now tied to their
  drains and shorted across their gates, which the sign-off drops.
- A longer access device brought the two storage-node wires closer than the
  Metal1 spacing where they overlap at the cell's centre. The pull-up drain
  now moves up in a taller cell so that the wires keep 0.18 um, computed from
  the named sizes at the top of the script. Magic's DRC was clean for access
  widths 0.45 to 0.9 um and lengths 0.6 to 1.0 um; a 1.2 um length needs a
  second n-well tie and a 0.3 um width crowds Metal2 (Magic's DRC only; the
  kit's deck and LVS were not run at those sizes).

Extracted wire loads
--------------------

The drawn slice extracts 13.2 and 12.8 fF of wiring on BL and BLB, 1.41 to
1.46 fF a slice on each wordline, 1.22 fF on PRE_N, 4.85 fF on SAE and
5.73 fF on WDE (``signoff extract signoff/walspar.toml column_slice`` on
db19adf). The schematic's wordline estimate of 0.7 fF a column pitch was
half the drawn figure; the generated columns and the column testbench now
carry 1.5 fF a column on the rows beyond the slice and 16 times the
extracted figures for the other columns' PRE_N, SAE and wordline wires. At
slow the column read on the extracted slice gives clock to dout 4.23 ns
(4.03 ns on the schematic) and a bitline differential of 215 mV at sense
enable (252 mV on the schematic) (``signoff sim signoff/walspar.toml column
--corner slow``, db19adf).

Corner crossings
----------------

The five corners leave out four combinations that the specification's
ranges allow: ss at 1.08 V and 105 C, sf at 1.08 V and -40 C, and ff at
1.08 V and 105 C and at 1.32 V and -40 C. ``make crossings``
(``scripts/crossings.py``) runs the write, sense, snm and column testbenches
at each of them, outside CI, through ``signoff sim signoff/walspar.toml BENCH
--corner C --at X -j 1``, four runs at a time. Write, sense and snm take the
30 fixed-seed mismatch samples that their rows set, and sense adds its run
without mismatch. The column testbench runs once, with the extracted slice
and the routed sequencer. The script reads every figure from the run
folders, writes ``doc/crossings.csv`` and the table below, and fails on a
missing run, sample or figure. The ff crossing at 1.08 V is given as
``--at vdd=1.08 --at temp=105``, the fast corner's own temperature, so that
the rows that set 105 C of their own run on the same point.

.. include:: crossings.rst

All figures are from ``make crossings`` on aefcbe7, the cell with 0.9 um
access devices. No block stopped working at any crossing: no write failed,
no column read was wrong, and every binding row that reads these
testbenches was met, so no project row was added for them. The
narrowest margins are the sense offset at ff, 1.32 V, -40 C, where the mean
plus 3 sigma reaches +44.5 mV against the 50 mV row, and the bitline
differential at ss, 1.08 V, 105 C, 120.6 mV against 100 mV, which the project
row ``bitline_differential_ss_hot`` already holds in every CI run. Clock to
dout is slowest at that crossing too, 4.38 ns against 6 ns, and the slowest
write flips in 1.23 ns there. The read noise margin is lowest at ff, 1.08 V,
105 C (253.8 mV against 80 mV).

The column testbench at ss, 1.08 V, 105 C also misses four of the slow
corner's budget lines, which the architecture states at ss, 1.08 V, -40 C
only: clock to wordline 1.93 ns (1.9 ns), E1 to sense enable 1.37 ns
(1.3 ns), sense enable to latch 0.53 ns (0.4 ns) and latch to dout 0.61 ns
(0.6 ns). Their sum, clock to dout, stays inside its 4.5 ns slow budget.
The stretch row of 4 ns clock to dout, which is stated at typical, reads
4.38 ns there. The other crossings miss only the typical corner's budget
lines, which do not apply there.

Against the 0.6 um access device of db19adf, the bitline differential at
ss, 1.08 V, 105 C fell from 147.5 to 120.6 mV, and the slowest write flip
there rose from 0.90 to 1.23 ns. The sense testbench has since moved to the
extracted slice with its load rows, and the mean plus and minus 3 sigma
offsets moved by at most 4 mV.

Full macro at typical
---------------------

The shipped ``walspar`` subcircuit had held real cells in eight rows only.
It now holds all 544 cells, and the full macro testbench (``make macro``,
outside CI: no row reads it) writes rows 20 and 27 with a checkerboard and
its inverse and reads them back, with every cell real and the slices
extracted. On the present design, with the 0.9 um access devices, the
routed sequencer and the inputs changed at their setup and hold limits, it
gave no dout, cell or wordline errors at typical (repair 5), an order gap
of 0.390 ns and an address gap of 0.373 ns (``signoff sim
signoff/walspar.toml macro --corner tt`` on 4a9fe57). The run took 10.5
minutes wall on one ngspice thread, read from the file times of its run
folder, while other simulations shared the machine. Its supply current,
536.6 uA, of which the sequencer branch (VDD_LOGIC) drew 230.7 uA, is the
average of its own four accesses and is not the supply_current row, which
the top testbench measures. An earlier run on 536edd4, whose inputs still
changed twice an access (see Input changes in the testbenches), drew
587 uA with 281 uA on VDD_LOGIC.

The same testbench on fc141fc, with the 0.6 um access devices and the Yosys
netlist of the sequencer, had given order gap 0.52 ns, address gap 0.38 ns
and 558 uA in 7.2 minutes of one core.

Sequencer through the stock flow
--------------------------------

Three faults were met in taking the sequencer through the stock OpenROAD
flow (``flow/run.sh``):

- With the input budgets counted from the clock port, the hold repair at
  the fast corner put about 1.2 ns of delay cells on ``ce`` in front of the
  clock gate, which left -0.10 ns of setup slack at slow on the
  clock-gating check. The budgets are now counted from the registers' mean
  clock arrival after the tree.
- The flow's buffer removal and resizing took out the output drivers that
  the RTL instantiates, the two buf_8 on PRE_N and SAE among them, and left
  15 buf_4 behind small port buffers. The 57 drivers are now marked
  dont_touch from the floorplan on, and only the inputs are buffered.
- The dont_touch mark on the clock gates stopped clock tree synthesis
  (ODB-0445), and on the drivers it stopped the hold repair after the tree
  (RSZ-3009). The clock gates are left free, and the mark on the drivers is
  cleared before that repair, so from then on they can only be sized up or
  buffered.

Both corners are timed with the flow's one nominal-RC SPEF, and the outputs
carry 20 fF each, not the array's loads. The fast-corner hold slack of
0.066 ns is small beside the difference that separate RC corners could make.

Routed sequencer in the testbenches
-----------------------------------

The testbenches simulate the sequencer as the flow builds it. ``make all``
runs the flow (about a minute on two cores) and writes
``build/rtl/walspar_ctrl.spice`` from its final netlist, with each net's
total extracted capacitance, to ground and to its neighbours, as one
capacitor to VSS and no wire resistance. Under signoff the flow bench runs
in its own folder, writes the same file from its own run and fails when
the two differ, so the simulated netlist is the one that the flow rows
judge. The logic bench still runs on the Yosys netlist.

The routed sequencer holds 22 delay cells (on din, on addr and between the
two synchroniser flip-flops), 5 clock buffers on the data clock, 7 fanout
buffers on the reset and repair nets and 29 input buffers. None of them
lies on a path from a register to a, wle, sae, pre_n or wde, which the row
``flow_driver_paths`` holds at zero.

Seven faults were met on the way:

- With ``set_output_delay -min 0.0`` on every output and the 0.1 ns hold
  margin, the flow put 26 delay cells into the sequencer, one of them
  between the address[2] flip-flop and its driver. The outputs now have no
  hold check, because the array times these lines by its own phases.
- Without that check the setup repair after global routing still put a
  buffer between phase[2] and the write window gate, and the timing-driven
  placer a buf_8 on phase[2]. Setup is now repaired by sizing and pin swaps
  only, and the placer's buffers stay virtual (``GPL_KEEP_OVERFLOW = 0``).
- Marking the nets from the registers to the array lines dont_touch was
  tried first. The repair after the tree then stopped with ODB-0373,
  because its pin swaps reconnect such a net, and the mark hid the planted
  output hold check from the new row, so it was dropped.
- With the routed netlist the top testbench at typical drew 613.4 uA
  against the 600 uA row, VDD_LOGIC alone 336.5 uA. The sequencer run alone
  with each cell group on its own supply put 148 uA of its 325 uA into the
  14 clock buffers and two dummy loads, which switch on nearly every edge.
  Only the data gate drives more than the Liberty's fanout of 8, so the tree
  is now built on the data clock alone. The clock buffers then draw 10 uA
  and the sequencer 191 uA in the same run.
- The SPICE writer stopped at the open output of the tree's load cell
  clkload0. Instances named by ``--load-cells`` may now leave an output pin
  open, and any other open pin still fails.
- With 14 clock buffers the planted ``-min 0.0`` output delay put no cell on
  these paths, because their hold slack at fast was 0.10 ns, right at the
  margin. Without the tree on the phase and address gates it puts six there
  and the row catches it.
- Two ``signoff sim`` runs of one bench at once stop with "another run is
  using build/signoff/walspar.sim.column". Give each run its own ``--out``.

In the column testbench on the routed sequencer of 50fae4b, run with
``signoff sim`` at each corner, clock to dout was 3.433 ns at typical,
4.323 ns at slow, 3.024 ns at fast and 4.353 ns at ss, 1.08 V, 105 C, and
the address gap 0.392, 0.627, 0.296 and 0.674 ns.
With the Yosys netlist the address gap was 0.39, 0.58 and 0.27 ns and clock
to dout 3.35 and 4.19 ns at typical and slow.

Timing-yield model
------------------

The model (``model/``, the ``model`` testbench) reads 100 cells a corner in
one ngspice run. The kit draws mismatch for every device instance, so each
of the 100 read circuits (a cell, its own wordline driver with 16 load cells
and the wordline wire, a precharge cell and the column's bitline
capacitance) is an independent sample under one seed. Three faults were
met while building it:

- The read current was first taken from an operating point with the
  wordline high. Despite a node set on each cell, the solver put some cells
  in the other state and left one near the metastable point (0.51 V on both
  nodes, 11 pA), so the current meant nothing. The current is now the
  precharge supply's mean in a first, held read inside the transient, whose
  cell states come from ``.ic``; the timed read follows in the same run, on
  the same mismatch draw.
- The AC run printed each capacitance as a complex pair, which the parser
  refused. The deck now takes the real part.
- The kit's ``.spiceinit`` loads the PSP models through ``$PDK``, which a
  caller's environment may name as another kit; the model sets it for
  every run.
- The first model delay counted half of the wordline's rise (VDD/2 to
  0.9 VDD), as if the access current grew linearly over it. At typical it
  read 0.525 ns against a 0.587 ns mean of the transient reads, 10.6% apart
  against the 10% row (``signoff sim signoff/walspar.toml model --corner
  tt`` on 5e4d11e). The sg13_hv access device's threshold lies near VDD/2,
  so it carries little current until the wordline nears its top, and the
  model now counts the whole rise. Measured again on the waves of the same
  run, the model gives 0.589 ns, 0.3% from the transient reads, and at slow
  (the run on the 0.6 um access of the sizing note) 0.710 ns against
  0.678 ns, 4.8% slow.

Access length from the model
----------------------------

``make size`` sweeps the access length from 0.6 to 1.0 um (the range drawn
clean in the layout script) at slow, sf and ss at 1.08 V and 105 C, with 100
samples a point. Its first run, with the model's first delay equation and
the cell at 0.6 um (24e0288), gave 100.00% at every point, so it picked
1.0 um, and the cell and layout were changed to it (5e4d11e). Two results
then showed that this was too long:

- The column testbench at the ss, 1.08 V, 105 C crossing read 99.4 mV at
  sense enable on the row that stores 0, against 147.5 mV at 0.6 um. At
  0.9 um it read 106.7 mV and at 0.8 um 117.7 mV (``signoff sim
  signoff/walspar.toml column --corner slow --at temp=105`` on copies of
  5e4d11e with the length changed in the cells and the layout script).
- With the model's corrected delay (the whole wordline rise, see the
  previous note), the second sweep (fb9f5a1, cell at 1.0 um,
  ``doc/access_length_sizing.csv``) gives at ss and 105 C a sense time of
  1.387 ns and, at 1.0 um, a mean model delay of 1.273 ns with an upper
  sigma of 0.036 ns: 78.9% with the spare and 43.7% without. At 0.9 um the
  delay is 1.206 ns, and the yield 99.9998% with the spare and 99.78%
  without. Slow and sf stay at 100.00% up to 1.0 um.

The model therefore picks 0.9 um, and the cell, the load cell and the
layout script use it (2e73d56). The column read at ss and 105 C is now a
project row, ``bitline_differential_ss_hot``. Cell leakage at fast is
20.4 pA against 22.0 pA at 0.6 um, because the pull-down and pull-up devices
carry most of it. At 0.9 um the spare raises the yield at the worst corner
from 99.78% to 99.9998%. The minimum-length reference array gives 100.00%
at every point. Lengths above 1.0 um were not swept, because the slice then
needs a second n-well tie.

``make size`` was run again on 091a3f1, whose column testbench circuit has
the redrawn slice and the routed sequencer. Its sense times are 1.495 ns at
slow, 1.535 ns at sf and 1.433 ns at ss, 1.08 V, 105 C, against 1.417,
1.506 and 1.387 ns in the sweep of fb9f5a1. At ss and 105 C and 0.9 um the
model gives a mean delay of 1.190 ns with an upper sigma of 0.035 ns, and a
yield of 100.00% with the spare and 99.9997% without. At 1.0 um it gives
1.256 ns and 0.035 ns, 99.9994% with the spare and 99.65% without. Slow and
sf stay at 100.00% at every length, as does the reference array.

With the longer sense time the model now picks 1.0 um, the longest length
drawn, and no longer 0.9 um. The cell keeps 0.9 um. The column testbench has
not been run at 1.0 um on the present design, and on 5e4d11e it read
99.4 mV at sense enable at ss, 1.08 V, 105 C against the 100 mV of the
project row ``bitline_differential_ss_hot``. At 0.9 um that read is now
120.6 mV (Corner crossings).

Tail check
----------

``make tail-check`` at 0.9 um and ss, 1.08 V, 105 C fitted the model on 100
samples (seed 1) and shortened the sense time to 1.253 ns, where the model
predicts 5% slow cells, then counted the misses among 300 transient reads
drawn with seeds 2 to 4 (2e73d56). It counted 1 miss against 15 predicted,
outside the 95% binomial interval of 7.6 to 22.4, so the check failed. The
model is pessimistic in its tail: it takes the larger of the delay and
current misses, with sigma at its 95% upper bound, and its mean delay
(1.194 ns) lies 4.4% above the mean of the transient reads (1.143 ns) of the
fitted samples. Its yield figures
are therefore lower bounds, which is the safe side for sizing, but they are
not a fit of the tail.

Ripple testbench at fs
----------------------

With the 0.9 um access devices and the new sequencer drivers, the ripple
testbench at fs stopped at 62.5 ns with "Timestep too small" on the supply
node behind the 2 ohm resistor, in the clean-clone CI run of d6accce; the
other four corners ran. With the largest time step cut from 0.5 to 0.2 ns
the same run finished in 6.5 minutes with no errors and a lowest supply of
1.029 V in a read window (``signoff sim signoff/walspar.toml ripple
--corner fs``). The same run with reltol 1e-4 instead had not finished
after 10 minutes and was stopped.

Coupling of the drawn slice to its bitlines
-------------------------------------------

The first drawn slice ran SAE on Metal3 beside BL only and contacted PRE_N
on the BL side only. Its extraction coupled BL to SAE by 0.73 fF against
0.11 fF on BLB, and BL to PRE_N by 0.20 fF against 0.11 fF. SAE and PRE_N
are now contacted and run on both sides of the column. The right-hand SAE
contacts and line sit 45 nm further out, because BL's feed to the lower input
row passes closer to the tail gate than BLB's feed. Q now rises in the
middle of the slice, clear of both SAE lines. The table gives the coupling
in fF (``signoff extract signoff/column_slice.toml column_slice``).

.. list-table::
   :header-rows: 1

   * - Net
     - BL before
     - BLB before
     - BL after
     - BLB after
   * - SAE
     - 0.733
     - 0.109
     - 0.524
     - 0.524
   * - PRE_N
     - 0.199
     - 0.106
     - 0.200
     - 0.200
   * - each wordline
     - 0.155 to 0.160
     - 0.155 to 0.160
     - 0.155 to 0.160
     - 0.155 to 0.160
   * - WDE
     - 0.157
     - 0.022
     - 0.155
     - 0.021
   * - Q
     - 0.054
     - 0.749
     - 0.081
     - 0.654
   * - VDD_SENSE
     - 0.433
     - 0.723
     - 0.432
     - 0.522

WDE, the write data and Q are still unequal, but none of them moves between
precharge release and the sense amplifier's decision. The slice's SAE wire
grew from 4.85 to 6.58 fF and its PRE_N wire from 1.22 to 1.51 fF.

Sense amplifier offset on the drawn slice
-----------------------------------------

The sense testbench now searches the offset on the extracted slice with its
24 load rows. Precharge is released and SAE rises through kit buffers, the
bitlines then float, and a charge packet lowers BL for a read of 0 or BLB
for a read of 1. The testbench measures the differential that the packet
delivers at the sense amplifier's inputs and bisects on the packet. The
offset is BL minus BLB where the read turns, so the coupling of the
controls and the kickback stay in it. The positive row takes the higher of
the two reads of each sample, the negative row the lower, and
``sense_offset_systematic`` takes their mean without mismatch.

On the first drawn slice the systematic offset was -23.3 mV at tt, toward
reading 1, and balancing SAE and PRE_N brought it to -7.6 mV (``signoff
sim`` of the testbench below with ``--samples 0`` on each layout). The rest
came from the StrongARM's outputs. OUT_BLB carried 0.27 fF more wire than
OUT_BL, because the join of the two sense supply rails ran on Metal2 beside
it and its latch input ran further. With 0.27 fF added to OUT_BL in the
extracted netlist, an earlier version of the testbench went from -8.5 to
-2.1 mV. The join now runs on Metal3 and OUT_BL's Metal2 rises as high as
OUT_BLB's, which leaves 3.55 against 3.56 fF. The systematic offset is now
within 1.1 mV at every corner, and the schematic slice gives -0.51 mV at tt.

.. list-table::
   :header-rows: 1

   * - Corner
     - Systematic
     - Higher read, mean
     - Sigma
     - Mean plus 3 sigma
     - Lower read, mean
     - Sigma
     - Mean minus 3 sigma
   * - tt
     - -0.34
     - 2.78
     - 12.64
     - 40.70
     - 2.24
     - 12.38
     - -34.90
   * - slow
     - -1.01
     - 1.42
     - 11.65
     - 36.38
     - 0.90
     - 11.54
     - -33.71
   * - fast
     - 0.80
     - 4.36
     - 13.29
     - 44.23
     - 3.71
     - 12.86
     - -34.86
   * - sf
     - -0.11
     - 2.85
     - 12.28
     - 39.70
     - 2.31
     - 12.01
     - -33.73
   * - fs
     - -0.11
     - 2.93
     - 12.62
     - 40.80
     - 2.38
     - 12.34
     - -34.63

All figures are in mV, from ``signoff sim signoff/walspar.toml sense
--corner C -j 1`` with 30 fixed-seed samples. A corner took 170 to 230 s of
one core. The bracket after bisection is 0.5 mV wide. The resolve time is
now taken on both reads, and at slow the read of 0, where Q falls, is the
slower one (0.75 ns without mismatch).

Output window and the reads of the testbenches
----------------------------------------------

The datasheet put dout at E1 and E2, while clock to dout is above 4 ns at
slow, and the top and ripple testbenches read dout 9 ns after E0, so a
capture on E2 could take the previous word and no testbench would see it.
Read 3 of the top testbench also expected the word of read 2, and read 1
took the output latch's power-up state. dout is now read at the start of
the output window, 5.0 ns after E0, and every read returns the inverse of
the read before it from a third row, with the output latches started at
the inverse of the first read. The top testbench measures the window on
every dout bit (rows ``dout_settle`` and ``dout_hold``), and a read that
leaves any bit at its last level counts as an error. The column
testbench's differential is now signed by the stored value, and its error
count is a row, so a read that resolves the wrong way or never moves dout
fails instead of giving no figure.

Input changes in the testbenches
--------------------------------

The first testbench stimulus at the published setup and hold times held
each input at the inverse of its request outside the window from setup to
hold, so every input changed twice an access. The top testbench at typical
then drew 593.6 uA against the 600 uA row, 295.7 uA of it on VDD_LOGIC
(``signoff sim signoff/walspar.toml top --corner tt`` on 091a3f1), because
each change switches the routed sequencer's 29 input buffers and its delay
cells on din and addr. No input of a synchronous host changes twice an
access, so the stimulus overstated the row. Each input now changes at most
once an access, at its setup limit before one E0 or its hold limit after
the last, the two limits taking turns, and ce is high only from setup to
hold. The same run on 088f77f drew 522.2 uA, 224.0 uA of it on VDD_LOGIC,
with no errors.

Budget lines on the routed sequencer
------------------------------------

The architecture's re-planned budget lines are project rows at slow and at
typical. On the routed sequencer the column testbench on 091a3f1
(``signoff sim signoff/walspar.toml column --corner tt,slow``) met the sense
time D (1.667 ns at typical, 1.495 ns at slow, 1.433 ns at ss, 1.08 V,
105 C), the output line at slow (0.592 ns) and clock to dout (3.439 and
4.368 ns), and missed these lines:

- Clock to wordline, 1.905 ns at slow against 1.9 ns and 1.202 ns at
  typical against 1.1 ns. At slow the clock pin to wle takes 1.00 ns,
  wle to the predecoded line 0.61 ns and the wordline driver 0.29 ns
  (the same testbench with the decoder's nodes saved). Of the 0.61 ns,
  0.36 ns is the predecoder's delay chain, which holds the address gap
  (0.30 ns at fast). A wle driver of sg13g2_buf_8 in place of buf_4 gained
  7 ps at slow and cost 11 ps on sense enable, so it was not kept.
- E1 to sense enable, 1.400 ns at slow against 1.3 ns and 0.869 ns at
  typical against 0.8 ns. An sg13g2_buf_16 sae driver left the flow with
  -0.005 ns of setup slack at slow, and a faster sense enable alone only
  moves the same time out of D, whose line at ss, 1.08 V, 105 C has 0.08 ns
  to spare.
- Sense enable to the output latch, 0.487 ns at slow against 0.4 ns and
  0.289 ns at typical against 0.25 ns, and the latch to dout at typical,
  0.364 ns against 0.35 ns. Both sit in the drawn slice's sense amplifier
  and output stage. Wider latch devices did not help at slow (see Sense and
  wordline timing at the slow corner).

In the top testbench at typical on 088f77f the sequencer took 2.69 pJ an
access against 2.0 pJ and VDD_WRITE 0.87 pJ against 0.7 pJ. The sequencer's
figure holds the routed netlist's clock buffers, 29 input buffers and 22
delay cells, which the Yosys netlist of the three earlier attempts (see
Sequencer energy against its budget) did not have. VDD_WRITE rose from
50.4 uA in the CI run of 825d6b6 to 72.5 uA. That run had the Yosys netlist
and a read that repeated the last word, while every read now moves all 16
dout bits into their loads, and the flow has sized 12 of the 17 write
enable gates and six of the buffers on VDD_WRITE up a step. The two causes have not been split. These lines stay in
``signoff/pending`` with the figures of the CI run of 483d79b, whose
inputs change at their setup and hold limits.

Energy of the ripple testbench
------------------------------

The top and ripple testbenches share one measurement, which took an access
as 10 ns when it turned each branch's current into energy. The ripple
testbench leaves one idle clock after each access, so its energy figures
were 2 ns short an access. The measurement now takes the access time from
the testbench's own schedule. No row or table reads the ripple's energy,
and the top testbench's figures are unchanged.

Datasheet tables from a sign-off run
------------------------------------

Three faults were met when ``make datasheet`` first read a sign-off run's
folder. The flow and model testbenches are commands, whose figures land in
``command.log``, which the reader did not open. The sense testbench prints
the outputs of every bisection step under the same names, and the reader
stopped on the first such name. A name printed with two values is now left
out, so a table that needs it fails rather than take one step's value. Sign-off runs the leakage testbench only at tt and fast, the corners
of its rows, so the cell table says "not run" at the other three rather
than fail or leave them blank. These were found on the sign-off run of
f5ddd83 and fixed before the tables were committed.

Output latch driven on one edge
-------------------------------

The sense amplifier's output latch was set on one edge only. A falling
OUT_BL raised SET, and M16 pulled HOLD_N low; a falling OUT_BLB raised RESET,
and M17 pulled HOLD low. The other node then rose only through a
0.15/0.13 keeper. Q follows HOLD_N, so a read of 1 reached Q through the set
stage, while a read of 0 waited for the keeper M18 to raise HOLD_N after HOLD
fell. In the column testbench on 805dc80 (``signoff sim signoff/walspar.toml
column --corner slow,tt``, the spare read four times) a read of 0 reached
dout 0.28 ns after a read of 1 at slow and 0.16 ns after it at typical, and
that gap was the whole difference between the two reads.

M24 and M25, 1.0/0.13 PMOS, now pull HOLD up as OUT_BL falls and HOLD_N up
as OUT_BLB falls. Both are off while the amplifier is reset, with OUT_BL and
OUT_BLB at VDD, and the keepers only hold. At slow, HOLD_N rose on a read
of 0 40 ps later than M16 pulls it down on a read of 1 with 0.6 um
pull-ups, and 7 ps later with 1.0 um. The 15 to 25 ps still between the
reads at dout is the Q inverter, whose NMOS pulls Q down more slowly than
its PMOS pulls it up. Wider keepers instead (0.4 and 0.7 um, schematic
slice) left a read of 0 74 to 128 ps behind: HOLD_N still follows HOLD a
stage later, and the set and reset pull-downs fight the wider keepers.
Reading the same value twice in a row (the column testbench with each row
read twice, at tt, fast, sf and fs) moves Q by less than 0.4% of the supply
and the held node by less than 2.3%.

The column testbench's latch line (``sense_to_latch_ns``, and
``latch_to_dout_ns`` after it) now ends at the spare's Q, the net q16, and
no longer at HOLD, which moved early on a read of 0 and late on a read of 1.
Measured at Q, the old latch took 0.720 ns at slow and 0.414 ns at typical.
The figures, the worst of the four reads, with clock to dout of each read
(first and second read of that value); every run read all four right:

.. list-table::
   :header-rows: 1

   * - Figure
     - slow, before
     - slow, after
     - tt, before
     - tt, after
     - ss 1.08 V 105 C, before
     - ss 1.08 V 105 C, after
   * - clk_to_dout_ns
     - 4.367
     - 4.110
     - 3.438
     - 3.302
     - 4.377
     - 4.120
   * - read of 1, ns
     - 4.091, 4.081
     - 4.091, 4.085
     - 3.282, 3.279
     - 3.283, 3.280
     - 4.084, 4.080
     - 4.095, 4.096
   * - read of 0, ns
     - 4.367, 4.346
     - 4.109, 4.110
     - 3.438, 3.438
     - 3.302, 3.302
     - 4.377, 4.376
     - 4.120, 4.117
   * - sense_to_latch_ns at HOLD
     - 0.490
     -
     - 0.289
     -
     - 0.527
     -
   * - sense_to_latch_ns at Q
     - 0.720
     - 0.478
     - 0.414
     - 0.286
     - 0.766
     - 0.522
   * - latch_to_dout_ns from Q
     - 0.254
     - 0.241
     - 0.155
     - 0.153
     - 0.251
     - 0.242
   * - bitline_differential_mv
     - 175.75
     - 176.55
     - 336.26
     - 336.41
     - 120.22
     - 120.31

The latch lines, 0.4 ns at slow and 0.25 ns at typical, stay missed: the
StrongARM takes 0.25 ns at slow (0.14 ns at typical) from sense enable to
its falling output, the set or reset stage 0.13 ns and the Q inverter 0.07
to 0.10 ns. The output line at typical is now met.

In the slice the pull-ups share columns 0 and 3 of the latch row with the
set and reset pull-downs, on gates of their own. The first route took
OUT_BL up Metal2 between HOLD and Q and under the sense supply join, and
gave it 0.75 fF more wire than OUT_BLB (5.52 against 4.78 fF, extracted).
The systematic offset went from -0.3 to 14.1 mV at tt and 18.6 mV at fast
(sense testbench, ``--samples 0``). Each output now leaves its Metal2 on
Metal3 above the set and reset inverters and drops at mirrored places, and
the supply join moved to Metal4 on the left. The outputs carry 5.06 and
5.02 fF of wire, and BL and BLB 13.39 and 13.31 fF. SAE's wire grew from
6.58 to 6.67 fF a slice, and the column, slice and sense testbenches now
load SAE with that for the other 16 columns. The slice stays 81.48 um tall.

The pull-ups also load each output by the state that Q holds: as an output
falls, a pull-up whose drain sits at VDD draws more gate charge than one
whose drain sits at VSS. Each read therefore turns a little toward the other
state, by about 1 mV on the drawn slice (0.68 and -0.91 mV at tt) and by 1.7
and -2.7 mV on the schematic slice, where ``test_sense_search.py`` held each
read to 2 mV; it now holds the mean of the two reads to 2 mV and each read to
3.5 mV. The set and reset inverters load the outputs alike in either state.
The offset rows, 30 samples, mean plus and minus 3 sigma, before (CI run of
483d79b) and after, in mV:

.. list-table::
   :header-rows: 1

   * - Corner
     - higher, before
     - higher, after
     - lower, before
     - lower, after
     - systematic, after
   * - tt
     - 40.70
     - 41.65
     - -34.90
     - -36.44
     - -0.11
   * - slow
     - 36.38
     - 36.52
     - -33.71
     - -34.07
     - -0.78
   * - fast
     - 44.23
     - 45.91
     - -34.86
     - -38.00
     - 0.57
   * - sf
     - 39.70
     - 40.31
     - -33.73
     - -35.76
     - -0.34
   * - fs
     - 40.80
     - 42.01
     - -34.63
     - -36.35
     - 0.11

The model's mean read delay agrees with the transistors to 1.42% at tt
(``signoff sim signoff/walspar.toml model --corner tt``), as before.

Q taken from the latch node
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The output inverter M22 and M23 is gone, and Q is now the latch node that
HOLD was. M24 pulls Q high as OUT_BL falls and M17 pulls it low once RESET
rises, so a read of 1 reaches Q one stage after the amplifier instead of
three (SET, HOLD_N and the inverter), and a read of 0 two stages (RESET, then
M17) instead of M25 and the inverter. M24 and M25 are 1.4 um wide, the widest
that the latch row's well holds, and the PMOS of the set and reset inverters
(M12 and M14) went from 1.2 to 1.4 um, so that RESET turns M17 on sooner.
The keepers stay at 0.15 um and only hold Q with its shift_mux inputs and
wire. The latch lines are met at slow and at typical.

Three attempts were drawn and run in the column testbench on the extracted
slice, each with its schematic, at slow (``signoff sim signoff/walspar.toml
column --corner slow``, which also runs ss 1.08 V 105 C) and at typical
(``--corner tt``):

1. M23 from 0.7 to 1.2 um, to balance the inverter's edges. The reads of 0
   and 1 met within 3 ps, but the inverter stayed in the path.
2. Q taken from HOLD, with the 1.0 um pull-ups. A read of 0 came 17 ps ahead
   of a read of 1 at slow, which is the 1.0 um M24 charging Q's load.
3. As 2, with M24, M25, M12 and M14 at 1.4 um. This is the change that was
   kept, after the Metal2 repair below.

The figures, the worst of the four reads of the spare:

.. list-table::
   :header-rows: 1

   * - Design
     - sense_to_latch_ns, slow
     - sense_to_latch_ns, tt
     - clk_to_dout_ns, slow
     - clk_to_dout_ns, tt
     - latch_to_dout_ns, slow
   * - before (output inverter 1.4/0.7)
     - 0.478
     - 0.283
     - 4.105
     - 3.300
     - 0.241
   * - 1
     - 0.455
     - 0.266
     - 4.099
     - 3.290
     - 0.245
   * - 2
     - 0.416
     - 0.252
     - 4.072
     - 3.283
     - 0.254
   * - 3, before the repair
     - 0.394
     - 0.238
     - 4.042
     - 3.267
     - 0.246
   * - 3, as kept
     - 0.397
     - 0.241
     - 4.046
     - 3.270
     - 0.247

As kept, the reads of 1 take 0.397 ns at slow and 0.241 ns at typical, and
the reads of 0 0.391 and 0.229 ns. At ss 1.08 V 105 C the latch takes
0.444 ns (0.522 before) and clock to dout is 4.077 ns. Every run read all
four right, and the bitline differential stayed within 1 mV of before
(207.7 mV at slow, 146.3 mV at ss 105 C, 372.7 mV at typical).

Design failures on the way:

- The first runs of attempt 2 stopped in ngspice on an ``.ic`` syntax error.
  The schematic still held the inverter, so LVS did not match and the
  extracted slice lost the net names that the initial conditions use. The
  schematic now changes with the layout. The stimulus also set the latch
  through HOLD, which no longer exists: ``benches/stimulus.py`` now sets Q
  through the net that it drives outside the slice (q16 in the column
  testbench, Q0 to Q16 in the macro), and the sense testbench sets Q and
  HOLD_N only.
- M12 and M14 at 1.4 um in place failed Magic's DRC, with the PMOS 0.27 um
  from the well tap of the sense supply rail against 0.33 um. Their row moved
  up 0.1 um and its well top to 22.0 um.
- Without the inverter, Q's Metal2 strap went too, and with it 0.33 fF of
  coupling to BLB: BLB fell to 12.98 fF against BL's 13.39 fF, OUT_BL to
  4.91 fF against OUT_BLB's 5.00 fF, and the systematic offset moved from
  -0.11 to -3.51 mV at typical (sense testbench, 30 samples: +31.94 and
  -46.86 mV). The strap is back on Q, with no device under it, and the slice
  extracts BL and BLB at 13.39 and 13.30 fF and OUT_BL and OUT_BLB at 4.98
  and 5.00 fF. It adds 0.5 fF to Q and 3 ps to the latch line at slow.

The latch line keeps only 3 ps at slow. The stage from the amplifier to Q is
a PMOS gated by a falling output, which at ss and -40 C conducts only once
the output is well below half the supply, and the amplifier itself takes
about 0.25 ns of the 0.4 ns. A wider M24 needs a taller latch row.

The offset rows stay met (``signoff sim signoff/walspar.toml sense --corner
CORNER``, 30 samples, mean plus and minus 3 sigma, in mV). Against the
figures before, both limits moved by 4.6 to 9.7 mV toward the negative side,
while the offset without mismatch moved by about 1 mV:

.. list-table::
   :header-rows: 1

   * - Corner
     - higher, before
     - higher, after
     - lower, before
     - lower, after
     - systematic, after
   * - tt
     - 41.65
     - 33.99
     - -36.44
     - -44.44
     - -1.47
   * - slow
     - 36.52
     - 28.71
     - -34.07
     - -38.68
     - -1.90
   * - fast
     - 45.91
     - 37.99
     - -38.00
     - -47.66
     - -1.02
   * - sf
     - 40.31
     - 32.22
     - -35.76
     - -42.36
     - -1.45
   * - fs
     - 42.01
     - 34.24
     - -36.35
     - -44.20
     - -1.24

The lower limit at fast keeps 2.3 mV. Without mismatch, a read of 0 and a
read of 1 still differ by 1.6 mV at typical (-0.68 and -2.26 mV), as they did
with the inverter, so the state that Q holds is not what moved the limits,
and their cause was not isolated.

The model's mean read delay agrees with the transistors to 0.05% at typical
(``signoff sim signoff/walspar.toml model --corner tt``). The slice keeps its
6.04 um pitch, its height and its ports, and ``signoff run
signoff/column_slice.toml`` passes with it (DRC, LVS, extraction and the
slice testbench).

Wordline line and the predecoder's delay chain
----------------------------------------------

Clock to wordline missed its lines by 0.02 ns at slow and 0.10 ns at
typical. The 2-to-4 predecoder holds a rising WLE back through a chain of
four inverters, so that the address flops and the 3-to-8 predecoder settle
before any predecoded line rises. A standalone run of the predecoder
(WLE from an sg13g2_inv_4, P0 loaded with 40 fF) put the chain at 0.33 ns at
slow, 0.23 ns at typical, 0.19 ns at fast and 0.16 ns at ff, 1.32 V, -40 C,
while the column testbench gave an address gap of 0.28 ns at fast. Each
step below is the column testbench
(``signoff sim signoff/walspar.toml column``) at the corners named, on the
tree of dec7171 with the step's sizes:

.. list-table::
   :header-rows: 1

   * - Step
     - Clock to wordline, slow
     - Clock to wordline, tt
     - Address gap, fast
   * - As landed (CI run of 483d79b)
     - 1.920
     - 1.201
     - 0.281 (top testbench)
   * - Chain inverters 0.15/0.13 in place of 0.15/0.25
     - 1.827
     - 1.128
     - 0.217
   * - The same at 0.3/0.13
     - not run
     - 1.133
     - 0.218
   * - Wordline driver 4.5 um, its NAND 1.1 um
     - not run
     - 1.102
     - 0.200
   * - Wordline driver 6 um, its NAND 1.4 um
     - 1.778
     - 1.093
     - 0.191
   * - The same with NAND pull-ups 1.0 um
     - 1.804
     - 1.110
     - not run
   * - Predecoded-line drivers 2.4/1.2 um in place of 1.6/0.8
     - 1.745
     - 1.072
     - 0.177

The wider chain inverters loaded WLE and gained nothing, and the wider NAND
pull-ups in the wordline driver loaded every PA line with eight more gates,
so neither was kept. With the 6 um driver the pull-ups stay at 0.6 um and
the wordline falls about 0.1 ns later at slow (a standalone run of the
driver into 34 access gates and 25 fF), which no order of the access needs,
since every wordline falls at least a clock before precharge or the write
drivers change. The chain now takes 0.24 ns at slow, 0.15 ns at typical and
0.10 ns at ff, 1.32 V, -40 C. The address gap at ff, 1.32 V, -40 C is
0.175 ns in the column testbench, so the 3-to-8 predecoder's inputs stay as
they are. The sense time D grew to 1.648 ns at slow, 1.637 ns at ss,
1.08 V, 105 C and 1.797 ns at typical, which leaves room for a faster sense
enable.

Input timing at the macro's pins
--------------------------------

The fourth review found that the testbenches did not apply the published
input timing at the macro's pins. Every pin had the same driver, an
sg13g2_buf_1 behind 100 ohm, while the clk pin loads it with 27.6 fF and
ce with 10.9 fF, so at slow ce rose 0.963 to 0.967 ns before clk and fell
0.035 to 0.037 ns after it, against a setup of 0.9 ns and a hold of
0.1 ns, and rst_n's recovery came to about 0.29 ns against 0.2 ns.

The pin capacitance testbench (``make pins``, ``doc/pin_capacitance.csv``)
now measures every input. On 5d754c7, before the port buffers came off din
and addr, it gave at typical clk 28.9 fF, ce 11.8 fF, rst_n
5.6 fF, we 4.9 fF, addr up to 7.1 fF, din up to 7.4 fF and repair up to
23.5 fF, each within 6% of that across the five corners. The first remedy
kept kit buffers, an sg13g2_buf_4 on every pin as the sequencer's
constraints drive its ports, and loaded each clocked input and rst_n up to
the clk pin's capacitance at typical. The column testbench at slow then gave
a setup of 0.892 ns, a hold of 0.088 ns and a recovery of 0.197 ns at the
pins, and the top testbench at typical 0.894, 0.092 and 0.200 ns. The
buffer rose 10 to 15 ps slower than it fell (at slow 141 to 144 ps from the
source's edge to clk rising, 131 to 134 ps to an input falling), which came
off the hold wherever an input fell after a rising clock, and with the
sequencer's state the clk pin's own delay moved by 5 ps at typical.

Every pin is now driven from its source's 100 ps edge through 500 ohm,
which rises and falls alike at every corner, with the same pads. The
column testbench at slow gives 0.8987, 0.1002 and 0.1986 ns, the top
testbench at typical 0.8994, 0.0997 and 0.1995 ns, and at ff, 1.32 V,
-40 C 0.9003, 0.0993 and 0.2002 ns. The top testbench prints these figures,
and rows hold each to the datasheet's value within 20 ps at the five
corners and at ff, 1.32 V, -40 C. The clock edge at the pin is also much
sharper than the sg13g2_buf_1 made it, so the sequencer's paths from clk
are faster: the column testbench at slow gives clock to wordline 1.830 ns
(1.920 ns in the CI run of 483d79b) and E1 to sense enable 1.322 ns
(1.398 ns). With the sg13g2_buf_4 they were 1.839 and 1.315 ns, so the
difference is the drive, not the resistor, and the column testbench on
805dc80 with only the new placement of the slice gave the CI run's figures
to the picosecond. The read's later part moved against the next clock
edge, and sense enable to the latch at slow rose from 0.490 to 0.511 ns and
the latch to dout from 0.594 to 0.600 ns, 0.3 ps over its 0.6 ns line.
``budget_wordline_slow`` now holds and leaves ``signoff/pending``, and
``budget_output_slow`` joins it with its figure.

Column testbench on the schematic
---------------------------------

The column testbench set its initial states through the extracted slice's
flat names (``xspare.xslice.xcell0_q``), so ``signoff sim ... column
--schematic`` stopped on an ``.ic`` syntax error. signoff rewrites a
schematic name ``xdut.x1.n`` into the extracted ``xdut.x1_n`` only where
``xdut`` is an instance of the drawn cell in the testbench itself, not
below another subcircuit. The column testbench now instantiates the drawn
slice itself as ``xspare``, with rows 8 to 31 and their wire from the new
``column_upper`` subcircuit, which ``spice/generate.py`` writes from the
same lines as the full column's, and names the slice's nets as in the
schematic. The top, ripple, macro and standby testbenches reach their
slices through ``walspar_reduced`` and ``column`` and still name them flat,
so they run only on the extracted slice.

The column testbench at slow on 79eb3a7, extracted
(``signoff sim signoff/walspar.toml column --corner slow``) and on the
schematic (the same with ``--schematic``), which also runs ss, 1.08 V,
105 C:

.. list-table::
   :header-rows: 1

   * - Figure
     - slow, extracted
     - slow, schematic
     - ss 105 C, extracted
     - ss 105 C, schematic
   * - Clock to wordline, ns
     - 1.8301
     - 1.8283
     - 1.8588
     - 1.8554
   * - E1 to sense enable, ns
     - 1.3215
     - 1.3191
     - 1.3165
     - 1.3136
   * - Sense time D, ns
     - 1.4897
     - 1.4891
     - 1.4513
     - 1.4524
   * - Sense enable to the latch, ns
     - 0.5110
     - 0.3947
     - 0.5364
     - 0.3978
   * - Latch to dout, ns
     - 0.6003
     - 0.4652
     - 0.5863
     - 0.4800
   * - Clock to dout, ns
     - 4.2953
     - 4.0702
     - 4.3216
     - 4.1112
   * - Bitline differential, mV
     - 176.7
     - 229.3
     - 122.5
     - 159.6
   * - Address gap, ns
     - 0.6175
     - 0.6142
     - 0.6372
     - 0.6366
   * - Errors
     - 0
     - 0
     - 0
     - 0

The paths outside the slice agree within 4 ps. The slice's wire and
coupling cost the read 53 mV of differential at slow and 0.23 ns of clock
to dout, most of it in the latch and the output stage, which the schematic
drives without their extracted wire. That tree's latch was the one-edge
latch at HOLD, since redrawn.

Constraints of the sequencer's flow
-----------------------------------

The flow timed the static repair pins and loaded every output with 20 fF.
Its worst setup path at slow ran from repair[2] to wde[12] (0.139 ns of
slack, the figure that the README published), it sized 12 of the 17
write-enable gates up for a load they do not have, and it judged an
sg13g2_buf_16 sense-enable driver by its input capacitance alone. The
repair pins are now a false path, and each output is loaded with its line,
from the leaf cells' gate charge at typical (``flow/array_loads.sp``) and
the wire of the extracted slice: 554 fF on sae, 98 fF on pre_n, 10.9 fF on
wle, 8 to 19 fF on the address lines, 13.0 fF on each wde, 7.6 fF on each
d and 13.1 fF on each shift line. With the false path, the 16 shift lines
are reached from the repair pins alone, so the slack report leaves exactly
those 16 endpoints out of its unconstrained check and reports any other.
Every write-enable gate is now an and2_1.

An sg13g2_buf_16 on sae alone made E1 to sense enable slower (1.425 ns
at slow against 1.402 ns with the buf_8), because synthesis put an nor2_1
in front of its 16 fF input. Sense enable now comes from one and2_1 of
phase[1] and the settled read phase, an inv_4 on the sequencer's supply and
an inv_16 on VDD_SENSE. The split keeps the buffer's inside off VDD_SENSE,
which a plain buf_16 pushed to 1.425 pJ against its 1.4 pJ line. Other
predrivers were tried on edited netlists: an inv_1 missed the 0.8 ns line
at typical, an and2_2 with a buf_8 gave 0.806 ns, and a nand2_2 with the
inv_16 left 5 ps. The column testbench on the committed netlist gave E1 to
sense enable 1.244 ns at slow and 0.765 ns at typical, and its D then
missed its lines until the wordline path was trimmed (see Wordline line and
the predecoder's delay chain).

``flow_driver_paths`` also follows the clock of every register that
launches a, wle, sae, pre_n or wde (the five address flops, the three phase
flops and write_access) back to the clk port, through the clock gates by
their clock pin. A delay cell or a flow-named cell on such a path counts,
and so does a clock pin that reaches no port. A clock tree is allowed only
on a clock that reaches none of those registers, which is the data clock
today. The planted fault puts two delay cells between the address clock
gate and the address flops, and the row counts 2 where it counted 0
before.

Sequencer and write energy on the routed netlist
------------------------------------------------

The top testbench at typical, one access every 10 ns, gave these figures on
the routed sequencer (each with no errors at repair 0, 5 and 31). The
screening was done by simulating the routed sequencer alone with the top
testbench's stimulus and one supply per cell group, which matched the top
testbench within 0.01 pJ.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Sequencer, pJ
     - Write branch, pJ
     - Sense branch, pJ
     - Supply, uA
     - Kept
   * - As landed (CI run of 483d79b)
     - 2.688
     - 0.870
     - 1.384
     - 522.2
     -
   * - Constraints of the macro, buf_16 on sae
     - 2.709
     - 0.829
     - 1.425
     - 523.6
     - constraints
   * - Port buffers off din and addr, smallest data-clock tree buffers
     - 2.633
     - 0.835
     - 1.379
     - 514.3
     - yes
   * - The same with area mapping in synthesis
     - 2.560
     - 0.842
     - 1.378
     - 507.1
     - no, one gate more on the wle path (clock to wordline 2.000 ns at slow)

Further attempts, each rejected on the flow's figures before a top run: no
port buffers at all saved 0.29 pJ, but ce's hold grew to 0.128 ns and
rst_n's recovery to 0.69 ns, past the datasheet's 0.1 and 0.2 ns. A hold
margin of 0 removed the 22 delay cells on din, addr and reset, but addr's
hold grew to 0.27 ns, so those cells are what the published 0.1 ns hold
costs (0.21 pJ). Only the small dlygate4sd1 cells for hold needed 38 of
them and 0.05 pJ more. Two data clock gates without a tree still got six
tree buffers (0.08 pJ more). Phase flops on the bare clock gave 2.17 pJ but
missed an access after reset and broke din's setup and rst_n's recovery,
the fault recorded under Sequencer energy against its budget. The clock
tree that the flow builds is five buffers on the data clock, which switches
on writes only.

The sequencer's line stays out of reach on this architecture. In
back-to-back accesses every clock edge steps the phase, so the state clock
gate (0.31 pJ) and the four state flops (0.69 pJ) take 1.0 pJ an access
that no gating removes. The other clock gates take 0.26 pJ, the data flops
0.36 pJ, the hold cells that the published hold needs 0.21 pJ and the
address flops 0.17 pJ. At typical an sg13g2_dfrbpq_1 costs 19 fJ a clock
and an open sg13g2_lgcp_1 about 44 fJ. The write branch is about 0.47 pJ
of the sequencer's own drivers (the and2_1 gates saved 0.035 pJ) and the
rest is the array's wde and d lines and every dout bit that a read moves.
Both lines keep their figures as ``out_of_reach`` records in their rows,
with the three attempts of the earlier note and these.

Column testbench at sf and the model's column deck
--------------------------------------------------

The first CI run of the integrated design (8967612) failed two ways. The
column testbench at sf stopped at 18.74 ns on "timestep too small" in the
routed sequencer's static repair-decode net, the same at 25 C and 105 C. A
1 Tohm shunt on every node and tighter abstol and vntol stopped at the same
time point, while a 0.1 ns step limit in place of 0.5 ns ran, and gave at
sf clock to dout 3.400 ns, D 1.577 ns and 162.4 mV with no errors
(``signoff sim signoff/walspar.toml column --corner sf``). The column
testbench now limits its step to 0.1 ns, and the same testbench at tt,
slow, fast and fs ran with the figures of the CI run to within 2 ps.

The model's sense-time run reuses the column testbench's deck. Since the
column testbench names its slice's nets as in the schematic, which signoff
maps to the extracted names only in its own decks, the model's deck stopped
on an ``.ic`` syntax error at every corner, and the planted access-length
fault could catch nothing. The model now inlines the column stimulus and
maps the names itself when the netlist's slice is extracted; its agreement
at tt is 0.049% (``signoff sim signoff/walspar.toml model --corner tt``).

Write drivers against precharge after a write
---------------------------------------------

``order_gap_ns`` now also requires every write driver to be off before
precharge turns on. The precharge release follows write_window[0] through
one OR gate and the pre_n driver, and each wde follows its window buffer
through one and2_1, so the order is a race of one gate against one gate.
In the release sign-off run of a82f365 the smallest gap of the row is this
one: 10.2 ps at fast, 19.8 ps at ff, 1.32 V, -40 C, 39.1 ps at typical and
87.4 ps at slow. The row holds at every corner, but the margin at fast is
thin. A release of precharge taken from the last window buffer after the
wde gates, or a precharge gate that sees the wde lines themselves, would
widen it; neither was tried in this run.

Run time of the sign-off
------------------------

A clean-clone CI run of a12cb72 on 8 cores, with an empty HOME, took 52
minutes against the 45 of the budget (the spec check 2288 s, the planted
faults 655 s). Two causes were found in the run folders. The model bench
ran its column testbench and its two mismatch reads one after another
(196, 262 and 237 s at slow), and the planted access-length fault reruns
that bench at slow alone, so the fault check waited on it for 11 minutes
while the other faults had ended in 2. signoff starts its runs in the order
of the rows that need them, and the two longest runs of the project's own
rows, the top testbench at ff, 1.32 V, -40 C and the energy testbench
(810 and 747 s), were queued behind the column runs and started after 1474
and 1492 s, so the last 11 minutes ran on two cores.

The model bench now runs the column testbench and both mismatch reads side
by side once the capacitances are known, one ngspice thread each; at
typical it took 4.1 minutes in place of 11, with every figure the same to
the printed digit (``signoff sim signoff/walspar.toml model --corner tt``
against the CI run's). The project's rows that need those two long runs now
come first in its own part of the sign-off configuration. The clean-clone
CI run of f4626fc took 39 minutes (the spec check 1850 s, the planted
faults 293 s), with the same figures as before. Two later clean-clone runs
of 6e61929, the same work, took 50 and 55 minutes with 340 and 369 minutes
of processor time against 266, while ``make test`` took 99 and 106 s
against 83: the machine took up to 38% more processor time for the same
work in those hours, and at that speed the run is over its 45-minute
budget. The top testbench at
typical took 1172 s in the last of them. The next cut in run time is in
the top testbench itself, whose ten runs (nine corners and conditions and
the energy testbench) take half of the processor time.
