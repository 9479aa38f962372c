"""Flow report figures"""

import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "flow"))

import report  # noqa: E402

LIBERTY = (Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell"
           / "lib" / "sg13g2_stdcell_slow_1p08V_125C.lib")
FIGURE_INPUTS = ["--slow", str(CASES / "flow_slack_slow.log"), "--fast", str(CASES / "flow_slack_fast.log"),
                 "--ports-slow", str(CASES / "flow_ports_slow.log"),
                 "--ports-fast", str(CASES / "flow_ports_fast.log"),
                 "--netlist", str(CASES / "flow_paths_clean.v"), "--liberty", str(LIBERTY)]


def case(name):
    return (CASES / name).read_text()


def faulty_paths(fault):
    """flow_paths_clean.v with one fault, by name."""
    text = case("flow_paths_clean.v")
    if fault == "garbled":
        return text[:text.index(" sg13g2_buf_4 wle_driver (.A(phase)") + len(" sg13g2_buf_4 wle_driver (.A(phase)")]
    if fault == "undriven":
        return text.replace(" sg13g2_buf_4 wle_driver (.A(phase),", " sg13g2_buf_4 wle_driver (.A(floating),").replace(
            " wire net6;\n", " wire net6;\n wire floating;\n")
    if fault == "unknown_cell":
        return text.replace(" sg13g2_buf_8 sae_driver ", " sg13g2_buf_9 sae_driver ")
    raise ValueError(fault)


def faulty_clock(fault):
    """flow_paths_clock.v with one fault in the clock of the address flip-flops, by name."""
    text = case("flow_paths_clock.v")
    if fault == "undriven":
        # The second delay cell's input is left without a driver
        return text.replace(" sg13g2_dlygate4sd3_1 fault_delay1 (.A(net20),",
                            " sg13g2_dlygate4sd3_1 fault_delay1 (.A(floating),").replace(
            " wire net6;\n", " wire net6;\n wire floating;\n")
    if fault == "unconnected":
        return text.replace(".Q(\\address[1] ),\n    .CLK(net21));", ".Q(\\address[1] ),\n    .CLK());")
    if fault == "tied":
        # The delay chain starts from a tie cell, so the clock reaches no input port
        return text.replace(" sg13g2_dlygate4sd3_1 fault_delay0 (.A(address_clock),",
                            " sg13g2_tiehi tie (.L_HI(tied));\n sg13g2_dlygate4sd3_1 fault_delay0 (.A(tied),").replace(
            " wire net6;\n", " wire net6;\n wire tied;\n")
    if fault == "garbled":
        return text[:text.index(" sg13g2_dlygate4sd3_1 fault_delay1 (.A(net20)")]
    raise ValueError(fault)


def run_report(*arguments):
    result = subprocess.run([sys.executable, str(ROOT / "flow" / "report.py"), *arguments],
                            capture_output=True, text=True, timeout=60)
    return result.returncode, result.stdout


def test_violations_from_last_iteration():
    assert report.route_violations(case("flow_route_clean.log")) == 0


def test_violations_not_the_least():
    assert report.route_violations(case("flow_route_rising.log")) == 2


def test_violations_agree_with_drc_report():
    assert report.route_violations(case("flow_route_rising.log"), case("flow_drc_two.rpt")) == 2
    assert report.route_violations(case("flow_route_clean.log"), "") == 0
    with pytest.raises(report.ReportError):
        report.route_violations(case("flow_route_clean.log"), case("flow_drc_two.rpt"))


def test_unfinished_route_fails():
    with pytest.raises(report.ReportError):
        report.route_violations(case("flow_route_stopped.log"))


def test_garbled_violations_fail():
    with pytest.raises(report.ReportError):
        report.route_violations(case("flow_route_garbled.log"))


def test_negative_setup_stays_negative():
    assert report.worst_slacks(case("flow_slack_slow.log")) == (-0.1015, 0.3208)


def test_setup_and_hold_in_either_order():
    assert report.worst_slacks(case("flow_slack_fast.log")) == (0.7035, 0.1045)
    assert report.worst_slacks(case("flow_slack_hold_first.log")) == (0.7080, 0.0659)


