#!/usr/bin/env python3
"""Walspar array measurements

Reads the waveforms that the top, ripple, column, macro, standby and pin
capacitance benches write and prints their figures as "name = value". Any
missing vector, crossing or undecided level stops the script with a non-zero
exit, so a broken run never reads as a pass.
"""
import math
import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import schedule as plan  # noqa: E402

NS = 1e-9
HIGH = 0.7
LOW = 0.3
PULSE_LIMIT = 0.25
STANDBY_BRANCHES = ("array", "sense", "write", "decode", "logic")
SETTLED_PCT = 3.0


class MeasureError(Exception):
    pass


class Waves:
    def __init__(self, time, vectors):
        if len(time) < 2:
            raise MeasureError("fewer than two time points")
        if any(later <= earlier for earlier, later in zip(time, time[1:])):
            raise MeasureError("time is not increasing")
        for name, values in vectors.items():
            if len(values) != len(time):
                raise MeasureError(f"vector {name} has {len(values)} points, time has {len(time)}")
        self.time = time
        self.vectors = vectors

    def values(self, name):
        """A vector by its name, or a net of the column bench's slice by the name it has once extracted."""
        for candidate in (name, plan.extracted_name(name)):
            if candidate in self.vectors:
                return self.vectors[candidate]
        raise MeasureError(f"vector {name} is missing")

    def at(self, name, when):
        values = self.values(name)
        time = self.time
        if when < time[0] or when > time[-1]:
            raise MeasureError(f"{name} has no value at {when:.4g} s")
        low, high = 0, len(time) - 1
        while high - low > 1:
            middle = (low + high) // 2
            if time[middle] <= when:
                low = middle
            else:
                high = middle
        span = time[high] - time[low]
        share = (when - time[low]) / span
        return values[low] + share * (values[high] - values[low])

    def indices(self, start, stop):
        return [index for index, when in enumerate(self.time) if start <= when <= stop]

    def crossings(self, name, level, rising, start, stop):
        """Times in [start, stop] that the vector crosses level in one direction, in order."""
        values = self.values(name)
        window = self.indices(start, stop)
        for first, second in zip(window, window[1:]):
            before, after = values[first], values[second]
            if rising and before < level <= after or not rising and before > level >= after:
                share = (level - before) / (after - before)
                yield self.time[first] + share * (self.time[second] - self.time[first])

    def crossing(self, name, level, rising, start, stop):
        """First time in [start, stop] that the vector crosses level in one direction, or None."""
        return next(self.crossings(name, level, rising, start, stop), None)

    def last_crossing(self, name, level, rising, start, stop):
        """Last time in [start, stop] that the vector crosses level in one direction, or None."""
        found = None
        for found in self.crossings(name, level, rising, start, stop):
            pass
        return found

    def must_cross(self, name, level, rising, start, stop):
        when = self.crossing(name, level, rising, start, stop)
        if when is None:
            edge = "rise" if rising else "fall"
            raise MeasureError(f"{name} does not {edge} through {level:.3g} between {start:.4g} and {stop:.4g} s")
        return when

    def extreme(self, name, start, stop, largest):
        values = [self.values(name)[index] for index in self.indices(start, stop)]
        if not values:
            raise MeasureError(f"{name} has no points between {start:.4g} and {stop:.4g} s")
        return max(values) if largest else min(values)

    def integral(self, name, start, stop):
        """Trapezoidal area under the vector over the points in [start, stop], and the span that they cover."""
        values = self.values(name)
        window = self.indices(start, stop)
        if len(window) < 2:
            raise MeasureError(f"{name} has too few points between {start:.4g} and {stop:.4g} s")
        area = 0.0
        for first, second in zip(window, window[1:]):
            area += (values[first] + values[second]) / 2 * (self.time[second] - self.time[first])
        return area, self.time[window[-1]] - self.time[window[0]]

    def average(self, name, start, stop):
        area, span = self.integral(name, start, stop)
        return area / span


