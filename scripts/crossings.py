#!/usr/bin/env python3
"""Corner crossings"""
import argparse
import csv
import math
import pathlib
import re
import statistics
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor

import run_logs

ROOT = pathlib.Path(__file__).resolve().parent.parent
CONFIG = "signoff/walspar.toml"
RUNS = ROOT / "build" / "crossings"
CSV_OUTPUT = ROOT / "doc" / "crossings.csv"
RST_OUTPUT = ROOT / "doc" / "crossings.rst"
BENCHES = ("write", "sense", "snm", "column")
WORKERS = 4

# name, label, corner, --at settings
# The ff crossing at 1.08 V names its temperature as well, so that the rows that
# set temp=105 of their own fall on the same run as the others.
CROSSINGS = [
    ("ss_1v08_105c", "ss, 1.08 V, 105 C", "slow", ["temp=105"]),
    ("sf_1v08_m40c", "sf, 1.08 V, -40 C", "sf", ["temp=-40"]),
    ("ff_1v08_105c", "ff, 1.08 V, 105 C", "fast", ["vdd=1.08", "temp=105"]),
    ("ff_1v32_m40c", "ff, 1.32 V, -40 C", "fast", ["temp=-40"]),
]

COLUMNS = ["crossing", "corner", "at", "write_errors", "write_flip_min_ns", "write_flip_max_ns",
           "sense_offset_systematic_mv", "sense_offset_low_minus_3sigma_mv", "sense_offset_high_plus_3sigma_mv",
           "read_snm_minus_3sigma_mv", "clk_to_dout_ns", "bitline_differential_mv", "address_gap_ns",
           "column_read_errors"]

NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")
ROW = re.compile(r"^row ([\w.+-]+), (met|missed)( on the schematic)?: ")
EXIT = re.compile(r"^signoff sim exit status (-?\d+)$")
SAMPLE = re.compile(r"^(.+)_sample_(\d+)$")


class CrossingError(Exception):
    pass


# Read one run

def run_figures(folder, names):
    """The named figures that one run printed as "name = number", from its own log and its post script."""
    try:
        printed = run_logs.printed_values(folder)
    except run_logs.RunLogError as error:
        raise CrossingError(str(error)) from None
    found = {}
    for name in names:
        if name not in printed:
            raise CrossingError(f"{folder} prints no {name}")
        for text in printed[name]:
            if not NUMBER.fullmatch(text) or not math.isfinite(float(text)):
                raise CrossingError(f"{folder}: {name} is not a number ({text!r})")
        if len({float(text) for text in printed[name]}) != 1:
            raise CrossingError(f"{folder} prints {name} twice with different values")
        found[name] = float(printed[name][0])
    return found


def check_log(path):
    """Every row of a signoff sim run was measured, and its exit status is explained."""
    if not path.is_file():
        raise CrossingError(f"{path} is missing: the run was not made")
    lines = path.read_text(errors="replace").splitlines()
    status = [int(match.group(1)) for match in map(EXIT.match, lines) if match]
    if len(status) != 1:
        raise CrossingError(f"{path} holds no exit status of signoff sim")
    rows = [line for line in lines if line.startswith("row ")]
    if not rows:
        raise CrossingError(f"{path} reports no row")
    missed = []
    for line in rows:
        match = ROW.match(line)
        if not match:
            raise CrossingError(f"{path}: a row was not measured: {line}")
        if match.group(2) == "missed":
            missed.append(match.group(1))
    if status[0] not in (0, 1) or (status[0] == 1) != bool(missed):
        raise CrossingError(f"{path}: signoff sim exited with {status[0]} and {len(missed)} rows missed")
    return missed


def bench_runs(folder, bench, corner, at, samples):
    """The nominal run folder, if any, and the sample folders of one bench at one crossing."""
    spec = folder / "spec" / bench
    if not spec.is_dir():
        raise CrossingError(f"{spec} is missing")
    tokens = [f"_{name}_{float(value)}" for name, value in (setting.split("=", 1) for setting in at)]
    nominal, numbered = [], {}
    for run in sorted(path for path in spec.iterdir() if path.is_dir()):
        match = SAMPLE.match(run.name)
        point = match.group(1) if match else run.name
        if not point.startswith(corner + "_") or not all(token in point for token in tokens):
            raise CrossingError(f"{run} is not a run at {corner} {' '.join(at)}")
        if match:
            numbered[int(match.group(2))] = run
        else:
            nominal.append(run)
    if samples and sorted(numbered) != list(range(1, samples + 1)):
        raise CrossingError(f"{spec} holds {len(numbered)} sample runs, not {samples}")
    if len(nominal) > 1:
        raise CrossingError(f"{spec} holds {len(nominal)} nominal runs, not one")
    return (nominal[0] if nominal else None), [numbered[number] for number in sorted(numbered)]


