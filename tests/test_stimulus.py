"""Bench input timing"""
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import schedule as plan  # noqa: E402
import stimulus  # noqa: E402

POINT = re.compile(r"([0-9.]+)n? \{vdd\*([01])\}")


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
