#!/usr/bin/env python3
"""Walspar bench stimulus

Types out the input sources, repair pins, initial cell states and saved
vectors of the top, ripple, column, macro and standby benches, and the pin
sources of the pin capacitance bench, from benches/schedule.py, with the
pads of the timed pins from doc/pin_capacitance.csv.
"""
import csv
import functools
import pathlib
import sys

import schedule as plan

HERE = pathlib.Path(__file__).resolve().parent
EDGE_NS = 0.1

# Bench drivers
# Every pin is driven by a source with a 100 ps edge through 500 ohm, and
# each clocked input and rst_n is loaded up to the clk pin's capacitance, as
# the pin capacitance bench measures it at PAD_CORNER (doc/pin_capacitance.csv,
# `make pins`). A resistive source rises and falls alike at every corner, so
# an edge reaches each timed pin with the delay that it takes to reach clk,
# and the setup, hold and recovery placed at the sources are those at the
# pins. The load to make up differs from typical by up to 1.2 fF at the other
# corners, under 1 ps through 500 ohm. A kit buffer in its place
# (sg13g2_buf_4) rose 10 to 15 ps slower than it fell, which took that much
# off the hold at the pins (design notes: Input timing at the macro's pins).
DRIVER_OHMS = 500
PIN_CAPACITANCE = HERE.parent / "doc" / "pin_capacitance.csv"
PAD_CORNER = "tt"
TIMED_PINS = ("rst_n", *plan.REQUEST_PINS)


class StimulusError(Exception):
    pass


