"""Bench input timing, and the states and vectors that the stimulus gives the sense amplifier"""
import pathlib
import re
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import schedule as plan  # noqa: E402
import stimulus  # noqa: E402

POINT = re.compile(r"([0-9.]+)n? \{vdd\*([01])\}")
SENSE_NETLIST = ROOT / "build" / "cells" / "sense_amplifier.spice"
INITIAL = re.compile(r"v\((\S+?)\)=(\S+)")


def levels(lines, pin):
    """(time in ns, level) at each end of a PWL source's ramps."""
    source = next(line for line in lines if line.startswith(f"vs_{pin} "))
    return [(float(time), int(level)) for time, level in POINT.findall(source)]


def level_at(points, time):
    level = points[0][1]
    for when, new in points:
        if when <= time:
            level = new
    return level


def changes(points):
    return [when for (_, before), (when, after) in zip(points, points[1:]) if before != after]


def test_every_request_is_valid_from_setup_to_hold():
    lines = stimulus.input_sources(plan.ACCESSES, 0, True)
    edges = [plan.edge_ns(edge) for edge in plan.access_edges(len(plan.ACCESSES), 0)]
    for (kind, row, value), edge in zip(plan.ACCESSES, edges):
        for time in (edge - plan.INPUT_SETUP_NS + stimulus.EDGE_NS, edge + plan.INPUT_HOLD_NS - stimulus.EDGE_NS / 2):
            assert level_at(levels(lines, "ce"), time) == 1
            assert level_at(levels(lines, "we"), time) == (kind == "write")
            for index in range(5):
                assert level_at(levels(lines, f"addr{index}"), time) == (row >> index) & 1
            word = value if kind == "write" else value ^ plan.MASK
            assert level_at(levels(lines, "din3"), time) == plan.bit(word, 3)


def test_ce_falls_at_the_hold_limit_and_rises_at_the_setup_limit():
    lines = stimulus.input_sources(plan.ACCESSES, 0, True)
    first = plan.edge_ns(plan.access_edges(1, 0)[0])
    times = changes(levels(lines, "ce"))
    assert abs(times[0] - stimulus.EDGE_NS / 2 - (first - plan.INPUT_SETUP_NS)) < 1e-6
    assert abs(times[1] - stimulus.EDGE_NS / 2 - (first + plan.INPUT_HOLD_NS)) < 1e-6


def test_inputs_change_once_between_requests_and_meet_both_limits():
    lines = stimulus.input_sources(plan.ACCESSES, 0, True)
    edges = [plan.edge_ns(edge) for edge in plan.access_edges(len(plan.ACCESSES), 0)]
    setup_ends = {round(edge - plan.INPUT_SETUP_NS + stimulus.EDGE_NS / 2, 3) for edge in edges}
    hold_ends = {round(edge + plan.INPUT_HOLD_NS + stimulus.EDGE_NS / 2, 3) for edge in edges}
    for pin in ["we", "din0", "din1", "addr0", "addr1"]:
        times = [round(time, 3) for time in changes(levels(lines, pin))]
        assert set(times) <= setup_ends | hold_ends
        for start, stop in zip(edges, edges[1:]):
            assert len([time for time in times if start < time <= stop]) <= 1
    for pin in ["din0", "din1", "addr0"]:
        times = {round(time, 3) for time in changes(levels(lines, pin))}
        assert times & hold_ends and times & setup_ends


def joined_lines(text):
    """Netlist lines with their continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def test_column_bench_times_the_latch_at_the_spare_q():
    """The latch line ends on the net that the column bench ties to the spare column's Q port."""
    ports = next(line.split()[2:] for line in joined_lines((ROOT / "spice" / "column_slice.sp").read_text())
                 if line.startswith(".subckt column_slice "))
    spare = next(line.split()[1:-1] for line in joined_lines((ROOT / "benches" / "column_circuit.sp").read_text())
                 if line.startswith("xspare "))
    assert len(spare) == len(ports)
    assert spare[ports.index("Q")] == plan.SPARE_LATCH
    assert any(f"v({plan.SPARE_LATCH})" in line.split() for line in stimulus.column_saves())