def sample_values(runs, name):
    return [run_figures(run, [name])[name] for run in runs]


def spread(values, sign):
    if len(values) < 2:
        raise CrossingError("fewer than two samples")
    return statistics.fmean(values) + sign * 3 * statistics.stdev(values)


def samples_of(config):
    """Mismatch samples that the configuration's rows ask of each bench."""
    with config.open("rb") as handle:
        settings = tomllib.load(handle)
    rows = list(settings.get("spec", []))
    if "include" in settings:
        with (ROOT / settings["include"]).open("rb") as handle:
            rows += tomllib.load(handle).get("spec", [])
    counts = {}
    for row in rows:
        bench = row.get("figure", "").split(".")[0]
        counts[bench] = max(counts.get(bench, 0), row.get("samples", 0))
    for bench in ("write", "sense", "snm"):
        if not counts.get(bench):
            raise CrossingError(f"no row of {config} asks the {bench} testbench for samples")
    return counts


def crossing_figures(folder, corner, at, samples):
    """The table's figures of one crossing from its four run folders."""
    figures = {}

    # Write ability over the samples
    _, runs = bench_runs(folder / "write", "write", corner, at, samples["write"])
    if not runs:
        raise CrossingError(f"{folder / 'write'} holds no sample runs")
    errors, flips = 0, []
    for run in runs:
        count = run_figures(run, ["write_errors"])["write_errors"]
        errors += count
        if count == 0:
            flips.append(run_figures(run, ["write_flip_ns"])["write_flip_ns"])
    if not flips:
        raise CrossingError(f"no sample in {folder / 'write'} wrote both ways")
    figures.update(write_errors=int(errors), write_flip_min_ns=min(flips), write_flip_max_ns=max(flips))

    # Sense offset: systematic, and both reads over the samples
    nominal, runs = bench_runs(folder / "sense", "sense", corner, at, samples["sense"])
    if nominal is None:
        raise CrossingError(f"{folder / 'sense'} holds no run without mismatch")
    figures["sense_offset_systematic_mv"] = run_figures(nominal, ["offset_mean_mv"])["offset_mean_mv"]
    figures["sense_offset_low_minus_3sigma_mv"] = spread(sample_values(runs, "offset_low_mv"), -1)
    figures["sense_offset_high_plus_3sigma_mv"] = spread(sample_values(runs, "offset_high_mv"), 1)

    # Read noise margin over the samples
    _, runs = bench_runs(folder / "snm", "snm", corner, at, samples["snm"])
    figures["read_snm_minus_3sigma_mv"] = spread(sample_values(runs, "read_snm_mv"), -1)

    # Column read without mismatch
    nominal, _ = bench_runs(folder / "column", "column", corner, at, 0)
    if nominal is None:
        raise CrossingError(f"{folder / 'column'} holds no run")
    column = run_figures(nominal, ["clk_to_dout_ns", "bitline_differential_mv", "address_gap_ns", "errors"])
    figures.update(clk_to_dout_ns=column["clk_to_dout_ns"], bitline_differential_mv=column["bitline_differential_mv"],
                   address_gap_ns=column["address_gap_ns"], column_read_errors=int(column["errors"]))
    return figures


# Run the crossings

def command(bench, corner, at, out):
    words = ["signoff", "sim", CONFIG, bench, "--corner", corner]
    for setting in at:
        words += ["--at", setting]
    return words + ["-j", "1", "--out", str(out)]


def run_one(job):
    name, corner, at, bench = job
    out = RUNS / name / bench
    log = RUNS / name / f"{bench}.log"
    log.parent.mkdir(parents=True, exist_ok=True)
    print(f"crossings: starting {bench} at {name}", flush=True)
    with log.open("w") as handle:
        result = subprocess.run(command(bench, corner, at, out.relative_to(ROOT)), cwd=ROOT, stdout=handle,
                                stderr=subprocess.STDOUT)
    with log.open("a") as handle:
        handle.write(f"signoff sim exit status {result.returncode}\n")
    print(f"crossings: {bench} at {name} ended with status {result.returncode}", flush=True)


