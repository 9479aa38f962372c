#!/usr/bin/env python3
"""Bitcell leakage and read current against access length"""

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CELL_NETLIST = ROOT / "build" / "cells" / "bitcell.spice"
OUTPUT = ROOT / "doc" / "access_length_leakage.csv"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "ngspice"
MODELS = KIT / "models"

LENGTHS = [0.45, 0.5, 0.55, 0.6, 0.65, 0.7, 0.8, 0.9, 1.0]
STATES = ("one", "zero")

# name, process, supply, temperature, test
CORNERS = [
    ("tt", "tt", 1.2, 25, "leakage"),
    ("fast", "ff", 1.32, 105, "leakage"),
    ("slow", "ss", 1.08, -40, "read"),
    ("sf", "sf", 1.08, 105, "read"),
]

COLUMNS = [
    ("leakage_tt_pa", "tt"),
    ("leakage_fast_pa", "fast"),
    ("read_slow_ua", "slow"),
    ("read_sf_ua", "sf"),
]

MEASURE = re.compile(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)")
DEVICE = re.compile(r"^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(.*)$", re.IGNORECASE)


class SweepError(Exception):
    pass


def cell_with_access_length(netlist):
    """The bitcell subcircuit with the access devices' length as the parameter access_length."""
    if not netlist.is_file():
        raise SweepError(f"{netlist} does not exist, run make cells first")
    lines = []
    access = 0
    for line in netlist.read_text().splitlines():
        if line.lower().startswith(".subckt bitcell "):
            line += " access_length=0.6"
        match = DEVICE.match(line)
        if match and match.group(3).upper() == "WL":
            line, count = re.subn(r"\bl=\S+", "l={access_length*1e-6}", line)
            if count != 1:
                raise SweepError(f"no single length on the access device {match.group(1)}")
            access += 1
        lines.append(line)
    if access != 2:
        raise SweepError(f"expected two access devices on WL in {netlist}, found {access}")
    return "\n".join(lines)


