"""Array measurements of the top, ripple and column benches"""
import pathlib
import subprocess
import sys

import pytest

import ideal_waves as ideal
from ideal_waves import arraymeasure as measure
from ideal_waves import plan

CASES = pathlib.Path(__file__).resolve().parent / "cases"
SCRIPT = pathlib.Path(measure.__file__)


def test_ideal_top_has_no_errors_and_known_figures():
    figures = measure.top_figures(ideal.top())
    assert figures["errors"] == 0
    assert figures["order_gap_ns"] == pytest.approx(0.32, abs=0.01)
    assert figures["address_gap_ns"] == pytest.approx(0.22, abs=0.01)
    assert figures["supply_current_ua"] == pytest.approx(500.0, rel=1e-3)
    assert figures["current_logic_ua"] == pytest.approx(120.0, rel=1e-3)


@pytest.mark.parametrize("repair", [0, 5, 15, 16, 20, 31])
def test_every_repair_code_reads_clean(repair):
    figures = measure.top_figures(ideal.top(repair))
    assert figures["errors"] == 0
    assert figures["repair"] == repair


def wrong_dout(waves, number, index, start_ns, stop_ns):
    """Drive one dout bit to the inverse of what read number returns, over a window after its E0."""
    start = ideal.access_start(number)
    value = plan.ACCESSES[number][2]
    ideal.set_between(waves, f"dout{index}", start + start_ns, start + stop_ns, ideal.SUPPLY * (1 - plan.bit(value, index)))


def test_wrong_dout_bit_counts_once():
    waves = ideal.top()
    wrong_dout(waves, 3, 4, 4.5, 10)
    figures = measure.top_figures(waves)
    assert figures["dout_errors"] == 1
    assert figures["errors"] == 1


def test_dout_late_past_its_window_is_an_error():
    waves = ideal.top()
    wrong_dout(waves, 5, 9, ideal.DOUT_SETTLED, plan.DOUT_VALID_NS + 0.1)
    figures = measure.top_figures(waves)
    assert figures["dout_errors"] == 1
    assert figures["dout_settle_ns"] == pytest.approx(plan.DOUT_VALID_NS + 0.1, abs=0.06)


def test_dout_settled_inside_its_window_reads_clean():
    waves = ideal.top()
    wrong_dout(waves, 5, 9, ideal.DOUT_SETTLED, plan.DOUT_VALID_NS - 0.3)
    figures = measure.top_figures(waves)
    assert figures["errors"] == 0
    assert figures["dout_settle_ns"] == pytest.approx(plan.DOUT_VALID_NS - 0.3, abs=0.06)


def test_ideal_dout_window_figures():
    figures = measure.top_figures(ideal.top())
    assert figures["dout_hold_ns"] == pytest.approx(ideal.DOUT_SETTLED - 0.02, abs=0.01)
    assert figures["dout_settle_ns"] == pytest.approx(ideal.DOUT_SETTLED + 0.02, abs=0.01)


@pytest.mark.parametrize("first, second", [(1, 5), (5, 1)])
def test_dout_hold_takes_the_earliest_change_in_either_order(first, second):
    waves = ideal.top()
    for number, early in ((first, 1.0), (second, 2.0)):
        start = ideal.access_start(number)
        new = plan.ACCESSES[number][2]
        ideal.set_between(waves, "dout3", start + early, start + ideal.DOUT_SETTLED, ideal.SUPPLY * plan.bit(new, 3))
    assert measure.top_figures(waves)["dout_hold_ns"] == pytest.approx(1.0, abs=0.06)


def test_dout_that_changes_before_its_read_is_an_error():
    waves = ideal.top()
    start = ideal.access_start(2)
    value = plan.ACCESSES[3][2]
    ideal.set_between(waves, "dout6", start, ideal.access_start(3) + 0.5, ideal.SUPPLY * plan.bit(value, 6))
    figures = measure.top_figures(waves)
    assert figures["dout_kept_errors"] == 1
    assert figures["errors"] == 1


def test_read_that_repeats_the_last_word_is_refused():
    accesses = list(plan.ACCESSES)
    accesses[3] = ("read", plan.ROW_C, plan.ACCESSES[1][2])
    with pytest.raises(measure.MeasureError):
        measure.check_reads_alternate(accesses)


