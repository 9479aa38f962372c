"""Cell measurements of the snm, leakage and write benches"""
import pathlib
import shutil
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "benches" / "cellmeasure.py"
sys.path.insert(0, str(SCRIPT.parent))
import cellmeasure as measure  # noqa: E402

SUPPLY = 1.2


def write_table(path, names, rows):
    lines = [" ".join(names)]
    lines += [" ".join(f"{value:.10e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def run_script(bench, folder):
    print(f"running cellmeasure {bench} on {folder.name}")
    return subprocess.run([sys.executable, str(SCRIPT), bench, str(folder)],
                          capture_output=True, text=True)


def figures_of(result):
    assert result.returncode == 0, result.stderr
    return {name: float(value) for name, value in
            (line.split(" = ") for line in result.stdout.splitlines())}


# Read butterfly of two sharp inverters with switching points at known voltages

def steep_inverter(inputs, threshold, supply=1.0, low=0.0, half_width=0.002):
    return [low + (supply - low) * min(1.0, max(0.0, (threshold + half_width - value) / (2 * half_width)))
            for value in inputs]


def butterfly(threshold_q, threshold_qb, supply=1.0, points=1001):
    sweep = [supply * index / (points - 1) for index in range(points)]
    return ((sweep, steep_inverter(sweep, threshold_q, supply)),
            (sweep, steep_inverter(sweep, threshold_qb, supply)))


def write_butterfly(folder, curve_q, curve_qb):
    write_table(folder / "butterfly_q.txt", ["v-sweep", "v(xcell.q)"], zip(*curve_q))
    write_table(folder / "butterfly_qb.txt", ["v-sweep", "v(xcell.qb)"], zip(*curve_qb))


def test_lobes_of_sharp_inverters_are_their_rectangles():
    # Q-high lobe: Q in [0.3, 1], QB in [0, 0.5]; Q-low lobe: Q in [0, 0.3], QB in [0.5, 1]
    high, low = measure.butterfly_lobes(*butterfly(0.5, 0.3))
    assert high == pytest.approx(0.5, abs=0.004)
    assert low == pytest.approx(0.3, abs=0.004)


def test_smaller_lobe_is_taken_in_both_orders(tmp_path):
    for threshold_q, threshold_qb in ((0.5, 0.3), (0.3, 0.5)):
        folder = tmp_path / f"order_{threshold_q}"
        folder.mkdir()
        write_butterfly(folder, *butterfly(threshold_q, threshold_qb))
        figures = figures_of(run_script("snm", folder))
        assert figures["read_snm_mv"] == pytest.approx(300.0, abs=4.0)


def test_symmetric_butterfly_at_the_supply(tmp_path):
    write_butterfly(tmp_path, *butterfly(0.55, 0.55, supply=SUPPLY))
    figures = figures_of(run_script("snm", tmp_path))
    assert figures["read_snm_mv"] == pytest.approx(550.0, abs=4.0)


def test_monostable_butterfly_has_no_margin():
    # Q cannot fall below 0.7 V, above the other side's 0.5 V switching point
    sweep = [index / 1000 for index in range(1001)]
    curve_q = (sweep, steep_inverter(sweep, 0.5, low=0.7))
    curve_qb = (sweep, steep_inverter(sweep, 0.5))
    high, low = measure.butterfly_lobes(curve_q, curve_qb)
    assert high == pytest.approx(0.5, abs=0.004)
    assert low <= 0.0


def test_rising_half_cell_curve_is_refused():
    sweep, outputs = butterfly(0.5, 0.5)[0]
    with pytest.raises(measure.MeasureError):
        measure.butterfly_lobes((sweep, outputs), (sweep, list(reversed(outputs))))


def test_short_sweep_is_refused():
    (sweep, outputs), other = butterfly(0.5, 0.5)
    half = len(sweep) // 2
    with pytest.raises(measure.MeasureError):
        measure.butterfly_lobes((sweep[:half], outputs[:half]), other)


def test_garbled_butterfly_fails(tmp_path):
    write_butterfly(tmp_path, *butterfly(0.5, 0.3))
    shutil.copy(CASES / "cell_butterfly_garbled.txt", tmp_path / "butterfly_qb.txt")
    result = run_script("snm", tmp_path)
    assert result.returncode != 0
    assert "read_snm_mv" not in result.stdout


def test_missing_butterfly_fails(tmp_path):
    write_butterfly(tmp_path, *butterfly(0.5, 0.3))
    (tmp_path / "butterfly_q.txt").unlink()
    result = run_script("snm", tmp_path)
    assert result.returncode != 0
    assert "read_snm_mv" not in result.stdout


def test_wrong_column_fails(tmp_path):
    curve_q, curve_qb = butterfly(0.5, 0.3)
    write_butterfly(tmp_path, curve_q, curve_qb)
    write_table(tmp_path / "butterfly_qb.txt", ["v-sweep", "v(xcell.q)"], zip(*curve_qb))
    assert run_script("snm", tmp_path).returncode != 0


# Hold leakage with a settling step in the first half of the run

def write_leakage(folder, currents_pa, kept=True):
    names = ["time"]
    for cell in measure.LEAKAGE_CELLS:
        names += [f"i(v.xrails_{cell}.{rail})" for rail in measure.LEAKAGE_RAILS]
    rows = []
    for step in range(401):
        time = step * 0.1e-9
        row = [time]
        for cell in measure.LEAKAGE_CELLS:
            settled = currents_pa[cell] * 1e-12
            # Split each total 60/30/10 over the cell's rails; add 1 nA before 20 ns
            extra = 1e-9 if time < 19e-9 else 0.0
            row += [-(0.6 * settled + extra), -0.3 * settled, -0.1 * settled]
        rows.append(row)
    write_table(folder / "leakage.txt", names, rows)

    names = ["time", "v(vdd_cell_one)"] + [f"v(x{cell}.q)" for cell in measure.LEAKAGE_CELLS]
    stored = [SUPPLY if cell.endswith("_one") else 0.0 for cell in measure.LEAKAGE_CELLS]
    if not kept:
        stored[0] = 0.0
    write_table(folder / "storage.txt", names, [[0.0, SUPPLY] + stored, [40e-9, SUPPLY] + stored])


@pytest.mark.parametrize("worse", ["one", "zero"])
def test_leakage_takes_the_worse_state_of_each_cell(tmp_path, worse):
    better = "zero" if worse == "one" else "one"
    write_leakage(tmp_path, {f"cell_{worse}": 30.0, f"cell_{better}": 20.0,
                             f"reference_{better}": 100.0, f"reference_{worse}": 120.0})
    figures = figures_of(run_script("leakage", tmp_path))
    assert figures["cell_pa"] == pytest.approx(30.0, rel=1e-3)
    assert figures["reference_pa"] == pytest.approx(120.0, rel=1e-3)
    assert figures["reduction_pct"] == pytest.approx(75.0, abs=0.01)


def test_leakier_cell_gives_a_negative_reduction(tmp_path):
    write_leakage(tmp_path, {"cell_one": 40.0, "cell_zero": 40.0,
                             "reference_one": 20.0, "reference_zero": 20.0})
    figures = figures_of(run_script("leakage", tmp_path))
    assert figures["reduction_pct"] == pytest.approx(-100.0, abs=0.01)


def test_leakage_of_the_wrong_sign_fails(tmp_path):
    write_leakage(tmp_path, {"cell_one": -30.0, "cell_zero": 20.0,
                             "reference_one": 100.0, "reference_zero": 120.0})
    assert run_script("leakage", tmp_path).returncode != 0


def test_lost_state_fails(tmp_path):
    write_leakage(tmp_path, {"cell_one": 30.0, "cell_zero": 20.0,
                             "reference_one": 100.0, "reference_zero": 120.0}, kept=False)
    assert run_script("leakage", tmp_path).returncode != 0


def test_missing_storage_file_fails(tmp_path):
    write_leakage(tmp_path, {"cell_one": 30.0, "cell_zero": 20.0,
                             "reference_one": 100.0, "reference_zero": 120.0})
    (tmp_path / "storage.txt").unlink()
    result = run_script("leakage", tmp_path)
    assert result.returncode != 0
    assert "cell_pa" not in result.stdout


# Write pulses at 2.0 and 10.0 ns with 100 ps edges, wordline at VDD/2 at 2.05 and 10.05 ns

def ramp(time, points):
    for (start, low), (stop, high) in zip(points, points[1:]):
        if start <= time <= stop:
            return low + (high - low) * (time - start) / (stop - start)
    return points[-1][1] if time > points[-1][0] else points[0][1]


def write_write(folder, clear_ns, set_ns, pulses=2):
    wordline = [(0, 0), (2.0, 0), (2.1, SUPPLY), (5.5, SUPPLY), (5.6, 0)]
    if pulses == 2:
        wordline += [(10.0, 0), (10.1, SUPPLY), (13.5, SUPPLY), (13.6, 0), (17.0, 0)]
    storage = [(0, SUPPLY)]
    if clear_ns is not None:
        storage += [(clear_ns - 0.05, SUPPLY), (clear_ns + 0.05, 0.0)]
        if set_ns is not None:
            storage += [(set_ns - 0.05, 0.0), (set_ns + 0.05, SUPPLY)]
    storage.append((17.0, storage[-1][1]))
    rows = []
    for step in range(1701):
        time = step * 0.01
        q = ramp(time, storage)
        rows.append([time * 1e-9, SUPPLY, ramp(time, wordline), q, SUPPLY - q])
    write_table(folder / "write.txt", ["time", "v(vdd)", "v(wl)", "v(xcell.q)", "v(xcell.qb)"], rows)


@pytest.mark.parametrize("clear_ns, set_ns", [(2.45, 10.85), (2.85, 10.45)])
def test_write_reports_the_slower_direction(tmp_path, clear_ns, set_ns):
    write_write(tmp_path, clear_ns, set_ns)
    figures = figures_of(run_script("write", tmp_path))
    assert figures["write_errors"] == 0
    assert figures["write_flip_ns"] == pytest.approx(0.80, abs=0.01)


def test_write_that_never_flips_counts_both_directions(tmp_path):
    write_write(tmp_path, None, None)
    figures = figures_of(run_script("write", tmp_path))
    assert figures["write_errors"] == 2
    assert "write_flip_ns" not in figures


def test_flip_after_the_wordline_falls_is_an_error(tmp_path):
    write_write(tmp_path, 2.45, 14.0)
    figures = figures_of(run_script("write", tmp_path))
    assert figures["write_errors"] == 1


def test_missing_wordline_pulse_fails(tmp_path):
    write_write(tmp_path, 2.45, None, pulses=1)
    assert run_script("write", tmp_path).returncode != 0


def test_missing_write_file_fails(tmp_path):
    result = run_script("write", tmp_path)
    assert result.returncode != 0
    assert "write_errors" not in result.stdout
