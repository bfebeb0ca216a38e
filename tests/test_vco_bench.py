import shutil
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import vco_tuning  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
VDD = 1.2


# trips at 3/8 and 5/8 of 1.2 V, where the older tables have points
EIGHTHS = (0.45, 0.75)


def figures(name, vdd=VDD, trips=EIGHTHS):
    return vco_tuning.figures(vco_tuning.read_table(CASES / name), vdd, trips)


def window_figures(trips="vco_trips.txt"):
    return vco_tuning.figures(vco_tuning.read_table(CASES / "vco_window.txt"), VDD, vco_tuning.read_trips(CASES / trips))


def test_coverage_of_known_lines():
    result = figures("vco_gap_low_bands.txt")
    assert result["fmax_ghz"] == pytest.approx(6.85, abs=1e-9)
    assert result["fmin_ghz"] == pytest.approx(4.90, abs=1e-9)


def test_coverage_of_known_lines_between_the_trips():
    # band 0 at 0.75 V and band 15 at 0.45 V, not the window's ends
    result = figures("vco_gap_low_bands.txt")
    assert result["fmax_window_ghz"] == pytest.approx(6.775, abs=1e-9)
    assert result["fmin_window_ghz"] == pytest.approx(4.975, abs=1e-9)


def test_coverage_between_measured_trips():
    # 500 MHz/V in every band: band 0 runs 6.70 to 7.00 GHz from 0.3 to 0.9 V, band 15 4.87 to 5.17 GHz
    result = window_figures()
    assert (result["trip_low_v"], result["trip_high_v"]) == (0.44, 0.76)
    assert result["fmax_window_ghz"] == pytest.approx(6.93, abs=1e-9)
    assert result["fmin_window_ghz"] == pytest.approx(4.94, abs=1e-9)
    assert (result["fmin_ghz"], result["fmax_ghz"]) == (pytest.approx(4.87), pytest.approx(7.00))


def test_overlap_between_the_trips_picks_the_larger_step():
    # steps of 120 MHz and one of 150 MHz between bands 2 and 3; over 0.32 V each band tunes 160 MHz,
    # so that step leaves 10 MHz of overlap (6.25 %), where the whole window gives 50 %
    result = window_figures()
    assert result["overlap_window_pct"] == pytest.approx(6.25, abs=1e-6)
    assert result["overlap_pct"] == pytest.approx(50, abs=1e-6)


def test_overlap_picks_the_gap_between_bands_1_and_2():
    assert figures("vco_gap_low_bands.txt")["overlap_pct"] == pytest.approx(100 / 6, abs=1e-6)
    # between the trips each band tunes 150 MHz: 100 MHz apart elsewhere, 250 MHz between bands 1 and 2
    assert figures("vco_gap_low_bands.txt")["overlap_window_pct"] == pytest.approx(-200 / 3, abs=1e-6)


def test_overlap_picks_the_gap_between_bands_13_and_14():
    # band 4 is weaker, band 9 stronger and band 3 bent, but their overlaps are not the smallest
    assert figures("vco_gap_high_bands.txt")["overlap_pct"] == pytest.approx(100 / 6, abs=1e-6)


def test_gain_between_the_trips_per_band():
    result = figures("vco_gap_high_bands.txt")
    assert result["gain_b4_mhz_per_v"] == pytest.approx(450, abs=1e-6)
    # the bent band 3 reads 650 MHz/V over the whole window and 800 MHz/V outside the trips
    assert result["gain_b3_mhz_per_v"] == pytest.approx(500, abs=1e-6)
    assert result["gain_b9_mhz_per_v"] == pytest.approx(550, abs=1e-6)
    assert result["gain_b15_mhz_per_v"] == pytest.approx(500, abs=1e-6)


def test_gain_spread_picks_the_weakest_and_strongest_bands():
    result = figures("vco_gap_high_bands.txt")
    assert (result["gain_min_mhz_per_v"], result["gain_max_mhz_per_v"]) == (pytest.approx(450), pytest.approx(550))


def test_gain_spread_in_the_other_order():
    # the stronger band before the weaker one
    curves = vco_tuning.read_table(CASES / "vco_gap_high_bands.txt")
    curves[4], curves[9] = ([(volts, hz + 100e6 * (volts - 0.6), swing) for volts, hz, swing in curves[4]],
                            [(volts, hz - 100e6 * (volts - 0.6), swing) for volts, hz, swing in curves[9]])
    result = vco_tuning.figures(curves, VDD, EIGHTHS)
    assert result["gain_b4_mhz_per_v"] == pytest.approx(550)
    assert (result["gain_min_mhz_per_v"], result["gain_max_mhz_per_v"]) == (pytest.approx(450), pytest.approx(550))


def test_falling_curve_gives_negative_gain():
    points = [(0.3, 6.6e9, 0.4), (0.45, 6.5e9, 0.4), (0.75, 6.3e9, 0.4), (0.9, 6.2e9, 0.4)]
    assert vco_tuning.trip_gain(points, EIGHTHS) == pytest.approx(-666.667e6, rel=1e-6)