def test_every_read_of_the_schedules_moves_every_bit():
    for accesses in (plan.ACCESSES, plan.RIPPLE_ACCESSES, plan.MACRO_ACCESSES):
        measure.check_reads_alternate(accesses)


def test_undecided_dout_is_an_error():
    waves = ideal.top()
    start = ideal.access_start(1)
    ideal.set_between(waves, "dout0", start + 4.5, start + 10, ideal.SUPPLY / 2)
    assert measure.top_figures(waves)["dout_errors"] == 1


def test_inverted_dout_counts_every_bit():
    waves = ideal.top()
    for index in range(plan.BITS):
        wrong_dout(waves, 5, index, 4.5, 10)
    assert measure.top_figures(waves)["dout_errors"] == plan.BITS


def test_energy_follows_the_branch_current():
    figures = measure.top_figures(ideal.top())
    assert figures["energy_logic_pj"] == pytest.approx(120.0 * 1.2 * 0.01, rel=1e-3)
    assert figures["energy_access_pj"] == pytest.approx(500.0 * 1.2 * 0.01, rel=1e-3)


def test_ripple_energy_counts_the_idle_clock_of_each_access():
    figures = measure.ripple_figures(ideal.ripple())
    assert figures["energy_access_pj"] == pytest.approx(500.0 * 1.2 * 0.012, rel=1e-3)


def test_written_retired_column_loses_its_preload():
    waves = ideal.top(5)
    node = plan.cell_node(5, plan.ROW_A)
    preload = plan.preload(5, plan.ROW_A, 5, plan.ACCESSES)
    ideal.set_between(waves, node, ideal.access_start(0) + 2, ideal.access_start(4), ideal.SUPPLY * (1 - preload))
    figures = measure.top_figures(waves)
    assert figures["cell_errors"] == 4
    assert figures["dout_errors"] == 0


def test_ideal_full_macro_reads_clean_above_the_slice():
    figures = measure.macro_figures(ideal.macro())
    assert figures["errors"] == 0
    assert plan.cell_node(3, 20) == "xmacro.xcol3.xcell20.q"


def test_full_macro_checks_the_cells_above_the_slice():
    waves = ideal.macro()
    node = plan.cell_node(7, 27)
    ideal.set_between(waves, node, ideal.access_start(1) + 2, 100, waves.vectors[node][0])
    assert measure.macro_figures(waves)["cell_errors"] == 3


def test_accessed_rows_start_inverse_to_their_first_write():
    first_a = plan.preload(3, 20, 31, plan.MACRO_ACCESSES)
    first_b = plan.preload(3, 27, 31, plan.MACRO_ACCESSES)
    assert first_a == 1 - plan.bit(plan.CHECKERBOARD, 3)
    assert first_b == plan.bit(plan.CHECKERBOARD, 3)
    assert plan.preload(3, 20, 31, plan.ACCESSES) == (3 + 20) % 2


def test_pulse_on_an_unselected_wordline_is_an_error():
    waves = ideal.top()
    start = ideal.access_start(2)
    ideal.set_between(waves, "xmacro.wl6", start + 0.5, start + 0.7, 0.4 * ideal.SUPPLY)
    assert measure.top_figures(waves)["wordline_pulses"] == 1


def test_small_coupling_on_a_wordline_is_no_pulse():
    waves = ideal.top()
    start = ideal.access_start(2)
    ideal.set_between(waves, "xmacro.wl6", start + 0.5, start + 0.7, 0.2 * ideal.SUPPLY)
    assert measure.top_figures(waves)["wordline_pulses"] == 0


def late_precharge(waves, number, delay_ns):
    """Hold precharge on for longer after E0 of one access."""
    start = ideal.access_start(number)
    ideal.set_between(waves, "xmacro.pre_n", start, start + ideal.PRECHARGE_OFF + delay_ns, 0.0)


@pytest.mark.parametrize("first, second", [(1, 4), (4, 1)])
def test_order_gap_takes_the_smaller_in_either_order(first, second):
    waves = ideal.top()
    late_precharge(waves, first, 0.2)
    late_precharge(waves, second, 0.1)
    assert measure.top_figures(waves)["order_gap_ns"] == pytest.approx(0.32 - 0.2, abs=0.03)


