"""Ideal array waveforms for the measurement tests

Builds the vectors that a working macro would give for a bench schedule,
with every edge at a known time, so a test can move one edge or one level
and check the figure that follows.
"""
import math
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
import arraymeasure  # noqa: E402
import schedule as plan  # noqa: E402
import stimulus  # noqa: E402

NS = 1e-9
STEP_NS = 0.05
EDGE_NS = 0.1
SUPPLY = 1.2
PERIOD = plan.PERIOD_NS

# Edge times after E0, in ns
PRECHARGE_OFF = 0.2
WORDLINE_UP = 0.6
WORDLINE_DOWN_READ = PERIOD + 0.3
WORDLINE_DOWN_WRITE = 2 * PERIOD + 0.3
SENSE_UP = PERIOD + 0.2
SENSE_RESOLVED = PERIOD + 0.9
SENSE_DOWN = 3 * PERIOD + 0.2
PRECHARGE_ON = 3 * PERIOD + 0.2
DRIVER_UP = 0.2
DRIVER_DOWN = 3 * PERIOD - 0.3
ADDRESS_SETTLED = 0.3
Q_LATCHED = SENSE_UP + 0.3
DOUT_SETTLED = PERIOD + 0.8
BITLINE_SPLIT = 0.15
CELL_FLIPS = 1.0
BRANCH_UA = {"array": 200.0, "sense": 60.0, "write": 80.0, "decode": 40.0, "logic": 120.0}


class Level:
    """A logic signal as a list of (time in ns, level) steps with 100 ps edges."""

    def __init__(self, start):
        self.steps = [(-1.0, start)]

    def set(self, when, value):
        self.steps.append((when, value))

    def sample(self, grid):
        points = [(-1.0, self.steps[0][1])]
        for when, value in sorted(self.steps[1:]):
            points += [(when - EDGE_NS / 2, points[-1][1]), (when + EDGE_NS / 2, value)]
        values, index = [], 0
        for when in grid:
            while index + 1 < len(points) and points[index + 1][0] <= when:
                index += 1
            level = points[index][1]
            if index + 1 < len(points):
                (first, low), (second, high) = points[index], points[index + 1]
                level = low + (when - first) / (second - first) * (high - low)
            values.append(level * SUPPLY)
        return values


def level_of(changes):
    """A Level from a list of (time in ns, level), the first the level from the start."""
    signal = Level(changes[0][1])
    for when, value in changes[1:]:
        signal.set(when, value)
    return signal