def test_gain_without_a_point_at_a_trip_fails():
    points = [(0.3, 6.6e9, 0.4), (0.45, 6.5e9, 0.4), (0.75, 6.3e9, 0.4), (0.9, 6.2e9, 0.4)]
    with pytest.raises(vco_tuning.TableError):
        vco_tuning.trip_gain(points, (0.45, 0.76))


def test_gain_spread_takes_only_the_bands_a_reference_selects():
    # bands 5 to 9 reach 6.112 to 6.368 GHz between the trips, band 6 at 380 MHz/V and band 8 at 620;
    # band 3 at 800 MHz/V and band 10 at 200 MHz/V come near the locked range but not into it
    curves = vco_tuning.read_table(CASES / "vco_locking_bands.txt")
    assert vco_tuning.locking_bands(vco_tuning.accepted(curves, EIGHTHS)) == [5, 6, 7, 8, 9]
    result = figures("vco_locking_bands.txt")
    assert (result["gain_b3_mhz_per_v"], result["gain_b10_mhz_per_v"]) == (pytest.approx(800), pytest.approx(200))
    assert (result["gain_lock_min_mhz_per_v"], result["gain_lock_max_mhz_per_v"]) == (pytest.approx(380), pytest.approx(620))
    assert (result["gain_min_mhz_per_v"], result["gain_max_mhz_per_v"]) == (pytest.approx(200), pytest.approx(800))


def test_gain_spread_of_selected_bands_in_the_other_order():
    # the two bent bands swapped about mid-rail, the stronger one first
    curves = vco_tuning.read_table(CASES / "vco_locking_bands.txt")
    curves[6], curves[8] = ([(volts, hz + 240e6 * (volts - 0.6), swing) for volts, hz, swing in curves[6]],
                            [(volts, hz - 240e6 * (volts - 0.6), swing) for volts, hz, swing in curves[8]])
    result = vco_tuning.figures(curves, VDD, EIGHTHS)
    assert (result["gain_b6_mhz_per_v"], result["gain_b8_mhz_per_v"]) == (pytest.approx(620), pytest.approx(380))
    assert (result["gain_lock_min_mhz_per_v"], result["gain_lock_max_mhz_per_v"]) == (pytest.approx(380), pytest.approx(620))


def test_no_band_in_the_locked_range_fails():
    curves = vco_tuning.read_table(CASES / "vco_locking_bands.txt")
    curves = {band: [(volts, hz + 2e9, swing) for volts, hz, swing in points] for band, points in curves.items()}
    with pytest.raises(vco_tuning.TableError):
        vco_tuning.figures(curves, VDD, EIGHTHS)


def test_swing_takes_the_whole_window():
    # the gain between the trips, and the swing over every point
    result = window_figures()
    assert result["gain_b5_mhz_per_v"] == pytest.approx(500, abs=1e-6)
    assert result["swing_min_v"] == pytest.approx(0.40)
    assert figures("vco_gap_high_bands.txt")["swing_min_v"] == pytest.approx(0.31)


@pytest.mark.parametrize("name", ["vco_trips_swapped.txt", "vco_trips_off_points.txt"])
def test_trips_that_do_not_fit_the_table_fail(name):
    with pytest.raises(vco_tuning.TableError):
        window_figures(name)


@pytest.mark.parametrize("trips", [(0.25, 0.75), (0.45, 0.9), (0.65, 0.75), (0.45, 0.55)])
def test_trips_outside_their_half_of_the_window_fail(trips):
    with pytest.raises(vco_tuning.TableError):
        figures("vco_gap_low_bands.txt", trips=trips)


@pytest.mark.parametrize("name", ["vco_trips_garbled.txt", "vco_trips_one.txt", "vco_trips_nan.txt",
                                  "vco_trips_no_header.txt", "no_such_trips.txt"])
def test_bad_trips_fail(name):
    with pytest.raises(vco_tuning.TableError):
        vco_tuning.read_trips(CASES / name)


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
    shutil.copy(CASES / "vco_window.txt", tmp_path / "tuning.txt")
    shutil.copy(CASES / "vco_trips.txt", tmp_path / "trips.txt")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    assert vco_tuning.main() == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["overlap_window_pct"]) == pytest.approx(6.25, abs=1e-3)
    assert float(printed["overlap_pct"]) == pytest.approx(50, abs=1e-3)
    assert float(printed["trip_low_v"]) == pytest.approx(0.44)
    assert float(printed["gain_b0_mhz_per_v"]) == pytest.approx(500)


def test_main_fails_without_trips(tmp_path, monkeypatch):
    shutil.copy(CASES / "vco_window.txt", tmp_path / "tuning.txt")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    assert vco_tuning.main() != 0


def test_main_fails_without_table(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    assert vco_tuning.main() == 1
