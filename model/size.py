"""Access length of the bitcell from the timing-yield model

Sweeps the access devices' length at the worst read corners, and picks the
longest that keeps the yield with one spare at or above both 99% and the
minimum-length reference array's yield at the same sense time, compared to
0.01%. Writes doc/access_length_sizing.csv.
"""
import csv
import pathlib
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import bench  # noqa: E402

WORK = ROOT / "build" / "model_size"
OUTPUT = ROOT / "doc" / "access_length_sizing.csv"
LEAKAGE = WORK / "access_length_leakage.csv"
CELLS = ["bitcell", "bitcell_reference", "bitcell_load", "precharge", "sense_amplifier", "write_driver",
         "shift_mux", "predecoder_2to4", "predecoder_3to8", "wordline_driver"]
CELL_LENGTH_UM = 0.9
TARGET_PCT = 99.0

# Lengths that the layout script has drawn clean in Magic's DRC
LENGTHS_UM = [0.6, 0.7, 0.8, 0.9, 1.0]

# name, process, supply, temperature
CORNERS = [("slow", "ss", 1.08, -40), ("sf", "sf", 1.08, 105), ("ss_hot", "ss", 1.08, 105)]


def header(process, supply, temperature):
    models = bench.SPICE / "models"
    return "\n".join([f"* {process}, {supply} V, {temperature} C",
                      f".lib {models}/cornerMOSlv.lib mos_{process}",
                      f".lib {models}/cornerMOShv.lib mos_{process}",
                      ".option seed=1", f".temp {temperature}", f".param vdd={supply}"]) + "\n"


def netlist():
    """The extracted slice from signoff with the leaf cells' schematic netlists."""
    subprocess.run(["signoff", "extract", "signoff/walspar.toml", "column_slice"], cwd=ROOT, check=True)
    parts = [ROOT / "build" / "extracted" / "column_slice.spice"]
    parts += [ROOT / "build" / "cells" / f"{cell}.spice" for cell in CELLS]
    for part in parts:
        if not part.is_file():
            raise bench.BenchError(f"{part} is missing, run make all first")
    path = WORK / "cells.spice"
    path.write_text("\n".join(part.read_text() for part in parts))
    return path


def with_access_length(path, length_um):
    """A copy of the netlist whose bitcell has access devices of the given length."""
    lines, inside, changed = [], False, 0
    for line in path.read_text().splitlines():
        words = line.split()
        if words[:2] == [".subckt", "bitcell"]:
            inside = True
        elif words[:1] == [".ends"]:
            inside = False
        elif inside and len(words) > 2 and words[2] == "WL":
            line, count = re.subn(r"\bl=\S+", f"l={length_um}u", line)
            changed += count
        lines.append(line)
    if changed != 2:
        raise bench.BenchError(f"found {changed} access devices in the bitcell, two were expected")
    copy = WORK / f"cells_access_{length_um}.spice"
    copy.write_text("\n".join(lines) + "\n")
    return copy


def leakage_at_fast():
    """Cell leakage at fast against access length, from the access-length sweep."""
    subprocess.run([sys.executable, "scripts/access_length_sweep.py", "--work", str(WORK / "leakage"),
                    "--output", str(LEAKAGE)], cwd=ROOT, check=True)
    rows = [line for line in LEAKAGE.read_text().splitlines() if not line.startswith("#")]
    return {float(row["access_length_um"]): float(row["leakage_fast_pa"]) for row in csv.DictReader(rows)}


def corner_setup(corner, cells):
    name, process, supply, temperature = corner
    text = header(process, supply, temperature)
    folder = WORK / name
    sense_ns = bench.sense_time(folder / "column", text, cells)
    capacitance = bench.capacitances(folder / "capacitance", text, cells)
    bitline = capacitance["column_ff"]
    reference_bitline = bitline - bench.ROWS * (capacitance["cell_ff"] - capacitance["reference_ff"])
    load = reference_bitline - capacitance["reference_ff"] - capacitance["precharge_ff"]
    reference = bench.array_figures(*bench.read_samples(folder / "reference", text, cells, "bitcell_reference",
                                                        bench.SAMPLES, load, supply),
                                    reference_bitline, sense_ns)
    print(f"size: {name}: sense time {sense_ns:.3f} ns, bitline {bitline:.1f} fF, "
          f"reference yield {100 * reference['no_spare']:.4f}%", flush=True)
    return {"text": text, "sense_ns": sense_ns, "capacitance": capacitance, "reference": reference}


