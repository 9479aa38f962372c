"""Standby currents of the full macro"""
import math
import pathlib
import subprocess
import sys

import pytest

from ideal_waves import arraymeasure as measure
from ideal_waves import plan

CASES = pathlib.Path(__file__).resolve().parent / "cases"
SCRIPT = pathlib.Path(measure.__file__)
NS = 1e-9
SUPPLY = 1.2
START_NS, STOP_NS = plan.STANDBY_WINDOW_NS
STEPS = 400
STEP_NS = STOP_NS / STEPS
RIPPLE_NS = (STOP_NS - START_NS) / 10
BRANCH_NA = {"array": 0.05, "sense": 3.0, "write": 5.0, "decode": 7.0, "logic": 20.0}


def standby(branch_na=BRANCH_NA, drift=None, clock_edge_ns=None, precharge_off_ns=None, lost_cell=None):
    """Waves of a macro in standby after a large start-up current.

    Each branch carries its settled current with a 50% ripple of whole
    periods over the window, so only a true average gives the known answer.
    drift maps a branch to a relative change that decays through the window.
    """
    grid = [index * STEP_NS for index in range(STEPS + 1)]
    vectors = {"vdd_nominal": [SUPPLY] * len(grid)}
    vectors["clk"] = [SUPPLY if clock_edge_ns is not None and when >= clock_edge_ns else 0.0 for when in grid]
    vectors["xmacro.pre_n"] = [SUPPLY if precharge_off_ns is not None and when >= precharge_off_ns else 0.0
                               for when in grid]
    for row in range(plan.ROWS):
        vectors[f"xmacro.wl{row}"] = [0.0] * len(grid)
    for column, row in plan.real_cells(full=True):
        level = (column + row) % 2
        if (column, row) == lost_cell:
            level = 1 - level
        vectors[plan.cell_node(column, row)] = [SUPPLY * level] * len(grid)
    for branch, settled in branch_na.items():
        values = []
        for when in grid:
            current = settled * (1 + 0.5 * math.sin(2 * math.pi * when / RIPPLE_NS))
            if when < START_NS:
                current += 1e6
            if drift and branch in drift:
                current *= 1 + drift[branch] * math.exp(-(when - START_NS) / RIPPLE_NS)
            values.append(current * NS)
        vectors[f"v{branch}#branch"] = values
    return measure.Waves([when * NS for when in grid], vectors)


def write_waves(path, waves):
    names = list(waves.vectors)
    lines = [" ".join(["time"] + names)]
    for index, when in enumerate(waves.time):
        lines.append(" ".join(f"{value:.10e}" for value in [when] + [waves.vectors[name][index] for name in names]))
    path.write_text("\n".join(lines) + "\n")


def run_script(path):
    print(f"running arraymeasure standby on {path.name}")
    return subprocess.run([sys.executable, str(SCRIPT), "standby", str(path)], capture_output=True, text=True)


def test_known_branch_currents():
    figures = measure.standby_figures(standby())
    for branch, current in BRANCH_NA.items():
        assert figures[f"standby_{branch}_na"] == pytest.approx(current, rel=0.01)
    assert figures["standby_macro_na"] == pytest.approx(35.05, rel=0.01)
    assert figures["standby_array_cell_pa"] == pytest.approx(50.0 / 544, rel=0.01)
    assert figures["standby_drift_pct"] < 1.0


def test_script_prints_the_figures(tmp_path):
    path = tmp_path / "waves.txt"
    write_waves(path, standby())
    result = run_script(path)
    assert result.returncode == 0, result.stderr
    figures = {name: float(value) for name, value in (line.split(" = ") for line in result.stdout.splitlines())}
    assert figures["standby_macro_na"] == pytest.approx(35.05, rel=0.01)
    assert figures["standby_array_na"] == pytest.approx(0.05, rel=0.01)


@pytest.mark.parametrize("branch, change", [("array", 0.5), ("array", -0.5), ("logic", 0.5), ("logic", -0.5)])
def test_unsettled_branch_fails(branch, change):
    with pytest.raises(measure.MeasureError, match="not settled"):
        measure.standby_figures(standby(drift={branch: change}))


def test_current_out_of_the_macro_fails():
    currents = dict(BRANCH_NA, sense=-3.0)
    with pytest.raises(measure.MeasureError, match="sense"):
        measure.standby_figures(standby(currents))


def test_clock_in_the_window_fails():
    with pytest.raises(measure.MeasureError, match="clock"):
        measure.standby_figures(standby(clock_edge_ns=0.75 * STOP_NS))


def test_precharge_off_fails():
    with pytest.raises(measure.MeasureError, match="precharge"):
        measure.standby_figures(standby(precharge_off_ns=0.95 * STOP_NS))


def test_lost_cell_fails():
    with pytest.raises(measure.MeasureError, match="1 cells"):
        measure.standby_figures(standby(lost_cell=(16, 31)))


def test_short_run_fails():
    waves = standby()
    keep = [index for index, when in enumerate(waves.time) if when <= 0.75 * STOP_NS * NS]
    short = measure.Waves([waves.time[index] for index in keep],
                          {name: [values[index] for index in keep] for name, values in waves.vectors.items()})
    with pytest.raises(measure.MeasureError, match="window"):
        measure.standby_figures(short)


def test_missing_branch_fails(tmp_path):
    waves = standby()
    del waves.vectors["vlogic#branch"]
    path = tmp_path / "waves.txt"
    write_waves(path, waves)
    result = run_script(path)
    assert result.returncode != 0
    assert "standby_macro_na" not in result.stdout


def test_garbled_waves_fail():
    result = run_script(CASES / "standby_garbled.txt")
    assert result.returncode != 0
    assert "standby_macro_na" not in result.stdout


def test_missing_waves_fail(tmp_path):
    result = run_script(tmp_path / "waves.txt")
    assert result.returncode != 0
    assert "standby_macro_na" not in result.stdout


def test_branch_that_is_not_a_number_fails(tmp_path):
    waves = standby()
    waves.vectors["vwrite#branch"][3 * STEPS // 4] = math.nan
    path = tmp_path / "waves.txt"
    write_waves(path, waves)
    result = run_script(path)
    assert result.returncode != 0
    assert "standby_macro_na" not in result.stdout
