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
<!-- sign-off table: end -->

Rows that the run missed stand in `signoff/pending` with their reasons.
The datasheet (`doc/datasheet.rst`) gives the output window, the inputs'
setup and hold times, every supply branch and the figures of each corner.
The column slice alone (`signoff/column_slice.toml`) passes the kit's DRC
deck and LVS in the same CI run. The access-length sizing, the tail check,
the crossings of corners that the five corners leave out (`make
crossings`) and the full macro at typical (`make macro`) are in
`doc/design_notes.rst`, each with the commit that it ran on.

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

`make datasheet RUN="CI run of COMMIT on DATE"` writes the datasheet's
tables of measured figures (`doc/characteristics.rst`, from
`doc/run_figures.csv`) and the sign-off table in this README from the
folder of that sign-off run (`build/signoff/walspar/spec` by default).
`make standby` runs the standby testbench at the five corners and writes
its table (`doc/standby.rst`). `make test` checks that the committed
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
