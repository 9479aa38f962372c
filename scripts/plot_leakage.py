#!/usr/bin/env python3
"""Leakage plots for the datasheet"""

import csv
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from plotting import save_figure  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
DEVICE_SWEEP = ROOT / "doc" / "leakage_sweep.csv"
ACCESS_SWEEP = ROOT / "doc" / "access_length_leakage.csv"
DEVICE_PLOT = ROOT / "doc" / "leakage_vs_length.png"
ACCESS_PLOT = ROOT / "doc" / "leakage_vs_access_length.png"
BITCELL = ROOT / "cells" / "bitcell.sch"

DEVICES = ["sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"]
COLOURS = {"sg13_lv_nmos": "tab:blue", "sg13_lv_pmos": "tab:orange",
           "sg13_hv_nmos": "tab:green", "sg13_hv_pmos": "tab:red"}
CORNER_STYLES = {"tt": ("-", "tt, 1.2 V, 25 C"), "fast": ("--", "fast, ff, 1.32 V, 105 C")}


class PlotError(Exception):
    pass


def read_table(path):
    """Rows of a generated CSV whose first lines are comments."""
    if not path.is_file():
        raise PlotError(f"{path} does not exist")
    lines = [line for line in path.read_text().splitlines() if line.strip() and not line.startswith("#")]
    rows = list(csv.DictReader(lines))
    if not rows:
        raise PlotError(f"{path} holds no rows")
    return rows


def number(row, key, path):
    try:
        return float(row[key])
    except (KeyError, TypeError, ValueError):
        raise PlotError(f"{path}: {key} is missing or not a number in {row}") from None


def drawn_access_size():
    """Length and width of the access device M1 in the bitcell schematic, in um."""
    match = re.search(r"name=M1 l=([0-9.]+)u w=([0-9.]+)u", BITCELL.read_text())
    if not match:
        raise PlotError(f"no access device size found in {BITCELL}")
    return float(match.group(1)), float(match.group(2))


def plot_devices():
    rows = read_table(DEVICE_SWEEP)
    figure, axes = plt.subplots(figsize=(6.4, 4.4), dpi=100)

    # Draw one curve per device and corner
    for device in DEVICES:
        for corner, (style, _) in CORNER_STYLES.items():
            points = sorted((number(row, "l_um", DEVICE_SWEEP), number(row, "total_pa", DEVICE_SWEEP))
                            for row in rows if row["device"] == device and row["corner"] == corner)
            if not points:
                raise PlotError(f"{DEVICE_SWEEP} has no rows for {device} at {corner}")
            width = next(row["w_um"] for row in rows if row["device"] == device)
            label = f"{device}, W = {width} um" if corner == "tt" else None
            axes.plot([length for length, _ in points], [current for _, current in points],
                      style, marker="o", markersize=3, color=COLOURS[device], label=label)

    # Key the corners by line style
    for corner, (style, text) in CORNER_STYLES.items():
        axes.plot([], [], style, color="black", label=text)

    axes.set_yscale("log")
    axes.set_xlabel("gate length (um)")
    axes.set_ylabel("off current, channel, gate and junction (pA)")
    axes.set_title("Off current against gate length")
    axes.grid(True, which="major", linewidth=0.4)
    axes.legend(fontsize=7, loc="lower left")
    save_figure(figure, DEVICE_PLOT, "data: doc/leakage_sweep.csv from scripts/leakage_sweep.py")
    print(f"wrote {DEVICE_PLOT.relative_to(ROOT)} from {len(rows)} rows")


def plot_access():
    rows = read_table(ACCESS_SWEEP)
    lengths = [number(row, "access_length_um", ACCESS_SWEEP) for row in rows]
    figure, leakage_axes = plt.subplots(figsize=(6.4, 4.4), dpi=100)
    read_axes = leakage_axes.twinx()

    # Draw hold leakage on the left and read current on the right
    for key, style, text in (("leakage_tt_pa", "-", "leakage, tt, 1.2 V, 25 C"),
                             ("leakage_fast_pa", "--", "leakage, fast, ff, 1.32 V, 105 C")):
        leakage_axes.plot(lengths, [number(row, key, ACCESS_SWEEP) for row in rows], style,
                          marker="o", markersize=3, color="tab:blue", label=text)
    for key, style, text in (("read_slow_ua", "-", "read current, slow, ss, 1.08 V, -40 C"),
                             ("read_sf_ua", "--", "read current, sf, 1.08 V, 105 C")):
        read_axes.plot(lengths, [number(row, key, ACCESS_SWEEP) for row in rows], style,
                       marker="s", markersize=3, color="tab:red", label=text)

    # Mark the drawn access length
    drawn, width = drawn_access_size()
    leakage_axes.axvline(drawn, color="gray", linestyle=":", linewidth=1)
    leakage_axes.annotate(f"bitcell, L = {drawn:g} um", (drawn, 0.98), xycoords=("data", "axes fraction"),
                          fontsize=7, color="gray", ha="left", va="top", xytext=(3, 0), textcoords="offset points")

    leakage_axes.set_yscale("log")
    leakage_axes.set_xlabel(f"access device length (um), W = {width:g} um, other devices as drawn")
    leakage_axes.set_ylabel("hold leakage per bit (pA)", color="tab:blue")
    read_axes.set_ylabel("read current (uA)", color="tab:red")
    read_axes.set_ylim(bottom=0)
    leakage_axes.set_title("Long-gate bitcell: leakage and read current against access length")
    leakage_axes.grid(True, which="major", linewidth=0.4)
    handles = leakage_axes.get_legend_handles_labels()
    more = read_axes.get_legend_handles_labels()
    leakage_axes.legend(handles[0] + more[0], handles[1] + more[1], fontsize=7,
                        loc="lower right", bbox_to_anchor=(1, 0.1))
    save_figure(figure, ACCESS_PLOT, "data: doc/access_length_leakage.csv from scripts/access_length_sweep.py")
    print(f"wrote {ACCESS_PLOT.relative_to(ROOT)} from {len(rows)} rows")


def main():
    try:
        plot_devices()
        plot_access()
    except PlotError as problem:
        print(f"plot_leakage: {problem}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