def read_waves(path):
    """Parse an ngspice wrdata file written with wr_vecnames and wr_singlescale."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} does not exist")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines or lines[0][0] != "time":
        raise MeasureError(f"{path} has no header starting with time")
    header = lines[0]
    columns = [[] for _ in header]
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(header):
            raise MeasureError(f"{path} line {number} has {len(fields)} fields, the header {len(header)}")
        try:
            for column, field in zip(columns, fields):
                column.append(float(field))
        except ValueError:
            raise MeasureError(f"{path} line {number} is not numeric") from None
    vectors = {}
    for name, column in zip(header[1:], columns[1:]):
        if name == "time":
            if column != columns[0]:
                raise MeasureError(f"{path} has two time scales that differ")
            continue
        vectors[name] = column
    return Waves(columns[0], vectors)


def level(value, supply):
    """Logic level of a node, or None where it sits between 30% and 70% of the supply."""
    if value >= HIGH * supply:
        return 1
    if value <= LOW * supply:
        return 0
    return None


def access_windows(accesses, idle_clocks):
    period = plan.PERIOD_NS * NS
    length = (plan.STEPS + idle_clocks) * period
    return [(plan.edge_ns(edge) * NS, length) for edge in plan.access_edges(len(accesses), idle_clocks)]


def read_word_errors(waves, name_of_bit, when, expected, supply, bits):
    errors = 0
    for index in bits:
        if level(waves.at(name_of_bit(index), when), supply) != plan.bit(expected, index):
            errors += 1
    return errors


def ordering_gaps(waves, access, start, supply):
    """Gaps in seconds that must stay positive: precharge, wordline and drivers.

    precharge_to_wordline: precharge off (pre_n up through 90%) before the
    wordline starts to rise (10%); wordline_to_precharge: the wordline down
    (10%) before precharge starts to turn on (pre_n down through 90%). After a
    write, wordline_to_driver: the wordline down before the reference
    column's write driver starts to turn off (wde down through 90%), and
    driver_to_precharge: every write driver that turned on in the access off
    (wde down through 10%) before precharge starts to turn on.
    """
    kind, row, _ = access
    period = plan.PERIOD_NS * NS
    wordline = f"xmacro.wl{row}"
    stop = start + plan.STEPS * period
    precharge_off = waves.must_cross("xmacro.pre_n", 0.9 * supply, True, start, stop)
    wordline_up = waves.must_cross(wordline, 0.1 * supply, True, start, stop)
    wordline_down = waves.must_cross(wordline, 0.1 * supply, False, wordline_up, stop)
    precharge_on = waves.must_cross("xmacro.pre_n", 0.9 * supply, False, precharge_off, stop)
    gaps = {"precharge_to_wordline": wordline_up - precharge_off,
            "wordline_to_precharge": precharge_on - wordline_down}
    if kind == "write":
        driver = waves.must_cross(f"xmacro.wde{written_reference(waves, start)}", 0.9 * supply, False, wordline_up, stop)
        gaps["wordline_to_driver"] = driver - wordline_down
        gaps["driver_to_precharge"] = precharge_on - drivers_off(waves, start, stop, supply)
    return gaps


def drivers_off(waves, start, stop, supply):
    """When the last write driver of an access is off: its enable's last fall through 10%, or stop if it stays on."""
    last = None
    for column in range(plan.COLUMNS):
        name = f"xmacro.wde{column}"
        if waves.extreme(name, start, stop, True) <= 0.1 * supply:
            continue
        if waves.at(name, stop) > 0.1 * supply:
            off = stop
        else:
            off = waves.last_crossing(name, 0.1 * supply, False, start, stop)
        last = off if last is None else max(last, off)
    if last is None:
        raise MeasureError(f"no write driver turns on in the write at {start:.4g} s")
    return last


def written_reference(waves, when):
    repair = round(waves.at("repair_code", when))
    return 1 if repair == 0 else 0


