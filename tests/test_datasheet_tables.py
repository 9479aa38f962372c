"""Datasheet tables from a named run"""
import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import datasheet_tables as tables  # noqa: E402

SCRIPT = ROOT / "scripts" / "datasheet_tables.py"


def write_run(folder, text, name="post.log"):
    folder.mkdir(parents=True)
    (folder / name).write_text(text)


def full_figures():
    """A figure for every cell of every table, each sample bench with three samples."""
    values = {}

    def put(bench, corner, figure, numbers, at=""):
        values[(bench, corner, at, figure)] = list(numbers)

    def samples(bench, corner, figure, numbers):
        put(bench, corner, figure, numbers, tables.SAMPLES)

    for corner in tables.CORNERS:
        samples("snm", corner, "read_snm_mv", [300, 310, 320])
        for figure, value in (("cell_pa", 20.0), ("reference_pa", 3000.0), ("reduction_pct", 99.3)):
            put("leakage", corner, figure, [value])
        for figure in ("offset_high_mv", "offset_low_mv", "offset_read0_mv"):
            samples("sense", corner, figure, [-10, 0, 10])
        put("sense", corner, "offset_mean_mv", [0.5])
        samples("sense", corner, "resolve_ns", [0.2, 0.3, 0.25])
        samples("write", corner, "write_errors", [0, 0, 0])
        samples("write", corner, "write_flip_ns", [0.5, 0.7, 0.6])
        for figure in ("clk_to_dout_ns", "bitline_differential_mv", "clk_to_wordline_ns", "e1_to_sense_ns",
                       "sense_delay_ns", "sense_to_latch_ns", "latch_to_dout_ns", "address_gap_ns", "errors"):
            put("column", corner, figure, [1.0])
        for figure in ("dout_settle_ns", "dout_hold_ns", "supply_current_ua", "energy_access_pj",
                       *(f"current_{branch}_ua" for _, branch in tables.BRANCHES),
                       *(f"energy_{branch}_pj" for _, branch in tables.BRANCHES)):
            put("top", corner, figure, [1.0])
    for figure in ("clk_to_dout_ns", "bitline_differential_mv", "clk_to_wordline_ns", "e1_to_sense_ns",
                   "sense_delay_ns", "sense_to_latch_ns", "latch_to_dout_ns", "address_gap_ns", "errors"):
        put("column", "slow", figure, [1.0], "temp_105")
    for code in (0, 31):
        put("top", "tt", "supply_current_ua", [430.0 + code], f"repair_{code}")
    for corner in ("tt", "slow"):
        for figure in ("sense_time_ns", "mean_current_ua", "mean_delay_ns", "sigma_delay_ns", "transient_delay_ns",
                       "yield_with_spare_pct", "yield_no_spare_pct", "yield_reference_pct"):
            put("model", corner, figure, [1.0])
    for port, check, _ in tables.INPUT_LIMITS:
        for corner in ("slow", "fast"):
            put("flow", "tt", f"{port}_{check}_{corner}_ns", [0.05])
    for check in ("setup", "hold"):
        for corner in ("slow", "fast"):
            put("flow", "tt", f"{check}_slack_{corner}_ns", [0.1])
    return tables.Figures(values)


def test_collect_reads_each_run_folder(tmp_path):
    write_run(tmp_path / "column" / "slow", "clk_to_dout_ns = 4.19\nerrors = 0\n")
    write_run(tmp_path / "column" / "slow_temp_105", "clk_to_dout_ns = 4.21\n")
    write_run(tmp_path / "sense" / "tt_sample_3", "Circuit: x\noffset_mv = -1.5e+01\nbisection step 2 at 3 mV\n",
              "run.log")
    rows = tables.collect(tmp_path, ["column", "sense"])
    found = {(row["bench"], row["corner"], row["at"], row["sample"], row["figure"]): row["value"] for row in rows}
    assert found[("column", "slow", "", "", "clk_to_dout_ns")] == "4.19"
    assert found[("column", "slow", "temp_105", "", "clk_to_dout_ns")] == "4.21"
    assert found[("sense", "tt", "", "3", "offset_mv")] == "-15"
    assert len(rows) == 4


