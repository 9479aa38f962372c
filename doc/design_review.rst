Design review
=============

The Walspar plan was reviewed before design work by reviewers who were given
only the specification and the architecture, and who reported faults that they could
show with a failing case. A second reading of the architecture added cases S1 to S4.
The table keeps each finding, the fix taken in the design, and the test or
run that covers it. Where no run covers a finding yet, the table says so and
the item stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - Id
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - R1
     - high
     - With repair 5 the retired column received din[5], the same bit as
       column 6, so a decoder slip (shift[i] = r < i) or a miswired
       multiplexer let the retired column drive dout[5] with no error. A
       read that directly follows a write to its own row finds its data on
       the bitlines, so it passes with a dead precharge. Codes 0, 15, 16 and
       31 never reached transistors.
     - The retired column's write enable stays low, so it keeps its preload.
       The top testbench preloads the accessed rows of every column with the
       inverse of their first write, alternates reads and writes so that each
       read follows a write to the other row, and checks every simulated cell
       after every access. The typical function row runs repair 0, 5 and 31.
     - ``function_typical`` (top testbench, repair 0, 5 and 31);
       ``function`` at every corner; the logic testbench checks all 32 codes
       on the RTL and the synthesised netlist.
   * - R2
     - high
     - 25 flip-flops clocked at 500 MHz take about 4.4 pJ an access against
       2.0 pJ budgeted, which puts the macro at 0.71 mA against the 0.6 mA
       row.
     - The address, data and write-enable registers are clocked through the
       kit's clock gate (sg13g2_lgcp_1) only on an accepted request. Only the
       state flip-flops run every cycle.
     - ``supply_current`` (top testbench at typical), which also prints the
       current of each supply branch.
   * - R3
     - high
     - A longer sg13_lv gate leaks more in the kit's models (reverse
       short-channel effect and gate tunnelling), and the minimum-length
       reference cell leaks about six times the 600 pA row at the fast
       corner, so no sg13_lv cell can meet the leakage rows.
     - The cell uses thick-oxide sg13_hv devices, whose off current falls
       with length. Gate length remains the knob, chosen device by device
       from the leakage sweep. bitcell_reference stays the conventional
       sg13_lv cell at fixed sizes.
     - ``leakage_fast`` and ``leakage_reduction`` (leakage testbench);
       ``make sweep`` writes the sweep table.
   * - R4
     - high
     - A Gaussian fitted to the read delay hides the slow tail that 1/I adds,
       and sigma from 30 samples moves a 99% yield to 84%.
     - The model takes the smaller cell yield of the delay and read-current
       Gaussians, with sigma at its 95% upper bound and at least 100 samples
       a corner, and a tail check is a make target.
     - ``timing_yield`` (model testbench at slow); ``tests/test_timing_yield.py``;
       ``make tail-check``, whose failed result (1 miss counted against 15
       predicted, the model pessimistic) is recorded in the design notes.
   * - R5
     - medium
     - Reads are slower hot at low supply, so a cell sized at slow and cold
       misses at a hot corner.
     - The sf corner is 1.08 V and 105 C, and the model runs at every corner.
     - ``function`` and ``ripple`` at sf; ``make size`` at slow, sf and ss
       at 105 C, and the row ``bitline_differential_ss_hot``.
   * - R6
     - medium
     - The 50 MHz ripple period equals two accesses, so every read met the
       same phase and none met the trough.
     - The ripple testbench adds one idle clock after each access, so
       successive accesses move 72 degrees along the ripple, and it prints
       the lowest supply in each read's wordline-to-sense window.
     - ``ripple`` at every corner.
   * - R7
     - medium
     - The column testbench drove one cell's wordline and one column's
       control lines, and lacked slice 15's multiplexer, so clock to dout
       read early.
     - The column testbench loads the accessed wordlines, PRE_N, SAE and WDE
       with the other 16 columns' cells and periphery and routes the spare's
       output through slice 15's shift_mux with SHIFT high.
     - ``clk_to_dout`` and ``bitline_differential`` (column testbench).
   * - R8
     - medium
     - About 3,600 devices in the top netlist take roughly 15 minutes a run,
       and top and ripple at five corners fill two waves of 8 cores.
     - Only the slices and the spare column are real cells, the other rows
       are two-transistor load cells, and faults are aimed at short
       testbenches.
     - The minutes of one top run and the CI wall time are recorded in the
       README.
   * - S1
     - high
     - Wordline enable and the address registers change on the same clock
       edge, so until the address and the predecoders settle the previous row
       or a mixed row (old A[4:2], new A[1:0]) can see a wordline pulse while
       the bitlines are driven.
     - The 2-to-4 predecoder delays the rising edge of wordline enable until
       the registered address and the 3-to-8 predecoder have settled. The top
       testbench uses rows 2 and 5, whose mixed rows 1 and 6 are real cells,
       counts any pulse above a quarter of VDD on an unselected wordline as an
       error, and prints the settling margin.
     - ``function`` (errors include wordline pulses and disturbed cells) and
       ``address_settle`` at every corner.
   * - S2
     - high
     - The timing-yield model starts the read at the wordline's VDD/2
       crossing as if the wordline were fully raised, which can overstate
       the margin by several sigma.
     - Each of the model's samples has its own wordline driver and wordline
       load, and its delay counts the measured wordline rise from VDD/2 to
       0.9 VDD, so the rise is in the mean and sigma.
     - ``model_agreement`` (the model's mean delay against the transient
       reads of the same cells, at typical).
   * - S3
     - medium
     - No testbench measured the sense amplifier's offset, on which the
       100 mV differential depends.
     - A fixed-seed mismatch testbench of the sense amplifier searches its
       offset at every corner, with the bitlines near VDD and the real
       sense-enable edge.
     - ``sense_offset_positive`` and ``sense_offset_negative``.
   * - S4
     - high
     - Every write in the top testbench repeated the stored value, so a cell
       that cannot be overwritten passed.
     - The accessed rows are preloaded with the inverse of their first write
       and every write inverts the row. A fixed-seed mismatch testbench
       overwrites the cell both ways within the write pulse at every corner.
     - ``function`` and ``ripple``; ``write_ability``.