def address_gap(waves, previous_row, row, start, supply, prefix="xmacro."):
    """Wordline rise after the 3-to-8 predecoder has settled on the new address, in seconds."""
    old, new = previous_row // 4, row // 4
    if old == new:
        return None
    stop = start + plan.STEPS * plan.PERIOD_NS * NS
    wordline_up = waves.must_cross(f"{prefix}wl{row}", 0.1 * supply, True, start, stop)
    settled = max(waves.must_cross(f"{prefix}xdecoder.pb{new}", 0.9 * supply, True, start - NS, stop),
                  waves.must_cross(f"{prefix}xdecoder.pb{old}", 0.1 * supply, False, start - NS, stop))
    return wordline_up - settled


def sense_window(waves, row, start, supply):
    """From the wordline's rise to the first sense amplifier output that resolves, in seconds."""
    stop = start + plan.STEPS * plan.PERIOD_NS * NS
    wordline_up = waves.must_cross(f"xmacro.wl{row}", 0.1 * supply, True, start, stop)
    sense_up = waves.must_cross("xmacro.sae", supply / 2, True, wordline_up, stop)
    resolved = [waves.crossing(node, supply / 2, False, sense_up, stop) for node in plan.SENSE_OUTPUTS]
    resolved = [when for when in resolved if when is not None]
    if not resolved:
        raise MeasureError(f"the sense amplifier does not resolve the read of row {row} at {start:.4g} s")
    return wordline_up, min(resolved)


def check_reads_alternate(accesses):
    """Every read must return the inverse of the word before it, from the latches' initial word on."""
    previous = plan.initial_dout(accesses)
    for number, value in enumerate(plan.read_words(accesses), start=1):
        if value != previous ^ plan.MASK:
            raise MeasureError(f"read {number} expects {value:#06x}, which does not invert {previous:#06x} on every bit")
        previous = value


def dout_moves(waves, clock, start, stop, old, new, supply):
    """Per bit: when dout leaves the old word's level and when it last enters the new one, in seconds after clock."""
    moves = []
    for index in range(plan.BITS):
        if plan.bit(old, index) == plan.bit(new, index):
            continue
        name = f"dout{index}"
        rising = plan.bit(new, index) == 1
        leaves = waves.crossing(name, (LOW if rising else HIGH) * supply, rising, clock, stop)
        enters = waves.last_crossing(name, (HIGH if rising else LOW) * supply, rising, clock, stop)
        if leaves is not None and enters is not None:
            moves.append((leaves - clock, enters - clock))
    return moves