def sense_devices():
    """(drain, gate, source, kind) of each transistor of the sense amplifier's schematic netlist."""
    if not SENSE_NETLIST.is_file():
        pytest.skip(f"{SENSE_NETLIST} is not built: run make cells")
    devices = []
    for line in joined_lines(SENSE_NETLIST.read_text()):
        words = line.split()
        if words and words[0].upper().startswith("XM"):
            drain, gate, source = (word.upper() for word in words[1:4])
            devices.append((drain, gate, source, "p" if "pmos" in words[5] else "n"))
    return devices


@pytest.mark.parametrize("held", [0, 1])
def test_latch_initial_state_is_one_the_latch_holds(held):
    """Every node that the stimulus sets is a net of the sense amplifier, no device that the state turns
    on joins two levels, and each set node is held at its level by a device the state turns on."""
    prefix = plan.spare_node("xsense.")
    output = plan.SPARE_LATCH
    state = {"VDD": 1, "VSS": 0, "SAE": 0}
    for line in stimulus.latch_state(prefix, output, held):
        for node, value in INITIAL.findall(line):
            assert node == output or node.startswith(prefix)
            level = eval(value.strip("{}").replace("vdd", "1"))  # noqa: S307
            state["Q" if node == output else node[len(prefix):].upper()] = level
    devices = sense_devices()
    nets = {net for drain, gate, source, _ in devices for net in (drain, gate, source)}
    assert set(state) - {"SAE"} <= nets
    set_nodes = set(state) - {"VDD", "VSS", "SAE"}
    assert {"Q", "HOLD_N"} <= set_nodes and state["Q"] == held and state["HOLD_N"] == 1 - held
    held_by = {node: False for node in set_nodes}
    for drain, gate, source, kind in devices:
        if gate not in state or state[gate] != (1 if kind == "n" else 0):
            continue
        if drain in state and source in state:
            assert state[drain] == state[source], f"{drain} and {source} fight through a device gated by {gate}"
        for node, other in ((drain, source), (source, drain)):
            if node in held_by and other in ("VDD", "VSS"):
                held_by[node] = True
    assert all(held_by.values()), f"floating at the start: {[node for node, held in held_by.items() if not held]}"


# Bench drivers matched to the clk pin

def driver_lines(lines, pin):
    return [line.split() for line in lines if line.split()[0] in (f"vs_{pin}", f"rs_{pin}", f"cpad_{pin}")]


def farads(text):
    assert text.endswith("f")
    return float(text[:-1])


def test_every_pin_has_the_same_driver_and_the_timed_pins_the_clk_pins_load():
    lines = stimulus.input_sources(plan.ACCESSES, 0, True)
    measured = stimulus.pin_capacitance()
    for pin in ("clk", *stimulus.TIMED_PINS, "repair0"):
        words = driver_lines(lines, pin)
        assert [word[0] for word in words][:2] == [f"vs_{pin}", f"rs_{pin}"]
        source, resistor = words[0], words[1]
        assert source[1:3] == [f"s_{pin}", "0"]
        assert resistor[1:] == [f"s_{pin}", pin, str(stimulus.DRIVER_OHMS)]
    for pin in stimulus.TIMED_PINS:
        pad = next(words for words in driver_lines(lines, pin) if words[0] == f"cpad_{pin}")
        assert pad[1:3] == [pin, "0"]
        assert measured[pin] + farads(pad[3]) == pytest.approx(measured["clk"], abs=0.051)
    assert not [line for line in lines if line.startswith(("cpad_clk", "cpad_repair"))]
    assert not [line for line in lines if line.startswith("x")]


def test_pads_follow_the_pin_capacitance_table(tmp_path):
    path = tmp_path / "pins.csv"
    rows = ["# run: test", "bench,corner,at,sample,figure,value"]
    values = {"clk": 30.0, **{pin: 10.0 for pin in stimulus.TIMED_PINS}, "ce": 12.34}
    rows += [f"pins,tt,,,{pin}_ff,{value}" for pin, value in values.items()]
    rows += [f"pins,slow,,,{pin}_ff,1.0" for pin in values]
    path.write_text("\n".join(rows) + "\n")
    padded = stimulus.pads(stimulus.pin_capacitance(path, "tt"))
    assert padded["ce"] == pytest.approx(17.7)
    assert padded["din15"] == pytest.approx(20.0)
    assert padded["rst_n"] == pytest.approx(20.0)


