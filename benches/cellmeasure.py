#!/usr/bin/env python3
"""Walspar cell measurements"""
import math
import os
import pathlib
import sys

ROOT2 = math.sqrt(2.0)
LEAKAGE_CELLS = ("cell_one", "cell_zero", "reference_one", "reference_zero")
LEAKAGE_RAILS = ("vcell", "vbl", "vblb")
WRITES = (("clear", -1), ("set", 1))


class MeasureError(Exception):
    pass


def read_table(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} does not exist")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise MeasureError(f"{path} holds fewer than two data rows")
    header = lines[0]
    if len(set(header)) != len(header):
        raise MeasureError(f"{path} repeats a column name")
    columns = {name: [] for name in header}
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(header):
            raise MeasureError(f"{path} line {number} has {len(fields)} fields, the header {len(header)}")
        for name, field in zip(header, fields):
            try:
                value = float(field)
            except ValueError:
                raise MeasureError(f"{path} line {number} is not numeric") from None
            if not math.isfinite(value):
                raise MeasureError(f"{path} line {number} holds {field}")
            columns[name].append(value)
    scale = columns[header[0]]
    if any(later <= earlier for earlier, later in zip(scale, scale[1:])):
        raise MeasureError(f"{path}: {header[0]} is not increasing")
    return columns


def column(table, name, path=""):
    try:
        return table[name]
    except KeyError:
        raise MeasureError(f"{path} has no column {name}") from None


# Read static noise margin

def rotated(inputs, outputs, forced_is_qb):
    """Points of a half-cell curve in the frame turned by 45 degrees, u ascending."""
    points = []
    for forced, driven in zip(inputs, outputs):
        q, qb = (driven, forced) if forced_is_qb else (forced, driven)
        points.append(((q - qb) / ROOT2, (q + qb) / ROOT2))
    steps = [later[0] - earlier[0] for earlier, later in zip(points, points[1:])]
    if forced_is_qb:
        points.reverse()
        steps = [-step for step in steps]
    if any(step <= 0 for step in steps):
        raise MeasureError("a half-cell curve is not monotonic, so it is no inverter curve")
    return points


def interpolate(points, u):
    low, high = 0, len(points) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if points[middle][0] <= u:
            low = middle
        else:
            high = middle
    (u0, w0), (u1, w1) = points[low], points[high]
    return w0 + (w1 - w0) * (u - u0) / (u1 - u0)


def butterfly_lobes(curve_q, curve_qb):
    """Sides in volts of the largest squares in the two lobes of a read butterfly.

    curve_q holds (forced QB, Q) and curve_qb holds (forced Q, QB). Along any
    45-degree line the gap between the curves is the diagonal of the square
    whose corners touch them, so each lobe's side is its largest gap over
    root 2. The first lobe holds the state with Q high, the second Q low.
    """
    for inputs, outputs in (curve_q, curve_qb):
        if len(inputs) != len(outputs) or len(inputs) < 3:
            raise MeasureError("a half-cell curve has too few points")
        if inputs[-1] < 0.95 * max(outputs) or inputs[0] > 0.05 * max(outputs):
            raise MeasureError("the forced sweep does not span the output swing")
    first = rotated(*curve_q, forced_is_qb=True)
    second = rotated(*curve_qb, forced_is_qb=False)

    # Compare the curves at every breakpoint of both inside their common span
    low = max(first[0][0], second[0][0])
    high = min(first[-1][0], second[-1][0])
    if high <= low:
        raise MeasureError("the half-cell curves do not overlap")
    grid = sorted({u for u, _ in first + second if low <= u <= high} | {low, high})
    gaps = [interpolate(first, u) - interpolate(second, u) for u in grid]
    return max(gaps) / ROOT2, max(-gap for gap in gaps) / ROOT2


def snm_figures(folder):
    folder = pathlib.Path(folder)
    curves = []
    for name, forced, driven in (("butterfly_q.txt", "v-sweep", "v(xcell.q)"),
                                 ("butterfly_qb.txt", "v-sweep", "v(xcell.qb)")):
        path = folder / name
        table = read_table(path)
        curves.append((column(table, forced, path), column(table, driven, path)))
    lobes = butterfly_lobes(*curves)
    return {"read_snm_mv": 1000.0 * min(lobes) + 0.0}


# Hold leakage

def window_mean(time, values, start):
    area = 0.0
    span = 0.0
    for index in range(1, len(time)):
        if time[index - 1] < start:
            continue
        step = time[index] - time[index - 1]
        area += (values[index] + values[index - 1]) / 2 * step
        span += step
    if span <= 0:
        raise MeasureError("no points in the averaging window")
    return area / span