def array_figures(waves, accesses, idle_clocks, full=False):
    supply = waves.at("vdd_nominal", waves.time[0])
    repair = round(waves.at("repair_code", waves.time[0]))
    history = plan.expected_states(accesses, repair, full)
    windows = access_windows(accesses, idle_clocks)
    check_reads_alternate(accesses)
    figures = {"dout_errors": 0, "dout_kept_errors": 0, "cell_errors": 0, "wordline_pulses": 0}
    gaps, address_gaps, read_supply, moves = [], [], [], []
    previous_row = None
    previous_word = plan.initial_dout(accesses)
    period = plan.PERIOD_NS * NS
    bits = range(plan.BITS)
    for number, (access, (start, length)) in enumerate(zip(accesses, windows)):
        kind, row, value = access
        if kind == "read":
            expected = 0
            for index in bits:
                column = plan.physical_column(index, repair)
                expected |= history[number][(column, row)] << index
            if expected != value:
                raise MeasureError(f"schedule expects {value:#06x} from read {number + 1}, the array model {expected:#06x}")
            clock = waves.must_cross("clk", supply / 2, True, start - period / 2, start + period / 2)
            dout = lambda index: f"dout{index}"  # noqa: E731
            figures["dout_kept_errors"] += read_word_errors(waves, dout, clock, previous_word, supply, bits)
            figures["dout_errors"] += read_word_errors(waves, dout, start + plan.DOUT_VALID_NS * NS, value, supply, bits)
            moves += dout_moves(waves, clock, start, start + length, previous_word, value, supply)
            read_supply.append(waves.extreme("vdd_macro", *sense_window(waves, row, start, supply), False))
            previous_word = value
        sample = start + length - 0.2 * NS
        for (column, cell_row), stored in history[number].items():
            if level(waves.at(plan.cell_node(column, cell_row), sample), supply) != stored:
                figures["cell_errors"] += 1
        for other in range(plan.ROWS):
            if other != row and waves.extreme(f"xmacro.wl{other}", start, start + length, True) > PULSE_LIMIT * supply:
                figures["wordline_pulses"] += 1
        gaps.append(min(ordering_gaps(waves, access, start, supply).values()))
        if previous_row is not None:
            gap = address_gap(waves, previous_row, row, start, supply)
            if gap is not None:
                address_gaps.append(gap)
        previous_row = row
    figures["errors"] = (figures["dout_errors"] + figures["dout_kept_errors"] + figures["cell_errors"]
                         + figures["wordline_pulses"])
    figures["order_gap_ns"] = min(gaps) / NS
    if address_gaps:
        figures["address_gap_ns"] = min(address_gaps) / NS
    if not moves:
        raise MeasureError("no read moved dout")
    figures["dout_hold_ns"] = min(leaves for leaves, _ in moves) / NS
    figures["dout_settle_ns"] = max(enters for _, enters in moves) / NS
    first, last = windows[0][0], windows[-1][0] + windows[-1][1]
    access_ns = (plan.STEPS + idle_clocks) * plan.PERIOD_NS
    total = 0.0
    for branch in ("array", "sense", "write", "decode", "logic"):
        current = waves.average(f"v{branch}#branch", first, last) * 1e6
        figures[f"current_{branch}_ua"] = current
        figures[f"energy_{branch}_pj"] = current * supply * access_ns * 1e-3
        total += current
    figures["supply_current_ua"] = total
    figures["energy_access_pj"] = total * supply * access_ns * 1e-3
    figures["repair"] = repair
    return figures, read_supply


def input_timing(waves, pins):
    """Setup, hold and recovery at the macro's pins, in seconds, every crossing at half the supply.

    Each change of an input between the first and the last rising clock edge
    has a setup to the next rising edge and a hold from the last one; the
    smallest of each over every input and change is taken. rst_n must rise
    once, and its recovery runs to the next rising clock edge.
    """
    supply = waves.at("vdd_nominal", waves.time[0])
    half = supply / 2
    clock = list(waves.crossings("clk", half, True, waves.time[0], waves.time[-1]))
    if len(clock) < 2:
        raise MeasureError("the clock rises fewer than twice")
    setups, holds = [], []
    for pin in pins:
        changes = [when for rising in (True, False) for when in waves.crossings(pin, half, rising, clock[0], clock[-1])]
        if not changes:
            raise MeasureError(f"{pin} never changes between the first and the last clock edge")
        for when in changes:
            holds.append(when - max(edge for edge in clock if edge <= when))
            later = [edge for edge in clock if edge > when]
            if later:
                setups.append(later[0] - when)
    releases = list(waves.crossings("rst_n", half, True, waves.time[0], waves.time[-1]))
    if len(releases) != 1:
        raise MeasureError(f"rst_n rises {len(releases)} times, not once")
    later = [edge for edge in clock if edge > releases[0]]
    if not later:
        raise MeasureError("no clock edge follows the release of rst_n")
    return {"setup_at_pins_ns": min(setups) / NS, "hold_at_pins_ns": min(holds) / NS,
            "recovery_at_pins_ns": (later[0] - releases[0]) / NS}


def top_figures(waves):
    figures, _ = array_figures(waves, plan.ACCESSES, 0)
    figures.update(input_timing(waves, plan.REQUEST_PINS))
    return figures


def macro_figures(waves):
    figures, _ = array_figures(waves, plan.MACRO_ACCESSES, 0, full=True)
    return figures


def ripple_figures(waves):
    figures, read_supply = array_figures(waves, plan.RIPPLE_ACCESSES, 1)
    figures.update(input_timing(waves, plan.REQUEST_PINS))
    for number, lowest in enumerate(read_supply, start=1):
        figures[f"read{number}_vdd_min_v"] = lowest
    figures["vdd_min_v"] = min(read_supply)
    return figures


