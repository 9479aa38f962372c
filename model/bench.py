"""Timing-yield model bench

Run by signoff as a command at each corner of its rows, from the project's
root, with $SIGNOFF_HEADER, $SIGNOFF_NETLIST and $SIGNOFF_DIR set. Prints its
figures as "name = value" and exits non-zero when any run or measure fails.
"""
import os
import pathlib
import re
import shutil
import statistics
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import arraymeasure  # noqa: E402
from model import decks  # noqa: E402
from model import timing_yield as model  # noqa: E402

ROWS = 32
COLUMNS = 16
SPARES = 1
SAMPLES = 100
PDK_ROOT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
SPICE = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "ngspice"
STDCELLS = PDK_ROOT / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
COLUMN_NETLIST = ROOT / "spice" / "column.sp"
NUMBER = r"[-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?"


class BenchError(Exception):
    pass


def run_deck(folder, name, text, minutes):
    """Run one deck in its own folder with the kit's .spiceinit, and return its log."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.sp").write_text(text)
    shutil.copy(SPICE / ".spiceinit", folder / ".spiceinit")
    environment = dict(os.environ, PDK_ROOT=str(PDK_ROOT), PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    print(f"model: running {name} in {folder}", file=sys.stderr)
    try:
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, env=environment,
                                capture_output=True, text=True, timeout=minutes * 60)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{name} did not finish in {minutes} minutes") from None
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0 or re.search(r"^\s*Error\b|simulation\(s\) aborted|doAnalyses", log, re.M | re.I):
        tail = "\n".join(log.splitlines()[-15:])
        raise BenchError(f"{name} failed in ngspice:\n{tail}")
    return log


def printed(log, name):
    """A value that the deck printed as 'name = value', exactly once."""
    values = re.findall(rf"^{re.escape(name)}\s*=\s*({NUMBER})\s*$", log, re.M)
    if len(values) != 1:
        raise BenchError(f"{name} printed {len(values)} times, once was expected")
    return float(values[0])


def read_timing(waves, count, supply):
    """Read current, wordline rise and read delay of each sample, from one transient.

    The current (uA) is the precharge supply's mean while the wordline is
    held high. The rise (ns) runs from VDD/2 to 0.9 VDD on the wordline's
    second edge, and the delay (ns) from the same VDD/2 crossing to a
    100 mV split between the bitlines.
    """
    ns = arraymeasure.NS
    window = [edge * ns for edge in decks.CURRENT_WINDOW_NS]
    start, end = decks.READ_NS * ns, waves.time[-1]
    currents, rises, delays = [], [], []
    for sample in range(count):
        for when in window[1], end:
            if waves.at(f"v(xcell{sample}.q)", when) > supply / 2:
                raise arraymeasure.MeasureError(f"sample {sample} lost its stored 0 by {when / ns:.2f} ns")
        currents.append(waves.average(f"i(vpre{sample})", *window) * 1e6)
        half = waves.must_cross(f"v(wl{sample})", supply / 2, True, start, end)
        high = waves.must_cross(f"v(wl{sample})", 0.9 * supply, True, half, end)
        split = [blb - bl for bl, blb in zip(waves.values(f"v(bl{sample})"), waves.values(f"v(blb{sample})"))]
        waves.vectors[f"split{sample}"] = split
        if waves.at(f"split{sample}", half) >= decks.SWING_V:
            raise arraymeasure.MeasureError(f"sample {sample}: the bitlines had split before the wordline rose")
        read = waves.must_cross(f"split{sample}", decks.SWING_V, True, half, end)
        rises.append((high - half) / ns)
        delays.append((read - half) / ns)
    return currents, rises, delays


def read_samples(folder, header, netlist, cell, samples, load_fF, supply):
    """Read current, wordline rise and transient read delay of each mismatch sample."""
    text = decks.read_deck(decks.mismatch_header(header), netlist, STDCELLS, cell, samples, load_fF)
    run_deck(folder, "reads", text, minutes=20)
    try:
        return read_timing(arraymeasure.read_waves(folder / "waves.txt"), samples, supply)
    except arraymeasure.MeasureError as error:
        raise BenchError(f"{cell}: {error}") from None


def capacitances(folder, header, netlist):
    log = run_deck(folder, "capacitance", decks.capacitance_deck(header, netlist, STDCELLS, COLUMN_NETLIST), minutes=5)
    names = ["column_ff", "cell_ff", "reference_ff", "precharge_ff"]
    values = {name: printed(log, name) for name in names}
    for name, value in values.items():
        if value <= 0:
            raise BenchError(f"{name} = {value}, a capacitance must be positive")
    return values


def sense_time(folder, header, netlist):
    """Wordline to sense enable, both through VDD/2, in the column testbench's circuit."""
    run_deck(folder, "column", decks.column_bench_deck(header, netlist, STDCELLS), minutes=15)
    try:
        figures = arraymeasure.column_figures(arraymeasure.read_waves(folder / "waves.txt"))
    except arraymeasure.MeasureError as error:
        raise BenchError(str(error)) from None
    return figures["sense_delay_ns"]


