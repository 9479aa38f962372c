# Walspar

Walspar is a synchronous single-port SRAM macro of 32 words by 16 bits with
one spare column, on the IHP SG13G2 kit, for the scratchpad beside an
accelerator's MAC array. Its cells are built from the kit's thick-oxide
devices with gate lengths above their minimum, which cuts array leakage by
more than 98% against a conventional minimum-length cell. A column whose
cells are too slow to read in time is retired onto the spare through static
repair pins and a 2:1 shift multiplexer in every bit. Every access takes five
cycles of a 500 MHz clock, so the macro sustains 100 MHz at 1.08 to 1.32 V
and -40 to 105 C.

```
             repair[4:0]   clk rst_n ce we addr[4:0] din[15:0]
                  |              |
        +---------v--------------v--------------------------------+
        |  walspar_ctrl: sequencer, clock-gated input registers,  |
        |  repair decoder (kit standard cells)                     |
        +---+-----------+-------------+-------------+-------------+
            | A[4:0]    | WLE         | PRE_N SAE   | WDE[16:0]   | SHIFT[15:0] D[15:0]
        +---v-----------v--+      +---v-------------v-------------v-----------------+
        |  row_decoder     | WL   |  17 columns of 32 long-gate 6T cells            |
        |  2-to-4 and      +----->|  precharge, sense amplifier, write driver,     |
        |  3-to-8 predecode|      |  shift_mux (column 16 is the spare)             |
        |  32 wordline drv |      +------------------------+------------------------+
        +------------------+                               |
                                                      dout[15:0]
```

## Results

Every testbench simulates the macro as built: the sequencer is the stock
OpenROAD flow's routed netlist with its extracted wire capacitance, and the
column slice is the drawn layout, extracted (capacitance only). The other
cells (bitcells above the slice, the row decoder and the loads) are
simulated from their schematics. All margins are taken before repair.

The table below is the sign-off table of the CI run named in it, in a clean
clone with nothing beside it, which ran every row at all of its corners (30
fixed-seed mismatch samples where a row asks for them, 100 a corner in the
model). `make datasheet` writes it, and the datasheet's tables of measured
figures, from that run's folder.

<!-- sign-off table: begin -->