@pytest.mark.parametrize("change", ["missing file", "no run", "missing pin", "garbled value", "pin above clk"])
def test_pads_refuse_a_broken_table(tmp_path, change):
    path = tmp_path / "pins.csv"
    values = {"clk": "30.0", **{pin: "10.0" for pin in stimulus.TIMED_PINS}}
    if change == "missing pin":
        del values["addr3"]
    if change == "garbled value":
        values["we"] = "x"
    if change == "pin above clk":
        values["din2"] = "31.0"
    rows = [] if change == "no run" else ["# run: test"]
    rows += ["bench,corner,at,sample,figure,value"] + [f"pins,tt,,,{pin}_ff,{value}" for pin, value in values.items()]
    if change != "missing file":
        path.write_text("\n".join(rows) + "\n")
    with pytest.raises(stimulus.StimulusError):
        stimulus.pads(stimulus.pin_capacitance(path, "tt"))


# Names of the column bench's slice

def test_column_initial_states_use_schematic_names_that_flatten_to_the_extracted_ones():
    lines = [line for line in stimulus.column_preload() if line.startswith(".ic")]
    nodes = [node for line in lines for node in re.findall(r"v\(([^)]+)\)", line)]
    assert len(nodes) == 2 * plan.ROWS + 6
    for node in nodes:
        if node.startswith(plan.SPARE_SLICE + "."):
            assert node.count(".") == 2
            assert plan.extracted_name(node).count(".") == 1
        elif node == plan.SPARE_LATCH:
            assert plan.extracted_name(node) == node
        else:
            assert node.startswith(plan.SPARE_SLICE + "_upper.xcell")
    assert f"{plan.SPARE_SLICE}.xcell{plan.ROW_A}.q" in nodes
    assert plan.extracted_name(f"{plan.SPARE_SLICE}.xcell{plan.ROW_A}.q") == f"xspare.xcell{plan.ROW_A}_q"
    assert "xspare_upper.xcell20.q" in nodes


def test_column_bench_instantiates_the_slice_it_names():
    text = (ROOT / "benches" / "column_circuit.sp").read_text().replace("\n+", " ")
    slices = [line.split() for line in text.splitlines() if line.split() and line.split()[-1] == "column_slice"]
    assert [words[0] for words in slices] == [plan.SPARE_SLICE]
    upper = [line.split() for line in text.splitlines() if line.split() and line.split()[-1] == "column_upper"]
    assert [words[0] for words in upper] == [plan.SPARE_SLICE + "_upper"]


# Pin capacitance bench

def test_each_pin_moves_only_in_its_own_slot():
    lines = stimulus.pin_sources()
    release, pulses = plan.pin_release()
    slots = {pin: (rise, fall) for pin, rise, fall in plan.pin_edges()}
    assert len(slots) == sum(len(pins) for pins in plan.PIN_GROUPS.values())
    starts = sorted(rise for rise, _ in slots.values())
    assert all(later - earlier >= plan.PIN_SLOT_NS for earlier, later in zip(starts, starts[1:]))
    for pin, (rise, fall) in slots.items():
        source = next(line for line in lines if line.startswith(f"vp_{pin} "))
        points = [(float(time), int(level)) for time, level in POINT.findall(source)]
        moves = changes(points)
        assert rise + stimulus.EDGE_NS / 2 in [round(time, 6) for time in moves]
        assert fall + stimulus.EDGE_NS / 2 in [round(time, 6) for time in moves]
        extra = [time for time in moves if abs(time - rise - 0.05) > 1e-6 and abs(time - fall - 0.05) > 1e-6]
        if pin == "rst_n":
            assert extra == [release + stimulus.EDGE_NS / 2]
        elif pin == "clk":
            assert len(extra) == 2 * len(pulses) and max(extra) < rise
        else:
            assert extra == []
    assert slots["clk"][0] > max(fall for _, fall in pulses)
