Walspar datasheet
=================

Walspar is a synchronous single-port SRAM macro of 32 words by 16 bits on
IHP SG13G2, for the scratchpad beside an accelerator's MAC array. It holds 17
physical columns of 32 six-transistor cells, of which 16 carry data and one
is a spare. The cells are built from the kit's thick-oxide sg13_hv devices
with gate lengths above their minimum, which makes them slower but cuts their
hold leakage by more than 98% against a conventional minimum-length cell. A
column whose cells read too slowly is retired through five static repair
pins, and a 2:1 shift multiplexer in every bit moves that column and every
column above it one place towards the spare. Every access takes five cycles
of the 500 MHz clock, so the macro sustains 100 MHz at 1.08 to 1.32 V and
-40 to 105 C.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 22 10 8 60

   * - Port
     - Direction
     - Width
     - Function
   * - clk
     - in
     - 1
     - 500 MHz clock, rising edges step the sequencer
   * - rst_n
     - in
     - 1
     - Reset, active low, asserted asynchronously and released
       synchronously. Recovery 0.2 ns and removal 0.1 ns, and a request is
       taken from the third rising edge after rst_n rises (see Input timing)
   * - ce
     - in
     - 1
     - Access request, sampled on a rising edge while the macro is idle.
       Setup 0.9 ns, hold 0.1 ns, as for we, addr and din (see Input timing)
   * - we
     - in
     - 1
     - Write when high, read when low, registered with the request
   * - addr
     - in
     - 5
     - Word address, registered with the request
   * - din
     - in
     - 16
     - Write data, registered with a write request only, so d stays still
       during reads
   * - repair
     - in
     - 5
     - Retired physical column (see Repair). Must be static while the macro
       runs
   * - dout
     - out
     - 16
     - Read data, valid in the output window of each read (see Output
       timing) and held until the next read changes it
   * - VDD_ARRAY, VDD_SENSE, VDD_WRITE, VDD_DECODE, VDD_LOGIC
     - supply
     -
     - 1.08 to 1.32 V. Separate pins so that each supply branch can be
       measured. You must join them outside the macro
   * - VSS
     - supply
     -
     - Ground

Each input loads its driver with the capacitance below, from ``make pins``
(a charge run of the routed sequencer's pins with its outputs loaded as in
the column testbench). clk is the heaviest input, so a clock driver that
you share with other loads should be sized for it.

.. include:: pin_capacitance.rst

Access timing
-------------

One access takes the edges E0 to E4, which are 2 ns apart. A new request can
be taken on the edge after E4.

.. list-table::
   :header-rows: 1
   :widths: 10 45 45

   * - Edge
     - Read
     - Write
   * - E0
     - Register addr and we, release precharge, assert wordline enable
     - The same, register din, and enable the write drivers of every column
       but the retired one
   * - E1
     - Assert sense enable and drop wordline enable
     - No change
   * - E2
     - The sense amplifier's latch holds its result, and dout settles in
       the output window (see Output timing)
     - Drop wordline enable
   * - E3
     - Drop sense enable, precharge on
     - Drop the write drivers a full clock after the wordline, then
       precharge on once they are off
   * - E4
     - Idle
     - Idle

Output timing
-------------

dout changes only on reads. It is valid from 5.0 ns after E0 of a read
until 2.0 ns after E0 of the next read, and you can capture it on any edge
in that window. A capture on E2 of the same read, 4 ns after E0, can miss
the new word at the slow corners, where clock to dout is above 4 ns. With
reads back to back the window is 7 ns long.

The window's start is the slowest E0 to the last dout bit settled at any
corner, and its end the fastest E0 of the next read to the first dout bit
leaving the old word. The top testbench measures both on every read at
every corner, and the rows ``dout_settle`` (at most 5.0 ns) and
``dout_hold`` (at least 2.0 ns) hold them to the window. The hold is
shortest at ff, 1.32 V, -40 C, where ``dout_hold_fast_cold`` holds it too. The figures of
each corner are in the output window table of Measured figures. The top
and ripple testbenches read dout at the window's start, and every read
moves each dout bit, so a word that is still the last one counts as an
error.

Input timing
------------

The inputs are registered on the rising edge of clk. Each must be stable
from its setup time before the edge to its hold time after it. The limits
below cover the worst input of each group in the flow's timing of the
routed sequencer at the kit's slow (1.08 V, 125 C) and fast Liberty
corners, with the 5% derate and the clock uncertainty of the sequencer's
constraints. The figures at each corner are in the sequencer timing table
of Measured figures.

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Input
     - Check
     - Limit
     - Meaning
   * - ce, we, addr, din
     - Setup
     - 0.9 ns
     - Stable before each rising edge of clk
   * - ce, we, addr, din
     - Hold
     - 0.1 ns
     - Stable after each rising edge of clk
   * - rst_n, rising
     - Recovery
     - 0.2 ns
     - Released before the next rising edge
   * - rst_n, rising
     - Removal
     - 0.1 ns
     - Released after the last rising edge