Written by `scripts/datasheet_tables.py` from the sign-off table of the release sign-off run of a82f365 on 2026-12-25.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| clock edge to data out through the spare path, extracted column slice | at most 6 | 3.7611 | ns | slow | 3.7611 | 3.7611 | met on the schematic |
| bitline differential at sense enable, extracted column slice | at least 100 | 183.32 | mV | slow | 183.32 | 183.32 | met on the schematic |
| read static noise margin, mean minus 3 sigma of fixed-seed mismatch samples, schematic | at least 80 | 249.38 | mV | fs, 3sigma of 30 samples | 249.38 | 341.37 | met on the schematic |
| bitcell leakage per bit, schematic | at most 600 | 20.416 | pA | fast | 20.416 | 20.416 | met on the schematic |
| bitcell leakage below the minimum-length reference cell, schematic | at least 35 | 99.826 | % | tt | 99.826 | 99.826 | met on the schematic |
| checkerboard bit errors under 100 mV peak-to-peak, 50 MHz supply ripple through 2 ohms, transistors | at most 0 | 0 | bits | tt | 0 | 0 | met on the schematic |
| timing yield of the long-gate array with one spare column, model | at least 99 | 100 | % | slow | 100 | 100 | met on the schematic |
| supply current, alternating read and write at 100 MHz, every column switching, transistors | at most 600 | 517.09 | uA | tt | 517.09 | 517.09 | met on the schematic |
| model against transistors on mean read delay, magnitude of the difference | at most 10 | 0.048901 | % | tt | 0.048901 | 0.048901 | met on the schematic |
| whole macro writes and reads a checkerboard, transistors | at most 0 | 0 | bits | tt repair=0 | 0 | 0 | met on the schematic |
| whole macro writes and reads a checkerboard with one column retired, transistors | at most 0 | 0 | bits | tt | 0 | 0 | met on the schematic |
| self-checking bench of the sequencer and repair decoder around the model | at most 0 | 0 | checks | tt | 0 | 0 | met |
| outputs unknown after reset in Icarus | at most 0 | 0 | bits | tt | 0 | 0 | met |
| routing violations of the sequencer after the stock OpenROAD flow | at most 0 | 0 | violations | tt | 0 | 0 | met |
| worst setup slack at the slow Liberty corner with a 5% derate | at least 0 | 0.3107 | ns | tt | 0.3107 | 0.3107 | met |
| worst hold slack at the slow Liberty corner with a 5% derate | at least 0 | 0.3525 | ns | tt | 0.3525 | 0.3525 | met |
| worst setup slack at the fast Liberty corner with a 5% derate | at least 0 | 0.9983 | ns | tt | 0.9983 | 0.9983 | met |
| worst hold slack at the fast Liberty corner with a 5% derate | at least 0 | 0.1097 | ns | tt | 0.1097 | 0.1097 | met |
| clock edge to data out at the typical corner, extracted column slice | at most 4 | 3.1153 | ns | tt | 3.1153 | 3.1153 | met on the schematic (stretch) |
| bitcell leakage below the minimum-length reference cell, schematic | at least 45 | 99.826 | % | tt | 99.826 | 99.826 | met on the schematic (stretch) |
| smallest gap by which precharge is off before a wordline rises, every wordline is low before precharge or the write drivers change, and every write driver is off before precharge turns on, transistors | at least 0 | 0.010198 | ns | fast | 0.010198 | 0.087398 | met on the schematic |
| wordline rise after the predecoded address has settled, transistors | at least 0 | 0.17809 | ns | fast | 0.17809 | 0.46053 | met on the schematic |
| bitline differential at sense enable at the hot corners, column slice as in the column testbench | at least 100 | 162.38 | mV | sf | 162.38 | 478.47 | met on the schematic |
| bitline differential at sense enable at ss, 1.08 V, 105 C, column slice as in the column testbench | at least 100 | 131.37 | mV | slow temp=105 | 131.37 | 131.37 | met on the schematic |
| reads of the spare column whose dout is wrong at the start of the output window or never moves, column slice as in the column testbench | at most 0 | 0 | reads | tt | 0 | 0 | met on the schematic |
| reads of the spare column that are wrong at ss, 1.08 V, 105 C, column slice as in the column testbench | at most 0 | 0 | reads | slow temp=105 | 0 | 0 | met on the schematic |
| clock edge E0 of a read to the last dout bit settled at its new level, the start of the datasheet's output window, transistors | at most 5 | 3.8415 | ns | slow | 2.8548 | 3.8415 | met on the schematic |
| clock edge E0 of a read to the first dout bit leaving the previous read's level, the output hold of the datasheet's window, transistors | at least 2 | 2.7757 | ns | fast | 2.7757 | 3.7019 | met on the schematic |
| clock edge E0 of a read to the first dout bit leaving the previous read's level at ff, 1.32 V, -40 C, transistors | at least 2 | 2.6952 | ns | fast temp=-40 | 2.6952 | 2.6952 | met on the schematic |
| smallest gap by which precharge, wordline and write drivers keep their order at ff, 1.32 V, -40 C, transistors | at least 0 | 0.019808 | ns | fast temp=-40 | 0.019808 | 0.019808 | met on the schematic |
| wordline rise after the predecoded address has settled at ff, 1.32 V, -40 C, transistors | at least 0 | 0.16757 | ns | fast temp=-40 | 0.16757 | 0.16757 | met on the schematic |
| smallest setup of ce, we, addr and din to the next rising clk edge over every change, at the macro's pins in the top testbench; the datasheet's 0.9 ns within 20 ps | at least 0.88, at most 0.92 | 0.89855 | ns | slow | 0.89855 | 0.90038 | met on the schematic |
| smallest hold of ce, we, addr and din from the last rising clk edge over every change, at the macro's pins in the top testbench; the datasheet's 0.1 ns within 20 ps | at least 0.08, at most 0.12 | 0.09917 | ns | fast | 0.09917 | 0.10029 | met on the schematic |
| rst_n's rise to the next rising clk edge at the macro's pins in the top testbench; the datasheet's recovery of 0.2 ns within 20 ps | at least 0.18, at most 0.22 | 0.19862 | ns | slow | 0.19862 | 0.20044 | met on the schematic |
| smallest setup at the macro's pins in the top testbench at ff, 1.32 V, -40 C; the datasheet's 0.9 ns within 20 ps | at least 0.88, at most 0.92 | 0.90019 | ns | fast temp=-40 | 0.90019 | 0.90019 | met on the schematic |
| smallest hold at the macro's pins in the top testbench at ff, 1.32 V, -40 C; the datasheet's 0.1 ns within 20 ps | at least 0.08, at most 0.12 | 0.099179 | ns | fast temp=-40 | 0.099179 | 0.099179 | met on the schematic |
| rst_n's recovery at the macro's pins in the top testbench at ff, 1.32 V, -40 C; the datasheet's 0.2 ns within 20 ps | at least 0.18, at most 0.22 | 0.20027 | ns | fast temp=-40 | 0.20027 | 0.20027 | met on the schematic |
| clock edge to wordline at VDD/2, transistors with the column slice extracted | at most 1.9 | 1.6904 | ns | slow | 1.6904 | 1.6904 | met on the schematic |
| clock edge to wordline at VDD/2, transistors with the column slice extracted | at most 1.1 | 1.0559 | ns | tt | 1.0559 | 1.0559 | met on the schematic |
| clock edge E1 to sense enable at VDD/2 | at most 1.3 | 1.1496 | ns | slow | 1.1496 | 1.1496 | met on the schematic |
| clock edge E1 to sense enable at VDD/2 | at most 0.8 | 0.73896 | ns | tt | 0.73896 | 0.73896 | met on the schematic |
| sense time D, wordline at VDD/2 to sense enable at VDD/2 | at least 1.35 | 1.4592 | ns | slow | 1.4592 | 1.4592 | met on the schematic |
| sense time D at ss, 1.08 V, 105 C | at least 1.35 | 1.4609 | ns | slow temp=105 | 1.4609 | 1.4609 | met on the schematic |
| sense time D, wordline at VDD/2 to sense enable at VDD/2 | at least 1.6 | 1.6797 | ns | tt | 1.6797 | 1.6797 | met on the schematic |
| sense enable at VDD/2 to the output latch's Q at VDD/2 | at most 0.4 | 0.35116 | ns | slow | 0.35116 | 0.35116 | met on the schematic |
| sense enable at VDD/2 to the output latch's Q at VDD/2 | at most 0.25 | 0.22383 | ns | tt | 0.22383 | 0.22383 | met on the schematic |
| output latch's Q through the shift multiplexer to dout at VDD/2, 10 fF and a kit gate as load | at most 0.6 | 0.26022 | ns | slow | 0.26022 | 0.26022 | met on the schematic |
| output latch's Q through the shift multiplexer to dout at VDD/2, 10 fF and a kit gate as load | at most 0.35 | 0.15435 | ns | tt | 0.15435 | 0.15435 | met on the schematic |
| clock edge to dout through the spare path | at most 4.5 | 3.7611 | ns | slow | 3.7611 | 3.7611 | met on the schematic |
| clock edge to dout through the spare path | at most 3.5 | 3.1153 | ns | tt | 3.1153 | 3.1153 | met on the schematic |
| sequencer and its clock (VDD_LOGIC) an access, alternating read and write at 100 MHz | at most 2 | 2.61 | pJ | tt | 2.61 | 2.61 | missed on the schematic |
| decoding and the wordline (VDD_DECODE) an access | at most 0.6 | 0.36374 | pJ | tt | 0.36374 | 0.36374 | met on the schematic |
| bitlines and precharge (VDD_ARRAY) an access | at most 1.5 | 1.0071 | pJ | tt | 1.0071 | 1.0071 | met on the schematic |
| sense amplifiers and sense enable (VDD_SENSE) an access | at most 1.4 | 1.3808 | pJ | tt | 1.3808 | 1.3808 | met on the schematic |
| write drivers, multiplexers and outputs (VDD_WRITE) an access | at most 0.7 | 0.84343 | pJ | tt | 0.84343 | 0.84343 | missed on the schematic |
| a mismatched cell is overwritten both ways within the write pulse, schematic | at most 0 | 0 | cells | tt sample 1 | 0 | 0 | met on the schematic |
| delay cells and repair buffers that the flow adds on the paths from the registers to a, wle, sae, pre_n and wde, and on the clock paths of those registers, routed netlist | at most 0 | 0 | cells | tt | 0 | 0 | met |
| sense amplifier offset, the higher of a read of 0 and of 1, mean plus 3 sigma of fixed-seed mismatch samples, extracted slice with 24 load rows | at most 50 | 37.988 | mV | fast, 3sigma of 30 samples | -46.4 | 37.988 | met on the schematic |
| sense amplifier offset, the lower of a read of 0 and of 1, mean minus 3 sigma of fixed-seed mismatch samples, extracted slice with 24 load rows | at least -50 | -47.662 | mV | fast, 3sigma of 30 samples | -47.662 | 37.986 | met on the schematic |
| sense amplifier offset without mismatch, the mean of a read of 0 and of 1, extracted slice with 24 load rows | at least -50, at most 50 | -1.8991 | mV | slow | -1.8991 | -1.0249 | met on the schematic |