def pin_capacitance(path=PIN_CAPACITANCE, corner=PAD_CORNER):
    """Capacitance in fF of every timed pin and clk at one corner, from the pin capacitance bench's CSV."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise StimulusError(f"{path} does not exist; restore it from git, or run make pins")
    lines = path.read_text().splitlines()
    if not lines or not lines[0].startswith("# run: "):
        raise StimulusError(f"{path} does not name its run on its first line")
    found = {}
    for row in csv.DictReader(lines[1:]):
        if row.get("bench") == "pins" and row.get("corner") == corner and not row.get("at") and not row.get("sample"):
            try:
                found[row["figure"]] = float(row["value"])
            except (TypeError, ValueError):
                raise StimulusError(f"{path} has no number for {row.get('figure')} at {corner}") from None
    capacitance = {}
    for pin in ("clk", *TIMED_PINS):
        value = found.get(f"{pin}_ff")
        if value is None or not 0 < value < 1000:
            raise StimulusError(f"{path} gives no capacitance of {pin} at {corner}")
        capacitance[pin] = value
    return capacitance


def pads(capacitance):
    """Capacitor in fF, to 0.1 fF, that loads each timed pin up to the clk pin."""
    padded = {}
    for pin in TIMED_PINS:
        pad = capacitance["clk"] - capacitance[pin]
        if pad < 0:
            raise StimulusError(f"{pin} loads its driver more than clk, by {-pad:.3g} fF, so no pad can match them")
        padded[pin] = round(pad, 1)
    return padded


@functools.cache
def bench_pads():
    return pads(pin_capacitance())


def pwl(changes):
    """PWL text for a list of (time in ns, level 0 or 1), starting at the first level."""
    level = changes[0][1]
    points = [f"0 {{vdd*{level}}}"]
    for time, new in changes[1:]:
        if new == level:
            continue
        points.append(f"{time - EDGE_NS / 2:.3f}n {{vdd*{level}}}")
        points.append(f"{time + EDGE_NS / 2:.3f}n {{vdd*{new}}}")
        level = new
    return "PWL(" + " ".join(points) + ")"


def driven(pin, source):
    """A pin fed from a source through the driver's resistance, and a timed pin's pad."""
    lines = [f"vs_{pin} s_{pin} 0 {source}",
             f"rs_{pin} s_{pin} {pin} {DRIVER_OHMS}"]
    pad = bench_pads().get(pin)
    if pad:
        lines.append(f"cpad_{pin} {pin} 0 {pad:.1f}f")
    return lines


def input_changes(accesses, idle_clocks, with_data):
    """(time in ns, level) of every change of each request input at its source, the first the level from 0 ns.

    ce is high from its setup time before E0 to its hold time after it.
    Every other input changes at most once an access, to its next request's
    value, either its hold time after the last E0 or its setup time before
    the next. The limits take turns from one change of an input to its next
    and start on alternate limits in neighbouring inputs. Without data, din
    stays low.
    """
    edges = plan.access_edges(len(accesses), idle_clocks)
    ce = [(0.0, 0)]
    for edge in edges:
        ce += [(plan.edge_ns(edge) - plan.INPUT_SETUP_NS, 1), (plan.edge_ns(edge) + plan.INPUT_HOLD_NS, 0)]

    # Request words, one list of levels a request for each input
    levels = {"we": [1 if kind == "write" else 0 for kind, _, _ in accesses]}
    for index in range(5):
        levels[f"addr{index}"] = [(row >> index) & 1 for _, row, _ in accesses]
    # A read carries the inverse of the stored word on din, so a read that writes shows
    words = [value if kind == "write" else (value ^ plan.MASK if value is not None else 0)
             for kind, _, value in accesses]
    for index in range(plan.BITS):
        levels[f"din{index}"] = [plan.bit(word, index) for word in words]

    # Change each input at the setup or the hold limit, in turn
    changes = {"ce": ce}
    for number, (name, values) in enumerate(levels.items()):
        if name.startswith("din") and not with_data:
            changes[name] = [(0.0, 0)]
            continue
        points = [(0.0, 1 - values[0]), (plan.edge_ns(edges[0]) - plan.INPUT_SETUP_NS, values[0])]
        turn = number
        for access in range(1, len(values)):
            if values[access] == values[access - 1]:
                continue
            turn += 1
            if turn % 2:
                points.append((plan.edge_ns(edges[access - 1]) + plan.INPUT_HOLD_NS, values[access]))
            else:
                points.append((plan.edge_ns(edges[access]) - plan.INPUT_SETUP_NS, values[access]))
        changes[name] = points
    return changes


def reset_changes():
    return [(0.0, 0), (plan.RESET_RELEASE_NS, 1)]


def input_sources(accesses, idle_clocks, with_data):
    """Sources of the clock, reset and request inputs at the datasheet's limits, and the static repair pins."""
    changes = input_changes(accesses, idle_clocks, with_data)
    lines = ["* clock, reset and request"]
    half = plan.PERIOD_NS / 2
    lines += driven("clk", f"PULSE(0 {{vdd}} {plan.FIRST_EDGE_NS - EDGE_NS / 2:.3f}n {EDGE_NS}n {EDGE_NS}n "
                           f"{half - EDGE_NS:.3f}n {plan.PERIOD_NS}n)")
    lines += driven("rst_n", pwl(reset_changes()))
    lines += driven("ce", pwl(changes["ce"]))
    lines += driven("we", pwl(changes["we"]))
    lines.append("* address")
    for index in range(5):
        lines += driven(f"addr{index}", pwl(changes[f"addr{index}"]))
    lines.append("* write data")
    for index in range(plan.BITS):
        changed = changes[f"din{index}"]
        lines += driven(f"din{index}", pwl(changed) if len(changed) > 1 else "DC 0")
    lines.append("* repair pins, static")
    for index in range(5):
        bit = f"(floor(repair/{2 ** index})-2*floor(repair/{2 ** (index + 1)}))"
        lines += driven(f"repair{index}", f"DC {{vdd*{bit}}}")
    return lines


