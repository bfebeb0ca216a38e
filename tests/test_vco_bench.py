import shutil
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import vco_tuning  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
VDD = 1.2


def figures(name, vdd=VDD):
    return vco_tuning.figures(vco_tuning.read_table(CASES / name), vdd)


def test_coverage_of_known_lines():
    result = figures("vco_gap_low_bands.txt")
    assert result["fmax_ghz"] == pytest.approx(6.85, abs=1e-9)
    assert result["fmin_ghz"] == pytest.approx(5.10, abs=1e-9)


def test_overlap_picks_the_gap_between_bands_1_and_2():
    assert figures("vco_gap_low_bands.txt")["overlap_pct"] == pytest.approx(100 / 6, abs=1e-6)


def test_overlap_picks_the_gap_between_bands_5_and_6():
    # band 4 is weaker and band 3 bent, but their overlaps (31.5 % and 24.8 %) are not the smallest
    assert figures("vco_gap_high_bands.txt")["overlap_pct"] == pytest.approx(100 / 6, abs=1e-6)


def test_gain_at_mid_window_per_band():
    result = figures("vco_gap_high_bands.txt")
    assert result["gain_b4_mhz_per_v"] == pytest.approx(450, abs=1e-6)
    # a one-sided slope of the bent band 3 would read 530 or 470
    assert result["gain_b3_mhz_per_v"] == pytest.approx(500, abs=1e-6)
    assert result["gain_b7_mhz_per_v"] == pytest.approx(500, abs=1e-6)


def test_falling_curve_gives_negative_gain():
    points = [(0.3, 6.6e9, 0.4), (0.45, 6.5e9, 0.4), (0.6, 6.4e9, 0.4), (0.75, 6.3e9, 0.4), (0.9, 6.2e9, 0.4)]
    assert vco_tuning.mid_gain(points, VDD) == pytest.approx(-666.667e6, rel=1e-6)


def test_smallest_swing():
    assert figures("vco_gap_low_bands.txt")["swing_min_v"] == pytest.approx(0.40)
    assert figures("vco_gap_high_bands.txt")["swing_min_v"] == pytest.approx(0.31)


def test_gap_gives_negative_overlap():
    curves = vco_tuning.read_table(CASES / "vco_gap_low_bands.txt")
    curves[2] = [(volts, hz - 0.2e9, swing) for volts, hz, swing in curves[2]]
    assert vco_tuning.overlap_pct(curves) < 0


@pytest.mark.parametrize("name", ["vco_garbled.txt", "vco_nan.txt", "vco_incomplete.txt", "vco_missing_band.txt", "no_such_table.txt"])
def test_bad_table_fails(name):
    with pytest.raises(vco_tuning.TableError):
        vco_tuning.read_table(CASES / name)


def test_table_for_another_supply_fails():
    with pytest.raises(vco_tuning.TableError):
        figures("vco_gap_low_bands.txt", vdd=1.14)


def test_main_prints_figures(tmp_path, monkeypatch, capsys):
    shutil.copy(CASES / "vco_gap_low_bands.txt", tmp_path / "tuning.txt")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    assert vco_tuning.main() == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["overlap_pct"]) == pytest.approx(16.6667, abs=1e-3)
    assert float(printed["gain_b0_mhz_per_v"]) == pytest.approx(500)


def test_main_fails_without_table(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    assert vco_tuning.main() == 1