def leakage_figures(folder):
    """Worse state of each cell, from the current that its VDD-level rails deliver."""
    folder = pathlib.Path(folder)
    path = folder / "leakage.txt"
    table = read_table(path)
    time = column(table, "time", path)

    # Average the second half, after the .ic release has settled
    start = time[0] + (time[-1] - time[0]) / 2
    leakage = {}
    for cell in LEAKAGE_CELLS:
        total = 0.0
        for rail in LEAKAGE_RAILS:
            total -= window_mean(time, column(table, f"i(v.xrails_{cell}.{rail})", path), start)
        if total <= 0:
            raise MeasureError(f"{cell} draws no current from its rails ({total:.3g} A)")
        leakage[cell] = total

    # Check that every cell kept the state it was given
    path = folder / "storage.txt"
    table = read_table(path)
    supply = column(table, "v(vdd_cell_one)", path)[-1]
    for cell in LEAKAGE_CELLS:
        stored = column(table, f"v(x{cell}.q)", path)[-1]
        expected = supply if cell.endswith("_one") else 0.0
        if abs(stored - expected) > 0.1 * supply:
            raise MeasureError(f"{cell} lost its state (Q = {stored:.3g} V)")

    cell = max(leakage["cell_one"], leakage["cell_zero"])
    reference = max(leakage["reference_one"], leakage["reference_zero"])
    return {
        "cell_pa": cell * 1e12,
        "reference_pa": reference * 1e12,
        "reduction_pct": 100.0 * (1.0 - cell / reference),
    }


# Write ability

def crossings(time, values, level):
    """Times at which values cross level, each with +1 for a rise and -1 for a fall."""
    found = []
    for index in range(1, len(time)):
        before, after = values[index - 1] - level, values[index] - level
        if before < 0 <= after or before >= 0 > after:
            share = before / (before - after)
            when = time[index - 1] + share * (time[index] - time[index - 1])
            found.append((when, 1 if after >= 0 else -1))
    return found


def write_figures(folder):
    """Flip time of the slower write and the count of writes that did not flip.

    The bench pulses the wordline twice: the first pulse clears the cell (Q
    falls below QB), the second sets it again. A write counts when Q and QB
    cross inside the pulse and the new state still holds when the next pulse
    starts or the run ends.
    """
    folder = pathlib.Path(folder)
    path = folder / "write.txt"
    table = read_table(path)
    time = column(table, "time", path)
    supply = sum(column(table, "v(vdd)", path)) / len(time)
    wordline = column(table, "v(wl)", path)
    difference = [q - qb for q, qb in zip(column(table, "v(xcell.q)", path), column(table, "v(xcell.qb)", path))]

    edges = crossings(time, wordline, supply / 2)
    if [direction for _, direction in edges] != [1, -1] * len(WRITES):
        raise MeasureError(f"expected {len(WRITES)} wordline pulses, found edges {edges}")
    pulses = [(edges[2 * index][0], edges[2 * index + 1][0]) for index in range(len(WRITES))]

    flips = []
    errors = 0
    for index, ((name, sign), (rise, fall)) in enumerate(zip(WRITES, pulses)):
        settled = pulses[index + 1][0] if index + 1 < len(pulses) else time[-1]
        flip = next((when for when, direction in crossings(time, difference, 0.0)
                     if direction == sign and rise <= when <= fall), None)
        final = difference[max(i for i, when in enumerate(time) if when <= settled)]
        if flip is None or sign * final < supply / 2:
            print(f"cellmeasure: the {name} write did not flip the cell", file=sys.stderr)
            errors += 1
        else:
            flips.append(flip - rise)

    figures = {"write_errors": errors}
    if not errors:
        figures["write_flip_ns"] = max(flips) * 1e9
    return figures


BENCHES = {"snm": snm_figures, "leakage": leakage_figures, "write": write_figures}


def main(arguments):
    if len(arguments) not in (1, 2) or arguments[0] not in BENCHES:
        print("usage: cellmeasure.py snm|leakage|write [run folder]", file=sys.stderr)
        return 2
    folder = arguments[1] if len(arguments) == 2 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("cellmeasure: SIGNOFF_DIR is not set and no run folder was given", file=sys.stderr)
        return 2
    try:
        figures = BENCHES[arguments[0]](folder)
    except MeasureError as error:
        print(f"cellmeasure: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