def test_collect_fails_on_a_missing_bench(tmp_path):
    write_run(tmp_path / "column" / "tt", "errors = 0\n")
    with pytest.raises(tables.TableError):
        tables.collect(tmp_path, ["column", "top"])


def test_collect_fails_on_a_run_that_printed_nothing(tmp_path):
    write_run(tmp_path / "column" / "tt", "no figures here\n")
    with pytest.raises(tables.TableError):
        tables.collect(tmp_path, ["column"])


def test_csv_round_trip_keeps_the_run_name(tmp_path):
    path = tmp_path / "figures.csv"
    rows = [{"bench": "column", "corner": "slow", "at": "", "sample": "", "figure": "errors", "value": "0"}]
    tables.write_csv(path, "CI run of abc1234 on 2026-12-25", rows)
    run, figures = tables.read_csv(path)
    assert run == "CI run of abc1234 on 2026-12-25"
    assert figures.one("column", "slow", "errors") == 0


@pytest.mark.parametrize("text", [
    "bench,corner,at,sample,figure,value\ncolumn,slow,,,errors,0\n",
    "# run: x\nbench,corner,sample,figure,value\ncolumn,slow,,errors,0\n",
    "# run: x\nbench,corner,at,sample,figure,value\ncolumn,slow,,,errors,none\n",
    "# run: x\nbench,corner,at,sample,figure,value\ncolumn,slow,,,errors,nan\n",
])
def test_garbled_csv_fails(tmp_path, text):
    path = tmp_path / "figures.csv"
    path.write_text(text)
    with pytest.raises(tables.TableError):
        tables.read_csv(path)


def test_spread_is_three_sigma_about_the_mean():
    figures = tables.Figures({("sense", "tt", tables.SAMPLES, "offset_high_mv"): [1.0, 2.0, 3.0]})
    assert figures.spread("sense", "tt", "offset_high_mv", 1) == pytest.approx(5.0)
    assert figures.spread("sense", "tt", "offset_high_mv", -1) == pytest.approx(-1.0)
    assert figures.mean("sense", "tt", "offset_high_mv") == pytest.approx(2.0)


def test_samples_and_the_nominal_run_stay_apart(tmp_path):
    path = tmp_path / "figures.csv"
    rows = [{"bench": "sense", "corner": "tt", "at": "", "sample": sample, "figure": "offset_mean_mv", "value": value}
            for sample, value in (("", "0.5"), ("1", "10"), ("2", "-10"))]
    tables.write_csv(path, "run", rows)
    _, figures = tables.read_csv(path)
    assert figures.one("sense", "tt", "offset_mean_mv") == 0.5
    assert figures.mean("sense", "tt", "offset_mean_mv") == 0.0


def test_one_refuses_several_values():
    figures = tables.Figures({("column", "tt", "", "errors"): [0.0, 1.0]})
    with pytest.raises(tables.TableError):
        figures.one("column", "tt", "errors")


@pytest.mark.parametrize("value, sense, limit, expected", [
    (1.2, "at most", 1.3, "met"), (1.4, "at most", 1.3, "missed"),
    (1.4, "at least", 1.35, "met"), (1.3, "at least", 1.35, "missed")])
def test_budget_verdict_in_both_senses(value, sense, limit, expected):
    assert tables.verdict(value, sense, limit) == expected


def test_render_names_the_run_and_takes_the_worst_sample():
    text = tables.render("CI run of abc1234 on 2026-12-25", full_figures())
    assert text.startswith(tables.GENERATED.format(source="doc/run_figures.csv"))
    assert "CI run of abc1234 on 2026-12-25" in text
    assert "     - 0.700" in text
    assert "430.0 uA at repair 0 and 461.0 uA at repair 31" in text


def standby_figures():
    values = {}
    for number, corner in enumerate(tables.CORNERS):
        for _, branch in tables.STANDBY_BRANCHES:
            values[("standby", corner, "", f"standby_{branch}_na")] = [10.0 + number]
        values[("standby", corner, "", "standby_array_cell_pa")] = [4.5]
        values[("standby", corner, "", "standby_drift_pct")] = [0.001]
    return tables.Figures(values)