def describe_commit():
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    if commit.returncode or not commit.stdout.strip():
        raise CrossingError("git names no commit for the runs")
    changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT, capture_output=True,
                             text=True)
    if changed.returncode:
        raise CrossingError("git status failed")
    return commit.stdout.strip() + (" with uncommitted changes" if changed.stdout.strip() else "")


def run_all():
    RUNS.mkdir(parents=True, exist_ok=True)
    (RUNS / "commit.txt").unlink(missing_ok=True)
    commit = describe_commit()
    jobs = [(name, corner, at, bench) for name, _, corner, at in CROSSINGS for bench in BENCHES]
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        list(pool.map(run_one, jobs))
    (RUNS / "commit.txt").write_text(commit + "\n")


# Write the tables

def read_commit(runs):
    path = runs / "commit.txt"
    if not path.is_file() or not path.read_text().strip():
        raise CrossingError(f"{path} is missing: the runs did not finish")
    return path.read_text().strip()


def collect(runs, config, crossings=CROSSINGS):
    samples = samples_of(config)
    rows, missed = [], {}
    for name, label, corner, at in crossings:
        for bench in BENCHES:
            missed[(name, bench)] = check_log(runs / name / f"{bench}.log")
        figures = crossing_figures(runs / name, corner, at, samples)
        rows.append({"crossing": label, "corner": corner, "at": " ".join(at), **figures})
    return rows, missed


def write_csv(path, rows, commit):
    with path.open("w", newline="") as handle:
        handle.write(f"# generated by scripts/crossings.py (make crossings) from the runs of commit {commit}\n")
        writer = csv.DictWriter(handle, COLUMNS, lineterminator="\n")
        writer.writeheader()
        for row in rows:
            writer.writerow({key: (f"{value:.4f}" if isinstance(value, float) else value) for key, value in row.items()})


def render(rows, commit):
    header = ["Crossing (corner, --at)", "Write errors (flip time)", "Sense offset: systematic, mean - 3 sigma, "
              "mean + 3 sigma", "Read SNM, mean - 3 sigma", "Clock to dout", "Bitline differential", "Address gap",
              "Read errors"]
    lines = [".. Generated by scripts/crossings.py (make crossings); run it again, do not edit this file.", "",
             f".. list-table:: Corner crossings, ``make crossings`` on commit {commit}",
             "   :header-rows: 1", ""]
    body = []
    for row in rows:
        body.append([f"{row['crossing']} ({row['corner']}, {row['at']})",
                     f"{row['write_errors']} ({row['write_flip_min_ns']:.2f} to {row['write_flip_max_ns']:.2f} ns)",
                     f"{row['sense_offset_systematic_mv']:.1f}, {row['sense_offset_low_minus_3sigma_mv']:.1f}, "
                     f"+{row['sense_offset_high_plus_3sigma_mv']:.1f} mV".replace("+-", "-"),
                     f"{row['read_snm_minus_3sigma_mv']:.1f} mV",
                     f"{row['clk_to_dout_ns']:.2f} ns",
                     f"{row['bitline_differential_mv']:.1f} mV",
                     f"{row['address_gap_ns']:.2f} ns",
                     f"{row['column_read_errors']}"])
    for cells in [header] + body:
        lines.append(f"   * - {cells[0]}")
        lines += [f"     - {cell}" for cell in cells[1:]]
    return "\n".join(lines) + "\n"


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Run the corner crossings and write their table")
    parser.add_argument("--tables-only", action="store_true", help="write the tables from the runs already made")
    parser.add_argument("--runs", type=pathlib.Path, default=RUNS)
    parser.add_argument("--config", type=pathlib.Path, default=ROOT / CONFIG)
    parser.add_argument("--csv", type=pathlib.Path, default=CSV_OUTPUT)
    parser.add_argument("--rst", type=pathlib.Path, default=RST_OUTPUT)
    options = parser.parse_args(arguments)
    try:
        if not options.tables_only:
            run_all()
        commit = read_commit(options.runs)
        rows, missed = collect(options.runs, options.config)
    except (CrossingError, OSError, tomllib.TOMLDecodeError) as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 1

    write_csv(options.csv, rows, commit)
    options.rst.write_text(render(rows, commit))
    print(f"crossings: wrote {options.csv} and {options.rst}")
    for (name, bench), rows_missed in missed.items():
        if rows_missed:
            print(f"crossings: {bench} at {name} missed {', '.join(rows_missed)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