rst_n passes through two synchronising flip-flops. If it rises at least
its recovery time before edge n, the sequencer drops requests on edges n
and n+1 and takes one on edge n+2 at the earliest. The logic testbench's
reset test checks that requests on the first two edges are dropped and one
on the third is taken.

The top, ripple and column testbenches apply these limits at the macro's
pins. Every pin is driven by a 100 ps edge through 500 ohm, and each timed
input and rst_n is padded up to the clk pin's capacitance, so its edge
reaches the pin as late as the clock edge does. The testbenches print the
setup, hold and recovery reached at the pins, and the rows
``input_setup_at_pins``, ``input_hold_at_pins`` and
``reset_recovery_at_pins`` fail when any of them strays from the limits
above by more than 20 ps, at every corner and at ff, 1.32 V, -40 C.
ce is high only from its setup time before E0 to its hold time after it,
and every other input changes at most once an access, either its hold
time after one E0 or its setup time before the next, the two limits taking
turns. rst_n rises its recovery time before the edge two clocks ahead of
the first request.

Repair
------

The repair pins name the retired physical column r. Below r, physical column
c stores din[c] and bit i of dout reads column i. From r upwards, column c
stores din[c-1] and bit i of dout reads column i+1, so the spare (column 16)
holds din[15]. The retired column is never written, and its contents never
reach dout.

.. list-table::
   :header-rows: 1
   :widths: 15 25 60

   * - Code
     - Retired column
     - Effect
   * - 0 to 15
     - Data column r
     - Columns above r shift one place towards the spare, which is written
       and read
   * - 16
     - Spare
     - Data columns read and write straight, the spare is never written
   * - 31
     - None
     - As code 16. This is the code for an unrepaired macro
   * - 17 to 30
     - None
     - Not valid. They decode like 31

All margins in this datasheet are taken before repair.

Bitcell
-------

Every device of the cell is an sg13_hv thick-oxide transistor, whose off
current falls with gate length. Each size below is the one drawn in the
bitcell schematic, with the reason that the schematic gives for it. Off
currents are per device at the fast corner.

.. list-table::
   :header-rows: 1
   :widths: 18 14 14 54

   * - Device
     - Type
     - W/L (um)
     - Reason
   * - Access (M1, M2)
     - sg13_hv_nmos
     - 0.6/0.9
     - The longest gate that the timing-yield model keeps at 99% with one
       spare at the worst read corner (ss, 1.08 V, 105 C), where the column
       must still read 100 mV at sense enable
   * - Pull-down (M3, M4)
     - sg13_hv_nmos
     - 0.9/0.55
     - Off current 5 pA for 0.3 um of width against 22 pA at 0.45 um. The
       width keeps the read current and the read margin with the 0.6 um
       wide access device
   * - Pull-up (M5, M6)
     - sg13_hv_pmos
     - 0.3/0.8
     - Off current 8 pA against 38 pA at 0.45 um, and a weak load makes the
       cell easy to write

The leakage comparison uses a minimum-length reference cell of sg13_lv
devices at fixed sizes: access 0.20/0.13, pull-down 0.30/0.13 and pull-up
0.15/0.13. The rows that a testbench does not access are modelled by a load
cell with the same 0.6/0.9 access devices, so the bitlines and wordlines see
the real junction, off current and gate load.

Electrical characteristics
--------------------------

The cell figures below come from the schematic, and the read-timing figures
from the extracted column slice. Each comes from a project testbench run
through ``signoff sim`` or the sign-off's CI run, at the five corners listed
here.

.. list-table::
   :header-rows: 1
   :widths: 15 20 15 15

   * - Corner
     - Process
     - Supply
     - Temperature
   * - tt
     - tt
     - 1.2 V
     - 25 C
   * - slow
     - ss
     - 1.08 V
     - -40 C
   * - fast
     - ff
     - 1.32 V
     - 105 C
   * - sf
     - sf
     - 1.08 V
     - 105 C
   * - fs
     - fs
     - 1.08 V
     - 105 C

Statistical rows use 30 fixed-seed mismatch samples a corner, with sigma
taken over those samples. Leakage is taken without mismatch, as the worse of
the two stored states, with VDD and both bitlines at the supply and the
wordline at VSS. The read noise margin and the write figures come from the
cell's schematic. The sense amplifier's offset is taken on the extracted column
slice with its 24 load rows. It is found by bisection on the charge that a
cell would take from one bitline, reading a stored 0 and a stored 1, so the
coupling of the drawn slice's wires is in it, and its systematic part is
the mean of the two reads without mismatch. The write flip time is measured
within a 3.5 ns wordline pulse.