def test_render_standby_names_its_source_and_every_branch():
    text = tables.render("make standby on abc1234", standby_figures(), tables.STANDBY_SECTIONS)
    assert text.startswith(tables.GENERATED.format(source="doc/standby_figures.csv"))
    assert "make standby on abc1234" in text
    for pin, _ in tables.STANDBY_BRANCHES:
        assert f"   * - {pin}" in text
    assert "     - 14.0" in text
    assert "Cell and sense amplifier" not in text


def test_render_standby_fails_on_a_missing_corner():
    figures = standby_figures()
    del figures.values[("standby", "sf", "", "standby_logic_na")]
    with pytest.raises(tables.TableError):
        tables.render("run", figures, tables.STANDBY_SECTIONS)


def pin_figures():
    values = {}
    for number, corner in enumerate(tables.CORNERS):
        for index, group in enumerate(tables.plan.PIN_GROUPS):
            values[("pins", corner, "", f"{group}_ff")] = [5.0 + index + number / 10]
    return tables.Figures(values)


def test_render_pins_names_its_source_and_every_input():
    text = tables.render("make pins on abc1234", pin_figures(), tables.PIN_SECTIONS)
    assert text.startswith(tables.GENERATED.format(source="doc/pin_capacitance.csv"))
    assert "make pins on abc1234" in text
    assert "   * - clk\n     - 5.00\n     - 5.10" in text
    assert "   * - addr, largest bit" in text
    assert "Cell and sense amplifier" not in text


def test_render_pins_fails_on_a_missing_input():
    figures = pin_figures()
    del figures.values[("pins", "fs", "", "din_ff")]
    with pytest.raises(tables.TableError):
        tables.render("run", figures, tables.PIN_SECTIONS)


def test_committed_pin_table_matches_its_figures():
    run, figures = tables.read_csv(ROOT / "doc" / "pin_capacitance.csv")
    assert (ROOT / "doc" / "pin_capacitance.rst").read_text() == tables.render(run, figures, tables.PIN_SECTIONS) + "\n"


def test_flow_table_judges_the_worse_liberty_corner_against_the_datasheet():
    figures = full_figures()
    figures.values[("flow", "tt", "", "din_setup_fast_ns")] = [0.95]
    figures.values[("flow", "tt", "", "ce_hold_slow_ns")] = [0.15]
    text = "\n".join(tables.flow_table(figures))
    assert text.count("(missed)") == 2
    assert "0.950 ns" in text
    figures.values[("flow", "tt", "", "din_setup_fast_ns")] = [0.05]
    figures.values[("flow", "tt", "", "ce_hold_slow_ns")] = [0.05]
    figures.values[("flow", "tt", "", "hold_slack_fast_ns")] = [-0.01]
    assert "\n".join(tables.flow_table(figures)).count("(missed)") == 1


def test_leakage_reads_not_run_only_where_sign_off_leaves_it_out():
    figures = full_figures()
    for corner in ("slow", "sf", "fs"):
        for figure in ("cell_pa", "reference_pa", "reduction_pct"):
            del figures.values[("leakage", corner, "", figure)]
    text = tables.render("run", figures)
    assert text.count(tables.NOT_RUN) == 9
    del figures.values[("leakage", "fast", "", "cell_pa")]
    with pytest.raises(tables.TableError):
        tables.render("run", figures)


def test_render_fails_on_a_missing_figure():
    figures = full_figures()
    del figures.values[("column", "fs", "", "errors")]
    with pytest.raises(tables.TableError):
        tables.render("run", figures)


def test_committed_tables_match_their_figures():
    run, figures = tables.read_csv(ROOT / "doc" / "run_figures.csv")
    assert (ROOT / "doc" / "characteristics.rst").read_text() == tables.render(run, figures) + "\n"


def test_committed_standby_table_matches_its_figures():
    run, figures = tables.read_csv(ROOT / "doc" / "standby_figures.csv")
    assert (ROOT / "doc" / "standby.rst").read_text() == tables.render(run, figures, tables.STANDBY_SECTIONS) + "\n"


