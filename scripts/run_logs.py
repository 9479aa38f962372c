"""Figures printed by a testbench run"""
import re

LOGS = ("run.log", "command.log", "post.log")
PRINTED = re.compile(r"^\s*([a-z][a-z0-9_]*)\s*=\s*(\S.*?)\s*$")


class RunLogError(Exception):
    pass


def printed_values(folder):
    """Every "name = value" line of a run's deck or command log and its post script's log, as text by name."""
    logs = [folder / name for name in LOGS if (folder / name).is_file()]
    if not logs:
        raise RunLogError(f"{folder} holds no {', '.join(LOGS)}")
    values = {}
    for path in logs:
        for line in path.read_text(errors="replace").splitlines():
            match = PRINTED.match(line)
            if match:
                values.setdefault(match.group(1), []).append(match.group(2))
    return values