def array_figures(currents, rises, delays, bitline_fF, sense_ns):
    """Model delays, their agreement with the transient reads, and the yields at sense time D."""
    modelled = model.model_delays(currents, rises, bitline_fF, decks.SWING_V)
    miss = model.cell_miss(modelled, currents, sense_ns, bitline_fF, decks.SWING_V, statistics.fmean(rises))
    measured = statistics.fmean(delays)
    return {"miss": miss,
            "mean_delay_ns": statistics.fmean(modelled),
            "sigma_delay_ns": model.sigma_upper(modelled),
            "transient_delay_ns": measured,
            "delay_error_pct": abs(statistics.fmean(modelled) - measured) / measured * 100,
            "with_spare": model.array_yield(miss, ROWS, COLUMNS, SPARES),
            "no_spare": model.array_yield(miss, ROWS, COLUMNS, 0)}


def measure(folder, header, netlist, supply, samples=SAMPLES, cell_netlist=None):
    """Every figure of the model at one corner; cell_netlist may replace the cell under test."""
    folder = pathlib.Path(folder)
    capacitance = capacitances(folder / "capacitance", header, netlist)
    bitline = capacitance["column_ff"]
    reference_bitline = bitline - ROWS * (capacitance["cell_ff"] - capacitance["reference_ff"])
    # Long-gate cells, and minimum-length reference cells on the same wordline
    load = bitline - capacitance["cell_ff"] - capacitance["precharge_ff"]
    reference_load = reference_bitline - capacitance["reference_ff"] - capacitance["precharge_ff"]

    # None of the column testbench and the two mismatch reads needs another's
    # result, so they run side by side, one ngspice thread each.
    with ThreadPoolExecutor(max_workers=3) as pool:
        column_run = pool.submit(sense_time, folder / "column", header, netlist)
        cell_run = pool.submit(read_samples, folder / "cells", header, cell_netlist or netlist, "bitcell",
                               samples, load, supply)
        reference_run = pool.submit(read_samples, folder / "reference", header, netlist, "bitcell_reference",
                                    samples, reference_load, supply)
    sense_ns = column_run.result()
    currents, rises, delays = cell_run.result()
    reference_currents, reference_rises, reference_delays = reference_run.result()
    cells = array_figures(currents, rises, delays, bitline, sense_ns)
    reference = array_figures(reference_currents, reference_rises, reference_delays, reference_bitline, sense_ns)

    return {"sense_time_ns": sense_ns,
            "bitline_ff": bitline,
            "reference_bitline_ff": reference_bitline,
            "samples": samples,
            "mean_current_ua": statistics.fmean(currents),
            "sigma_current_ua": model.sigma_upper(currents),
            "wordline_rise_ns": statistics.fmean(rises),
            "mean_delay_ns": cells["mean_delay_ns"],
            "sigma_delay_ns": cells["sigma_delay_ns"],
            "transient_delay_ns": cells["transient_delay_ns"],
            "delay_error_pct": cells["delay_error_pct"],
            "slowest_transient_ns": max(delays),
            "reference_mean_delay_ns": reference["mean_delay_ns"],
            "yield_with_spare_pct": 100 * cells["with_spare"],
            "yield_no_spare_pct": 100 * cells["no_spare"],
            "yield_reference_pct": 100 * reference["no_spare"],
            "yield_above_reference_pct": 100 * (cells["with_spare"] - reference["no_spare"]),
            "cell_miss": cells["miss"],
            "reference_cell_miss": reference["miss"]}


def main():
    try:
        header = pathlib.Path(os.environ["SIGNOFF_HEADER"]).read_text()
        netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"])
        folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
        supply = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, OSError, ValueError) as error:
        print(f"model: the signoff environment is incomplete ({error})", file=sys.stderr)
        return 2
    try:
        figures = measure(folder, header, netlist, supply)
    except (BenchError, model.ModelError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
