#!/usr/bin/env python3
"""Read butterfly plot for the datasheet"""

import argparse
import datetime
import math
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from plotting import save_figure  # noqa: E402
from matplotlib.patches import Rectangle  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
RUN = ROOT / "build" / "signoff" / "walspar.sim.snm" / "spec" / "snm" / "tt"
OUTPUT = ROOT / "doc" / "read_butterfly.png"
COMMAND = "signoff sim signoff/walspar.toml snm --corner tt --samples 0"
ROOT2 = math.sqrt(2.0)


class PlotError(Exception):
    pass


def read_curve(path, driven):
    """Forced and driven voltages of one half-cell sweep written by wrdata."""
    if not path.is_file():
        raise PlotError(f"{path} does not exist, run {COMMAND} first")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3 or lines[0] != ["v-sweep", driven]:
        raise PlotError(f"{path} does not hold the columns v-sweep and {driven}")
    try:
        forced = [float(fields[0]) for fields in lines[1:]]
        output = [float(fields[1]) for fields in lines[1:]]
    except (ValueError, IndexError):
        raise PlotError(f"{path} holds a line that is not two numbers") from None
    return forced, output


def printed_margin(folder):
    """read_snm_mv as the bench's measurement printed it."""
    path = folder / "post.log"
    if not path.is_file():
        raise PlotError(f"{path} does not exist")
    match = re.search(r"^read_snm_mv = ([-+0-9.eE]+)$", path.read_text(), re.MULTILINE)
    if not match:
        raise PlotError(f"{path} prints no read_snm_mv")
    return float(match.group(1))


def run_conditions(folder):
    """Corner line of the deck, which must load no mismatch section."""
    path = folder / "run.sp"
    if not path.is_file():
        raise PlotError(f"{path} does not exist")
    text = path.read_text()
    if "_mismatch" in text:
        raise PlotError(f"{path} loads a mismatch section, the plot needs the run with --samples 0")
    match = re.search(r"^\* run at (.+)$", text, re.MULTILINE)
    if not match:
        raise PlotError(f"{path} names no corner")
    return match.group(1)


def rotate(points):
    """Points (QB, Q) turned by 45 degrees, as (u, w) sorted by u."""
    return sorted(((q - qb) / ROOT2, (q + qb) / ROOT2) for qb, q in points)


def interpolate(points, u):
    for (u0, w0), (u1, w1) in zip(points, points[1:]):
        if u0 <= u <= u1:
            return w0 if u1 == u0 else w0 + (w1 - w0) * (u - u0) / (u1 - u0)
    raise PlotError(f"u = {u} lies outside a curve")


def largest_squares(upper, lower):
    """Lower-left corner and side of the largest square in each lobe, in volts.

    Along a 45-degree line the gap between the two curves is the diagonal of
    the square whose opposite corners touch them.
    """
    first, second = rotate(upper), rotate(lower)
    low = max(first[0][0], second[0][0])
    high = min(first[-1][0], second[-1][0])
    grid = sorted({u for u, _ in first + second if low <= u <= high})
    gaps = [(interpolate(first, u) - interpolate(second, u), u) for u in grid]

    squares = []
    for sign in (1, -1):
        gap, u = max((sign * gap, u) for gap, u in gaps)
        if gap <= 0:
            raise PlotError("a lobe of the butterfly is closed")
        w = min(interpolate(first, u), interpolate(second, u))
        corner = ((w - u) / ROOT2, (w + u) / ROOT2)
        squares.append((corner, gap / ROOT2))
    return squares


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", type=Path, default=RUN, help="run folder of the nominal snm bench")
    parser.add_argument("--output", type=Path, default=OUTPUT)
    arguments = parser.parse_args()
    folder = arguments.run

    try:
        # Read the two half-cell curves and the printed margin
        print(f"reading the butterfly from {folder}")
        forced_qb, q = read_curve(folder / "butterfly_q.txt", "v(xcell.q)")
        forced_q, qb = read_curve(folder / "butterfly_qb.txt", "v(xcell.qb)")
        margin = printed_margin(folder)
        conditions = run_conditions(folder)
        when = datetime.date.fromtimestamp((folder / "run.log").stat().st_mtime).isoformat()

        # Find the largest square in each lobe
        upper = list(zip(forced_qb, q))
        lower = list(zip(qb, forced_q))
        squares = largest_squares(upper, lower)
    except (PlotError, OSError) as problem:
        print(f"plot_butterfly: {problem}", file=sys.stderr)
        return 1
    for name, (_, side) in zip(("Q high", "Q low"), squares):
        print(f"lobe {name}: square side {side * 1000:.1f} mV")

    # Draw the curves and the squares
    figure, axes = plt.subplots(figsize=(5.2, 5.4), dpi=100)
    axes.plot(forced_qb, q, color="tab:blue", label="Q against forced QB")
    axes.plot(qb, forced_q, color="tab:red", label="QB against forced Q")
    for name, ((x, y), side) in zip(("Q high", "Q low"), squares):
        axes.add_patch(Rectangle((x, y), side, side, fill=False, color="black", linewidth=1))
        axes.text(x + side / 2, y + side / 2, f"{name}\n{side * 1000:.1f} mV", fontsize=7,
                  ha="center", va="center")
    supply = max(q + qb)
    axes.set_xlim(0, supply)
    axes.set_ylim(0, supply)
    axes.set_aspect("equal")
    axes.set_xlabel("QB (V)")
    axes.set_ylabel("Q (V)")
    axes.set_title(f"Read butterfly, nominal bitcell, {conditions}\nread_snm_mv = {margin:.1f} mV", fontsize=10)
    axes.grid(True, linewidth=0.4)
    axes.legend(fontsize=7, loc="lower left")
    save_figure(figure, arguments.output, f"{COMMAND}, {when}")
    print(f"wrote {arguments.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
