#!/usr/bin/env python3
"""Walspar sequencer flow figures"""

import argparse
import importlib.util
import math
import re
import sys
from pathlib import Path

VIOLATIONS = re.compile(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.\s*$")
ROUTE_DONE = re.compile(r"^\[INFO DRT-0198\] Complete detail routing\.\s*$")
WORST_SLACK = re.compile(r"^worst slack (max|min) (\S+)\s*$")
SETUP_FINDING = re.compile(r"^Warning: There (is|are) ")
NUMBER = re.compile(r"^[-+]?\d+(\.\d+)?([eE][-+]?\d+)?$")
LIBERTY_TOKEN = re.compile(r'\s+|\\\n|/\*.*?\*/|"(?:[^"\\]|\\.)*"|[{}();:,]|[^\s{}();:,"]+', re.S)
SEQUENTIAL_GROUPS = {"ff", "latch", "ff_bank", "latch_bank", "statetable"}
# Names that OpenROAD gives the cells that its repair steps and tree insert
FLOW_CELL_NAME = re.compile(
    r"^(hold|rebuffer|split|wire|max_length|load_slew|fanout|place|clone|buffer|output|clkbuf|clkload)_?\d")
DELAY_CELL = re.compile(r"^sg13g2_dlygate")
DRIVEN_PORTS = ("a", "wle", "sae", "pre_n", "wde")
PERIOD = re.compile(r"^period (\S+)\s*$")
PORT_CHECK = re.compile(r"^port (\S+) (setup|hold|recovery|removal) (\S+) (\S+)\s*$")
# The checks of each input group, the late one first, and its width
INPUT_CHECKS = {
    "ce": ("setup", "hold"),
    "we": ("setup", "hold"),
    "addr": ("setup", "hold"),
    "din": ("setup", "hold"),
    "rst_n": ("recovery", "removal"),
}
INPUT_WIDTHS = {"ce": 1, "we": 1, "addr": 5, "din": 16, "rst_n": 1}


class ReportError(Exception):
    pass


def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"missing {path}")
    text = path.read_text(errors="replace")
    if not text.strip():
        raise ReportError(f"{path} is empty")
    return text


def route_violations(log_text, drc_text=None):
    """Violations left by the detailed router, from its last iteration."""
    counts = []
    done = False
    for line in log_text.splitlines():
        match = VIOLATIONS.match(line)
        if match:
            if done:
                raise ReportError("violation count after the end of detailed routing")
            counts.append(int(match.group(1)))
        elif "Number of violations" in line:
            raise ReportError(f"unparsed violation line: {line.strip()}")
        elif ROUTE_DONE.match(line):
            done = True
    if not counts:
        raise ReportError("the route log gives no violation count")
    if not done:
        raise ReportError("the route log does not reach the end of detailed routing")
    count = counts[-1]

    # Check the router's own report against the log
    if drc_text is not None:
        listed = sum(1 for line in drc_text.splitlines() if line.startswith("violation type:"))
        if listed != count:
            raise ReportError(f"the DRC report lists {listed} violations, the route log {count}")
    return count


def worst_slacks(text):
    """Worst setup and hold slack in ns from one corner's timing log."""
    found = {}
    for line in text.splitlines():
        if SETUP_FINDING.match(line):
            raise ReportError(f"incomplete constraints: {line.strip()}")
        if line.startswith("Error"):
            raise ReportError(f"timing error: {line.strip()}")
        match = WORST_SLACK.match(line)
        if match:
            side, value = match.groups()
            if side in found:
                raise ReportError(f"two worst {side} slacks")
            if not NUMBER.match(value):
                raise ReportError(f"unparsed slack: {line.strip()}")
            slack = float(value)
            # OpenSTA gives about 1e30 where no path was timed
            if not math.isfinite(slack) or abs(slack) > 1e6:
                raise ReportError(f"no path timed for worst {side} slack")
            found[side] = slack
        elif line.startswith("worst slack"):
            raise ReportError(f"unparsed slack: {line.strip()}")
    for side in ("max", "min"):
        if side not in found:
            raise ReportError(f"no worst {side} slack")
    return found["max"], found["min"]


