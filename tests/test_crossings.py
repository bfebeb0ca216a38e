import math
import shutil
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import crossings_table  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "crossings"
CONFIG = str(CASES / "config.toml")


def generate(runs, capsys, note=None):
    status = crossings_table.main(["--config", CONFIG, "--runs", str(runs)] + (["--note", str(note)] if note else []))
    output = capsys.readouterr()
    return status, output.out, output.err


def line_of(text, start):
    found = [line for line in text.splitlines() if line.startswith(start)]
    assert len(found) == 1, f"no single line starts with {start}"
    return found[0]


@pytest.fixture
def runs(tmp_path):
    return Path(shutil.copytree(CASES / "runs", tmp_path / "runs"))


# known runs

def test_corners_benches_and_rows_in_bench_order():
    corners, benches, rows = crossings_table.load_config(CONFIG)
    assert corners == ["slow_cold", "fast_hot"]
    assert benches == ["vco", "div4_ctrl", "vwin"]
    # the stretch row and the row of a bench that is not run are left out
    assert [(row.name, row.limit) for row in rows] == [
        ("vco_fmin", "at most 6.112 GHz"), ("vco_swing", "at least 0.25 V"), ("div4_ctrl_tracking", "at most 10 %")]


def test_table_of_known_runs(capsys):
    status, table, errors = generate(CASES / "runs", capsys)
    assert line_of(table, "| `div4_ctrl_tracking` |") == \
        "| `div4_ctrl_tracking` | at most 10 % | 5.277, met on the schematic | 12.5, **missed on the schematic** |"
    assert line_of(table, "| `vco_swing` |") == "| `vco_swing` | at least 0.25 V | 0.31, met | not measured |"
    assert line_of(table, "| `vco` |") == "| `vco` | 103 | 720 (failed) |"
    assert line_of(table, "| `vwin` |") == "| `vwin` | 1.3 | 0.6 (failed) |"
    assert line_of(table, "| `vwin.lo_v` |") == "| `vwin.lo_v` | 0.3425 |  |"
    assert "Runs of commit abc1234 with uncommitted changes." in table
    assert "same design" not in table
    assert "took 14.6 CPU minutes" in table
    assert "- `vco` at fast_hot: ngspice ran past 12 minutes" in table
    assert "- `vwin` at fast_hot: another run is using" in table
    # a failed run or a missed row is recorded and still fails the target
    assert status == 1
    assert "div4_ctrl_tracking at fast_hot" in errors


def test_spread_of_repeated_figure_in_either_order(capsys):
    _, table, _ = generate(CASES / "runs", capsys)
    # 500, 300, 400 at slow_cold and 1e-4, 3e-4, 2e-4 at fast_hot
    assert line_of(table, "| `vco.gain_mhz_per_v` |") == "| `vco.gain_mhz_per_v` | 300 to 500 |  |"
    assert line_of(table, "| `div4_ctrl.idc_lo` |") == "| `div4_ctrl.idc_lo` | 0.0001234 | 0.0001 to 0.0003 |"
    assert crossings_table.spread([3.0, 1.0]) == crossings_table.spread([1.0, 3.0]) == "1 to 3"
    assert crossings_table.spread([2.0, math.nan]) == "none"


def test_log_figures_as_signoff_prints_them():
    text = "idc_lo              =  1.234000e-04 at=  1.000000e-01\nband 0 at 0.3 V: 5.9 GHz\nt_edge = failed\n"
    figures = crossings_table.read_figures(text)
    assert figures["idc_lo"] == [pytest.approx(1.234e-4)]
    assert math.isnan(figures["t_edge"][0])
    assert list(figures) == ["idc_lo", "t_edge"]


def test_all_met_passes(capsys):
    # slow_cold also holds a missed stretch row, which gates nothing
    status = crossings_table.main(["--config", str(CASES / "config_slow_cold.toml"), "--runs", str(CASES / "runs")])
    output = capsys.readouterr()
    assert output.err == ""
    assert "jitter_stretch" not in output.out
    assert status == 0


def test_note_keeps_text_above_the_table(runs, tmp_path, capsys):
    note = tmp_path / "note.md"
    shutil.copy(CASES / "note.md", note)
    generate(runs, capsys, note)
    text = note.read_text()
    assert text.startswith("# Crossings\n\nHand-written text above the table.\n\n" + crossings_table.MARKER)
    assert "An old table." not in text
    assert text.count(crossings_table.MARKER) == 1


# missing and garbled input

def unreadable(runs, capsys):
    status, table, errors = generate(runs, capsys)
    assert status == 1
    assert "unreadable" in errors
    return table, errors


@pytest.mark.parametrize("name", ["vwin.log", "vwin.run"])
def test_missing_file_fails(runs, capsys, name):
    (runs / "slow_cold" / name).unlink()
    table, errors = unreadable(runs, capsys)
    assert f"{name} is missing" in errors
    assert line_of(table, "| `vwin` |") == "| `vwin` | unreadable | 0.6 (failed) |"


def test_missing_bench_log_fails(runs, capsys):
    shutil.rmtree(runs / "slow_cold" / "vwin")
    _, errors = unreadable(runs, capsys)
    assert "holds no log of the bench" in errors


@pytest.mark.parametrize("case, target", [
    ("garbled.run", "vwin.run"), ("short.run", "vwin.run"), ("no_value.run", "vwin.run"),
    ("unfinished.log", "vwin.log"), ("unknown_figure.log", "vwin.log"), ("no_verdict.log", "div4_ctrl.log")])
def test_garbled_file_fails(runs, capsys, case, target):
    shutil.copy(CASES / case, runs / "slow_cold" / target)
    unreadable(runs, capsys)


def test_missed_row_with_exit_0_fails(runs, capsys):
    shutil.copy(CASES / "missed_exit0.run", runs / "fast_hot" / "div4_ctrl.run")
    _, errors = unreadable(runs, capsys)
    assert "exited 0" in errors


def test_tree_changed_during_the_runs_fails(runs, capsys):
    shutil.copy(CASES / "commit_changed.txt", runs / "commit.txt")
    status, table, errors = generate(runs, capsys)
    assert status == 1 and "tree changed while the benches ran" in errors
    assert "do not all simulate the same design" in table


def test_unfinished_runs_fail(runs, capsys):
    shutil.copy(CASES / "commit_unfinished.txt", runs / "commit.txt")
    status, table, errors = generate(runs, capsys)
    assert status == 1 and table == "" and "did not finish" in errors


def test_missing_commit_fails(runs, capsys):
    (runs / "commit.txt").unlink()
    status, table, errors = generate(runs, capsys)
    assert status == 1 and table == "" and "commit.txt" in errors


def test_note_without_marker_fails(runs, tmp_path, capsys):
    note = tmp_path / "note.md"
    shutil.copy(CASES / "note_without_marker.md", note)
    status, _, errors = generate(runs, capsys, note)
    assert status == 1 and "no line where the generated table begins" in errors
    assert note.read_text() == (CASES / "note_without_marker.md").read_text()