@pytest.mark.parametrize("name", ["flow_slack_no_hold.log", "flow_slack_garbled.log",
                                  "flow_slack_untimed.log", "flow_slack_unclocked.log"])
def test_bad_slack_log_fails(name):
    with pytest.raises(report.ReportError):
        report.worst_slacks(case(name))


@pytest.fixture(scope="module")
def kit_cells():
    return report.read_liberty(LIBERTY.read_text())


def test_liberty_cells(kit_cells):
    flop = kit_cells["sg13g2_dfrbpq_1"]
    assert flop.sequential and flop.clocks == {"CLK"}
    assert flop.directions == {"Q": "output", "CLK": "input", "D": "input", "RESET_B": "input"}
    gate = kit_cells["sg13g2_lgcp_1"]
    assert gate.sequential and gate.clocks == {"CLK"} and gate.directions["GCLK"] == "output"
    assert kit_cells["sg13g2_dllrq_1"].clocks == {"GATE_N"}
    delay = kit_cells["sg13g2_dlygate4sd3_1"]
    assert not delay.sequential and delay.directions == {"X": "output", "A": "input"}


def test_garbled_liberty_fails():
    with pytest.raises(report.ReportError):
        report.read_liberty(case("flow_liberty_garbled.lib"))
    with pytest.raises(report.ReportError):
        report.read_liberty(case("flow_ports_slow.log"))


def test_no_flow_cells_on_clean_paths(kit_cells):
    # The input hold cell, the repair code's buffer and the hold cell before shift lie off the paths
    assert report.driver_path_cells(case("flow_paths_clean.v"), kit_cells) == []


def test_flow_cells_on_one_path_count(kit_cells):
    # A buffer before wle alone and a delay cell of any name before a[1] count. The data clock's tree
    # does not, though one of its nets reaches wde[1], because it clocks no register of these ports.
    assert report.driver_path_cells(case("flow_paths_one.v"), kit_cells) == ["_020_", "rebuffer12"]
    assert report.driver_path_cells(case("flow_paths_one.v"), kit_cells, ports=["sae", "pre_n"]) == []
    assert report.driver_path_cells(case("flow_paths_one.v"), kit_cells, ports=["a"]) == ["_020_"]
    assert report.driver_path_cells(case("flow_paths_clean.v"), kit_cells, ports=["shift"]) == ["hold7"]


def test_flow_cells_on_the_clock_paths_count(kit_cells):
    # Two delay cells between the address gate and the address flip-flops and a tree buffer after the
    # phase gate count; the clock gates and the RTL's own buffer before the phase gate do not
    text = case("flow_paths_clock.v")
    assert report.driver_path_cells(text, kit_cells) == ["clkbuf_0_state_clock", "fault_delay0", "fault_delay1"]
    assert report.driver_path_cells(text, kit_cells, ports=["a"]) == ["fault_delay0", "fault_delay1"]
    assert report.driver_path_cells(text, kit_cells, ports=["sae", "pre_n"]) == ["clkbuf_0_state_clock"]
    assert report.driver_path_cells(text, kit_cells, ports=["shift"]) == ["fault_delay0", "fault_delay1", "hold7"]


def test_data_clock_tree_counts_only_for_its_own_port(kit_cells):
    # The tree on the data clock is allowed because its register drives d alone
    text = case("flow_paths_clean.v")
    assert report.driver_path_cells(text, kit_cells, ports=["d"]) == ["clkbuf_0_data_clock", "clkbuf_1_data_clock"]


@pytest.mark.parametrize("fault", ["undriven", "unconnected", "tied", "garbled"])
def test_bad_clock_path_fails(fault, kit_cells):
    assert faulty_clock(fault) != case("flow_paths_clock.v")
    with pytest.raises(report.ReportError):
        report.driver_path_cells(faulty_clock(fault), kit_cells)


@pytest.mark.parametrize("fault", ["garbled", "undriven", "unknown_cell"])
def test_bad_netlist_fails(fault, kit_cells):
    assert faulty_paths(fault) != case("flow_paths_clean.v")
    with pytest.raises(report.ReportError):
        report.driver_path_cells(faulty_paths(fault), kit_cells)


