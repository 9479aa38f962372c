#!/usr/bin/env python3
"""Read waveform plot for the datasheet"""

import argparse
import datetime
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from plotting import save_figure  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import arraymeasure as measure  # noqa: E402
import schedule as plan  # noqa: E402

RUN = ROOT / "build" / "signoff" / "walspar.sim.column" / "spec" / "column" / "slow"
OUTPUT = ROOT / "doc" / "read_waveform.png"
COMMAND = "signoff sim signoff/walspar.toml column --corner tt,slow,fast,sf,fs -j 2"
NS = 1e-9

# Printed figures carry six digits, so the plotted read must agree to a picosecond
AGREEMENT_NS = 1e-3


class PlotError(Exception):
    pass


def reads(waves):
    """Edges of each read of the column bench, measured as the bench's post step does, in seconds.

    The differential is signed by the stored value, and a read that leaves dout has no output edge.
    """
    supply = waves.at("vdd_nominal", waves.time[0])
    period = plan.PERIOD_NS * NS
    found = []
    windows = measure.access_windows(plan.COLUMN_ACCESSES, 0)
    for number, ((_, row, _), (start, length)) in enumerate(zip(plan.COLUMN_ACCESSES, windows), start=1):
        expected = plan.COLUMN_PRELOAD[row]
        clock = waves.must_cross("clk", supply / 2, True, start - period / 2, start + period / 2)
        sense = waves.must_cross("sae", supply / 2, True, start, start + 2 * period + NS)
        wordline = waves.must_cross(f"wl{row}", supply / 2, True, start, sense)
        output = waves.crossing("dout15", supply / 2, expected == 1, sense, start + length)
        bitlines = waves.at("bl", sense) - waves.at("blb", sense)
        found.append({"number": number, "row": row, "value": expected, "start": start, "length": length,
                      "clock": clock, "wordline": wordline, "sense": sense, "output": output,
                      "differential": bitlines if expected == 1 else -bitlines})
    return found


def slowest_read(found):
    """The read with the longest clock to dout, which sets the bench's figure."""
    timed = [read for read in found if read["output"] is not None]
    if not timed:
        raise PlotError("no read moved dout")
    return max(timed, key=lambda read: read["output"] - read["clock"])


def printed_figures(folder):
    path = folder / "post.log"
    if not path.is_file():
        raise PlotError(f"{path} does not exist, run {COMMAND} first")
    figures = dict(re.findall(r"^(\w+) = ([-+0-9.eE]+)$", path.read_text(), re.MULTILINE))
    for name in ("clk_to_dout_ns", "bitline_differential_mv"):
        if name not in figures:
            raise PlotError(f"{path} prints no {name}")
    return {name: float(value) for name, value in figures.items()}


def run_conditions(folder):
    path = folder / "run.sp"
    if not path.is_file():
        raise PlotError(f"{path} does not exist")
    match = re.search(r"^\* run at (.+)$", path.read_text(), re.MULTILINE)
    if not match:
        raise PlotError(f"{path} names no corner")
    return match.group(1)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", type=Path, default=RUN, help="run folder of the column bench")
    parser.add_argument("--output", type=Path, default=OUTPUT)
    parser.add_argument("--source", default=None,
                        help="name of the run, for example 'CI run of 1234abc'; by default the sim command")
    arguments = parser.parse_args()
    folder = arguments.run

    try:
        # Read the waves and the figures that the bench printed
        print(f"reading the column bench from {folder}")
        printed = printed_figures(folder)
        conditions = run_conditions(folder)
        waves = measure.read_waves(folder / "waves.txt")
        when = datetime.date.fromtimestamp((folder / "run.log").stat().st_mtime).isoformat()

        # Find the slowest read, which must give the printed clock to dout
        found = reads(waves)
        read = slowest_read(found)
        delay_ns = (read["output"] - read["clock"]) / NS
        if abs(delay_ns - printed["clk_to_dout_ns"]) > AGREEMENT_NS:
            raise PlotError(f"the slowest read gives {delay_ns:.4f} ns, the bench printed "
                            f"clk_to_dout_ns = {printed['clk_to_dout_ns']}")
    except (PlotError, measure.MeasureError, OSError) as problem:
        print(f"plot_read: {problem}", file=sys.stderr)
        return 1
    for each in found:
        text = "" if each["output"] is None else f", clock to dout {(each['output'] - each['clock']) / NS:.3f} ns"
        print(f"read {each['number']} of row {each['row']}: differential {each['differential'] * 1e3:.1f} mV{text}")
    differential_mv = read["differential"] * 1e3
    print(f"plotting read {read['number']}: clock to dout {delay_ns:.3f} ns, differential {differential_mv:.1f} mV")

    # Draw one panel per signal over the read
    start = read["start"] - 0.5 * NS
    stop = read["start"] + 3.5 * plan.PERIOD_NS * NS
    window = waves.indices(start, stop)
    time_ns = [waves.time[index] / NS for index in window]
    signals = [("clock", ["clk"]), (f"wordline {read['row']}", [f"wl{read['row']}"]),
               ("bitlines", ["bl", "blb"]), ("sense enable", ["sae"]), ("dout15", ["dout15"])]
    figure, panels = plt.subplots(len(signals), 1, figsize=(6.4, 6.2), dpi=100, sharex=True)
    for axes, (label, names) in zip(panels, signals):
        for name, colour in zip(names, ("tab:blue", "tab:red")):
            values = waves.values(name)
            axes.plot(time_ns, [values[index] for index in window], color=colour, linewidth=1, label=name)
        axes.set_ylabel(f"{label}\n(V)", fontsize=8)
        axes.axvline(read["sense"] / NS, color="gray", linestyle=":", linewidth=1)
        axes.grid(True, linewidth=0.4)
        axes.tick_params(labelsize=7)

    # Mark the differential at sense enable
    bitlines = panels[2]
    sense_ns = read["sense"] / NS
    high, low = (waves.at(name, read["sense"]) for name in ("bl", "blb"))
    bitlines.annotate("", (sense_ns, low), (sense_ns, high), arrowprops={"arrowstyle": "<->", "linewidth": 0.8})
    bitlines.text(sense_ns, (high + low) / 2, f"  {differential_mv:.0f} mV at sense enable", fontsize=7, va="center")
    bitlines.legend(fontsize=7, loc="lower right")

    # Mark clock to dout
    output_panel = panels[-1]
    middle = waves.at("vdd_nominal", read["clock"]) / 2
    output_panel.annotate("", (read["output"] / NS, middle), (read["clock"] / NS, middle),
                          arrowprops={"arrowstyle": "<->", "linewidth": 0.8})
    output_panel.text((read["clock"] + read["output"]) / 2 / NS, middle, f"clock to dout {delay_ns:.2f} ns",
                      fontsize=7, ha="center", va="bottom")
    panels[0].axvline(read["clock"] / NS, color="black", linestyle="--", linewidth=0.6)
    output_panel.axvline(read["clock"] / NS, color="black", linestyle="--", linewidth=0.6)
    output_panel.set_xlabel("time (ns)")
    panels[0].set_title(f"Read {read['number']} of the column testbench, row {read['row']} holding "
                        f"{read['value']}\n{conditions}", fontsize=9)
    save_figure(figure, arguments.output, f"{arguments.source or COMMAND}, {when}")
    print(f"wrote {arguments.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