def build(accesses, idle_clocks, repair, stop_ns, ripple=False, column=False, full=False):
    grid = [index * STEP_NS for index in range(int(stop_ns / STEP_NS) + 1)]
    signals = {"clk": Level(0)}
    for edge in range(int(stop_ns / PERIOD) + 1):
        rise = plan.edge_ns(edge)
        signals["clk"].set(rise, 1)
        signals["clk"].set(rise + PERIOD / 2, 0)
    # The input pins as the bench's sources place them, every edge on time
    inputs = stimulus.input_changes(accesses, idle_clocks, not column)
    inputs["rst_n"] = stimulus.reset_changes()
    for pin, changes in inputs.items():
        signals[pin] = level_of(changes)
    names = ["pre_n", "sae", "wle"] if column else ["xmacro.pre_n", "xmacro.sae", "xmacro.wle"]
    precharge, sense = (signals.setdefault(name, Level(0)) for name in names[:2])
    sense_outputs = [signals.setdefault(name, Level(1)) for name in plan.SENSE_OUTPUTS]
    wordline_prefix = "wl" if column else "xmacro.wl"
    wordlines = {row: signals.setdefault(f"{wordline_prefix}{row}", Level(0)) for row in range(plan.ROWS)}
    drivers = {column_index: signals.setdefault(f"xmacro.wde{column_index}", Level(0))
               for column_index in range(plan.COLUMNS)}
    decoder_prefix = "xdecoder.pb" if column else "xmacro.xdecoder.pb"
    predecoded = {line: signals.setdefault(f"{decoder_prefix}{line}", Level(0)) for line in range(8)}
    if column:
        first = 1 - plan.COLUMN_PRELOAD[accesses[0][1]]
        douts = {15: signals.setdefault("dout15", Level(first))}
        latch = signals.setdefault(plan.SPARE_LATCH, Level(first))
        bitlines = {1: signals.setdefault("bl", Level(1)), 0: signals.setdefault("blb", Level(1))}
    else:
        word = plan.initial_dout(accesses)
        douts = {index: signals.setdefault(f"dout{index}", Level(plan.bit(word, index))) for index in range(plan.BITS)}
    history = plan.expected_states(accesses, repair, full)
    state = {cell: plan.preload(cell[0], cell[1], repair, accesses) for cell in plan.real_cells(full)}
    cells = {cell: signals.setdefault(plan.cell_node(*cell), Level(value)) for cell, value in state.items()}
    starts = [plan.edge_ns(edge) for edge in plan.access_edges(len(accesses), idle_clocks)]
    predecoded[accesses[0][1] // 4].set(0.0, 1)
    previous_line = accesses[0][1] // 4
    for number, ((kind, row, value), start) in enumerate(zip(accesses, starts)):
        line = row // 4
        if line != previous_line:
            predecoded[previous_line].set(start + ADDRESS_SETTLED, 0)
            predecoded[line].set(start + ADDRESS_SETTLED, 1)
            previous_line = line
        precharge.set(start + PRECHARGE_OFF, 1)
        precharge.set(start + PRECHARGE_ON, 0)
        wordlines[row].set(start + WORDLINE_UP, 1)
        if kind == "read":
            wordlines[row].set(start + WORDLINE_DOWN_READ, 0)
            sense.set(start + SENSE_UP, 1)
            sense.set(start + SENSE_DOWN, 0)
            sense_outputs[number % 2].set(start + SENSE_RESOLVED, 0)
            sense_outputs[number % 2].set(start + SENSE_DOWN, 1)
            if column:
                stored = plan.COLUMN_PRELOAD[row]
                falling = bitlines[1 - stored]
                falling.set(start + WORDLINE_UP + 0.4, 1 - BITLINE_SPLIT / SUPPLY)
                falling.set(start + PRECHARGE_ON, 1)
                latch.set(start + Q_LATCHED, stored)
                douts[15].set(start + DOUT_SETTLED, stored)
            else:
                for index in range(plan.BITS):
                    douts[index].set(start + DOUT_SETTLED, plan.bit(value, index))
        else:
            wordlines[row].set(start + WORDLINE_DOWN_WRITE, 0)
            for column_index in plan.written_columns(repair):
                drivers[column_index].set(start + DRIVER_UP, 1)
                drivers[column_index].set(start + DRIVER_DOWN, 0)
        for cell, stored in history[number].items():
            if stored != state[cell]:
                cells[cell].set(start + CELL_FLIPS, stored)
                state[cell] = stored
    vectors = {name: signal.sample(grid) for name, signal in signals.items()}
    vectors["vdd_nominal"] = [SUPPLY] * len(grid)
    vectors["repair_code"] = [float(repair)] * len(grid)
    if ripple:
        phase = math.radians(plan.RIPPLE_PHASE_DEGREES)
        vectors["vdd_macro"] = [SUPPLY + 0.05 * math.sin(2 * math.pi * 0.05 * when + phase) for when in grid]
    else:
        vectors["vdd_macro"] = [SUPPLY] * len(grid)
    for branch, current in BRANCH_UA.items():
        vectors[f"v{branch}#branch"] = [current * 1e-6] * len(grid)
    return arraymeasure.Waves([when * NS for when in grid], vectors)


def top(repair=5):
    return build(plan.ACCESSES, 0, repair, plan.stop_ns(len(plan.ACCESSES), 0))


def ripple(repair=5):
    return build(plan.RIPPLE_ACCESSES, 1, repair, plan.stop_ns(len(plan.RIPPLE_ACCESSES), 1), ripple=True)


def macro(repair=5):
    return build(plan.MACRO_ACCESSES, 0, repair, plan.stop_ns(len(plan.MACRO_ACCESSES), 0), full=True)


def column():
    return build(plan.COLUMN_ACCESSES, 0, plan.COLUMN_REPAIR, plan.stop_ns(len(plan.COLUMN_ACCESSES), 0), column=True)


def set_input(waves, pin, changes):
    """Drive an input pin with other changes, (time in ns, level) with 100 ps edges."""
    waves.vectors[pin] = level_of(changes).sample([when / NS for when in waves.time])


def moved(changes, old_ns, new_ns):
    """A pin's changes with the one at old_ns moved to new_ns."""
    assert any(abs(when - old_ns) < 1e-9 for when, _ in changes), f"no change at {old_ns} ns"
    return [(new_ns if abs(when - old_ns) < 1e-9 else when, value) for when, value in changes]


def pins(capacitance_ff, fall_ff=None):
    """Waves of the pin capacitance bench: each pin's source delivers C dV/dt, with C in fF per pin.

    fall_ff gives a pin another capacitance on its fall. Samples every 10 ps,
    so each 100 ps edge has ten steps.
    """
    step = 0.01
    stop = plan.pin_stop_ns()
    grid = [index * step for index in range(int(round(stop / step)) + 1)]
    vectors = {"vdd_nominal": [SUPPLY] * len(grid)}
    falls = {pin: fall for pin, _, fall in plan.pin_edges()}
    for pin, changes in plan.pin_changes():
        fall = falls[pin]
        volts = level_of(changes).sample(grid)
        rise_c = capacitance_ff[pin] * 1e-15
        fall_c = (fall_ff or {}).get(pin, capacitance_ff[pin]) * 1e-15
        current = [0.0] * len(grid)
        for index in range(1, len(grid) - 1):
            slope = (volts[index + 1] - volts[index - 1]) / (2 * step * NS)
            current[index] = -slope * (rise_c if grid[index] < fall - 0.5 else fall_c)
        vectors[pin] = volts
        vectors[f"vp_{pin}#branch"] = current
    return arraymeasure.Waves([when * NS for when in grid], vectors)


def set_between(waves, name, start_ns, stop_ns, value):
    """Force a vector to a value over a window, as a fault would."""
    values = waves.vectors[name]
    for index, when in enumerate(waves.time):
        if (start_ns - 1e-6) * NS <= when <= (stop_ns + 1e-6) * NS:
            values[index] = value


def access_start(number, idle_clocks=0):
    return plan.edge_ns(plan.access_edges(len(plan.ACCESSES), idle_clocks)[number])


def write_wrdata(waves, path):
    """Write vectors as ngspice's wrdata does with wr_vecnames and wr_singlescale."""
    names = list(waves.vectors)
    lines = [" ".join(["time"] + names)]
    for index, when in enumerate(waves.time):
        lines.append(" ".join(f"{value:.8e}" for value in [when] + [waves.vectors[name][index] for name in names]))
    pathlib.Path(path).write_text("\n".join(lines) + "\n")