def test_precharge_after_wordline_gives_a_negative_gap():
    waves = ideal.top()
    late_precharge(waves, 2, 0.6)
    assert measure.top_figures(waves)["order_gap_ns"] < 0


def test_driver_released_before_wordline_falls_gives_a_negative_gap():
    waves = ideal.top()
    start = ideal.access_start(0)
    for column in plan.written_columns(5):
        ideal.set_between(waves, f"xmacro.wde{column}", start + 2 * ideal.PERIOD, start + 10, 0.0)
    assert measure.top_figures(waves)["order_gap_ns"] < 0


def test_late_address_gives_a_negative_address_gap():
    waves = ideal.top()
    start = ideal.access_start(5)
    ideal.set_between(waves, "xmacro.xdecoder.pb0", start, start + 1.0, 0.0)
    assert measure.top_figures(waves)["address_gap_ns"] < 0


def test_doubled_branch_current_moves_the_total():
    waves = ideal.top()
    waves.vectors["vsense#branch"] = [value * 2 for value in waves.vectors["vsense#branch"]]
    assert measure.top_figures(waves)["supply_current_ua"] == pytest.approx(560.0, rel=1e-3)


def test_ripple_reports_the_lowest_supply_of_each_read():
    figures = measure.ripple_figures(ideal.ripple())
    assert figures["errors"] == 0
    assert figures["vdd_min_v"] == pytest.approx(1.15, abs=1e-3)
    lowest = [figures[f"read{number}_vdd_min_v"] for number in range(1, 4)]
    assert len(set(round(value, 3) for value in lowest)) == 3
    assert lowest[2] == pytest.approx(1.15, abs=1e-3)


def ripple_with_dip(offset_ns, read=0):
    waves = ideal.ripple()
    start = plan.edge_ns(plan.access_edges(len(plan.RIPPLE_ACCESSES), 1)[2 * read + 1])
    ideal.set_between(waves, "vdd_macro", start + offset_ns, start + offset_ns + 0.1, 1.0)
    return measure.ripple_figures(waves)


def test_ripple_window_reaches_the_sense_resolution():
    late = ideal.PERIOD + 0.7
    assert ripple_with_dip(late)["read1_vdd_min_v"] == pytest.approx(1.0, abs=1e-6)


@pytest.mark.parametrize("offset_ns", [0.3, ideal.SENSE_RESOLVED + 0.3])
def test_ripple_window_leaves_out_dips_before_the_wordline_and_after_resolution(offset_ns):
    assert ripple_with_dip(offset_ns)["read1_vdd_min_v"] > 1.1


@pytest.mark.parametrize("early", plan.SENSE_OUTPUTS)
def test_ripple_window_ends_at_the_first_output_to_resolve(early):
    waves = ideal.ripple()
    start = plan.edge_ns(plan.access_edges(len(plan.RIPPLE_ACCESSES), 1)[1])
    ideal.set_between(waves, early, start + ideal.SENSE_UP + 0.2, start + ideal.SENSE_UP + 0.3, 0.0)
    ideal.set_between(waves, "vdd_macro", start + ideal.PERIOD + 0.7, start + ideal.PERIOD + 0.8, 1.0)
    assert measure.ripple_figures(waves)["read1_vdd_min_v"] > 1.1


def test_ripple_read_whose_sense_amplifier_never_resolves_fails():
    waves = ideal.ripple()
    for name in plan.SENSE_OUTPUTS:
        waves.vectors[name] = [ideal.SUPPLY] * len(waves.time)
    with pytest.raises(measure.MeasureError):
        measure.ripple_figures(waves)