def macro_preload(accesses, full=False):
    """Initial conditions of every real cell and output latch, as a function of the repair parameter."""
    lines = ["* initial cell states; accessed rows hold the inverse of their first write"]
    first = plan.first_writes(accesses)
    for column, row in plan.real_cells(full):
        node = plan.cell_node(column, row)
        if row in first:
            own = 1 - plan.bit(first[row], min(column, plan.BITS - 1))
            shifted = 1 - plan.bit(first[row], min(column - 1, plan.BITS - 1)) if column else own
            level = f"(repair >= {column}) ? {own} : {shifted}"
        else:
            level = str((column + row) % 2)
        lines.append(f".ic v({node})={{vdd*({level})}} v({node}b)={{vdd*(1-({level}))}}")
    lines.append("* output latches hold the inverse of the first read, so that every read moves dout")
    word = plan.initial_dout(accesses)
    for column in range(plan.COLUMNS):
        own, shifted = plan.latch_levels(column, word)
        lines += latch_state(f"xmacro.xcol{column}.xslice.xsense_", f"xmacro.q{column}",
                             f"(repair > {column}) ? {own} : {shifted}")
    return lines


def latch_state(prefix, output, level):
    """A sense amplifier reset, with its output latch at level.

    Q is the latch node itself and a port of the slice, so it is set through
    the net outside that it drives."""
    return [f".ic v({prefix}out_bl)={{vdd}} v({prefix}out_blb)={{vdd}} v({prefix}set)=0 v({prefix}reset)=0",
            f".ic v({output})={{vdd*({level})}} v({prefix}hold_n)={{vdd*(1-({level}))}}"]


def macro_saves(full=False, with_inputs=False):
    vectors = ["v(clk)", "v(vdd_nominal)", "v(vdd_macro)", "v(repair_code)",
               "v(xmacro.pre_n)", "v(xmacro.sae)", "v(xmacro.wle)",
               *(f"v({node})" for node in plan.SENSE_OUTPUTS)]
    vectors += [f"v(dout{index})" for index in range(plan.BITS)]
    vectors += [f"v(xmacro.wl{row})" for row in range(plan.ROWS)]
    vectors += [f"v(xmacro.wde{column})" for column in range(plan.COLUMNS)]
    vectors += [f"v(xmacro.xdecoder.pb{line})" for line in range(8)]
    vectors += [f"v({plan.cell_node(column, row)})" for column, row in plan.real_cells(full)]
    vectors += [f"i(v{branch})" for branch in ("array", "sense", "write", "decode", "logic")]
    if with_inputs:
        vectors += [f"v({pin})" for pin in ("rst_n", *plan.REQUEST_PINS)]
    return save_lines(vectors)


def save_lines(vectors):
    lines = []
    for start in range(0, len(vectors), 8):
        lines.append(".save " + " ".join(vectors[start:start + 8]))
    return lines


def column_preload():
    """Initial states of the spare column, named as in the schematic; signoff flattens the slice's names when extracted."""
    lines = ["* initial cell states of the spare column"]
    for row in range(plan.ROWS):
        node = plan.spare_cell_node(row)
        level = plan.COLUMN_PRELOAD.get(row, (plan.SPARE + row) % 2)
        lines.append(f".ic v({node})={{vdd*{level}}} v({node}b)={{vdd*{1 - level}}}")
    lines.append("* the spare's output latch holds the inverse of the first read")
    lines += latch_state(plan.spare_node("xsense."), plan.SPARE_LATCH,
                         1 - plan.COLUMN_PRELOAD[plan.COLUMN_ACCESSES[0][1]])
    return lines