def test_port_must_be_an_output(kit_cells):
    with pytest.raises(report.ReportError):
        report.driver_path_cells(case("flow_paths_clean.v"), kit_cells, ports=["din"])


def test_port_times_known_answer():
    times = report.port_times(case("flow_ports_slow.log"))
    # addr[4] has the least setup slack and addr[3] the least hold slack
    assert times[("addr", "setup")] == pytest.approx(2.0 - 1.6381)
    assert times[("addr", "hold")] == pytest.approx(0.1106)
    assert times[("ce", "setup")] == pytest.approx(2.0 - 1.3537)
    assert times[("ce", "hold")] == pytest.approx(0.4788)
    assert times[("din", "hold")] == pytest.approx(0.1246)
    assert times[("rst_n", "recovery")] == pytest.approx(2.0 - 1.6061)
    assert times[("rst_n", "removal")] == pytest.approx(-0.0349)


def test_port_times_in_either_order():
    assert report.port_times(case("flow_ports_reversed.log")) == report.port_times(case("flow_ports_slow.log"))


@pytest.mark.parametrize("name", ["flow_ports_no_removal.log", "flow_ports_missing_bit.log",
                                  "flow_ports_garbled.log", "flow_ports_no_period.log",
                                  "flow_slack_slow.log"])
def test_bad_port_log_fails(name):
    with pytest.raises(report.ReportError):
        report.port_times(case(name))


def test_printed_figures():
    status, output = run_report("--route-log", str(CASES / "flow_route_clean.log"), *FIGURE_INPUTS)
    assert status == 0
    lines = output.splitlines()
    assert lines[:6] == [
        "violations = 0",
        "setup_slack_slow_ns = -0.1015",
        "hold_slack_slow_ns = 0.3208",
        "setup_slack_fast_ns = 0.7035",
        "hold_slack_fast_ns = 0.1045",
        "driver_path_cells = 0",
    ]
    assert "addr_hold_slow_ns = 0.1106" in lines
    assert "rst_n_removal_fast_ns = 0.0189" in lines
    assert "we_setup_fast_ns = 0.2859" in lines
    assert len(lines) == 26


def test_flow_cells_are_counted_in_the_figure():
    inputs = list(FIGURE_INPUTS)
    inputs[inputs.index("--netlist") + 1] = str(CASES / "flow_paths_one.v")
    status, output = run_report("--route-log", str(CASES / "flow_route_clean.log"), *inputs)
    assert status == 0
    assert "driver_path_cells = 2" in output.splitlines()
    inputs[inputs.index("--netlist") + 1] = str(CASES / "flow_paths_clock.v")
    status, output = run_report("--route-log", str(CASES / "flow_route_clean.log"), *inputs)
    assert status == 0
    assert "driver_path_cells = 3" in output.splitlines()


@pytest.mark.parametrize("flag, name", [("--netlist", "garbled.v"), ("--netlist", "absent.v"),
                                        ("--netlist", "unclocked.v"),
                                        ("--ports-fast", "flow_ports_garbled.log"),
                                        ("--liberty", "flow_liberty_garbled.lib")])
def test_bad_input_prints_nothing(flag, name, tmp_path):
    (tmp_path / "garbled.v").write_text(faulty_paths("garbled"))
    (tmp_path / "unclocked.v").write_text(faulty_clock("undriven"))
    inputs = list(FIGURE_INPUTS)
    inputs[inputs.index(flag) + 1] = str(tmp_path / name if name.endswith(".v") else CASES / name)
    status, output = run_report("--route-log", str(CASES / "flow_route_clean.log"), *inputs)
    assert status != 0
    assert output == ""


def test_missing_report_prints_nothing(tmp_path):
    status, output = run_report("--route-log", str(CASES / "flow_route_clean.log"),
                                "--drc-report", str(tmp_path / "5_route_drc.rpt"), *FIGURE_INPUTS)
    assert status != 0
    assert output == ""
    status, output = run_report("--route-log", str(tmp_path / "5_2_route.log"), *FIGURE_INPUTS)
    assert status != 0
    assert output == ""