def test_command_fails_on_a_missing_file(tmp_path):
    result = subprocess.run([sys.executable, str(SCRIPT), "render", str(tmp_path / "none.csv"), "-o",
                             str(tmp_path / "out.rst")], capture_output=True, text=True)
    assert result.returncode == 1
    assert "does not exist" in result.stderr


TABLE = """| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| clock edge to data out | at most 6 | 4.19 | ns | slow | 2.9 | 4.19 | met |
"""


def test_readme_block_replaces_only_the_marked_table(tmp_path):
    path = tmp_path / "table.md"
    path.write_text(TABLE)
    text = f"# Title\n\n{tables.README_BEGIN}\nold\n{tables.README_END}\n\nAfter.\n"
    result = tables.replace_block(text, tables.readme_block("CI run of abc1234", tables.signoff_table(path)))
    assert result.startswith("# Title\n\n")
    assert result.endswith(f"{tables.README_END}\n\nAfter.\n")
    assert "| clock edge to data out | at most 6 | 4.19 |" in result
    assert "old" not in result


def test_readme_without_marks_fails():
    with pytest.raises(tables.TableError):
        tables.replace_block("# Title\n", ["x"])


def test_garbled_signoff_table_fails(tmp_path):
    path = tmp_path / "table.md"
    path.write_text("row,where,value\n")
    with pytest.raises(tables.TableError):
        tables.signoff_table(path)


def test_readme_table_names_its_run():
    text = (ROOT / "README.md").read_text()
    block = text.split(tables.README_BEGIN)[1].split(tables.README_END)[0]
    assert "Written by `scripts/datasheet_tables.py` from the sign-off table of the " in block
    assert "| Row | Limit |" in block


def test_collect_reads_a_command_and_joins_a_post_script(tmp_path):
    write_run(tmp_path / "flow" / "tt", "violations = 0\nce_setup_slow_ns = 0.8489\n", "command.log")
    write_run(tmp_path / "top" / "tt", "Circuit: x\n", "run.log")
    (tmp_path / "top" / "tt" / "post.log").write_text("errors = 0\nsupply_current_ua = 522.2\n")
    rows = tables.collect(tmp_path, ["flow", "top"])
    found = {(row["bench"], row["figure"]): row["value"] for row in rows}
    assert found[("flow", "ce_setup_slow_ns")] == "0.8489"
    assert found[("top", "supply_current_ua")] == "522.2"


def test_collect_leaves_out_a_figure_printed_with_two_values(tmp_path):
    write_run(tmp_path / "top" / "tt", "errors = 0\nsupply_current_ua = 522.2\nsupply_current_ua = 522.2\n",
              "run.log")
    (tmp_path / "top" / "tt" / "post.log").write_text("errors = 3\n")
    rows = tables.collect(tmp_path, ["top"])
    assert {row["figure"]: row["value"] for row in rows} == {"supply_current_ua": "522.2"}
def test_window_line_takes_the_slowest_settle_and_the_fastest_hold_in_either_order():
    figures = full_figures()
    for corner in ("tt", "sf", "fs"):
        figures.values[("top", corner, "", "dout_hold_ns")] = [5.0]
    for slow, fast in ((4.4, 3.0), (3.0, 4.4)):
        figures.values[("top", "slow", "", "dout_settle_ns")] = [slow]
        figures.values[("top", "fast", "", "dout_settle_ns")] = [fast]
        figures.values[("top", "slow", "", "dout_hold_ns")] = [fast - 0.4]
        figures.values[("top", "fast", "", "dout_hold_ns")] = [slow - 0.4]
        line = tables.window_line(figures)
        later = "slow" if slow > fast else "fast"
        sooner = "slow" if fast < slow else "fast"
        assert f"at most 4.40 ns after E0 (at {later})" in line
        assert f"at least 2.60 ns after the next E0 (at {sooner})" in line


@pytest.mark.parametrize("value, text", [(0.0, "0"), (4.476, "4.48"), (515.1, "515"), (0.00123, "0.00123"),
                                         (8.15e-7, "8.15e-07"), (-0.287, "-0.287")])
def test_number_keeps_three_significant_digits(value, text):
    assert tables.number(value) == text