def test_column_figures_of_the_ideal_read():
    figures = measure.column_figures(ideal.column())
    assert figures["clk_to_dout_ns"] == pytest.approx(ideal.DOUT_SETTLED, abs=0.01)
    assert figures["sense_delay_ns"] == pytest.approx(ideal.SENSE_UP - ideal.WORDLINE_UP, abs=0.01)
    assert figures["address_gap_ns"] == pytest.approx(0.22, abs=0.01)
    assert figures["errors"] == 0
    assert figures["bitline_differential_mv"] == pytest.approx(ideal.BITLINE_SPLIT * 1e3, abs=0.5)
    assert figures["clk_to_wordline_ns"] == pytest.approx(ideal.WORDLINE_UP, abs=0.01)
    assert figures["e1_to_sense_ns"] == pytest.approx(ideal.SENSE_UP - ideal.PERIOD, abs=0.01)
    assert figures["sense_to_latch_ns"] == pytest.approx(ideal.Q_LATCHED - ideal.SENSE_UP, abs=0.01)
    assert figures["latch_to_dout_ns"] == pytest.approx(ideal.DOUT_SETTLED - ideal.Q_LATCHED, abs=0.01)


@pytest.mark.parametrize("number", [0, 1])
def test_bitlines_split_the_wrong_way_give_a_negative_differential(number):
    waves = ideal.column()
    start = ideal.access_start(number)
    stored = plan.COLUMN_PRELOAD[plan.COLUMN_ACCESSES[number][1]]
    rising, falling = ("bl", "blb") if stored == 1 else ("blb", "bl")
    ideal.set_between(waves, rising, start + 1.0, start + 3.5, ideal.SUPPLY - 0.03)
    ideal.set_between(waves, falling, start + 1.0, start + 3.5, ideal.SUPPLY)
    assert measure.column_figures(waves)["bitline_differential_mv"] == pytest.approx(-30.0, abs=0.5)


def test_read_that_leaves_dout_counts_an_error_and_times_the_others():
    waves = ideal.column()
    start = ideal.access_start(2)
    held = ideal.SUPPLY * (1 - plan.COLUMN_PRELOAD[plan.COLUMN_ACCESSES[2][1]])
    for name in (plan.SPARE_LATCH, "dout15"):
        ideal.set_between(waves, name, start, start + 10, held)
    figures = measure.column_figures(waves)
    assert figures["errors"] == 2
    assert figures["clk_to_dout_ns"] == pytest.approx(ideal.DOUT_SETTLED, abs=0.01)


def test_dout_late_past_its_window_in_the_column_is_an_error():
    waves = ideal.column()
    delay_dout(waves, 1, plan.DOUT_VALID_NS - ideal.DOUT_SETTLED + 0.2)
    assert measure.column_figures(waves)["errors"] == 1


def test_column_read_that_moves_no_output_fails():
    waves = ideal.column()
    waves.vectors["dout15"] = [0.0] * len(waves.time)
    with pytest.raises(measure.MeasureError):
        measure.column_figures(waves)