def column_figures(waves):
    """Read timing of the spare column, each read's differential signed by the stored value."""
    supply = waves.at("vdd_nominal", waves.time[0])
    period = plan.PERIOD_NS * NS
    half = supply / 2
    timing = {name: [] for name in ("clk_to_wordline", "e1_to_sense", "sense_delay", "sense_to_latch", "latch_to_dout",
                                    "clk_to_dout")}
    differentials, address_gaps, errors = [], [], 0
    previous = 1 - plan.COLUMN_PRELOAD[plan.COLUMN_ACCESSES[0][1]]
    previous_row = None
    for (kind, row, _), (start, length) in zip(plan.COLUMN_ACCESSES, access_windows(plan.COLUMN_ACCESSES, 0)):
        expected = plan.COLUMN_PRELOAD[row]
        if expected == previous:
            raise MeasureError(f"the read of row {row} does not move dout")
        if previous_row is not None:
            gap = address_gap(waves, previous_row, row, start, supply, prefix="")
            if gap is not None:
                address_gaps.append(gap)
        previous_row = row
        stop = start + length
        clock = waves.must_cross("clk", half, True, start - period / 2, start + period / 2)
        second_clock = waves.must_cross("clk", half, True, clock + period / 2, clock + 3 * period / 2)
        sense = waves.must_cross("sae", half, True, start, start + 2 * period + NS)
        wordline = waves.must_cross(f"wl{row}", half, True, start, sense)
        bitlines = waves.at("bl", sense) - waves.at("blb", sense)
        differentials.append(bitlines if expected == 1 else -bitlines)
        timing["clk_to_wordline"].append(wordline - clock)
        timing["e1_to_sense"].append(sense - second_clock)
        timing["sense_delay"].append(sense - wordline)

        # Time the output only where the read moved it the right way
        if level(waves.at("dout15", start + plan.DOUT_VALID_NS * NS), supply) != expected:
            errors += 1
        latched = waves.crossing(plan.SPARE_LATCH, half, expected == 1, sense, stop)
        output = waves.crossing("dout15", half, expected == 1, sense, stop)
        if latched is None or output is None:
            errors += 1
        else:
            timing["sense_to_latch"].append(latched - sense)
            timing["latch_to_dout"].append(output - latched)
            timing["clk_to_dout"].append(output - clock)
        previous = expected
    if not timing["clk_to_dout"]:
        raise MeasureError("no read moved dout")
    if not address_gaps:
        raise MeasureError("no read changed the predecoded address")
    figures = {f"{name}_ns": max(values) / NS for name, values in timing.items() if name != "sense_delay"}
    figures["sense_delay_ns"] = min(timing["sense_delay"]) / NS
    figures["bitline_differential_mv"] = min(differentials) * 1e3
    figures["address_gap_ns"] = min(address_gaps) / NS
    figures["errors"] = errors
    figures.update(input_timing(waves, [pin for pin in plan.REQUEST_PINS if not pin.startswith("din")]))
    return figures