<!-- sign-off table: end -->

The status "met on the schematic" is signoff's mark for a testbench in
which some cell has no drawn layout of its own. The column slice is
extracted in every testbench that holds it, and the leaf cells, the row
decoder and the routed sequencer's kit cells are simulated from their
netlists. Rows that the run missed stand in `signoff/pending` with their
reasons. They are the sequencer's and the write branch's energy lines of
the architecture's budget, which carry `out_of_reach` records of three
attempts each, and no row of the specification is among them.
The datasheet (`doc/datasheet.rst`) gives the output window, the inputs'
setup and hold times, every supply branch and the figures of each corner.
The column slice alone (`signoff/column_slice.toml`) passes the kit's DRC
deck and LVS in the same CI run. The access-length sizing, the tail check,
the crossings of corners that the five corners leave out (`make
crossings`) and the full macro at typical (`make macro`) are in
`doc/design_notes.rst`, each with the commit that it ran on.

### Run time

The CI run of f4626fc (`.ci/run` in a clean clone, with an empty HOME)
took 39 minutes wall on 8 cores, of which the rows of
`signoff/walspar.toml` took 31 minutes and its five planted faults 5
minutes. It ended with `SIGNOFF PASS` for the column slice and
`SIGNOFF OPEN` for the macro, whose only open items are the two energy
lines in `signoff/pending`. The release run of a82f365
(`signoff run signoff/walspar.toml --release`) ended the same way with
exit status 0, because both lines carry their `out_of_reach` records. Two
later clean-clone CI runs of 6e61929, whose commits after f4626fc change a
comment and these documents only, ended the same way but took 50 and 55
minutes, over the 45-minute budget: the same runs took 340 and 369 minutes
of processor time against 266, and `make test` 99 and 106 s against 83, so
the machine ran slower in those hours. Each ngspice run is one thread;
the model bench runs its three transients side by side. The array
testbenches start from the cells' initial states with no operating-point
search (design notes: Operating-point search in the array testbenches).