def column_saves():
    vectors = ["v(clk)", "v(vdd_nominal)", "v(sae)", "v(bl)", "v(blb)", f"v({plan.SPARE_LATCH})", "v(dout15)",
               f"v(wl{plan.ROW_A})", f"v(wl{plan.ROW_B})"]
    lines = sorted({row // 4 for _, row, _ in plan.COLUMN_ACCESSES})
    vectors += [f"v(xdecoder.pb{line})" for line in lines]
    vectors += [f"v({pin})" for pin in ("rst_n", *plan.REQUEST_PINS)]
    return save_lines(vectors)


def standby_sources():
    """Reset released on the first clock edges, the clock then low, every other input static."""
    clock = [(0.0, 0)]
    for edge in range(plan.STANDBY_CLOCK_EDGES):
        clock += [(plan.edge_ns(edge), 1), (plan.edge_ns(edge) + plan.PERIOD_NS / 2, 0)]
    lines = ["* clock, stopped low after the reset, and reset"]
    lines += driven("clk", pwl(clock))
    lines += driven("rst_n", pwl([(0.0, 0), (plan.RESET_RELEASE_NS, 1)]))
    lines.append("* no request, address and write data low")
    for pin in ("ce", "we", *(f"addr{index}" for index in range(5)), *(f"din{index}" for index in range(plan.BITS))):
        lines += driven(pin, "DC 0")
    lines.append("* repair pins, static")
    for index in range(5):
        lines += driven(f"repair{index}", f"DC {{vdd*{plan.bit(plan.STANDBY_REPAIR, index)}}}")
    return lines


def standby_preload():
    lines = ["* initial cell states, a checkerboard"]
    for column, row in plan.real_cells(full=True):
        level = (column + row) % 2
        node = plan.cell_node(column, row)
        lines.append(f".ic v({node})={{vdd*{level}}} v({node}b)={{vdd*{1 - level}}}")
    return lines


def standby_saves():
    vectors = ["v(clk)", "v(vdd_nominal)", "v(xmacro.pre_n)"]
    vectors += [f"v(xmacro.wl{row})" for row in range(plan.ROWS)]
    vectors += [f"v({plan.cell_node(column, row)})" for column, row in plan.real_cells(full=True)]
    vectors += [f"i(v{branch})" for branch in ("array", "sense", "write", "decode", "logic")]
    return save_lines(vectors)


def write(name, title, lines, stop):
    length = f"{stop:.1f} ns" if stop < 1e6 else f"{stop / 1e6:g} ms"
    text = [f"* {title}", "* Generated by benches/stimulus.py from benches/schedule.py; edit those, not this file.",
            f"* The deck runs to {length}.", ""] + lines + [""]
    (HERE / name).write_text("\n".join(text))
    print(f"wrote benches/{name}")


def pin_sources():
    """Each input pin straight from an ideal source, which the pin capacitance bench reads the charge of."""
    lines = ["* every input pin from an ideal source, each rising and falling in a slot of its own"]
    for pin, changes in plan.pin_changes():
        lines.append(f"vp_{pin} {pin} 0 {pwl(changes)}")
    return lines


def pin_saves():
    vectors = ["v(vdd_nominal)"]
    for pin in plan.pin_order():
        vectors += [f"v({pin})", f"i(vp_{pin})"]
    return save_lines(vectors)


def main():
    accesses = plan.ACCESSES
    write("top_stimulus.sp", "Top bench stimulus",
          input_sources(accesses, 0, True) + macro_preload(accesses) + macro_saves(with_inputs=True),
          plan.stop_ns(len(accesses), 0))
    ripple = plan.RIPPLE_ACCESSES
    write("ripple_stimulus.sp", "Ripple bench stimulus, one idle clock after each access",
          input_sources(ripple, 1, True) + macro_preload(ripple) + macro_saves(with_inputs=True),
          plan.stop_ns(len(ripple), 1))
    macro = plan.MACRO_ACCESSES
    write("macro_stimulus.sp", "Full macro bench stimulus",
          input_sources(macro, 0, True) + macro_preload(macro, full=True) + macro_saves(full=True),
          plan.stop_ns(len(macro), 0))
    write("column_stimulus.sp", "Column bench stimulus",
          input_sources(plan.COLUMN_ACCESSES, 0, False) + column_preload() + column_saves(),
          plan.stop_ns(len(plan.COLUMN_ACCESSES), 0))
    write("standby_stimulus.sp", "Standby bench stimulus",
          standby_sources() + standby_preload() + standby_saves(), plan.STANDBY_WINDOW_NS[1])
    write("pin_stimulus.sp", "Pin capacitance bench stimulus", pin_sources() + pin_saves(), plan.pin_stop_ns())
    return 0


if __name__ == "__main__":
    sys.exit(main())
