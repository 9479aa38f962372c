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

Figures are from the schematic with estimated wire loads, and from runs of
`signoff sim signoff/walspar.toml BENCH --corner CORNER` on 2026-12-24 at the
commit named in the Run column (default samples: 30 fixed seeds where a row
asks for mismatch). The last column says whether the specification's limit is
met, missed or still pending. All margins are taken before repair.

| Row | Limit | Figure | Corners | Run | Status |
|---|---|---|---|---|---|
| function_typical: top testbench bit errors, repair 0, 5 and 31 | 0 | 0 at repair 0, 5 and 31 | tt | top, 2833510 | met |
| function: top testbench bit errors, repair 5 | 0 | 0 at tt, fast, sf and fs; the slow run did not finish within its 60-minute limit on a shared machine | every corner | top, 2833510 (tt), 0d258b9 (other corners) | met at four corners; slow not yet measured |
| supply_current: alternating read and write at 100 MHz | at most 600 uA | 478 uA (repair 5), 477 uA (31), 478 uA (0) | tt | top, 2833510 | met |
| ripple: bit errors under 100 mV, 50 MHz ripple through 2 ohm | 0 | 0 at tt, fast, sf and fs (lowest VDD in a read 1.147, 1.265, 1.028 and 1.028 V); the slow run did not finish within its 60-minute limit | every corner | ripple, 2833510 (tt), 0d258b9 (slow), 8636104 (fast, sf, fs) | met where measured; slow not yet measured |
| clk_to_dout: clock to dout through the spare path | at most 6 ns | 4.03 ns at slow; 3.24 ns at tt | slow | column, 8636104 (slow), 0d258b9 (tt) | met on the schematic; the extracted slice is pending |
| bitline_differential at sense enable | at least 100 mV | 252 mV at slow; 494 mV at tt | slow | column, 8636104 (slow), 0d258b9 (tt) | met on the schematic; the extracted slice is pending |
| read_snm: mean minus 3 sigma of 30 samples | at least 80 mV | 280 (tt), 253 (slow), 243 (fast), 254 (sf), 221 (fs) mV | every corner | snm, f669668 | met |
| leakage_fast: cell leakage per bit | at most 600 pA | 22.0 pA | fast | leakage, f669668 | met |
| leakage_reduction against bitcell_reference | at least 35% | 99.82% | tt | leakage, f669668 | met |
| timing_yield with one spare | at least 99% | none | slow | | pending: the model is not built yet |
| model_agreement on mean read delay | at most 10% | none | tt | | pending: the model is not built yet |
| logic_bench and logic_reset | 0 failures, 0 unknown bits | 0 and 0 | none (Icarus) | logic, 3f400e8 | met |
| flow violations and slack at slow and fast | 0, at least 0 ns | none | | | pending: the flow script is not written yet |
| clk_to_dout_typical (stretch) | at most 4 ns | 3.24 ns | tt | column, 0d258b9 | met on the schematic |
| leakage_reduction_stretch (stretch) | at least 45% | 99.82% | tt | leakage, f669668 | met |
| access_order (project row): smallest ordering gap | at least 0 ns | 0.51 (tt), 0.38 (fast), 0.65 (sf), 0.68 (fs) ns | every corner | top, 2833510 (tt), 0d258b9 (other corners) | met at four corners; slow not yet measured |
| address_settle (project row): wordline after the predecoded address | at least 0 ns | 0.38 (tt), 0.28 (fast), 0.49 (sf), 0.52 (fs) ns | every corner | top, 2833510 (tt), 0d258b9 (other corners) | met at four corners; slow not yet measured |
| write_ability (project row): failed overwrites in 30 samples | 0 | 0 at every corner | every corner | write, f669668 | met |
| sense_offset (project rows): mean plus and minus 3 sigma | within 50 mV | +42.3 and -34.4 mV at fast, the widest | every corner | sense, f669668 | met |

| Supply branch | tt, repair 5 | fast |
|---|---|---|
| Array and precharge (VDD_ARRAY) | 97 uA | 108 uA |
| Sense amplifiers (VDD_SENSE) | 61 uA | 82 uA |
| Write drivers, multiplexers and outputs (VDD_WRITE) | 23 uA | 26 uA |
| Row decoder and wordlines (VDD_DECODE) | 19 uA | 23 uA |
| Sequencer and its clock (VDD_LOGIC) | 277 uA | 353 uA |
| Total, averaged over eight alternating accesses | 478 uA | 593 uA |

The sequencer takes 3.3 pJ an access at typical against the 1.5 pJ of the
architecture's energy budget, although its phase flip-flops are clocked only during an
access. The macro still meets the 0.6 mA row at typical.

One top testbench run at typical took 39 minutes of one core, and one at
fast, sf or fs about 19 minutes (a ripple run at fast or sf 16 minutes),
against the 15 minutes that the design review budgeted. The slow-corner runs of the top and ripple testbenches had
used 41 minutes of one core each when the 60-minute limit of their shared run
stopped them, so their figures are still to come. The whole CI (`.ci/run`)
was not run to its end in the session that built this revision, so its wall
time is not measured yet. From the run times above it needs about 80 minutes
on 8 cores, above the 30 minutes aimed at.

## Cell lengths

The leakage sweep (`make sweep`, table in `doc/leakage_sweep.csv`) showed
that every sg13_lv device leaks more as its gate gets longer, so the cell
uses sg13_hv devices, whose off current falls with length. The lengths were
chosen device by device:

| Device | W/L (um) | Reason |
|---|---|---|
| Pull-up | 0.3/0.8 | Off current at fast falls from 38 pA at 0.45 um to 8 pA at 0.8 um, and little more beyond. A weak load also eases writes |
| Access | 0.6/0.6 | The longest gate that keeps the mean read current near 6 uA at sf (6.4 uA) and slow (7.7 uA). Off current 3.4 pA against 22.5 pA at 0.45 um |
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
| `scripts/` | Leakage sweep, synthesised netlist to SPICE, logic testbench runner |
| `signoff/` | Sign-off configuration, the locked limits and the pending list |
| `tests/` | pytest tests, logic testbenches, test inputs (`tests/cases/`) and planted faults (`tests/faults/`) |
| `doc/` | Datasheet, design review, design notes and the leakage sweep table |
