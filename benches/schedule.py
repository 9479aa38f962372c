"""Walspar bench schedules

The access sequences of the top, ripple and column benches, and the state
that the array must hold after each access. benches/stimulus.py types the
sources and initial conditions out of these, and benches/arraymeasure.py
checks the simulation against them.
"""

BITS = 16
COLUMNS = BITS + 1
ROWS = 32
SLICE_ROWS = 8
SPARE = BITS

PERIOD_NS = 2.0
FIRST_EDGE_NS = 1.0
FIRST_ACCESS_EDGE = 4
STEPS = 5

# Output window and input timing, as the datasheet gives them
# dout is sampled at the start of its valid window. ce is high only from its
# setup time before E0 to its hold time after it, and the other inputs change
# at one of those limits (see benches/stimulus.py). rst_n rises its recovery
# time before the edge two clocks ahead of the first request, the first edge
# on which the sequencer takes one.
DOUT_VALID_NS = 5.0
INPUT_SETUP_NS = 0.9
INPUT_HOLD_NS = 0.1
RESET_RECOVERY_NS = 0.2
RESET_REMOVAL_NS = 0.1
RESET_RELEASE_NS = FIRST_EDGE_NS + PERIOD_NS * (FIRST_ACCESS_EDGE - 2) - RESET_RECOVERY_NS

# Inputs that the datasheet's setup and hold bind, in the order the benches drive them
REQUEST_PINS = ("ce", "we", *(f"addr{index}" for index in range(5)), *(f"din{index}" for index in range(16)))

ROW_A = 2
ROW_B = 5
ROW_C = 7
CHECKERBOARD = 0x5555
MASK = (1 << BITS) - 1

# Each row is written with the inverse of what it holds, each read follows a
# write to another row and every read returns the inverse of the read before
# it, so a dead precharge, a dead write or a stuck output cannot pass on data
# left on the bitlines or on dout. Three rows are needed for all three.
ACCESSES = [
    ("write", ROW_A, CHECKERBOARD),
    ("read", ROW_B, CHECKERBOARD),
    ("write", ROW_B, CHECKERBOARD ^ MASK),
    ("read", ROW_C, CHECKERBOARD ^ MASK),
    ("write", ROW_C, CHECKERBOARD),
    ("read", ROW_A, CHECKERBOARD),
    ("write", ROW_A, CHECKERBOARD ^ MASK),
    ("read", ROW_B, CHECKERBOARD ^ MASK),
]

# The ripple bench stops after six accesses. With one idle clock after each,
# successive reads move 72 degrees along the ripple, and the ripple's phase
# puts the trough inside the third read's sense window.
RIPPLE_ACCESSES = ACCESSES[:6]
RIPPLE_PHASE_DEGREES = 90

# The column bench reads the spare column through slice 15's multiplexer,
# alternating two rows that hold opposite data so that dout moves every read.
COLUMN_REPAIR = 5
COLUMN_ACCESSES = [
    ("read", ROW_A, None),
    ("read", ROW_B, None),
    ("read", ROW_A, None),
    ("read", ROW_B, None),
]
COLUMN_PRELOAD = {ROW_A: 1, ROW_B: 0}

# The full macro, run outside sign-off, writes and reads two rows above the
# slice, whose cells the testbench macro holds only as loads.
MACRO_ACCESSES = [
    ("write", 20, CHECKERBOARD),
    ("write", 27, CHECKERBOARD ^ MASK),
    ("read", 20, CHECKERBOARD),
    ("read", 27, CHECKERBOARD ^ MASK),
]

# Standby: reset is released on the clock's first edges, then the clock stops
# low and no request follows, so precharge stays on and every wordline low.
# The currents are averaged over the second half of the 100 ms run.
STANDBY_CLOCK_EDGES = 6
STANDBY_REPAIR = 31
STANDBY_WINDOW_NS = (50e6, 100e6)


def edge_ns(index):
    return FIRST_EDGE_NS + PERIOD_NS * index


def access_edges(count, idle_clocks):
    """Index of the E0 edge of each access."""
    return [FIRST_ACCESS_EDGE + (STEPS + idle_clocks) * number for number in range(count)]


def stop_ns(count, idle_clocks):
    return edge_ns(access_edges(count, idle_clocks)[-1] + STEPS + idle_clocks) + 1.0


def bit(word, index):
    return (word >> index) & 1


def retired_column(repair):
    """Physical column that no write reaches, or None."""
    return repair if repair <= SPARE else None


def physical_column(logical_bit, repair):
    """Physical column that the read multiplexer selects for a data bit."""
    if repair <= 15 and logical_bit >= repair:
        return logical_bit + 1
    return logical_bit


def source_bit(column, repair):
    """Data bit that a physical column would take if it were written."""
    source = column if column <= repair else column - 1
    return min(source, BITS - 1)


def written_columns(repair):
    columns = [column for column in range(BITS) if column != repair]
    if repair <= 15:
        columns.append(SPARE)
    return columns


def first_writes(accesses):
    """Data of the first write to each accessed row."""
    data = {}
    for kind, row, value in accesses:
        if kind == "write":
            data.setdefault(row, value)
    return data


def read_words(accesses):
    return [value for kind, _, value in accesses if kind == "read"]


def initial_dout(accesses):
    """Word that the output latches hold before the first read: the inverse of that read."""
    return read_words(accesses)[0] ^ MASK