The figures of every corner are in the cell and sense amplifier table of
Measured figures, written from the sign-off run that it names.

Standby current
---------------

In standby the clock is stopped low and ce is low. Precharge is then on,
every wordline is low and the cells hold their data. The table gives the
current that each supply pin draws in that state, at the corners of
Electrical characteristics, with a checkerboard stored and the repair pins
at 31. The sg13_lv periphery draws almost all of it. VDD_ARRAY feeds the
precharge devices and the pre_n driver as well as the cells, so its current
per bit is far above the cell hold leakage of Electrical characteristics.
Current into the input pins is supplied by whatever drives them and is not
included.

.. include:: standby.rst

The figures come from the full macro with all 544 cells as transistors. In
each of the 17 columns the drawn column slice is the Magic extraction
(capacitance only), and the 24 rows above it are schematic cells with
estimated wire capacitance. The row decoder is schematic, and the sequencer
is the flow's routed netlist with its extracted wire capacitance. The
testbench starts from the stored checkerboard with the supplies rising from
0 in 0.2 ns, releases reset on the first clock edges and stops the clock
after 12 ns. Every input is driven through 500 ohm, each timed input and
rst_n padded as in Input timing, and every dout bit carries 10 fF and a
kit buffer. The currents are averaged from 50 to 100 ms, and the last row
gives how far the two halves of that window differ. ``make standby`` runs
``signoff sim signoff/walspar.toml standby --corner tt,slow,fast,sf,fs -j 3``
and writes the table from that run.

Curves
------

.. figure:: leakage_vs_length.png

   Off current of single sg13_lv and sg13_hv devices against gate length at
   tt and fast. A longer sg13_lv NMOS gate leaks more, while every sg13_hv
   device leaks less, which is why the cell uses thick-oxide devices. The
   table was written by ``make sweep`` at tt and fast and committed on
   2026-12-24, and is plotted by ``python3 scripts/plot_leakage.py``.

.. figure:: leakage_vs_access_length.png

   Hold leakage per bit of the whole cell at tt and fast, and its read
   current at slow and sf, against the length of the access device alone.
   At fast the leakage falls from 40.7 pA at 0.45 um to 22.0 pA at 0.6 um
   and 20.4 pA at the drawn 0.9 um, and hardly moves above 0.65 um, where the
   pull-down and pull-up devices set it, while the read current at sf keeps
   falling, from 6.4 uA at 0.6 um to 5.0 uA at 0.9 um. The curves come from
   ``python3 scripts/access_length_sweep.py`` at tt, fast, slow and sf
   without mismatch, run on 2026-12-24 (``make plots`` on 2e73d56), and are
   plotted by ``python3 scripts/plot_leakage.py``.

.. figure:: read_butterfly.png

   Read butterfly of the nominal cell at tt, with the largest square in each
   lobe. Without mismatch the two lobes are equal, and the read margin is
   330.5 mV with the 0.9 um access devices. The run was ``signoff sim
   signoff/walspar.toml snm --corner tt --samples 0`` on 2026-12-24
   (``make plots`` on 2e73d56), plotted by ``python3 scripts/plot_butterfly.py``.

.. figure:: timing_yield_vs_access_length.png

   Timing miss of the 32 by 16 array, which is 100% minus its timing yield,
   on a log axis against the access device length, with and without the
   spare and for the minimum-length reference array at the three sizing
   corners. The table gives yields to four decimals, so a point that it gives
   as 100.0000% is drawn at 0.00005% in the grey band. Only ss at 1.08 V and
   105 C leaves that band. There the drawn 0.9 um access length gives
   100.0000% with the spare and 99.9997% without, and 1.0 um gives 99.9994%
   and 99.6530%, against 100.0000% for the reference array. At slow and sf
   every array stays at 100.0000% up to 1.0 um. The figures come from the
   timing-yield model, with the bitline capacitance and sense time of the
   extracted column slice. The table ``doc/access_length_sizing.csv`` was
   written by ``make size`` (``model/size.py``) on 091a3f1 and plotted by
   ``python3 scripts/plot_yield.py``.

.. figure:: read_waveform.png

   One read of the column testbench at slow, the first read of the run,
   which reads row 2 holding 1 through slice 15's multiplexer after the
   output latch has started at 0. The dotted line is sense enable at half
   the supply, where the bitlines are 183.3 mV apart, and dout15 crosses
   half the supply 3.761 ns after the clock edge that starts the read. This
   read sets the testbench's clock to dout and its smallest differential.
   The reads of 0 take 3.719 ns. The column slice is the extracted layout
   (capacitance only), the sequencer is the flow's routed netlist, and the
   rest of the testbench comes from schematic netlists. The run is the
   column testbench at slow in the release sign-off run of a82f365 (run
   folder ``build/signoff/walspar/spec/column/slow``), plotted by
   ``python3 scripts/plot_read.py --run`` with that folder.

