import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "doc"))
import area_estimate  # noqa: E402

CASES = ROOT / "tests" / "cases" / "area"


def test_footprints_of_a_tiny_block():
    sums = area_estimate.block_sums(CASES / "blocks" / "tiny.spice")
    assert sums["devices"] == 4
    assert sums["mos"] == pytest.approx(6.0, rel=1e-9)
    assert sums["rppd"] == pytest.approx(10.0, rel=1e-9)
    assert sums["mim"] == pytest.approx(100.0, rel=1e-9)


def test_factor_and_estimate():
    reference = area_estimate.block_sums(CASES / "blocks" / "div4.spice")
    factor = area_estimate.layout_factor(reference, 520.0)
    assert factor == pytest.approx(20.0, rel=1e-9)
    tiny = area_estimate.block_sums(CASES / "blocks" / "tiny.spice")
    assert area_estimate.estimate(tiny, factor) == pytest.approx(230.0, rel=1e-9)


def test_command_prints_each_block():
    result = subprocess.run([sys.executable, str(ROOT / "doc" / "area_estimate.py"), str(CASES / "blocks"),
                             "--drawn", "520"], capture_output=True, text=True, check=True)
    rows = {line.split("|")[1].strip(): line.split("|")[-2].strip()
            for line in result.stdout.splitlines() if line.startswith("| ") and "---" not in line}
    assert rows["tiny"] == "230"
    assert rows["div4"] == "520"
    assert rows["total"] == "750"


def test_drawn_area_below_the_passives_fails():
    reference = area_estimate.block_sums(CASES / "blocks" / "div4.spice")
    with pytest.raises(ValueError):
        area_estimate.layout_factor(reference, 100.0)


@pytest.mark.parametrize("case", ["garbled.spice", "no_junctions.spice", "wrong_kit.spice", "empty.spice"])
def test_bad_subcircuit_fails(case):
    with pytest.raises(ValueError):
        area_estimate.block_sums(CASES / case)


def test_missing_file_fails():
    with pytest.raises(OSError):
        area_estimate.block_sums(CASES / "absent.spice")


def test_command_fails_without_the_drawn_block(tmp_path):
    (tmp_path / "tiny.spice").write_text((CASES / "blocks" / "tiny.spice").read_text())
    result = subprocess.run([sys.executable, str(ROOT / "doc" / "area_estimate.py"), str(tmp_path)],
                            capture_output=True, text=True)
    assert result.returncode != 0


def test_command_fails_on_a_garbled_block(tmp_path):
    for name in ("div4.spice", "tiny.spice"):
        (tmp_path / name).write_text((CASES / "blocks" / name).read_text())
    (tmp_path / "garbled.spice").write_text((CASES / "garbled.spice").read_text())
    result = subprocess.run([sys.executable, str(ROOT / "doc" / "area_estimate.py"), str(tmp_path)],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "garbled" in result.stderr
