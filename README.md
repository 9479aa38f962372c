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

Figures are from the CI run (`.ci/run`) of commit 825d6b6 on 2026-12-24,
in a clean clone with nothing beside it, which ran every row at all of its corners (30 fixed-seed
mismatch samples where a row asks for them, 100 a corner in the model).
The column slice (`layout/column_slice.tcl`) is drawn and extracted
(capacitance only): the column, top, ripple and model testbenches simulate
its extracted netlist, so clk_to_dout, bitline_differential and
clk_to_dout_typical are figures of the extracted slice. The other cells
(bitcells above the slice, decoder, sequencer, loads) are simulated from
their schematics. All margins are taken before repair.

| Row | Limit | Figure | Corners | Netlist | Status |
|---|---|---|---|---|---|
| function_typical: top testbench bit errors, repair 0, 5 and 31 | 0 | 0 at each code | tt | extracted slice | met |
| function: top testbench bit errors, repair 5 | 0 | 0 at every corner | every corner | extracted slice | met |
| supply_current: alternating read and write at 100 MHz | at most 600 uA | 426 uA (repair 5), 426 uA (0), 425 uA (31) | tt | extracted slice | met |
| ripple: bit errors under 100 mV, 50 MHz ripple through 2 ohm | 0 | 0 at every corner; lowest VDD from wordline rise to sense resolution 1.148 (tt), 1.032 (slow), 1.267 (fast), 1.030 (sf), 1.031 (fs) V | every corner | extracted slice | met |
| clk_to_dout: clock to dout through the spare path | at most 6 ns | 4.19 ns at slow | slow | extracted slice | met |
| bitline_differential at sense enable | at least 100 mV | 156 mV at slow | slow | extracted slice | met |
| read_snm: mean minus 3 sigma of 30 samples | at least 80 mV | 308 (tt), 261 (slow), 290 (fast), 272 (sf), 249 (fs) mV | every corner | schematic cell | met |
| leakage_fast: cell leakage per bit | at most 600 pA | 20.4 pA | fast | schematic cell | met |
| leakage_reduction against bitcell_reference | at least 35% | 99.83% | tt | schematic cells | met |
| timing_yield with one spare | at least 99% | 100.00% (cell miss probability 3.8e-21) | slow | model, extracted slice | met |
| model_agreement on mean read delay | at most 10% | 1.4% (model 0.549 ns, transient reads 0.541 ns) | tt | model, extracted slice | met |
| logic_bench and logic_reset | 0 failures, 0 unknown bits | 0 and 0 | none (Icarus) | RTL and synthesised netlist | met |
| flow_violations | 0 | 0 | slow and fast Liberty | routed sequencer | met |
| flow setup and hold slack, 5% derate | at least 0 ns | setup 0.105 and hold 0.313 ns at slow, setup 0.685 and hold 0.102 ns at fast | slow and fast Liberty | routed sequencer | met |
| clk_to_dout_typical (stretch) | at most 4 ns | 3.35 ns | tt | extracted slice | met |
| leakage_reduction_stretch (stretch) | at least 45% | 99.83% | tt | schematic cells | met |
| access_order (project row): smallest ordering gap | at least 0 ns | 0.42 (tt), 0.65 (slow), 0.31 (fast), 0.53 (sf), 0.54 (fs) ns | every corner | extracted slice | met |
| address_settle (project row): wordline after the predecoded address | at least 0 ns | 0.38 (tt), 0.58 (slow), 0.27 (fast), 0.48 (sf), 0.52 (fs) ns | every corner | extracted slice | met |
| bitline_differential_hot (project row): column read at the hot corners | at least 100 mV | 441 (fast), 140 (sf), 171 (fs) mV | fast, sf, fs | extracted slice | met |
| bitline_differential_ss_hot (project row): column read at ss, 1.08 V, 105 C | at least 100 mV | 106 mV | slow at 105 C | extracted slice | met |
| write_ability (project row): failed overwrites in 30 samples | 0 | 0 at every corner | every corner | schematic cell | met |
| sense_offset (project rows): mean plus and minus 3 sigma | within 50 mV | +37.5/-32.6 (tt), +34.8/-30.4 (slow), +42.3/-34.4 (fast), +36.4/-31.2 (sf), +38.0/-32.1 (fs) mV | every corner | schematic | met |

The column testbench at tt gives clock to dout 3.35 ns and a 321 mV
differential. The model at slow puts the sense time D at 1.393 ns after the
wordline, against a mean model read delay of 0.889 ns with an upper sigma of
0.032 ns, and the minimum-length reference array and the long-gate array
without the spare also reach 100.00% there. The column slice alone
(`signoff/column_slice.toml`) passes the kit's DRC deck and LVS, and its own
testbench reads at least 100 mV at sense enable with no read errors
(SIGNOFF PASS in the same CI run). The access-length sizing, the tail
check, the crossings of corners that the five corners leave out, and the
full macro at typical are in `doc/design_notes.rst`. The crossings and the
full macro were run on the present design, with the 0.9 um access devices and
the routed sequencer (`make crossings` on aefcbe7, `make macro` on 536edd4).

| Supply branch (top testbench, repair 5) | tt | fast |
|---|---|---|
| Array and precharge, with the pre_n driver (VDD_ARRAY) | 81 uA | 93 uA |
| Sense amplifiers, with the sae driver (VDD_SENSE) | 106 uA | 135 uA |
| Write drivers, multiplexers and outputs, with the wde, d and shift drivers (VDD_WRITE) | 50 uA | 60 uA |
| Row decoder and wordlines, with the wle and a drivers (VDD_DECODE) | 28 uA | 35 uA |
| Sequencer registers, clock gates and decode (VDD_LOGIC) | 160 uA | 201 uA |
| Total, averaged over eight alternating accesses | 426 uA | 524 uA |

