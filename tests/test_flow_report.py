"""Flow report figures"""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "flow"))

import report  # noqa: E402


def case(name):
    return (CASES / name).read_text()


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


def test_printed_figures():
    status, output = run_report("--route-log", str(CASES / "flow_route_clean.log"),
                                "--slow", str(CASES / "flow_slack_slow.log"),
                                "--fast", str(CASES / "flow_slack_fast.log"))
    assert status == 0
    assert output.splitlines() == [
        "violations = 0",
        "setup_slack_slow_ns = -0.1015",
        "hold_slack_slow_ns = 0.3208",
        "setup_slack_fast_ns = 0.7035",
        "hold_slack_fast_ns = 0.1045",
    ]


def test_missing_report_prints_nothing(tmp_path):
    status, output = run_report("--route-log", str(CASES / "flow_route_clean.log"),
                                "--drc-report", str(tmp_path / "5_route_drc.rpt"),
                                "--slow", str(CASES / "flow_slack_slow.log"),
                                "--fast", str(CASES / "flow_slack_fast.log"))
    assert status != 0
    assert output == ""
    status, output = run_report("--route-log", str(tmp_path / "5_2_route.log"),
                                "--slow", str(CASES / "flow_slack_slow.log"),
                                "--fast", str(CASES / "flow_slack_fast.log"))
    assert status != 0
    assert output == ""