def length_point(corner, setup, cells, length_um):
    name, _, supply, _ = corner
    capacitance = setup["capacitance"]
    load = capacitance["column_ff"] - capacitance["cell_ff"] - capacitance["precharge_ff"]
    samples = bench.read_samples(WORK / name / f"access_{length_um}", setup["text"], with_access_length(cells, length_um),
                                 "bitcell", bench.SAMPLES, load, supply)
    figures = bench.array_figures(*samples, capacitance["column_ff"], setup["sense_ns"])
    print(f"size: {name}, access {length_um} um: yield {100 * figures['with_spare']:.4f}% with the spare, "
          f"{100 * figures['no_spare']:.4f}% without", flush=True)
    return figures


def meets(figures, reference):
    with_spare = round(100 * figures["with_spare"], 2)
    return with_spare >= TARGET_PCT and with_spare >= round(100 * reference["no_spare"], 2)


def main():
    WORK.mkdir(parents=True, exist_ok=True)
    try:
        cells = netlist()
        leakage = leakage_at_fast()
        with ThreadPoolExecutor(max_workers=3) as pool:
            setups = dict(zip([corner[0] for corner in CORNERS],
                              pool.map(lambda corner: corner_setup(corner, cells), CORNERS)))
        points = [(corner, length) for corner in CORNERS for length in LENGTHS_UM]
        with ThreadPoolExecutor(max_workers=6) as pool:
            results = list(pool.map(lambda point: length_point(point[0], setups[point[0][0]], cells, point[1]), points))
    except (bench.BenchError, subprocess.CalledProcessError, KeyError, ValueError) as error:
        print(f"size: {error}", file=sys.stderr)
        return 1

    # Table of every point
    table = []
    for (corner, length), figures in zip(points, results):
        setup = setups[corner[0]]
        table.append({"corner": corner[0], "access_length_um": length,
                      "sense_time_ns": f"{setup['sense_ns']:.4f}",
                      "mean_delay_ns": f"{figures['mean_delay_ns']:.4f}",
                      "sigma_delay_ns": f"{figures['sigma_delay_ns']:.4f}",
                      "yield_with_spare_pct": f"{100 * figures['with_spare']:.4f}",
                      "yield_no_spare_pct": f"{100 * figures['no_spare']:.4f}",
                      "yield_reference_pct": f"{100 * setup['reference']['no_spare']:.4f}",
                      "leakage_fast_pa": f"{leakage[length]:.4g}",
                      "meets": meets(figures, setup["reference"])})
    with OUTPUT.open("w", newline="") as handle:
        handle.write("# generated by model/size.py (make size): timing-yield model at the worst read corners "
                     f"against access length, {bench.SAMPLES} mismatch samples a point, seed 1\n")
        writer = csv.DictWriter(handle, fieldnames=list(table[0]))
        writer.writeheader()
        writer.writerows(table)
    for row in table:
        print("  ".join(f"{key}={value}" for key, value in row.items()))

    # Longest length that every corner allows, with and without the spare
    allowed = [length for length in LENGTHS_UM
               if all(row["meets"] for row in table if row["access_length_um"] == length)]
    without = [length for length in LENGTHS_UM
               if all(float(row["yield_no_spare_pct"]) >= TARGET_PCT
                      for row in table if row["access_length_um"] == length)]
    if not allowed:
        print(f"size: no access length from {LENGTHS_UM[0]} um meets the yield at every corner")
        return 1
    chosen = max(allowed)
    print(f"longest_access_with_spare_um = {chosen}")
    print(f"longest_access_without_spare_um = {max(without) if without else 'none'}")
    print(f"cell_access_um = {CELL_LENGTH_UM}")
    if chosen != CELL_LENGTH_UM:
        print(f"size: the model picks {chosen} um against the cell's {CELL_LENGTH_UM} um; the cell is also held to "
              "100 mV at sense enable in the column testbench at ss, 105 C (row bitline_differential_ss_hot)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