Review of the first design
--------------------------

The first design, which wrote and read at typical and at four corners on
the schematic, was reviewed with the same rule: each fault with a failing
case. The table keeps each finding (F1 to F6), the repair and the test or run
that covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - Id
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - F1
     - high
     - ``write_ability`` and both ``sense_offset`` rows set 30 samples and
       no corners, so they ran at typical only. At sf the nominal cell flips
       1.29 ns after its wordline rises against 0.80 ns at typical, and a
       70 mV 3-sigma offset at slow would have passed every row.
     - The three rows list all five corners.
     - ``write_ability``, ``sense_offset_positive`` and
       ``sense_offset_negative`` at tt, slow, fast, sf and fs, 30 samples
       each, in every CI run.
   * - F2
     - high
     - The ``walspar`` subcircuit held eight real rows a column and 24 load
       rows, so it stored 8 of its 32 words, and a later LVS of a drawn
       macro would have compared against it.
     - ``spice/generate.py`` types out ``walspar`` with all 544 cells and the
       testbenches' array as ``walspar_reduced``, whose header says which
       rows are load cells and why.
     - ``tests/test_generate.py`` counts the real cells of both; the full
       macro testbench (``make macro``, outside CI) at typical, recorded in
       the design notes.
   * - F3
     - high
     - A clean-clone CI run took 119 minutes and ended with SIGNOFF FAIL:
       the top and ripple runs at slow were stopped by their 100-minute
       limit, 18 minutes of the ripple run being its operating-point search.
     - The array testbenches start from the cells' initial states with
       ``uic`` and a 0.2 ns supply ramp, so no operating point is searched;
       the default solver stays (KLU was slower). No row or corner was
       dropped.
     - The clean-clone CI run and the testbenches' CPU minutes in the
       README.
   * - F4
     - medium
     - Only slow carried a bitline-differential row, so no figure held the
       read margin at the hot corners where cells read slowly.
     - The project row ``bitline_differential_hot`` holds the column
       testbench's differential to at least 100 mV at fast, sf and fs; the
       locked row stays at slow.
     - ``bitline_differential_hot``; the crossing ss, 1.08 V, 105 C in the
       design notes.
   * - F5
     - medium
     - The ripple testbench's read window ended 0.5 ns after E1, before
       sense enable, so it missed the moment of sensing.
     - The window runs from the wordline's rise through 0.1 VDD to the first
       sense-amplifier output falling through VDD/2 after sense enable.
     - ``tests/test_arraymeasure.py`` (ideal waves with a dip inside and
       outside the window); ``ripple`` at every corner.
   * - F6
     - low
     - Clock to wordline is 1.85 ns at slow against 0.8 ns budgeted, E1 to
       sense enable 1.35 ns against 0.4 ns, clock to dout past the 3.1 ns
       budget, and the sequencer takes 3.3 pJ an access against 1.5 pJ.
     - Still open. The drivers of the array lines now draw from the lines
       that they serve, din is registered on writes only and the write
       flip-flop is decoded away, so the sequencer takes 1.92 pJ. Three
       recorded attempts (design notes: Sequencer energy against its
       budget) did not reach 1.5 pJ, and the budget must be re-planned.
       Clock to wordline is 1.78 ns and E1 to sense enable 1.20 ns at slow.
       Clock to dout stays inside its 6 ns row.
     - ``clk_to_dout``, ``supply_current`` and the branch currents; the
       open item ``budget_lines`` in ``signoff/pending``.

