#!/usr/bin/env python3
"""Clock to dout over the corners for the datasheet"""

import argparse
import json
import re
import sys
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from plotting import save_figure  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "walspar.limits.toml"
OUTPUT = ROOT / "doc" / "clk_to_dout_corners.png"
FIGURE = "column.clk_to_dout_ns"
PRINTED = "clk_to_dout_ns"


class PlotError(Exception):
    pass


def read_limits(path):
    """Corners, and the rows that judge clock to dout, from the limits file."""
    if not path.is_file():
        raise PlotError(f"{path} does not exist")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise PlotError(f"{path}: {error}") from None
    corners = data.get("corner", [])
    rows = [row for row in data.get("spec", []) if row.get("figure") == FIGURE]
    if not corners:
        raise PlotError(f"{path} lists no corners")
    for row in rows:
        if "max" not in row or len(row.get("corners", [])) != 1:
            raise PlotError(f"{path}: row {row.get('name')} needs a max and exactly one corner")
    binding = [row for row in rows if not row.get("stretch")]
    stretch = [row for row in rows if row.get("stretch")]
    if len(binding) != 1 or len(stretch) != 1:
        raise PlotError(f"{path} must hold one binding and one stretch row on {FIGURE}")
    return corners, binding[0], stretch[0]


def from_report(path, rows):
    """Clock to dout by corner from a sign-off report, at the corner of each row."""
    try:
        report = json.loads(path.read_text())
        figures = report["figures"]
        items = report["checks"]["spec"]["items"]
    except (json.JSONDecodeError, KeyError, TypeError):
        raise PlotError(f"{path} is not a sign-off report with figures and spec checks") from None
    values = {}
    for row in rows:
        key = f"spec.{row['name']}"
        corner = row["corners"][0]
        if not isinstance(figures.get(key), (int, float)):
            raise PlotError(f"{path} holds no figure {key}")
        for item in items:
            if item.get("name") == row["name"]:
                match = re.search(r" at (\S+)$", item.get("text", ""))
                if not match or match.group(1) != corner:
                    raise PlotError(f"{path}: row {row['name']} is not reported at {corner}: {item.get('text')}")
        values[corner] = float(figures[key])
    return values


def from_run(folder, corners):
    """Clock to dout of one column bench run, at the corner that its deck names."""
    deck, log = folder / "run.sp", folder / "post.log"
    for path in (deck, log):
        if not path.is_file():
            raise PlotError(f"{path} does not exist")
    match = re.search(r"^\* run at (\w+), ([0-9.]+) V, (-?[0-9.]+) C", deck.read_text(), re.MULTILINE)
    if not match:
        raise PlotError(f"{deck} names no corner")
    process, supply, temperature = match.group(1), float(match.group(2)), float(match.group(3))
    named = [corner["name"] for corner in corners
             if corner["process"] == process and corner["vdd"] == supply and corner["temp"] == temperature]
    if len(named) != 1:
        raise PlotError(f"{deck} runs at {process}, {supply:g} V, {temperature:g} C, which is no corner of the limits")
    printed = re.findall(rf"^{PRINTED} = ([-+0-9.eE]+)$", log.read_text(), re.MULTILINE)
    if len(printed) != 1:
        raise PlotError(f"{log} prints {len(printed)} values of {PRINTED}, one was expected")
    return {named[0]: float(printed[0])}


def collect(sources, corners, rows):
    """Clock to dout by corner from reports and run folders, each corner from one source."""
    values, origins = {}, {}
    for source in sources:
        if source.is_dir():
            found = from_run(source, corners)
        elif source.is_file():
            found = from_report(source, rows)
        else:
            raise PlotError(f"{source} does not exist")
        for corner, value in found.items():
            if corner in values:
                raise PlotError(f"both {origins[corner]} and {source} give clock to dout at {corner}")
            values[corner], origins[corner] = value, source
    missing = [corner["name"] for corner in corners if corner["name"] not in values]
    if missing:
        raise PlotError(f"no source gives clock to dout at {', '.join(missing)}")
    return values, origins


def worst(values):
    return max(values.items(), key=lambda pair: pair[1])


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("sources", type=Path, nargs="+",
                        help="report.json of a sign-off run, or run folders of the column bench")
    parser.add_argument("--limits", type=Path, default=LIMITS)
    parser.add_argument("--output", type=Path, default=OUTPUT)
    arguments = parser.parse_args()

    try:
        # Gather one figure per corner
        corners, binding, stretch = read_limits(arguments.limits)
        values, origins = collect(arguments.sources, corners, [binding, stretch])
    except (PlotError, OSError) as problem:
        print(f"plot_corners: {problem}", file=sys.stderr)
        return 1
    for corner in corners:
        print(f"{corner['name']}: clock to dout {values[corner['name']]:.3f} ns from {origins[corner['name']]}")
    slowest, slowest_ns = worst(values)
    print(f"slowest corner: {slowest}, {slowest_ns:.3f} ns")

    # Draw a bar per corner with the two limits
    names = [corner["name"] for corner in corners]
    labels = [f"{corner['name']}\n{corner['process']}, {corner['vdd']:g} V\n{corner['temp']} C" for corner in corners]
    figure, axes = plt.subplots(figsize=(6.4, 4.2), dpi=100)
    colours = ["tab:red" if name == slowest else "tab:blue" for name in names]
    bars = axes.bar(labels, [values[name] for name in names], width=0.6, color=colours)
    for bar, name in zip(bars, names):
        axes.text(bar.get_x() + bar.get_width() / 2, bar.get_height(), f"{values[name]:.2f}", fontsize=8,
                  ha="center", va="bottom")
    for row, style, text in ((binding, "-", "limit"), (stretch, "--", "stretch")):
        axes.axhline(row["max"], color="black", linestyle=style, linewidth=1)
        axes.text(-0.45, row["max"], f"{text}, {row['max']:g} ns at {row['corners'][0]}",
                  fontsize=7, ha="left", va="bottom")
    axes.set_ylim(0, 1.15 * max(binding["max"], slowest_ns))
    axes.set_ylabel("clock to dout through the spare path (ns)")
    axes.set_title(f"Clock to dout over the corners, slowest at {slowest}: {slowest_ns:.2f} ns", fontsize=10)
    axes.grid(True, axis="y", linewidth=0.4)
    axes.tick_params(axis="x", labelsize=8)
    folders = {}
    for origin in dict.fromkeys(origins.values()):
        folders.setdefault(origin.parent, []).append(origin.name)
    sources = ", ".join(f"{parent}/{{{','.join(children)}}}" if len(children) > 1 else str(parent / children[0])
                        for parent, children in folders.items())
    save_figure(figure, arguments.output, f"data: {sources}", fontsize=5)
    print(f"wrote {arguments.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
