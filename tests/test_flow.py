"""Figures read from the stock flow's reports (flow/flow_report.py)."""

import importlib.util
import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases" / "flow"

spec = importlib.util.spec_from_file_location("flow_report", ROOT / "flow" / "flow_report.py")
report = importlib.util.module_from_spec(spec)
spec.loader.exec_module(report)


def text(name):
    return (CASES / name).read_text()


# slacks

def test_negative_setup_and_small_hold_are_kept_exactly():
    assert report.worst_slacks(text("corner_slack.rpt")) == (-0.213, 0.031)


def test_fast_corner_listed_first():
    assert report.worst_slacks(text("corner_slack_fast_first.rpt")) == (0.087, 0.062)


@pytest.mark.parametrize("name", ["corner_slack_slow_worse.rpt", "corner_slack_fast_worse.rpt"])
def test_worst_of_unequal_corners_in_either_order(name):
    assert report.worst_slacks(text(name)) == (0.12, 0.02)


@pytest.mark.parametrize("name, reason", [
    ("corner_slack_no_fast.rpt", "no fast setup, fast hold"),
    ("corner_slack_garbled.rpt", "unparsed line 2"),
    ("corner_slack_unconstrained.rpt", "no path is timed for setup at the fast corner"),
    ("corner_slack_twice.rpt", "slow setup is reported twice"),
    ("corner_slack_wrong_corner.rpt", "unknown corner or check on line 1"),
])
def test_incomplete_or_garbled_slack_report_fails(name, reason):
    with pytest.raises(report.ReportError, match=reason):
        report.worst_slacks(text(name))


def test_empty_slack_report_fails():
    with pytest.raises(report.ReportError, match="no slow setup"):
        report.worst_slacks("")


# violations

def test_route_drc_and_antenna_nets_are_added():
    assert report.route_violations(text("route.json")) == 5


@pytest.mark.parametrize("name, reason", [
    ("route_no_antenna.json", "no detailedroute__antenna__violating__nets"),
    ("route_negative.json", "not a count"),
    ("route_garbled.json", "not JSON"),
])
def test_incomplete_or_garbled_route_metrics_fail(name, reason):
    with pytest.raises(report.ReportError, match=reason):
        report.route_violations(text(name))


def test_drc_count():
    assert report.drc_count(text("drc_count.rpt")) == 7


@pytest.mark.parametrize("name", ["drc_count_garbled.rpt", "drc_count_empty.rpt"])
def test_garbled_or_empty_drc_count_fails(name):
    with pytest.raises(report.ReportError, match="not one number"):
        report.drc_count(text(name))


# whole run

def run_folder(tmp_path):
    folder = tmp_path / "run"
    shutil.copytree(CASES / "run", folder)
    return folder


def test_figures_of_a_run(tmp_path, capsys):
    folder = run_folder(tmp_path)
    assert report.main(["flow_report.py", str(folder / "logs"), str(folder / "reports")]) == 0
    assert capsys.readouterr().out.splitlines() == [
        "violations = 12",
        "setup_slack_ns = -0.2130",
        "hold_slack_ns = 0.0310",
    ]


@pytest.mark.parametrize("missing", ["logs/5_2_route.json", "reports/6_drc_count.rpt",
                                     "reports/6_corner_slack.rpt"])
def test_missing_report_fails_and_prints_no_figure(tmp_path, capsys, missing):
    folder = run_folder(tmp_path)
    (folder / missing).unlink()
    assert report.main(["flow_report.py", str(folder / "logs"), str(folder / "reports")]) == 1
    output = capsys.readouterr()
    assert output.out == ""
    assert "missing report" in output.err
    assert " = " not in output.err