def late_column_address(waves, number, delay_ns, falling=False):
    """Hold the new predecoded line low, or the old one high, for longer after E0 of one read."""
    start = ideal.access_start(number)
    row, previous_row = plan.COLUMN_ACCESSES[number][1], plan.COLUMN_ACCESSES[number - 1][1]
    line, level = (previous_row // 4, ideal.SUPPLY) if falling else (row // 4, 0.0)
    ideal.set_between(waves, f"xdecoder.pb{line}", start, start + ideal.ADDRESS_SETTLED + delay_ns, level)


@pytest.mark.parametrize("first, second", [(1, 3), (3, 1)])
def test_column_address_gap_takes_the_smallest_in_either_order(first, second):
    waves = ideal.column()
    late_column_address(waves, first, 0.15)
    late_column_address(waves, second, 0.05)
    assert measure.column_figures(waves)["address_gap_ns"] == pytest.approx(0.22 - 0.15, abs=0.03)


def test_column_address_gap_waits_for_the_old_line_to_fall():
    waves = ideal.column()
    late_column_address(waves, 2, 0.1, falling=True)
    assert measure.column_figures(waves)["address_gap_ns"] == pytest.approx(0.22 - 0.1, abs=0.03)


def test_column_address_after_the_wordline_gives_a_negative_gap():
    waves = ideal.column()
    late_column_address(waves, 2, 0.6)
    assert measure.column_figures(waves)["address_gap_ns"] == pytest.approx(0.22 - 0.6, abs=0.03)


def test_column_without_a_predecoded_line_fails():
    waves = ideal.column()
    del waves.vectors["xdecoder.pb1"]
    with pytest.raises(measure.MeasureError):
        measure.column_figures(waves)


def test_column_predecoded_line_that_never_moves_fails():
    waves = ideal.column()
    waves.vectors["xdecoder.pb0"] = [0.0] * len(waves.time)
    with pytest.raises(measure.MeasureError):
        measure.column_figures(waves)


def delay_dout(waves, number, extra_ns):
    """Move the dout15 edge of one read later."""
    start = ideal.access_start(number)
    expected = plan.COLUMN_PRELOAD[plan.COLUMN_ACCESSES[number][1]]
    edge = start + ideal.DOUT_SETTLED
    ideal.set_between(waves, "dout15", edge - 0.1, edge + extra_ns, ideal.SUPPLY * (1 - expected))


@pytest.mark.parametrize("first, second", [(2, 3), (3, 2)])
def test_clock_to_dout_takes_the_slowest_read(first, second):
    waves = ideal.column()
    delay_dout(waves, first, 0.9)
    delay_dout(waves, second, 0.4)
    assert measure.column_figures(waves)["clk_to_dout_ns"] == pytest.approx(ideal.DOUT_SETTLED + 0.9, abs=0.06)


@pytest.mark.parametrize("first, second", [(0, 2), (2, 0)])
def test_bitline_differential_takes_the_smallest_read(first, second):
    waves = ideal.column()
    for number, drop in ((first, 0.12), (second, 0.2)):
        start = ideal.access_start(number)
        ideal.set_between(waves, "blb", start + 1.0, start + 3.0, ideal.SUPPLY - drop)
    for number in (1, 3):
        start = ideal.access_start(number)
        ideal.set_between(waves, "bl", start + 1.0, start + 3.0, ideal.SUPPLY - 0.3)
    assert measure.column_figures(waves)["bitline_differential_mv"] == pytest.approx(120.0, abs=0.5)


def test_missing_sense_edge_fails():
    waves = ideal.column()
    waves.vectors["sae"] = [0.0] * len(waves.time)
    with pytest.raises(measure.MeasureError):
        measure.column_figures(waves)


def test_missing_vector_fails():
    waves = ideal.top()
    del waves.vectors["dout7"]
    with pytest.raises(measure.MeasureError):
        measure.top_figures(waves)


def write_two_scales(path):
    """Waves as ngspice's wrdata writes them without wr_singlescale: a time column before each plot's vectors.

    a is a 1.2 V triangle over 2 ns, b follows it through a 1 ns RC, and vam is b's current through 10 kohm.
    """
    lines = [" time a b time vam#branch"]
    follower = 0.0
    for step in range(31):
        when = step * 1e-10
        level = 1.2 * min(when, max(2e-9 - when, 0.0)) / 1e-9
        follower += (level - follower) * 0.1 if step else 0.0
        lines.append(" ".join(f"{value:.8e}" for value in (when, level, follower, when, follower * 1e-4)))
    path.write_text("\n".join(lines) + "\n")
    return path


def test_reads_ngspice_wrdata_with_two_time_scales(tmp_path):
    waves = measure.read_waves(write_two_scales(tmp_path / "waves.txt"))
    assert set(waves.vectors) == {"a", "b", "vam#branch"}
    assert waves.at("a", 0.5e-9) == pytest.approx(0.6, rel=1e-6)
    assert waves.crossing("a", 0.6, True, 0, 3e-9) == pytest.approx(0.5e-9, rel=1e-6)
    assert waves.crossing("a", 0.6, False, 0, 3e-9) == pytest.approx(1.5e-9, rel=1e-6)


@pytest.mark.parametrize("text", [
    "",
    "a b\n1 2\n",
    "time a\n0 1\n1e-9 x\n",
    "time a\n0 1\n1e-9\n",
    "time a\n0 1\n",
    "time a\n1e-9 1\n0 1\n",
])
def test_garbled_wrdata_fails(tmp_path, text):
    path = tmp_path / "waves.txt"
    path.write_text(text)
    with pytest.raises(measure.MeasureError):
        measure.read_waves(path)


def test_command_fails_on_a_missing_file(tmp_path):
    result = subprocess.run([sys.executable, str(SCRIPT), "top", str(tmp_path / "absent.txt")],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "=" not in result.stdout


def test_command_fails_on_waves_without_the_bench_vectors(tmp_path):
    result = subprocess.run([sys.executable, str(SCRIPT), "top", str(write_two_scales(tmp_path / "waves.txt"))],
                            capture_output=True, text=True)
    assert result.returncode != 0


def test_command_prints_figures_from_the_run_folder(tmp_path):
    ideal.write_wrdata(ideal.column(), tmp_path / "waves.txt")
    result = subprocess.run([sys.executable, str(SCRIPT), "column"], capture_output=True, text=True,
                            env={"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"})
    assert result.returncode == 0, result.stderr
    assert "errors = 0" in result.stdout
    assert "clk_to_dout_ns = 2.8" in result.stdout
    assert "address_gap_ns = 0.22" in result.stdout


# Input timing at the macro's pins

def request_changes(pin, accesses=plan.ACCESSES, idle_clocks=0):
    import stimulus
    return stimulus.input_changes(accesses, idle_clocks, True)[pin]


def setup_change(pin):
    """Time in ns of a change of the pin at the setup limit after the first request, and its edge."""
    edges = [plan.edge_ns(edge) for edge in plan.access_edges(len(plan.ACCESSES), 0)]
    for when, _ in request_changes(pin)[2:]:
        for edge in edges:
            if abs(edge - plan.INPUT_SETUP_NS - when) < 1e-9:
                return when
    raise AssertionError(f"{pin} has no change at the setup limit after the first request")


def hold_change(pin):
    edges = [plan.edge_ns(edge) for edge in plan.access_edges(len(plan.ACCESSES), 0)]
    for when, _ in request_changes(pin)[2:]:
        for edge in edges:
            if abs(edge + plan.INPUT_HOLD_NS - when) < 1e-9:
                return when
    raise AssertionError(f"{pin} has no change at the hold limit")


def test_ideal_input_timing_is_the_datasheets():
    figures = measure.top_figures(ideal.top())
    assert figures["setup_at_pins_ns"] == pytest.approx(plan.INPUT_SETUP_NS, abs=0.002)
    assert figures["hold_at_pins_ns"] == pytest.approx(plan.INPUT_HOLD_NS, abs=0.002)
    assert figures["recovery_at_pins_ns"] == pytest.approx(plan.RESET_RECOVERY_NS, abs=0.002)


def test_ripple_and_column_print_their_input_timing():
    for figures in (measure.ripple_figures(ideal.ripple()), measure.column_figures(ideal.column())):
        assert figures["setup_at_pins_ns"] == pytest.approx(plan.INPUT_SETUP_NS, abs=0.002)
        assert figures["hold_at_pins_ns"] == pytest.approx(plan.INPUT_HOLD_NS, abs=0.002)
        assert figures["recovery_at_pins_ns"] == pytest.approx(plan.RESET_RECOVERY_NS, abs=0.002)


@pytest.mark.parametrize("first, second", [("addr0", "din3"), ("din3", "addr0")])
def test_setup_takes_the_smallest_in_either_order(first, second):
    waves = ideal.top()
    for pin, late in ((first, 0.05), (second, 0.02)):
        when = setup_change(pin)
        ideal.set_input(waves, pin, ideal.moved(request_changes(pin), when, when + late))
    figures = measure.top_figures(waves)
    assert figures["setup_at_pins_ns"] == pytest.approx(plan.INPUT_SETUP_NS - 0.05, abs=0.002)
    assert figures["hold_at_pins_ns"] == pytest.approx(plan.INPUT_HOLD_NS, abs=0.002)


@pytest.mark.parametrize("first, second", [("ce", "din0"), ("din0", "ce")])
def test_hold_takes_the_smallest_in_either_order(first, second):
    waves = ideal.top()
    for pin, early in ((first, 0.04), (second, 0.015)):
        when = hold_change(pin)
        ideal.set_input(waves, pin, ideal.moved(request_changes(pin), when, when - early))
    figures = measure.top_figures(waves)
    assert figures["hold_at_pins_ns"] == pytest.approx(plan.INPUT_HOLD_NS - 0.04, abs=0.002)
    assert figures["setup_at_pins_ns"] == pytest.approx(plan.INPUT_SETUP_NS, abs=0.002)


def test_input_changing_on_the_clock_edge_has_no_hold():
    waves = ideal.top()
    when = hold_change("we")
    ideal.set_input(waves, "we", ideal.moved(request_changes("we"), when, when - plan.INPUT_HOLD_NS))
    assert measure.top_figures(waves)["hold_at_pins_ns"] == pytest.approx(0.0, abs=0.002)


def test_late_reset_release_shortens_the_recovery():
    waves = ideal.top()
    ideal.set_input(waves, "rst_n", [(0.0, 0), (plan.RESET_RELEASE_NS + 0.15, 1)])
    assert measure.top_figures(waves)["recovery_at_pins_ns"] == pytest.approx(plan.RESET_RECOVERY_NS - 0.15, abs=0.002)


@pytest.mark.parametrize("changes", [[(0.0, 0)], [(0.0, 0), (2.0, 1), (3.0, 0), (plan.RESET_RELEASE_NS, 1)]])
def test_reset_that_does_not_rise_once_fails(changes):
    waves = ideal.top()
    ideal.set_input(waves, "rst_n", changes)
    with pytest.raises(measure.MeasureError):
        measure.top_figures(waves)


@pytest.mark.parametrize("pin", ["rst_n", "ce", "addr4", "din15"])
def test_missing_input_fails(pin):
    waves = ideal.top()
    del waves.vectors[pin]
    with pytest.raises(measure.MeasureError):
        measure.top_figures(waves)


@pytest.mark.parametrize("level", [0.0, ideal.SUPPLY, float("nan")])
def test_input_that_never_changes_fails(level):
    waves = ideal.top()
    waves.vectors["din9"] = [level] * len(waves.time)
    with pytest.raises(measure.MeasureError):
        measure.top_figures(waves)


# Write drivers off before precharge turns on

def late_drivers(waves, number, late):
    """Hold the write enables of columns on for longer after E3 of one write, late in ns by column."""
    start = ideal.access_start(number)
    for column, delay in late.items():
        ideal.set_between(waves, f"xmacro.wde{column}", start + ideal.DRIVER_DOWN - 0.1,
                          start + ideal.PRECHARGE_ON + delay, ideal.SUPPLY)


def test_driver_released_after_precharge_gives_a_known_negative_gap():
    waves = ideal.top()
    late_drivers(waves, 0, {16: 0.1})
    # wde16 falls from 6.30 to 6.35 ns after E0, through 10% at 6.345; pre_n through 90% at 6.16
    assert measure.top_figures(waves)["order_gap_ns"] == pytest.approx(-0.185, abs=0.005)


@pytest.mark.parametrize("first, second", [(0, 9), (9, 0)])
def test_driver_gap_waits_for_the_last_driver_in_either_order(first, second):
    waves = ideal.top()
    late_drivers(waves, 2, {first: 0.1, second: 0.05})
    assert measure.top_figures(waves)["order_gap_ns"] == pytest.approx(-0.185, abs=0.005)


@pytest.mark.parametrize("first, second", [(0, 4), (4, 0)])
def test_driver_gap_takes_the_worst_write_in_either_order(first, second):
    waves = ideal.top()
    late_drivers(waves, first, {3: 0.1})
    late_drivers(waves, second, {3: 0.05})
    assert measure.top_figures(waves)["order_gap_ns"] == pytest.approx(-0.185, abs=0.005)


def test_driver_on_through_the_next_access_gives_a_negative_gap():
    waves = ideal.top()
    start = ideal.access_start(6)
    ideal.set_between(waves, "xmacro.wde12", start + 1.0, start + 12.0, ideal.SUPPLY)
    assert measure.top_figures(waves)["order_gap_ns"] < -0.5


def test_driver_off_just_before_precharge_gives_a_small_positive_gap():
    waves = ideal.top()
    late_drivers(waves, 0, {16: -0.25})
    # wde16 through 10% at 5.995 ns after E0, pre_n through 90% at 6.16
    assert measure.top_figures(waves)["order_gap_ns"] == pytest.approx(0.165, abs=0.005)


@pytest.mark.parametrize("repair", [0, 15, 31])
def test_driver_gap_leaves_out_a_retired_column(repair):
    assert measure.top_figures(ideal.top(repair))["order_gap_ns"] == pytest.approx(0.32, abs=0.01)


def test_missing_write_enable_fails():
    waves = ideal.top()
    del waves.vectors["xmacro.wde11"]
    with pytest.raises(measure.MeasureError):
        measure.top_figures(waves)


def test_write_whose_drivers_never_turn_on_fails():
    waves = ideal.top()
    start = ideal.access_start(4)
    for column in range(plan.COLUMNS):
        ideal.set_between(waves, f"xmacro.wde{column}", start, start + 9.0, 0.0)
    with pytest.raises(measure.MeasureError):
        measure.top_figures(waves)


# Pin capacitance

PIN_FF = {pin: 3.0 + 0.5 * number for number, (pin, _, _) in enumerate(plan.pin_edges())}


def test_pin_capacitance_known_answer():
    figures = measure.pin_figures(ideal.pins(PIN_FF, fall_ff={"clk": PIN_FF["clk"] + 2.0}))
    assert figures["clk_ff"] == pytest.approx(PIN_FF["clk"] + 1.0, abs=0.01)
    for pin in ("rst_n", "ce", "we", "addr2", "din7", "repair4"):
        assert figures[f"{pin}_ff"] == pytest.approx(PIN_FF[pin], abs=0.01)
    assert figures["din_ff"] == pytest.approx(PIN_FF["din15"], abs=0.01)
    assert figures["addr_ff"] == pytest.approx(PIN_FF["addr4"], abs=0.01)


@pytest.mark.parametrize("first, second", [("din3", "din9"), ("din9", "din3")])
def test_bus_capacitance_takes_the_largest_bit_in_either_order(first, second):
    capacitance = dict(PIN_FF)
    capacitance.update({pin: 5.0 for pin in plan.PIN_GROUPS["din"]})
    capacitance[first], capacitance[second] = 9.0, 7.0
    figures = measure.pin_figures(ideal.pins(capacitance))
    assert figures["din_ff"] == pytest.approx(9.0, abs=0.01)
    assert figures[f"{second}_ff"] == pytest.approx(7.0, abs=0.01)


def test_pin_whose_source_delivers_no_charge_fails():
    waves = ideal.pins(PIN_FF)
    waves.vectors["vp_we#branch"] = [-value for value in waves.vectors["vp_we#branch"]]
    with pytest.raises(measure.MeasureError):
        measure.pin_figures(waves)


def test_swapped_pin_sources_fail():
    waves = ideal.pins(PIN_FF)
    waves.vectors["addr1"], waves.vectors["addr2"] = waves.vectors["addr2"], waves.vectors["addr1"]
    with pytest.raises(measure.MeasureError):
        measure.pin_figures(waves)


@pytest.mark.parametrize("name", ["vp_din4#branch", "din4", "vdd_nominal"])
def test_pin_bench_without_a_vector_fails(name):
    waves = ideal.pins(PIN_FF)
    del waves.vectors[name]
    with pytest.raises(measure.MeasureError):
        measure.pin_figures(waves)


def test_pin_command_prints_every_input(tmp_path):
    ideal.write_wrdata(ideal.pins(PIN_FF), tmp_path / "waves.txt")
    result = subprocess.run([sys.executable, str(SCRIPT), "pins", str(tmp_path / "waves.txt")],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    for group in plan.PIN_GROUPS:
        assert f"\n{group}_ff = " in "\n" + result.stdout


# Names of the column bench's slice

def test_slice_names_follow_the_extracted_slice():
    assert plan.extracted_name("xspare.xcell3.q") == "xspare.xcell3_q"
    assert plan.extracted_name(plan.spare_node("xsense.hold")) == "xspare.xsense_hold"
    assert plan.extracted_name("xspare_upper.xcell9.q") == "xspare_upper.xcell9.q"
    assert plan.extracted_name("xdecoder.pb1") == "xdecoder.pb1"


def test_column_reads_the_latch_on_a_net_of_one_name():
    assert plan.extracted_name(plan.SPARE_LATCH) == plan.SPARE_LATCH
    assert "." not in plan.SPARE_LATCH