Each driver of an array line draws from the supply of the line that it
drives, as the architecture's energy budget books it. The sequencer then
takes 1.92 pJ an access at typical against the 1.5 pJ of that budget. Three
recorded attempts did not reach it (design notes: Sequencer energy against
its budget), and the budget lines that are still missed stand in
`signoff/pending`. The 0.6 mA row holds at typical, where it is stated.

### Run time

The CI run of 825d6b6, in a clean clone with nothing beside it, took 30
minutes wall on 8 cores. The clean-clone CI run of 5ad0cec took 32 minutes,
of which `make test` took about 1 minute, the slice's sign-off 1 minute and
the three planted faults of the macro about 8 minutes after its rows. Each
testbench run is one ngspice thread. Its minutes, read from the file times
of its run folder in that run, are:

| Testbench | tt | slow | fast | sf | fs |
|---|---|---|---|---|---|
| top (repair 5) | 10.0 | 9.4 | 10.1 | 8.9 | 8.5 |
| top, repair 0, 5 and 31 (function_typical) | 10.2, 10.1 and 9.9 | | | | |
| ripple | 8.3 | 8.0 | 8.4 | 7.6 | 7.5 |
| column | 2.6 | 2.3 (2.1 at 105 C) | 2.4 | 2.2 | 2.0 |
| model (100 samples, and 100 reference cells) | 9.8 | 9.9 | | | |
| sense, 30 samples in all | 3.8 | 4.1 | 3.9 | 4.1 | 4.5 |
| write, 30 samples in all | 1.5 | 1.4 | 1.3 | 1.4 | 1.3 |
| snm, 30 samples in all | 0.2 | 0.2 | 0.2 | 0.2 | 0.2 |

The flow takes 1 minute on 2 cores. Leakage and the logic testbench take
seconds. The array testbenches start from the cells' initial states with no
operating-point search (design notes: Operating-point search in the array
testbenches), which cut a top run at typical from 39 to about 8 minutes of
one core.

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
| Access | 0.6/0.9 | The timing-yield model (`make size`) keeps 99% with one spare at slow, sf and ss at 105 C up to 1.0 um, the longest length drawn (99.9994% at ss and 105 C). At 1.0 um an earlier column testbench read 99.4 mV at sense enable at ss, 1.08 V, 105 C, and at 0.9 um the present one reads 120.6 mV. Cell leakage at fast 20.4 pA against 22.0 pA at 0.6 um |
| Pull-down | 0.9/0.55 | Off current 5 pA for each 0.3 um of width at fast. The width keeps the cell ratio at 1.64 for read stability |

The reference cell keeps the conventional sg13_lv sizes (access 0.20/0.13,
pull-down 0.30/0.13, pull-up 0.15/0.13 um).

## Running it

Two commands set everything up from a fresh clone and run it:

| Command | What it does |
|---|---|
| `make top` | Main job: installs what is missing, netlists the cells, synthesises the sequencer and runs the top testbench (the whole macro writing and reading a checkerboard) at the typical corner through `signoff sim`. `make top CORNER=slow` picks another corner. |
| `make test` | Installs what is missing, builds everything, checks that the committed generated netlists match their generators and runs the project's own tests with pytest. |

The project needs the sign-off tool `signoff`, which comes with the machine
image, together with ngspice, xschem, Yosys and the IHP SG13G2 kit under
`PDK_ROOT` (default `/opt/pdk`). `signoff run signoff/walspar.toml` judges
every row of the specification over the corners, and its last line gives the
verdict. Only `SIGNOFF PASS` means that the macro is signed off.
`SIGNOFF OPEN` means that everything that failed stands in
`signoff/pending`. CI (`.ci/run`) runs `make test`, then `signoff run` on
every configuration in `signoff/`, prints `signoff/pending` and fails on
`SIGNOFF FAIL`.

While designing, `make sim BENCH=snm CORNER=slow` runs one testbench at one
corner, `make logic` runs the sequencer's testbench and `make sweep` writes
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

## Ports

| Port | Direction | Width | Function |
|---|---|---|---|
| clk | in | 1 | 500 MHz clock, rising edges step the sequencer |
| rst_n | in | 1 | Reset, active low, asserted asynchronously and released synchronously |
| ce | in | 1 | Access request, sampled on a rising edge while the macro is idle |
| we | in | 1 | Write when high, read when low, registered with the request |
| addr | in | 5 | Word address, registered with the request |
| din | in | 16 | Write data, registered with the request |
| repair | in | 5 | Retired physical column 0 to 16, or 31 for none (17 to 30 decode as 31). Static |
| dout | out | 16 | Read data, valid after the read and held until the next read |
| VDD_ARRAY, VDD_SENSE, VDD_WRITE, VDD_DECODE, VDD_LOGIC | supply | | 1.08 to 1.32 V. Separate pins so that each budget line can be measured, joined outside the macro |
| VSS | supply | | Ground |

## Access timing

Edges E0 to E4 are 2 ns apart and belong to one access. A new request can be
taken on the edge after E4.

| Edge | Read | Write |
|---|---|---|
| E0 | Register addr, we and din, release precharge, assert wordline enable | The same, and enable the write drivers of every column but the retired one |
| E1 | Assert sense enable and drop wordline enable, dout settles | No change |
| E2 | The sense amplifier's latch holds dout | Drop wordline enable |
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