def port_times(text):
    """Setup and hold (recovery and removal) times in ns of each input group against the clk port.

    The log gives each input bit's worst late and early slack with its delay
    at 0 from the clk port. With a delay d the late slack is s - d and the
    early one h + d, so the input must settle period - s before the edge and
    stay -h after it. The worst bit of each group counts.
    """
    period = None
    slacks = {}
    for line in text.splitlines():
        if line.startswith("Error"):
            raise ReportError(f"timing error: {line.strip()}")
        match = PERIOD.match(line)
        if match:
            if period is not None:
                raise ReportError("two clock periods")
            if not NUMBER.match(match.group(1)) or float(match.group(1)) <= 0:
                raise ReportError(f"unparsed period: {line.strip()}")
            period = float(match.group(1))
            continue
        if line.startswith("period"):
            raise ReportError(f"unparsed period: {line.strip()}")
        if not line.startswith("port"):
            continue
        match = PORT_CHECK.match(line)
        if not match or not NUMBER.match(match.group(3)):
            raise ReportError(f"unparsed port check: {line.strip()}")
        port, role, value, _ = match.groups()
        group = re.sub(r"\[\d+\]$", "", port)
        if group not in INPUT_CHECKS or role not in INPUT_CHECKS[group]:
            raise ReportError(f"unexpected {role} check from {port}")
        side = INPUT_CHECKS[group].index(role)
        if (port, side) in slacks:
            raise ReportError(f"two {role} checks from {port}")
        slacks[(port, side)] = (group, float(value))
    if period is None:
        raise ReportError("no clock period")
    times = {}
    for group, roles in INPUT_CHECKS.items():
        for side, role in enumerate(roles):
            found = [slack for (port, check), (name, slack) in slacks.items() if name == group and check == side]
            if not found:
                raise ReportError(f"no {role} check from {group}")
            worst = min(found)
            times[(group, role)] = period - worst if side == 0 else -worst
    ports = {port for port, _ in slacks}
    for port in ports:
        if (port, 0) not in slacks or (port, 1) not in slacks:
            raise ReportError(f"{port} lacks its late or early check")
    for group, width in INPUT_WIDTHS.items():
        count = len({port for port, _ in slacks if slacks[(port, 0)][0] == group})
        if count != width:
            raise ReportError(f"{group} has checks on {count} bits, not {width}")
    return times


def load_netlist_parser():
    path = Path(__file__).resolve().parent.parent / "scripts" / "netlist_to_spice.py"
    specification = importlib.util.spec_from_file_location("netlist_to_spice", path)
    module = importlib.util.module_from_spec(specification)
    specification.loader.exec_module(module)
    return module


class LibertyCell:
    def __init__(self, name):
        self.name = name
        self.directions = {}
        self.clocks = set()
        self.sequential = False
        self.clock_gate = False


def liberty_tokens(text):
    tokens = []
    position = 0
    while position < len(text):
        match = LIBERTY_TOKEN.match(text, position)
        if not match:
            raise ReportError(f"Liberty: cannot read '{text[position:position + 40].strip()}'")
        word = match.group(0)
        position = match.end()
        if word[0].isspace() or word.startswith("/*") or word == "\\\n":
            continue
        tokens.append(word)
    return tokens


def liberty_groups(tokens):
    """Nested (kind, arguments, attributes, groups) from Liberty tokens."""
    root = ("", [], {}, [])
    stack = [root]
    index = 0
    count = len(tokens)
    while index < count:
        word = tokens[index]
        if word == "}":
            if len(stack) == 1:
                raise ReportError("Liberty: '}' without a group")
            stack.pop()
            index += 1
            continue
        if word in "{();:,":
            raise ReportError(f"Liberty: unexpected '{word}'")
        if index + 1 >= count:
            raise ReportError("Liberty: unexpected end")
        following = tokens[index + 1]
        if following == ":":
            end = index + 2
            while end < count and tokens[end] not in (";", "}", "{"):
                end += 1
            if end >= count or tokens[end] != ";" or end == index + 2:
                raise ReportError(f"Liberty: attribute {word} has no value")
            stack[-1][2][word] = " ".join(tokens[index + 2:end]).strip('"')
            index = end + 1
        elif following == "(":
            end = index + 2
            while end < count and tokens[end] != ")":
                end += 1
            if end >= count:
                raise ReportError(f"Liberty: {word} ( is not closed")
            arguments = [item.strip('"') for item in tokens[index + 2:end] if item != ","]
            index = end + 1
            if index < count and tokens[index] == "{":
                group = (word, arguments, {}, [])
                stack[-1][3].append(group)
                stack.append(group)
                index += 1
            elif index < count and tokens[index] == ";":
                index += 1
            else:
                raise ReportError(f"Liberty: {word} ( ) is followed by '{tokens[index] if index < count else 'the end'}'")
        else:
            raise ReportError(f"Liberty: cannot read '{word} {following}'")
    if len(stack) != 1:
        raise ReportError("Liberty: a group is not closed")
    return root