def deck_text(cell, corner):
    name, process, vdd, temp, test = corner
    lines = [
        f"Walspar bitcell {test} against access length at {name}",
        f".lib {MODELS}/cornerMOSlv.lib mos_{process}",
        f".lib {MODELS}/cornerMOShv.lib mos_{process}",
        f".temp {temp}",
        f".param supply={vdd}",
        cell,
    ]
    measures = []
    wordline = "{supply}" if test == "read" else "0"

    # Place one cell per state and length, each on rails of its own
    for index, length in enumerate(LENGTHS):
        for state in STATES:
            tag = f"{state}{index}"
            lines += [
                f"vvdd_{tag} vdd_{tag} 0 {{supply}}",
                f"vbl_{tag} bl_{tag} 0 {{supply}}",
                f"vblb_{tag} blb_{tag} 0 {{supply}}",
                f"vwl_{tag} wl_{tag} 0 {wordline}",
                f"x{tag} bl_{tag} blb_{tag} wl_{tag} vdd_{tag} 0 bitcell access_length={length}",
            ]
            high, low = ("{supply}", "0") if state == "one" else ("0", "{supply}")
            lines.append(f".ic v(x{tag}.q)={high} v(x{tag}.qb)={low}")
            for rail in ("vdd", "bl", "blb"):
                measures.append(f"i_{rail}_{tag}")
                lines.append(f".meas tran i_{rail}_{tag} avg i(v{rail}_{tag}) from=20n to=40n")
            measures.append(f"q_{tag}")
            lines.append(f".meas tran q_{tag} find v(x{tag}.q) at=40n")

    # Sub-picoampere currents need an abstol far below the default 1 pA.
    lines += [
        ".options method=gear reltol=1e-4 abstol=1e-16",
        ".control",
        "set num_threads=1",
        "tran 100p 40n",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", measures


def run_corner(cell, corner, work):
    name, _, vdd, _, test = corner
    text, measures = deck_text(cell, corner)
    folder = work / name
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    shutil.copy(KIT / ".spiceinit", folder / ".spiceinit")
    (folder / "sweep.sp").write_text(text)
    env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(PDK_ROOT), OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", "sweep.sp"], cwd=folder, env=env,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / "sweep.log").write_text(log)
    if result.returncode != 0:
        raise SweepError(f"ngspice failed at {name} (exit {result.returncode}), see {folder / 'sweep.log'}")
    for line in log.splitlines():
        lowered = line.lower()
        if "error" in lowered or "failed" in lowered:
            raise SweepError(f"ngspice reported a problem at {name}: {line.strip()}")

    values = {}
    for line in log.splitlines():
        match = MEASURE.match(line)
        if match:
            value = float(match.group(2))
            if not math.isfinite(value):
                raise SweepError(f"{match.group(1)} at {name} is {match.group(2)}")
            values[match.group(1).lower()] = value
    missing = [key for key in measures if key not in values]
    if missing:
        raise SweepError(f"no value for {len(missing)} measures at {name}, first {missing[0]}")

    # Check that every cell kept its state
    # A read lifts the low node by the read bump, so only a flip counts there.
    tolerance = 0.5 * vdd if test == "read" else 0.1 * vdd
    for index in range(len(LENGTHS)):
        for state in STATES:
            stored = values[f"q_{state}{index}"]
            expected = vdd if state == "one" else 0.0
            if abs(stored - expected) > tolerance:
                raise SweepError(f"cell {state} at L={LENGTHS[index]} at {name} lost its state (Q = {stored:.3g} V)")

    return name, figures(values, test, name)


def figures(values, test, name):
    """Leakier state in pA for a hold test, weaker state in uA for a read test, by length."""
    result = []
    for index, length in enumerate(LENGTHS):
        if test == "leakage":
            totals = [-sum(values[f"i_{rail}_{state}{index}"] for rail in ("vdd", "bl", "blb"))
                      for state in STATES]
            if min(totals) <= 0:
                raise SweepError(f"a cell at L={length} at {name} draws no current from its rails")
            result.append(max(totals) * 1e12)
        else:
            # The low node is read, so cell one draws from BLB and cell zero from BL
            currents = [-values[f"i_blb_one{index}"], -values[f"i_bl_zero{index}"]]
            if min(currents) <= 0:
                raise SweepError(f"a cell at L={length} at {name} draws no read current")
            result.append(min(currents) * 1e6)
    return result


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--work", type=Path, default=ROOT / "build" / "access_length_sweep",
                        help="folder for the decks and logs")
    parser.add_argument("--output", type=Path, default=OUTPUT)
    arguments = parser.parse_args()

    try:
        cell = cell_with_access_length(CELL_NETLIST)
        print(f"sweeping {len(LENGTHS)} access lengths at {len(CORNERS)} corners")
        results = {}
        with ThreadPoolExecutor(max_workers=2) as pool:
            jobs = [pool.submit(run_corner, cell, corner, arguments.work) for corner in CORNERS]
            for job in jobs:
                name, values = job.result()
                print(f"corner {name}: {len(values)} lengths read")
                results[name] = values
    except SweepError as problem:
        print(f"access length sweep failed: {problem}", file=sys.stderr)
        return 1

    # Write the table
    arguments.output.parent.mkdir(parents=True, exist_ok=True)
    with arguments.output.open("w") as handle:
        handle.write("# generated by scripts/access_length_sweep.py. Hold leakage per bit is the leakier "
                     "state with VDD, BL and BLB at the supply and WL at VSS, read current the weaker state "
                     "with WL, BL and BLB at VDD, both without mismatch. Corners: tt (1.2 V, 25 C), "
                     "fast (ff, 1.32 V, 105 C), slow (ss, 1.08 V, -40 C), sf (1.08 V, 105 C)\n")
        handle.write(",".join(["access_length_um"] + [column for column, _ in COLUMNS]) + "\n")
        for index, length in enumerate(LENGTHS):
            fields = [f"{length:g}"] + [f"{results[corner][index]:.4g}" for _, corner in COLUMNS]
            handle.write(",".join(fields) + "\n")
    print(f"wrote {len(LENGTHS)} rows to {arguments.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
