#!/usr/bin/env python3
"""Walspar sequencer flow figures"""

import argparse
import math
import re
import sys
from pathlib import Path

VIOLATIONS = re.compile(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.\s*$")
ROUTE_DONE = re.compile(r"^\[INFO DRT-0198\] Complete detail routing\.\s*$")
WORST_SLACK = re.compile(r"^worst slack (max|min) (\S+)\s*$")
SETUP_FINDING = re.compile(r"^Warning: There (is|are) ")
NUMBER = re.compile(r"^[-+]?\d+(\.\d+)?([eE][-+]?\d+)?$")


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


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--route-log", required=True)
    parser.add_argument("--drc-report")
    parser.add_argument("--slow", required=True, help="timing log at the slow corner")
    parser.add_argument("--fast", required=True, help="timing log at the fast corner")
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
    except ReportError as error:
        print(f"flow report: {error}", file=sys.stderr)
        return 1

    print(f"violations = {violations}")
    print(f"setup_slack_slow_ns = {slow[0]:.4f}")
    print(f"hold_slack_slow_ns = {slow[1]:.4f}")
    print(f"setup_slack_fast_ns = {fast[0]:.4f}")
    print(f"hold_slack_fast_ns = {fast[1]:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
