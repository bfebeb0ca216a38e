"""Parsing and counting of the logic bench's runner (tb/run.py)."""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"

spec = importlib.util.spec_from_file_location("logic_run", ROOT / "tb" / "run.py")
run = importlib.util.module_from_spec(spec)
spec.loader.exec_module(run)


def verdict(case_file, name, returncode=0):
    return run.parse_verdict(name, (CASES / case_file).read_text(), returncode)


def test_pass_is_counted_as_ended_and_passed():
    assert verdict("logic_pass.txt", "calibration_199_phase0") == (True, True, "passed")


def test_fail_keeps_its_reason():
    ended, passed, detail = verdict("logic_fail.txt", "cold_start_199")
    assert ended and not passed
    assert detail == "1 problems, 0 breaches"


def test_pass_with_simulator_error_fails():
    ended, passed, detail = verdict("logic_pass.txt", "calibration_199_phase0", returncode=1)
    assert ended and not passed
    assert "exit status 1" in detail


@pytest.mark.parametrize("case_file, name, reason", [
    ("logic_no_verdict.txt", "cold_start_199", "no verdict"),
    ("logic_garbled.txt", "cold_start_195", "garbled verdict"),
    ("logic_wrong_name.txt", "cold_start_199", "verdict names cold_start_195"),
    ("logic_two_verdicts.txt", "loss_locked", "more than one verdict"),
])
def test_missing_or_garbled_verdict_fails(case_file, name, reason):
    assert verdict(case_file, name) == (False, False, reason)


def test_empty_output_fails():
    assert run.parse_verdict("cold_start_191", "", 0) == (False, False, "no verdict")


ROWS = [
    ("cold_start_191", "model", True, True, "passed"),
    ("cold_start_199", "plant", True, False, "1 problems, 0 breaches"),
    ("loss_locked", "plant", False, False, "no verdict"),
]


@pytest.mark.parametrize("rows", [ROWS, ROWS[::-1]])
def test_counts_in_either_order(rows):
    failures, cases, lines = run.summarize(rows)
    assert (failures, cases) == (2, 2)
    assert len(lines) == 3


def test_case_lines_carry_no_figures():
    rows = [("fb_stopped", "plant", True, False, "count = 0 at 3 us")]
    _, _, lines = run.summarize(rows)
    assert "=" not in lines[0]
    assert lines[0].startswith("case plant fb_stopped FAIL")


def test_every_case_is_listed_once_per_bench():
    cases = run.case_list(False)
    assert len(cases) == len({(name, bench) for name, bench, _ in cases})
    assert {"cold_start_191", "cold_start_195", "cold_start_199"} <= {name for name, bench, _ in cases
                                                                        if bench == "model"}
    assert len(run.case_list(True)) == len(cases) + len(run.SHARED_CASES) - len(run.MODEL_CASES)


def test_missing_sources_fail_every_case(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(run, "ROOT", tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "out"))
    monkeypatch.setattr(run.sys, "argv", ["run.py"])
    assert run.main() == 0
    output = capsys.readouterr().out
    assert f"failures = {len(run.case_list(False))}" in output
    assert "cases = 0" in output
    assert "no RTL found" in output


def test_a_given_parameter_file_is_taken_only_if_it_exists(tmp_path):
    given = tmp_path / "params.txt"
    assert run.parameter_file(str(given)) is None
    given.write_text("corner tt\n")
    assert run.parameter_file(str(given)) == given.resolve()