def latch_levels(column, word):
    """Output latch level of a physical column that puts word on dout: unshifted, and shifted."""
    own = bit(word, min(column, BITS - 1))
    return own, bit(word, column - 1) if column else own


def preload(column, row, repair, accesses):
    """Stored bit of a cell before the first access: an accessed row holds the inverse of its first write."""
    first = first_writes(accesses)
    if row in first:
        return 1 - bit(first[row], source_bit(column, repair))
    return (column + row) % 2


def real_cells(full=False):
    """(column, row) of every simulated storage cell: the slices of the testbench macro, or every cell."""
    rows = ROWS if full else SLICE_ROWS
    return [(column, row) for column in range(COLUMNS) for row in range(rows)]


def expected_states(accesses, repair, full=False):
    """Stored bit of every real cell after each access."""
    state = {cell: preload(cell[0], cell[1], repair, accesses) for cell in real_cells(full)}
    history = []
    for kind, row, data in accesses:
        if kind == "write":
            for column in written_columns(repair):
                state[(column, row)] = bit(data, source_bit(column, repair))
        history.append(dict(state))
    return history


# The slice is simulated extracted and flat, so its inner nets are named x1_n
SENSE_OUTPUTS = ("xmacro.xcol0.xslice.xsense_out_bl", "xmacro.xcol0.xslice.xsense_out_blb")


# The column bench instantiates the spare's drawn slice at its top level, as
# xspare, and names the slice's inner nets as in the schematic. signoff writes
# xspare.x1.n as xspare.x1_n when it simulates the slice extracted, so one
# deck serves both, and the waves carry whichever name the run used.
SPARE_SLICE = "xspare"


def spare_node(path):
    """An inner net of the column bench's drawn slice, named as in the schematic: xspare.xcell0.q."""
    return f"{SPARE_SLICE}.{path}"


def extracted_name(name):
    """The name of a net of the column bench's slice once signoff has simulated the slice extracted."""
    instance, dot, path = name.partition(".")
    return f"{instance}.{path.replace('.', '_')}" if instance == SPARE_SLICE and dot else name


def spare_cell_node(row):
    """Storage node of a cell of the column bench's spare column."""
    if row < SLICE_ROWS:
        return spare_node(f"xcell{row}.q")
    return f"{SPARE_SLICE}_upper.xcell{row}.q"


# The spare's sense amplifier output Q, where the latch line of the column bench
# ends: the net q16 that the bench ties to the spare slice's Q port
SPARE_LATCH = "q16"


def cell_node(column, row):
    """Storage node of a cell: flat in the extracted slice, hierarchical above it."""
    if row < SLICE_ROWS:
        return f"xmacro.xcol{column}.xslice.xcell{row}_q"
    return f"xmacro.xcol{column}.xcell{row}.q"


# Pin capacitance bench: the routed sequencer with its outputs loaded as in
# the column bench, each input pin driven in turn from an ideal source through
# one rise and one fall while every other pin stands still. rst_n comes first,
# with the clock still; then reset is released through three clock pulses, so
# that the sequencer is idle, not in reset, while the other pins move.
PIN_GROUPS = {
    "clk": ["clk"],
    "rst_n": ["rst_n"],
    "ce": ["ce"],
    "we": ["we"],
    "addr": [f"addr{index}" for index in range(5)],
    "din": [f"din{index}" for index in range(BITS)],
    "repair": [f"repair{index}" for index in range(5)],
}
PIN_FIRST_NS = 2.0
PIN_SLOT_NS = 2.0
PIN_RELEASE_PULSES = 3
PIN_WINDOW_NS = (-0.2, 0.75)


def pin_order():
    return ["rst_n", "clk"] + [pin for group, pins in PIN_GROUPS.items() if group not in ("clk", "rst_n") for pin in pins]


def pin_slot_ns(slot):
    return PIN_FIRST_NS + PIN_SLOT_NS * slot


def pin_release():
    """rst_n rises for good at the start of the slot after its own; (rise, fall) of each clock pulse that follows."""
    pulses = [(pin_slot_ns(slot) + PIN_SLOT_NS / 2, pin_slot_ns(slot) + 3 * PIN_SLOT_NS / 4)
              for slot in range(1, PIN_RELEASE_PULSES + 1)]
    return pin_slot_ns(1), pulses


def pin_edges():
    """(pin, rise in ns, fall in ns) of every measured edge, each pin in a slot of its own."""
    edges = []
    for number, pin in enumerate(pin_order()):
        rise = pin_slot_ns(number + PIN_RELEASE_PULSES if number else 0)
        edges.append((pin, rise, rise + PIN_SLOT_NS / 2))
    return edges


def pin_changes():
    """(pin, [(time in ns, level), ...]) of every pin of the pin capacitance bench: its measured edges, rst_n's
    release and the clock pulses that let the reset synchroniser release."""
    release, pulses = pin_release()
    waves = []
    for pin, rise, fall in pin_edges():
        changes = [(0.0, 0), (rise, 1), (fall, 0)]
        if pin == "rst_n":
            changes.append((release, 1))
        if pin == "clk":
            changes = [(0.0, 0)] + [point for up, down in pulses for point in ((up, 1), (down, 0))] + changes[1:]
        waves.append((pin, changes))
    return waves


def pin_stop_ns():
    return pin_edges()[-1][1] + PIN_SLOT_NS
