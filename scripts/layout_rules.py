#!/usr/bin/env python3
"""Latch-up and wide-line spacing rules"""

import argparse
import math
import sys
from pathlib import Path

import klayout.db as db

# GDS layers, as in the kit's DRC deck
LAYERS = {
    "Activ": (1, 0),
    "nSD:block": (7, 21),
    "pSD": (14, 0),
    "NWell": (31, 0),
    "PWell:block": (46, 21),
    "IND": (27, 0),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

# LU.b reach from a substrate tie (um)
LU_B_REACH = 20.0

# Growing by a 512-gon keeps diagonal distances Euclidean to within 0.002% of the radius
CIRCLE_POINTS = 512
SEARCH_STEPS = 48

# Wide-line spacing: rule, layer, line wider than, run above, space (um)
WIDE_RULES = [
    ("M1.e", "Metal1", 0.3, 1.0, 0.22),
    ("M1.f", "Metal1", 10.0, 10.0, 0.6),
    ("M2.e", "Metal2", 0.39, 1.0, 0.24),
    ("M2.f", "Metal2", 10.0, 10.0, 0.6),
    ("M3.e", "Metal3", 0.39, 1.0, 0.24),
    ("M3.f", "Metal3", 10.0, 10.0, 0.6),
    ("M4.e", "Metal4", 0.39, 1.0, 0.24),
    ("M4.f", "Metal4", 10.0, 10.0, 0.6),
    ("M5.e", "Metal5", 0.39, 1.0, 0.24),
    ("M5.f", "Metal5", 10.0, 10.0, 0.6),
    ("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0),
]


class CheckError(Exception):
    pass


class Slice:
    def __init__(self, path, top_name=None):
        path = Path(path)
        if not path.is_file():
            raise CheckError(f"{path} does not exist")
        if path.stat().st_size == 0:
            raise CheckError(f"{path} is empty")
        self.layout = db.Layout()
        try:
            self.layout.read(str(path))
        except RuntimeError as error:
            raise CheckError(f"cannot read {path}: {error}") from None

        # Pick the top cell
        if top_name:
            self.cell = self.layout.cell(top_name)
            if self.cell is None:
                raise CheckError(f"{path} has no cell {top_name}")
        else:
            tops = self.layout.top_cells()
            if len(tops) != 1:
                names = ", ".join(cell.name for cell in tops) or "none"
                raise CheckError(f"{path} needs a top cell name (top cells: {names})")
            self.cell = tops[0]
        self.dbu = self.layout.dbu

    def region(self, name):
        index = self.layout.find_layer(*LAYERS[name])
        if index is None:
            return db.Region()
        return db.Region(self.cell.begin_shapes_rec(index))

    def units(self, microns):
        return int(round(microns / self.dbu))

    def microns(self, units):
        return units * self.dbu

    def place(self, box):
        return (f"({self.microns(box.left):.3f}, {self.microns(box.bottom):.3f})-"
                f"({self.microns(box.right):.3f}, {self.microns(box.top):.3f}) um")


def grown(region, radius):
    if radius <= 0:
        return region.dup()
    circle = db.Polygon([db.Point(round(radius * math.cos(2 * math.pi * k / CIRCLE_POINTS)),
                                  round(radius * math.sin(2 * math.pi * k / CIRCLE_POINTS)))
                         for k in range(CIRCLE_POINTS)])
    return region.minkowski_sum(circle).merged()


def farthest(target, ties):
    """Largest distance from a point of target to the nearest tie, in database units"""
    if target.is_empty():
        return 0.0
    if ties.is_empty():
        return math.inf

    # Bisect the growth that first covers the whole target
    box = target.bbox() + ties.bbox()
    low, high = 0.0, math.hypot(box.width(), box.height())
    for _ in range(SEARCH_STEPS):
        if high - low <= 0.5:
            break
        middle = (low + high) / 2
        if (target - grown(ties, middle)).is_empty():
            high = middle
        else:
            low = middle
    return high


def check_latchup(chip, figures):
    print("LU.b: deriving N+ areas and substrate ties")
    activ = chip.region("Activ")
    psd = chip.region("pSD")

    # Derive the layers as the kit's deck does
    pwell = db.Region(chip.cell.bbox()) - chip.region("PWell:block") - chip.region("NWell")
    n_plus = (activ - (psd + chip.region("nSD:block"))) & pwell
    ties = activ & psd & pwell
    print(f"LU.b: {n_plus.count()} N+ areas, {ties.count()} substrate ties")

    # Find N+ beyond reach of every tie
    beyond = n_plus - grown(ties, chip.units(LU_B_REACH))
    violations = 0
    for polygon in beyond.each():
        distance = chip.microns(farthest(db.Region(polygon), ties))
        print(f"LU.b violation at {chip.place(polygon.bbox())}: "
              f"{distance:.3f} um from the nearest substrate tie, limit {LU_B_REACH:g} um")
        violations += 1

    print("LU.b: measuring the farthest N+ point")
    figures["lu_b_n_plus_areas"] = n_plus.count()
    figures["lu_b_substrate_ties"] = ties.count()
    figures["lu_b_worst_distance_um"] = f"{chip.microns(farthest(n_plus, ties)):.3f}"
    figures["lu_b_violations"] = violations
    return violations


def check_wide_space(chip, figures):
    total = 0
    for rule, layer, width, run, space in WIDE_RULES:
        metal = chip.region(layer)
        lines = metal - chip.region("IND") if layer == "TopMetal2" else metal

        # Keep the parts wider than the rule's width
        half = chip.units(width / 2)
        wide = lines.sized(-half).sized(half)

        # Check every edge facing a wide part over a run above the rule's
        pairs = metal.separation_check(wide, chip.units(space), min_projection=chip.units(run) + 1)
        seen = set()
        for pair in pairs.each():
            key = frozenset((pair.first, pair.second))
            if key in seen:
                continue
            seen.add(key)
            print(f"{rule} violation at {chip.place(pair.bbox())}: gap "
                  f"{chip.microns(pair.distance()):.3f} um beside a {layer} line wider than "
                  f"{width:g} um, limit {space:g} um")

        print(f"{rule}: {wide.count()} {layer} lines wider than {width:g} um, {len(seen)} violations")
        name = rule.lower().replace(".", "_")
        figures[f"{name}_wide_lines"] = wide.count()
        figures[f"{name}_violations"] = len(seen)
        total += len(seen)

    figures["wide_space_violations"] = total
    return total


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("top", nargs="?")
    options = parser.parse_args(arguments)

    # Read and flatten the top cell
    try:
        print(f"reading {options.gds}")
        chip = Slice(options.gds, options.top)
        shapes = sum(chip.region(name).count() for name in LAYERS)
        print(f"top cell {chip.cell.name}, {chip.dbu * 1000:g} nm grid, {shapes} shapes on the measured layers")
        if shapes == 0:
            raise CheckError(f"{chip.cell.name} has no shapes on the measured layers")
    except CheckError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2

    # Measure both rules
    figures = {}
    violations = check_latchup(chip, figures) + check_wide_space(chip, figures)
    for name, value in figures.items():
        print(f"{name} = {value}")
    print("layout rules " + ("failed" if violations else "passed"))
    return 1 if violations else 0


if __name__ == "__main__":
    sys.exit(main())
