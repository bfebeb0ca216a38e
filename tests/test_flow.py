"""Figures read from the stock flow's reports (flow/flow_report.py)."""

import importlib.util
import shutil
import tkinter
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


# constraints

def sdc_calls():
    """Reads flow/constraint.sdc in a Tcl interpreter whose SDC commands only record their arguments."""
    tcl = tkinter.Tcl()
    periods = {}
    calls = []

    def create_clock(*args):
        periods[args[args.index("-name") + 1]] = float(args[args.index("-period") + 1])

    def recorder(name):
        def command(*args):
            calls.append((name, args))
        return command

    tcl.createcommand("create_clock", create_clock)
    tcl.createcommand("get_ports", lambda pattern: pattern)
    tcl.createcommand("get_clocks", lambda name: name)
    tcl.createcommand("get_property", lambda clock, key: str(periods[clock]))
    for name in ("current_design", "set_clock_uncertainty", "set_timing_derate", "set_driving_cell",
                 "set_load", "all_clocks", "all_inputs", "all_outputs", "set_input_delay",
                 "set_output_delay", "set_false_path", "set_max_delay"):
        tcl.createcommand(name, recorder(name))
    tcl.eval(f"source {{{ROOT / 'flow' / 'constraint.sdc'}}}")
    return periods, calls


def option(args, name):
    return args[args.index(name) + 1]


def test_bus_clock_is_timed_at_200_mhz_beside_the_others():
    periods, _ = sdc_calls()
    assert periods == {"clk_half": 10.05, "fb": 3.125, "fb2": 1.6, "reg_clk": 5.0}


def test_register_port_is_timed_on_the_bus_clock_alone():
    _, calls = sdc_calls()
    delays = [(name, args) for name, args in calls if name in ("set_input_delay", "set_output_delay")
              and "reg_" in args[-1]]
    assert len(delays) == 4
    assert {option(args, "-clock") for _, args in delays} == {"reg_clk"}
    assert {float(args[args.index("-max") + 1]) for _, args in delays if "-max" in args} == {1.5}


@pytest.mark.parametrize("launch, capture", [("reg_clk", "clk_half"), ("clk_half", "reg_clk")])
def test_register_crossings_are_bounded_both_ways_without_hold(launch, capture):
    _, calls = sdc_calls()
    bounds = [float(args[0]) for name, args in calls if name == "set_max_delay"
              and option(args, "-from") == launch and option(args, "-to") == capture]
    holds = [args for name, args in calls if name == "set_false_path" and "-hold" in args
             and "-from" in args and option(args, "-from") == launch and option(args, "-to") == capture]
    assert bounds == [5.0]
    assert len(holds) == 1