Changes to the plan since the review
------------------------------------

Three changes to the sequencer depart from the plan. They came from the
energy work in the design notes (Sequencer energy against its budget) and
have not been through a separate review of the plan.

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - Change
     - Reason
     - Test or run that covers it
   * - din is registered at E0 of a write only, through a clock gate of
       its own, and d holds the last written word during reads.
     - The 16 data flip-flops took about 0.2 pJ an access on reads that
       never use d.
     - The logic testbench's reference model (d follows din on writes
       only); ``function`` and ``function_typical``.
   * - The drivers of pre_n, sae, wle, a, wde, d and shift draw from the
       supply of the line that they drive.
     - The energy budget books each line with its block, so the sequencer
       branch holds only the registers, gates and decode logic.
     - ``tests/test_netlist_to_spice.py`` (supply ports); the top
       testbench's branch currents and ``supply_current``.
   * - Precharge turns on at E3 only after the write window has closed at
       the drivers.
     - A decoded write window fell 0.24 ns after precharge had turned on,
       and every written column shorted its bitline for that time.
     - ``access_order`` at every corner; the array branch current.

Third review
------------

The landed design was read again as a designer reads it. The routed
sequencer was compared with the simulated one, the column testbench was run
again with the routed netlist in place, a column whose cells were weakened
was read on the extracted slice, and the plan's budgets were held against
the measured design. The table keeps each finding (R3-1 to R3-6 and B1),
the fix and the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - Id
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - R3-1
     - high
     - The testbenches simulated the Yosys netlist, while the flow had put
       26 hold delay cells and 14 clock buffers into the sequencer, one
       delay cell between the address[2] flip-flop and its a[2] driver.
       With the routed netlist the address gap before the wordline fell to
       0.07 ns at typical and 0.03 ns at fast, where a wordline that the
       predecoders pick in passing already pulsed.
     - The outputs have no hold check, since the array times them by its
       own phases. Setup is repaired by sizing and pin swaps only, and the
       clock tree is built on the data clock alone. The testbenches
       simulate the flow's final netlist with each net's extracted
       capacitance, and the flow bench fails when its netlist differs from
       the simulated one (design notes: Routed sequencer in the
       testbenches).
     - ``flow_driver_paths`` (0 delay cells or repair buffers on the paths
       to a, wle, sae, pre_n and wde), with the planted output hold check
       ``tests/faults/output_hold_check.patch`` that it catches;
       ``access_order`` and ``address_settle`` at every corner on the
       routed netlist.
   * - R3-2
     - high
     - The documents put dout at E1 and E2, while clock to dout is above
       4 ns at slow, and the testbenches read dout 9 ns after E0.
     - The datasheet and README state the output window, from 5.0 ns
       after E0 of a read to 2.0 ns after E0 of the next read. The top and
       ripple testbenches read dout at the window's start.
     - ``dout_settle`` (at most 5.0 ns) and ``dout_hold`` (at least
       2.0 ns) at every corner; ``function``, ``function_typical`` and
       ``ripple``, read at the window's start.
   * - R3-3
     - medium
     - The datasheet's electrical characteristics came from the cell with
       0.6 um access devices, and the standby text repeated its leakage.
     - ``make datasheet`` writes every table of measured figures from the
       folder of a named sign-off run, and ``make standby`` writes the
       standby table from its own run. The datasheet includes both.
     - ``tests/test_datasheet_tables.py`` in ``make test``: the committed
       tables must equal what the script writes from the committed
       figures, and a missing or garbled figure fails.
   * - R3-4
     - medium
     - The column testbench took the bitline differential without its
       sign and counted no errors, and a read that did not move dout gave
       no figure. In the top testbench read 3 expected the word of read 2,
       and read 1 relied on the output latch's power-up state.
     - The differential is signed by the stored value, and the column's
       error count is a row. The top and ripple accesses read three rows
       so that every read returns the inverse of the read before it, and
       the output latches start at the inverse of the first read.
     - ``column_read_errors`` at the five corners and
       ``column_read_errors_ss_hot``; ``function`` and ``ripple``, whose
       check fails a read that keeps any dout bit;
       ``tests/test_arraymeasure.py``.
   * - R3-5
     - low
     - Requests on the first two edges after reset are dropped, and the
       inputs' setup and hold were not published, while every testbench
       changed its inputs 1 ns before the edge.
     - The datasheet gives setup 0.9 ns, hold 0.1 ns, recovery 0.2 ns and
       removal 0.1 ns, covering the flow's timing of every input at the
       slow and fast Liberty corners, and the first edge that takes a
       request. The testbenches drive the inputs at these limits.
     - The logic testbench's reset test; the flow's port timing in every
       CI run; ``tests/test_stimulus.py``; ``function`` at every corner.
   * - R3-6
     - medium
     - The drawn slice coupled SAE 0.73 fF to BL against 0.11 fF to BLB
       and PRE_N 0.20 against 0.11 fF, which pushed a weak read about 8 mV
       toward 1. The offset rows were taken on the schematic.
     - SAE and PRE_N are drawn to couple equally to both bitlines, and the
       sense amplifier's offset is searched on the extracted slice reading
       a stored 0 and a stored 1 (design notes: Coupling of the drawn slice
       to its bitlines).
     - ``sense_offset_positive``, ``sense_offset_negative`` and
       ``sense_offset_systematic`` at the five corners on the extracted
       slice.
   * - B1
     - medium
     - The plan's budget lines left out the clock gate, the phase
       flip-flop, the predecode and the wordline's own rise, and the load
       of 17 sense-amplifier tails, and gave the sequencer 1.5 pJ where it
       needs three clock gates and 27 flip-flops.
     - The architecture's budgets were re-planned from the measured
       design. Each line is a project row at slow and at typical. The lines
       that the routed design still misses stand in ``signoff/pending``
       with their figures (design notes: Budget lines on the routed
       sequencer).
     - The ``budget_*`` rows in every CI run.