def read_liberty(text):
    """Pin directions, clock pins and kind of every cell in a Liberty library."""
    root = liberty_groups(liberty_tokens(text))
    libraries = [group for group in root[3] if group[0] == "library"]
    if len(libraries) != 1:
        raise ReportError("Liberty: expected one library group")
    cells = {}
    for kind, arguments, attributes, groups in libraries[0][3]:
        if kind != "cell":
            continue
        if len(arguments) != 1:
            raise ReportError("Liberty: a cell group needs one name")
        cell = LibertyCell(arguments[0])
        cell.clock_gate = "clock_gating_integrated_cell" in attributes
        cell.sequential = cell.clock_gate
        for inner_kind, inner_arguments, inner_attributes, _ in groups:
            if inner_kind in SEQUENTIAL_GROUPS:
                cell.sequential = True
            if inner_kind != "pin":
                continue
            direction = inner_attributes.get("direction")
            if direction is None:
                raise ReportError(f"Liberty: pin {inner_arguments} of {cell.name} has no direction")
            for pin in inner_arguments:
                cell.directions[pin] = direction
                if inner_attributes.get("clock") == "true":
                    cell.clocks.add(pin)
        cells[cell.name] = cell
    if not cells:
        raise ReportError("Liberty: no cells")
    return cells


