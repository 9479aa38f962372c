#!/usr/bin/env python3
"""Off-state leakage against gate length"""

import csv
import os
import re
import shutil
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
OUTPUT = ROOT / "doc" / "leakage_sweep.csv"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "ngspice"
MODELS = KIT / "models"

CORNERS = [
    ("tt", "tt", 1.2, 25),
    ("fast", "ff", 1.32, 105),
]

THIN_LENGTHS = [0.13, 0.15, 0.18, 0.2, 0.25, 0.3, 0.35, 0.4, 0.5, 0.6, 0.7, 0.8, 1.0]
THICK_LENGTHS = [0.45, 0.5, 0.55, 0.6, 0.7, 0.8, 0.9, 1.0]

DEVICES = [
    ("sg13_lv_nmos", "n", 0.15, THIN_LENGTHS),
    ("sg13_lv_pmos", "p", 0.15, THIN_LENGTHS),
    ("sg13_hv_nmos", "n", 0.30, THICK_LENGTHS),
    ("sg13_hv_pmos", "p", 0.30, [0.40] + THICK_LENGTHS),
]

FIELDS = ["device", "corner", "vdd_v", "temp_c", "w_um", "l_um",
          "subthreshold_pa", "gate_pa", "junction_pa", "total_pa", "on_ua"]

MEASURE = re.compile(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)")


def sweep_points():
    for model, polarity, width, lengths in DEVICES:
        for length in lengths:
            yield model, polarity, width, length


def deck_text(process, vdd, temp):
    lines = [
        f"leakage sweep at {process}",
        f".lib {MODELS}/cornerMOSlv.lib mos_{process}",
        f".lib {MODELS}/cornerMOShv.lib mos_{process}",
        f".temp {temp}",
        f".param supply={vdd}",
        "vsupply vdd 0 {supply}",
    ]
    measures = []

    # Probe every terminal of an off and an on device with its own zero-volt source.
    # A PMOS is the mirror image: source, bulk and off gate at the rail, drain at 0.
    for index, (model, polarity, width, length) in enumerate(sweep_points()):
        drain, source, rail = ("vdd", "0", "vdd") if polarity == "n" else ("0", "vdd", "0")
        for state, gate in (("off", source), ("on", rail)):
            name = f"{state}{index}"
            lines += [
                f"vd_{name} d_{name} {drain} 0",
                f"vg_{name} g_{name} {gate} 0",
                f"vs_{name} s_{name} {source} 0",
                f"vb_{name} b_{name} {source} 0",
                f"x_{name} d_{name} g_{name} s_{name} b_{name} {model} "
                f"w={width}u l={length}u ng=1 m=1",
            ]
        for terminal in ("d", "g", "s", "b"):
            measures.append(f"off{index}_{terminal}")
            lines.append(f".meas tran off{index}_{terminal} find i(v{terminal}_off{index}) at=0.9n")
        measures.append(f"on{index}_s")
        lines.append(f".meas tran on{index}_s find i(vs_on{index}) at=0.9n")

    # Read the currents at the end of a short transient
    lines += [
        ".option method=gear reltol=1e-4",
        ".control",
        "set num_threads=1",
        "tran 10p 1n",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", measures


def run_corner(corner):
    name, process, vdd, temp = corner
    text, measures = deck_text(process, vdd, temp)
    with tempfile.TemporaryDirectory(prefix=f"leakage_{name}_") as folder:
        shutil.copy(KIT / ".spiceinit", Path(folder) / ".spiceinit")
        Path(folder, "sweep.sp").write_text(text)
        env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(PDK_ROOT), OMP_NUM_THREADS="1")
        result = subprocess.run(["ngspice", "-b", "sweep.sp"], cwd=folder, env=env,
                                capture_output=True, text=True)
    log = result.stdout + result.stderr
    if result.returncode != 0:
        raise RuntimeError(f"ngspice failed at {name} (exit {result.returncode}):\n{log[-3000:]}")
    for line in log.splitlines():
        lowered = line.lower()
        if "error" in lowered or "failed" in lowered:
            raise RuntimeError(f"ngspice reported a problem at {name}: {line.strip()}")

    values = {}
    for line in log.splitlines():
        match = MEASURE.match(line)
        if match:
            values[match.group(1).lower()] = float(match.group(2))
    missing = [key for key in measures if key not in values]
    if missing:
        raise RuntimeError(f"no value for {len(missing)} measures at {name}, first {missing[0]}")
    return corner, values


def rows_for(corner, values):
    name, _, vdd, temp = corner
    rows = []
    for index, (model, polarity, width, length) in enumerate(sweep_points()):
        # Split the off current by terminal: the source carries the channel
        # current alone (its junction and gate overlap sit at zero bias), the
        # bulk carries drain junction current and GIDL, the gate carries the
        # gate-drain tunnelling.
        sign = 1.0 if polarity == "n" else -1.0
        channel = sign * values[f"off{index}_s"]
        gate = sign * values[f"off{index}_g"]
        junction = sign * values[f"off{index}_b"]
        total = -sign * values[f"off{index}_d"]
        on_current = abs(values[f"on{index}_s"])
        if abs(channel + gate + junction - total) > 1e-3 * abs(total) + 1e-16:
            raise RuntimeError(f"{model} L={length} at {name}: terminal currents do not add up")
        rows.append({
            "device": model, "corner": name, "vdd_v": vdd, "temp_c": temp,
            "w_um": width, "l_um": length,
            "subthreshold_pa": f"{channel * 1e12 + 0.0:.4g}",
            "gate_pa": f"{gate * 1e12 + 0.0:.4g}",
            "junction_pa": f"{junction * 1e12 + 0.0:.4g}",
            "total_pa": f"{total * 1e12:.4g}",
            "on_ua": f"{on_current * 1e6:.4g}",
        })
    return rows


def main():
    print(f"sweeping {sum(1 for _ in sweep_points())} devices at {len(CORNERS)} corners")
    rows = []
    try:
        with ThreadPoolExecutor(max_workers=2) as pool:
            for corner, values in pool.map(run_corner, CORNERS):
                print(f"corner {corner[0]}: {len(values)} measures read")
                rows += rows_for(corner, values)
    except RuntimeError as problem:
        print(f"leakage sweep failed: {problem}", file=sys.stderr)
        return 1

    # Write the table
    OUTPUT.parent.mkdir(parents=True, exist_ok=True)
    with OUTPUT.open("w", newline="") as handle:
        handle.write("# generated by scripts/leakage_sweep.py. Off currents are taken at the drain rail "
                     "and on currents with the gate at the opposite rail\n")
        writer = csv.DictWriter(handle, fieldnames=FIELDS)
        writer.writeheader()
        writer.writerows(rows)
    print(f"wrote {len(rows)} rows to {OUTPUT.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
