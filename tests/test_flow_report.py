"""Tests of the flow report reader on written report excerpts."""

import shutil
import subprocess
import sys
from pathlib import Path

import pytest

TOOLS = Path(__file__).resolve().parents[1] / "tools"
sys.path.insert(0, str(TOOLS))
import flow_report  # noqa: E402
from flow_report import ReportError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "flow"


def case(name):
    return (CASES / name).read_text()


def flow_folders(tmp_path, route="route_clean.log", drc=None, finish="finish_clean.rpt"):
    """A reports and a logs folder laid out as the flow leaves them."""
    reports, logs = tmp_path / "reports", tmp_path / "logs"
    reports.mkdir()
    logs.mkdir()
    shutil.copy(CASES / route, logs / "5_2_route.log")
    shutil.copy(CASES / finish, reports / "6_finish.rpt")
    if drc is None:
        (reports / "5_route_drc.rpt").write_text("")
    else:
        shutil.copy(CASES / drc, reports / "5_route_drc.rpt")
    return reports, logs


# Known reports
def test_slacks_of_one_corner():
    assert flow_report.worst_slacks(case("sta_slow.log")) == (pytest.approx(17.215, abs=1e-6),
                                                              pytest.approx(0.78, abs=1e-6))


def test_negative_slacks_keep_their_sign():
    assert flow_report.worst_slacks(case("sta_failing.log")) == (pytest.approx(-1.25, abs=1e-6),
                                                                 pytest.approx(-0.03, abs=1e-6))


def test_route_drc_takes_the_last_iteration():
    assert flow_report.route_drc(case("route_clean.log"), "") == 0
    assert flow_report.route_drc(case("route_dirty.log"), "") == 3


def test_route_drc_counts_the_listed_violations():
    assert flow_report.route_drc(case("route_clean.log"), case("drc_three.rpt")) == 3


def test_antenna_counts_nets():
    assert flow_report.antenna_nets(case("route_clean.log")) == 0
    assert flow_report.antenna_nets(case("route_dirty.log")) == 2


def test_finish_counts_add_up():
    assert flow_report.finish_counts(case("finish_clean.rpt")) == 0
    assert flow_report.finish_counts(case("finish_dirty.rpt")) == 5


def test_summary_of_a_clean_flow(tmp_path):
    reports, logs = flow_folders(tmp_path)
    violations, setup, hold = flow_report.summary(reports, logs, [CASES / "sta_slow.log"])
    assert violations == 0
    assert setup == pytest.approx(17.215, abs=1e-6)
    assert hold == pytest.approx(0.78, abs=1e-6)


def test_summary_adds_every_kind_of_violation(tmp_path):
    reports, logs = flow_folders(tmp_path, route="route_dirty.log", drc="drc_three.rpt",
                                 finish="finish_dirty.rpt")
    violations, _, _ = flow_report.summary(reports, logs, [CASES / "sta_slow.log"])
    assert violations == 3 + 2 + 5


# Worst of two corners
@pytest.mark.parametrize("order", [("sta_slow.log", "sta_fast.log"), ("sta_fast.log", "sta_slow.log")])
def test_worst_of_two_corners(order):
    setup, hold = flow_report.worst_over_corners([case(name) for name in order])
    assert setup == pytest.approx(17.215, abs=1e-6)
    assert hold == pytest.approx(0.2395, abs=1e-6)


@pytest.mark.parametrize("order", [("sta_slow.log", "sta_failing.log"), ("sta_failing.log", "sta_slow.log")])
def test_a_failing_corner_wins(order):
    setup, hold = flow_report.worst_over_corners([case(name) for name in order])
    assert setup == pytest.approx(-1.25, abs=1e-6)
    assert hold == pytest.approx(-0.03, abs=1e-6)


# Missing or garbled reports
@pytest.mark.parametrize("name", ["sta_truncated.log", "sta_unreadable.log"])
def test_garbled_timing_fails(name):
    with pytest.raises(ReportError):
        flow_report.worst_slacks(case(name))


def test_no_corner_fails():
    with pytest.raises(ReportError):
        flow_report.worst_over_corners([])


def test_garbled_drc_report_fails():
    with pytest.raises(ReportError):
        flow_report.route_drc(case("route_clean.log"), case("drc_garbled.rpt"))


def test_route_log_without_counts_fails():
    with pytest.raises(ReportError):
        flow_report.route_drc(case("sta_slow.log"), "")
    with pytest.raises(ReportError):
        flow_report.antenna_nets(case("sta_slow.log"))


def test_finish_report_missing_a_count_fails():
    with pytest.raises(ReportError):
        flow_report.finish_counts(case("finish_short.rpt"))


@pytest.mark.parametrize("missing", ["reports/5_route_drc.rpt", "reports/6_finish.rpt", "logs/5_2_route.log"])
def test_missing_report_fails(tmp_path, missing):
    reports, logs = flow_folders(tmp_path)
    (tmp_path / missing).unlink()
    with pytest.raises(ReportError):
        flow_report.summary(reports, logs, [CASES / "sta_slow.log"])


# Command line
def run_command(*arguments):
    return subprocess.run([sys.executable, str(TOOLS / "flow_report.py"), *map(str, arguments)],
                          capture_output=True, text=True)


def test_command_prints_three_lines(tmp_path):
    reports, logs = flow_folders(tmp_path)
    result = run_command(reports, logs, CASES / "sta_slow.log", CASES / "sta_fast.log")
    assert result.returncode == 0
    assert result.stdout.splitlines() == ["violations = 0", "setup_slack_ns = 17.2150",
                                          "hold_slack_ns = 0.2395"]


def test_command_fails_on_a_missing_corner(tmp_path):
    reports, logs = flow_folders(tmp_path)
    result = run_command(reports, logs, CASES / "sta_slow.log", tmp_path / "sta_fast.log")
    assert result.returncode != 0
    assert result.stdout == ""