.. figure:: clk_to_dout_corners.png

   Clock to dout through the spare path at the five corners, with the 6 ns
   limit that holds at slow and the 4 ns stretch target that holds at tt.
   Slow is the slowest corner at 3.761 ns, and tt reads in 3.115 ns. Fast,
   sf and fs give 2.815, 3.400 and 3.478 ns. The figures come from the same
   run as the read waveform, one run folder a corner, on the extracted
   column slice, plotted by ``python3 scripts/plot_corners.py`` with the
   five run folders as its arguments.

.. figure:: column_slice_layout.png

   The drawn column slice, which holds eight bitcells, precharge and
   equaliser, the sense amplifier, the write driver and the shift
   multiplexer, 81.48 um tall on the 6.04 um column pitch. Seventeen
   slices abut into the array. The picture was made by ``make layout-plot``
   on a82f365, with the sense amplifier's latch driven on both edges and Q
   taken from its latch node.

To regenerate a curve, run its commands in the order given. The two sweeps
need ``make cells`` first, and the butterfly, read waveform and corner plots
read the run folders that the snm and column runs leave under
``build/signoff``. ``make plots`` makes every curve but the layout picture.

Read timing
-----------

The column testbench reads the spare column through slice 15's multiplexer,
with the other 16 columns as loads on the wordline, precharge and sense
enable. The column slice is the extracted drawn slice (capacitance only),
the wire of the other columns is 16 times the slice's extracted figures,
and the sequencer is the flow's routed netlist with its extracted wire
capacitance.

Each figure is taken at VDD/2. The read timing table of Measured figures
gives them at the five corners and at ss, 1.08 V, 105 C, where the column
reads slowest. The bitline differential is signed by the stored value, so a
read that would resolve the wrong way gives a negative figure, and the
read errors count every read whose dout is wrong at the start of the
output window or never moves.

Supply current and energy
-------------------------

The top testbench alternates reads and writes at 100 MHz with every
column's periphery and bitlines switching, and averages each supply pin's
current over eight accesses. The energy an access is that current times
the corner's supply and the 10 ns access period. Each driver of an array
line draws from the pin of the line that it drives, so VDD_LOGIC holds
only the sequencer's registers, clock gates and decode logic.

The supply current and energy table of Measured figures gives each pin's
current at the five corners, and the current at typical with repair codes 0
and 31. The sequencer's branch holds its routed clock buffers and the input
buffers and delay cells that the flow added.

Timing yield
------------

The timing-yield model (``model/``) reads 100 mismatch samples of the cell
at each corner in one ngspice run, each with its own wordline driver, 16
load cells on its wordline and the column's bitline capacitance from an AC
run of the extracted column. A cell's read delay is the wordline's rise from
VDD/2 to 0.9 VDD plus the time for its read current to move the bitline by
100 mV. The cell misses when that delay passes the sense time D, the
wordline-to-sense-enable time of the column testbench's circuit. The miss
probability is the larger of the delay's and the read current's Gaussian
tails, with sigma at its 95% upper bound, and the array's yield with one
spare column follows equation 4 of Row/Column Redundancy to Reduce SRAM
Leakage in Presence of Random Within-Die Delay Variation (Section 4).

The timing yield table of Measured figures gives the model's figures at
tt and slow from the sign-off run that it names. The sizing sweep (``make size`` on 091a3f1,
``doc/access_length_sizing.csv``) shows where the yield falls. It takes the
sense times of the present column testbench circuit, 1.495 ns at slow,
1.535 ns at sf and 1.433 ns at ss, 1.08 V, 105 C. Only ss, 1.08 V, 105 C
falls below 100.00%: at 0.9 um the yield is 100.00% with the spare and
99.9997% without, and at 1.0 um 99.9994% and 99.65%. The model therefore
allows 1.0 um, the longest length drawn, and the cell keeps 0.9 um, which
reads 120.6 mV at sense enable in the column testbench at that crossing
(design notes, Corner crossings). The tail check failed: at a sense time
where the model predicts 5% slow cells it counted 1 slow cell in 300
transient reads against 15 predicted, so the model's yields are lower
bounds (design notes, Tail check).

Measured figures
----------------

The tables below are written by ``make datasheet RUN="..."`` from the
folder of the sign-off run that each names, and ``make test`` fails when
they differ from what the script writes from ``doc/run_figures.csv``.

.. include:: characteristics.rst