Fourth review
-------------

The landed design was read again as a designer reads it. The simulated
sequencer was compared cell by cell with the flow's final netlist and
parasitics, the column testbench was rerun with the latch, decoder and
clock pins saved, and the flow's timing reports were read path by path.
The table keeps each finding (R4-1 to R4-8 and B2), the fix and the test or
run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - Id
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - R4-1
     - medium
     - The output latch pulled its nodes up only through 0.15 um keepers,
       so at slow a read of 0 reached Q 0.27 ns after a read of 1, the
       whole difference between the two reads' clock to dout (4.367
       against 4.091 ns). The latch line was measured at HOLD.
     - 1.4 um PMOS pull-ups on both latch nodes, gated by OUT_BL and
       OUT_BLB and off while the amplifier is reset, and Q taken from the
       latch node itself, in the schematic and the drawn slice. The latch
       line is measured at Q (design notes: Output latch driven on one
       edge).
     - ``budget_latch_*``, ``budget_output_*`` and ``clk_to_dout`` on the
       redrawn slice; the slice's DRC and LVS; the offset rows and
       ``model_agreement``.
   * - R4-2
     - medium
     - The flow timed the static repair pins and loaded every output with
       20 fF, so its published slack came from a path that never switches,
       12 write-enable gates were upsized and a stronger sense-enable
       driver was rejected against a false load.
     - A false path from the repair pins, each output loaded with its line
       (554 fF on sae), every write-enable gate an and2_1, and sense enable
       driven by an inv_16 on VDD_SENSE (design notes: Constraints of the
       sequencer's flow).
     - The flow's slack rows; ``budget_sense_enable_*``;
       ``budget_energy_write``.
   * - R4-3
     - medium
     - The testbenches' identical input drivers saw 27.6 fF on clk and
       10.9 fF on ce, so at slow ce was set up 0.965 ns before clk against
       the published 0.9 ns, held 0.035 ns against 0.1 ns, and the
       published limits were never applied on transistors.
     - Every pin is driven by a 100 ps edge through 500 ohm, and each timed
       input and rst_n is padded to the clk pin's simulated capacitance
       (``make pins``). The testbenches print the setup, hold and recovery
       achieved at the pins (design notes: Input timing at the macro's
       pins).
     - ``input_setup_at_pins``, ``input_hold_at_pins`` and
       ``reset_recovery_at_pins`` at every corner and at ff, 1.32 V,
       -40 C, each within 20 ps of the datasheet.
   * - R4-4
     - medium
     - The wordline and sense-enable lines were missed by 0.02 and
       0.10 ns at slow and 0.10 and 0.07 ns at typical, and each was
       treated alone.
     - The predecoder's delay chain was shortened and the wordline and
       predecoded-line drivers strengthened, together with the stronger
       sense-enable driver, so that D keeps its lines. The address race
       kept its margin, so the 3-to-8 predecoder's inputs are unchanged
       (design notes: Wordline line and the predecoder's delay chain).
     - ``budget_wordline_*``, ``budget_sense_enable_*`` and
       ``budget_sense_time_*``; ``access_order`` and ``address_settle`` at
       every corner and as ``access_order_fast_cold`` and
       ``address_settle_fast_cold`` at ff, 1.32 V, -40 C.
   * - R4-5
     - low
     - ``flow_driver_paths`` stopped at clock nets, so two delay cells
       between the address clock gate and its flops counted 0.
     - The row follows the clock of every register that launches an array
       line back to the clk port, and allows a tree only on a clock that
       reaches none of them.
     - ``flow_driver_paths`` with the planted fault
       ``tests/faults/address_clock_delay.patch``;
       ``tests/test_flow_report.py``.
   * - R4-6
     - low
     - The output hold at ff, 1.32 V, -40 C, each input's capacitance and
       the order of the write drivers' release against precharge were in no
       figure.
     - The top testbench runs at ff, 1.32 V, -40 C as well. The datasheet's
       port section gives each input's capacitance from ``make pins``.
       ``order_gap_ns`` also requires every write driver to be off before
       precharge turns on.
     - ``dout_hold_fast_cold``; ``access_order`` at every corner; the
       input capacitance table.
   * - R4-7
     - low
     - The column testbench could not run on the schematic, because its
       initial conditions named the extracted slice's flat nodes.
     - The column testbench instantiates the drawn slice at its top level
       and names its nets as in the schematic, which signoff maps to the
       extracted names (design notes: Column testbench on the schematic).
     - The column testbench with ``--schematic`` at slow, its figures beside
       the extracted ones in the design notes; ``tests/test_stimulus.py``.
   * - R4-8
     - medium
     - ``make top`` ended with make Error 1 on a fresh clone, because two
       energy rows at typical missed and ``signoff sim`` exits non-zero on
       any missed row.
     - The energy budget lines are measured by a testbench of their own,
       the top testbench's deck run again (``make energy``), so the
       function testbench that ``make top`` runs carries the function,
       timing and supply rows only, and its exit status is that of
       ``signoff sim``.
     - ``make top`` on a fresh clone with an empty HOME.
   * - B2
     - low
     - The sequencer and write energy lines stayed missed after the
       repairs.
     - The changes that the review named were made and recorded as
       attempts (design notes: Sequencer and write energy on the routed
       netlist). The 22 hold cells are what the published hold needs, and
       the state clock gate and flops take 1.0 pJ an access, so both lines
       carry ``out_of_reach`` records and stay in ``signoff/pending``.
     - ``budget_energy_sequencer`` and ``budget_energy_write``;
       ``signoff run signoff/walspar.toml --release``.