def standby_figures(waves):
    """Average current of each supply branch with the clock stopped and no request."""
    supply = waves.at("vdd_nominal", waves.time[0])
    start, stop = (value * NS for value in plan.STANDBY_WINDOW_NS)
    if waves.time[0] > start or waves.time[-1] < stop - 1e-3 * NS:
        raise MeasureError(f"the run covers {waves.time[0] / NS:.4g} to {waves.time[-1] / NS:.4g} ns, "
                           f"not the window {start / NS:.4g} to {stop / NS:.4g} ns")
    middle = (start + stop) / 2

    # Check that the macro stands by through the window
    if waves.extreme("clk", start, stop, True) > LOW * supply:
        raise MeasureError("the clock is not low through the window")
    if waves.extreme("xmacro.pre_n", start, stop, True) > LOW * supply:
        raise MeasureError("precharge is off in the window")
    for row in range(plan.ROWS):
        if waves.extreme(f"xmacro.wl{row}", start, stop, True) > PULSE_LIMIT * supply:
            raise MeasureError(f"wordline {row} rises in the window")
    lost = [(column, row) for column, row in plan.real_cells(full=True)
            if level(waves.at(plan.cell_node(column, row), waves.time[-1]), supply) != (column + row) % 2]
    if lost:
        raise MeasureError(f"{len(lost)} cells lost the checkerboard, the first at column and row {lost[0]}")

    # Average each branch, and its two halves to show that it has settled
    figures = {}
    total = 0.0
    drift = 0.0
    for branch in STANDBY_BRANCHES:
        name = f"v{branch}#branch"
        if not all(math.isfinite(waves.values(name)[index]) for index in waves.indices(start, stop)):
            raise MeasureError(f"the {branch} branch is not a number in the window")
        current = waves.average(name, start, stop)
        if current <= 0:
            raise MeasureError(f"the {branch} branch delivers {current:.4g} A, no current into the macro")
        first, second = waves.average(name, start, middle), waves.average(name, middle, stop)
        change = 100.0 * abs(second - first) / current
        if change > SETTLED_PCT:
            raise MeasureError(f"the {branch} branch has not settled: {first:.4g} A in the first half "
                               f"of the window and {second:.4g} A in the second")
        figures[f"standby_{branch}_na"] = current / 1e-9
        total += current
        drift = max(drift, change)
    figures["standby_macro_na"] = total / 1e-9
    figures["standby_array_cell_pa"] = figures["standby_array_na"] * 1e3 / len(plan.real_cells(full=True))
    figures["standby_drift_pct"] = drift
    return figures


def pin_figures(waves):
    """Capacitance of each input pin in fF: the charge that its source delivers over its rise and over its fall.

    Each pin must cross half the supply the right way inside its own window,
    and each edge must draw charge the right way. A pin's figure is the mean
    of its rise and fall; a bus's is the largest of its bits'.
    """
    supply = waves.at("vdd_nominal", waves.time[0])
    figures = {}
    for pin, rise, fall in plan.pin_edges():
        capacitance = []
        for edge, rising in ((rise, True), (fall, False)):
            start, stop = ((edge + offset) * NS for offset in plan.PIN_WINDOW_NS)
            if waves.crossing(pin, supply / 2, rising, start, stop) is None:
                raise MeasureError(f"{pin} does not {'rise' if rising else 'fall'} between {start:.4g} and {stop:.4g} s")
            area, _ = waves.integral(f"vp_{pin}#branch", start, stop)
            # A source's current is positive from its + node through it, so it delivers -area
            charge = -area if rising else area
            if charge <= 0:
                raise MeasureError(f"the source of {pin} delivers {charge:.4g} C over its "
                                   f"{'rise' if rising else 'fall'}, no charge into the pin")
            capacitance.append(charge / supply)
        figures[f"{pin}_ff"] = sum(capacitance) / len(capacitance) / 1e-15
    for group, pins in plan.PIN_GROUPS.items():
        if len(pins) > 1:
            figures[f"{group}_ff"] = max(figures[f"{pin}_ff"] for pin in pins)
    return figures


BENCHES = {"top": top_figures, "ripple": ripple_figures, "column": column_figures, "macro": macro_figures,
           "standby": standby_figures, "pins": pin_figures}


def main(arguments):
    if len(arguments) not in (1, 2) or arguments[0] not in BENCHES:
        print("usage: arraymeasure.py top|ripple|column|macro|standby|pins [waves file]", file=sys.stderr)
        return 2
    if len(arguments) == 2:
        path = pathlib.Path(arguments[1])
    else:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            print("arraymeasure: SIGNOFF_DIR is not set and no waves file was given", file=sys.stderr)
            return 2
        path = pathlib.Path(folder) / "waves.txt"
    try:
        figures = BENCHES[arguments[0]](read_waves(path))
    except MeasureError as error:
        print(f"arraymeasure: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