def driver_path_cells(netlist_text, cells, ports=DRIVEN_PORTS, top=None):
    """Flow-added cells on the paths that launch the named output ports.

    Each port bit is traced back through combinational cells to registers,
    latches, clock gates and input ports. A cell counts where a register,
    latch or clock gate reaches it, so the static repair code's buffers from
    its input ports are left out. Nets of the clock tree end this trace.

    The clock of every register that the trace reaches (for the array lines
    the address, phase and write_access flip-flops) is then traced back from
    its clock pin to the input port: through clock gates by their clock pin
    alone, and through any other cell by all its inputs. Every flow-added
    cell on that path counts. The cells that the RTL instantiates there, the
    clock gates, are allowed, and so is the clock tree on any clock that
    reaches none of these registers, such as the data clock, whose registers
    drive d alone. A clock pin that is not connected, or whose path reaches
    no input port or register, fails.

    Delay cells count under any name, the other cells by the names that the
    flow gives its buffers.
    """
    parser = load_netlist_parser()
    try:
        module = parser.top_module(parser.Parser(parser.tokenize(netlist_text)).modules(), top)

        # Join nets across assigns
        nets = parser.Nets()
        for target, source, line in module.assigns:
            target_bits = parser.bits(module, target)
            source_bits = parser.bits(module, source)
            if len(target_bits) != len(source_bits):
                raise ReportError(f"line {line}: assign joins {len(target_bits)} bits to {len(source_bits)}")
            for first, second in zip(target_bits, source_bits):
                nets.join(first, second)

        # Find each net's driver and each instance's inputs
        drivers = {}
        inputs_of = {}
        sequential = {}
        gates = set()
        clocks_of = {}
        clock_nets = set()
        for name, direction in module.directions.items():
            if direction == "input":
                for bit, _ in parser.port_bits(module, name):
                    drivers[nets.find(bit)] = ("port", name)
        for cell_name, name, connections, line in module.instances:
            if cell_name not in cells:
                raise ReportError(f"line {line}: cell {cell_name} of {name} is not in the Liberty library")
            cell = cells[cell_name]
            sequential[name] = cell.sequential
            inputs_of[name] = (cell_name, [])
            clocks_of[name] = []
            if cell.clock_gate:
                gates.add(name)
            for pin, reference in connections.items():
                if pin not in cell.directions:
                    raise ReportError(f"line {line}: {cell_name} has no pin {pin}")
                if reference is None:
                    continue
                pin_bits = parser.bits(module, reference)
                if len(pin_bits) != 1:
                    raise ReportError(f"line {line}: pin {pin} of {name} is connected to {len(pin_bits)} bits")
                net = nets.find(pin_bits[0])
                if cell.directions[pin] == "output":
                    if net in drivers:
                        raise ReportError(f"line {line}: {name} drives a net that already has a driver")
                    drivers[net] = ("instance", name)
                else:
                    inputs_of[name][1].append(net)
                    if cell.sequential and pin in cell.clocks:
                        clock_nets.add(net)
                        clocks_of[name].append(net)
    except parser.NetlistError as error:
        raise ReportError(f"netlist: {error}") from error

    # Mark the clock tree back from every clock pin
    pending = list(clock_nets)
    while pending:
        net = pending.pop()
        kind, name = drivers.get(net, ("none", None))
        if kind != "instance" or sequential[name]:
            continue
        for upstream in inputs_of[name][1]:
            if upstream not in clock_nets:
                clock_nets.add(upstream)
                pending.append(upstream)

    # Find the nets that a register, latch or clock gate launches
    launched = {}
    active = set()

    def from_register(net):
        if net in launched:
            return launched[net]
        if net in active:
            raise ReportError(f"combinational loop through net {parser.spice_name(str(net[0]))}")
        kind, name = drivers.get(net, ("none", None))
        if net in clock_nets or kind != "instance":
            result = False
        elif sequential[name]:
            result = True
        else:
            active.add(net)
            result = any([from_register(upstream) for upstream in inputs_of[name][1]])
            active.discard(net)
        launched[net] = result
        return result

    # Trace each port back
    found = set()
    seen = set()
    launchers = set()
    for port in ports:
        if module.directions.get(port) != "output":
            raise ReportError(f"{port} is not an output of {top}")
        pending = [nets.find(bit) for bit, _ in parser.port_bits(module, port)]
        while pending:
            net = pending.pop()
            if net in seen or net in clock_nets:
                continue
            seen.add(net)
            if net not in drivers:
                raise ReportError(f"net {parser.spice_name(str(net[0]))} on the fan-in of {port} has no driver")
            kind, name = drivers[net]
            if kind == "port":
                continue
            if sequential[name]:
                launchers.add(name)
                continue
            cell_name, upstream = inputs_of[name]
            if (DELAY_CELL.match(cell_name) or FLOW_CELL_NAME.match(name)) and from_register(net):
                found.add(name)
            pending.extend(upstream)

    # Trace the clock of each register that launches a port back to the input port
    for register in sorted(launchers):
        if not clocks_of[register]:
            raise ReportError(f"{register} on the ports' paths has no clock")
        pending = list(clocks_of[register])
        traced = set()
        reached = False
        while pending:
            net = pending.pop()
            if net in traced:
                continue
            traced.add(net)
            if net not in drivers:
                raise ReportError(f"net {parser.spice_name(str(net[0]))} on the clock of {register} has no driver")
            kind, name = drivers[net]
            if kind == "port":
                reached = True
                continue
            if name in gates:
                pending.extend(clocks_of[name])
                continue
            if sequential[name]:
                reached = True
                continue
            cell_name, upstream = inputs_of[name]
            if DELAY_CELL.match(cell_name) or FLOW_CELL_NAME.match(name):
                found.add(name)
            pending.extend(upstream)
        if not reached:
            raise ReportError(f"the clock of {register} reaches no input port or register")
    return sorted(found)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--route-log", required=True)
    parser.add_argument("--drc-report")
    parser.add_argument("--slow", required=True, help="timing log at the slow corner")
    parser.add_argument("--fast", required=True, help="timing log at the fast corner")
    parser.add_argument("--ports-slow", required=True, help="input timing log at the slow corner")
    parser.add_argument("--ports-fast", required=True, help="input timing log at the fast corner")
    parser.add_argument("--netlist", required=True, help="the flow's final netlist")
    parser.add_argument("--liberty", required=True, help="a Liberty library of the netlist's cells")
    args = parser.parse_args(argv)

    try:
        drc_text = None
        if args.drc_report is not None:
            path = Path(args.drc_report)
            if not path.is_file():
                raise ReportError(f"missing {path}")
            drc_text = path.read_text(errors="replace")
        violations = route_violations(read_text(args.route_log), drc_text)
        slow = worst_slacks(read_text(args.slow))
        fast = worst_slacks(read_text(args.fast))
        inputs = {"slow": port_times(read_text(args.ports_slow)), "fast": port_times(read_text(args.ports_fast))}
        added = driver_path_cells(read_text(args.netlist), read_liberty(read_text(args.liberty)))
    except ReportError as error:
        print(f"flow report: {error}", file=sys.stderr)
        return 1

    print(f"violations = {violations}")
    print(f"setup_slack_slow_ns = {slow[0]:.4f}")
    print(f"hold_slack_slow_ns = {slow[1]:.4f}")
    print(f"setup_slack_fast_ns = {fast[0]:.4f}")
    print(f"hold_slack_fast_ns = {fast[1]:.4f}")
    print(f"driver_path_cells = {len(added)}")
    for corner, times in inputs.items():
        for (group, role), value in times.items():
            print(f"{group}_{role}_{corner}_ns = {value:.4f}")
    if added:
        print(f"flow report: flow cells on the array drivers' paths or their registers' clocks: {' '.join(added)}",
              file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