## Layout

![Column slice layout](doc/column_slice_layout.png)

The column slice, on a 6.04 um column pitch and 81.48 um tall, drawn by
`layout/column_slice.tcl` in Magic: eight thick-oxide bitcells in mirrored
pairs (6.04 x 2.21 um each, with the 0.9 um access devices), precharge and equaliser, the StrongARM sense
amplifier with its input pair in a cross-quad between dummies, the write driver and the
shift multiplexer, with substrate and well ties. Seventeen slices abut into
the array. The device sizes are named values at the top of the script. The
picture is made by `make layout-plot` (`scripts/plot_layout.py`). `make
layout-rules` measures the kit's latch-up tie distance (LU.b) and the
wide-line spacing rules on the slice's GDS with the klayout module; `make
test` runs it.

## Cell lengths

The leakage sweep (`make sweep`, table in `doc/leakage_sweep.csv`) showed
that every sg13_lv device leaks more as its gate gets longer, so the cell
uses sg13_hv devices, whose off current falls with length. The lengths were
chosen device by device:

| Device | W/L (um) | Reason |
|---|---|---|
| Pull-up | 0.3/0.8 | Off current at fast falls from 38 pA at 0.45 um to 8 pA at 0.8 um, and little more beyond. A weak load also eases writes |
| Access | 0.6/0.9 | The timing-yield model (`make size`) keeps 99% with one spare at slow, sf and ss at 105 C up to 1.0 um, the longest length drawn (99.9994% at ss and 105 C). At 1.0 um an earlier column testbench read 99.4 mV at sense enable at ss, 1.08 V, 105 C, and at 0.9 um the corner crossings run read 120.6 mV. Cell leakage at fast 20.4 pA against 22.0 pA at 0.6 um |
| Pull-down | 0.9/0.55 | Off current 5 pA for each 0.3 um of width at fast. The width keeps the cell ratio at 1.64 for read stability |

The reference cell keeps the conventional sg13_lv sizes (access 0.20/0.13,
pull-down 0.30/0.13, pull-up 0.15/0.13 um).

## Running it

Two commands set everything up from a fresh clone and run it:

| Command | What it does |
|---|---|
| `make top` | Main job: installs what is missing, netlists the cells, places and routes the sequencer and runs the top testbench (the whole macro writing and reading a checkerboard) at the typical corner through `signoff sim`, with every row that the testbench carries. It ends with exit status 0 when every row is met, and non-zero when a simulation fails or a row misses. `make top CORNER=slow` picks another corner. |
| `make test` | Installs what is missing, builds everything, checks that the committed generated netlists match their generators and runs the project's own tests with pytest. |

The project needs the sign-off tool `signoff`, which comes with the machine
image, together with ngspice, xschem, Yosys and the IHP SG13G2 kit under
`PDK_ROOT` (default `/opt/pdk`). `signoff run signoff/walspar.toml` judges
every row of the specification over the corners, and its last line gives the
verdict. Only `SIGNOFF PASS` means that the macro is signed off.
`SIGNOFF OPEN` means that everything that failed stands in
`signoff/pending`. `signoff run signoff/walspar.toml --release` applies the
release bars, under which a pending row passes only when it carries
`out_of_reach` records (three recorded attempts and an analysis) and still
prints its best figure; any other open row fails the release. CI (`.ci/run`) runs `make test`, then `signoff run` on
every configuration in `signoff/`, prints `signoff/pending` and fails on
`SIGNOFF FAIL`.

The architecture's energy lines are measured by the energy testbench, the
top testbench's deck run once more at typical, which `make energy` runs
and whose two missed lines make it end non-zero. While designing, `make sim
BENCH=snm CORNER=slow` runs one testbench at one corner, `make logic` runs the sequencer's testbench and `make sweep` writes
the leakage sweep of both device families to `doc/leakage_sweep.csv`.

`make layout` draws the column slice and writes its GDS and schematic
netlist under `build/`, `make layout-rules` measures two of the kit's rules
on it, and `make macro` runs the full macro (all 544 cells real) at typical,
outside CI. `make all` places and routes the sequencer with the stock
OpenROAD flow whenever the RTL or the flow's settings change (`make flow`
runs it again), and the testbenches simulate that routed netlist with its
extracted wire capacitance. `make size` sweeps the access length with the timing-yield
model and writes `doc/access_length_sizing.csv`, and `make tail-check`
counts slow cells in 300 transient reads against the model's prediction.
`make crossings` runs the write, sense, snm and column testbenches at the
four corner crossings that the five corners leave out, four runs at a time,
and writes `doc/crossings.csv` and `doc/crossings.rst`. All three run
outside CI, and their results are in `doc/design_notes.rst`.

`make datasheet RUN="CI run of COMMIT on DATE"` writes the datasheet's
tables of measured figures (`doc/characteristics.rst`, from
`doc/run_figures.csv`) and the sign-off table in this README from the
folder of that sign-off run (`build/signoff/walspar/spec` by default).
`make standby` runs the standby testbench at the five corners and writes
its table (`doc/standby.rst`), and `make pins` measures each input's
capacitance at the five corners for the datasheet's port section
(`doc/pin_capacitance.csv` and `doc/pin_capacitance.rst`); the testbenches
pad their timed inputs from its typical figures, so `make netlists` follows
it. `make test` checks that the committed
tables are what the script writes from the committed figures.

## Ports

| Port | Direction | Width | Function |
|---|---|---|---|
| clk | in | 1 | 500 MHz clock, rising edges step the sequencer |
| rst_n | in | 1 | Reset, active low, asserted asynchronously and released synchronously. Recovery 0.2 ns, and a request is taken from the third edge after release |
| ce | in | 1 | Access request, sampled on a rising edge while the macro is idle |
| we | in | 1 | Write when high, read when low, registered with the request |
| addr | in | 5 | Word address, registered with the request |
| din | in | 16 | Write data, registered with the request |
| repair | in | 5 | Retired physical column 0 to 16, or 31 for none (17 to 30 decode as 31). Static |
| dout | out | 16 | Read data, valid from 5.0 ns after E0 of a read to 2.0 ns after E0 of the next read |
| VDD_ARRAY, VDD_SENSE, VDD_WRITE, VDD_DECODE, VDD_LOGIC | supply | | 1.08 to 1.32 V. Separate pins so that each budget line can be measured, joined outside the macro |
| VSS | supply | | Ground |

## Access timing

Edges E0 to E4 are 2 ns apart and belong to one access. A new request can be
taken on the edge after E4. ce, we, addr and din must be stable from 0.9 ns
before each rising edge of clk to 0.1 ns after it.

| Edge | Read | Write |
|---|---|---|
| E0 | Register addr, we and din, release precharge, assert wordline enable | The same, and enable the write drivers of every column but the retired one |
| E1 | Assert sense enable and drop wordline enable | No change |
| E2 | The sense amplifier's latch holds its result, dout settles by 5.0 ns after E0 | Drop wordline enable |
| E3 | Drop sense enable, precharge on | Drop the write drivers a full clock after the wordline, precharge on |
| E4 | Idle | Idle |

## Repair

Physical column c writes din[c] below the retired column r and din[c-1]
above it. The retired column is never written. Bit i of dout reads column i
when i < r and column i+1 otherwise. Code 16 retires the spare itself, and
codes 17 to 31 retire nothing. The datasheet's margins are taken before
repair.

## Layout of the project

| Folder | Contents |
|---|---|
| `cells/` | Leaf cells, one xschem schematic each, with the reason for each size beside the device |
| `spice/` | Column slice (hand-written) and the column, row decoder and macro netlists typed out by `spice/generate.py` |
| `rtl/` | Sequencer and repair decoder in SystemVerilog, and its Yosys script |
| `benches/` | ngspice testbenches, their stimulus (typed out by `benches/stimulus.py`) and measurement scripts |
| `scripts/` | Leakage sweep, synthesised netlist to SPICE, logic testbench runner, layout rule measurement and layout picture |
| `signoff/` | Sign-off configuration, the locked limits and the pending list |
| `tests/` | pytest tests, logic testbenches, test inputs (`tests/cases/`) and planted faults (`tests/faults/`) |
| `layout/` | The column slice, drawn by a Magic Tcl script |
| `model/` | Timing-yield model, its sizing sweep and tail check |
| `flow/` | Stock OpenROAD flow of the sequencer and its timing report |
| `doc/` | Datasheet, design review, design notes, the leakage sweep table and plots |
