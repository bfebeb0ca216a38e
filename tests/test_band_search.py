import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import band_search  # noqa: E402


def table(middles, slope=0.4e9, volts=(0.3, 0.45, 0.6, 0.75, 0.9)):
    """Sixteen bands, each a straight line through its mid-rail frequency."""
    params = {"vco_vctrl_v": list(volts), "force_v": 0.6, "vwin_lo_v": 0.45, "vwin_hi_v": 0.75}
    for band, middle in enumerate(middles):
        params[f"vco_band{band}_hz"] = [middle + slope * (vctrl - 0.6) for vctrl in volts]
    return params


STEPPED = table([6.6e9 - 0.05e9 * band for band in range(16)])


def test_search_ends_in_the_slowest_band_still_fast():
    # 32 x 195 MHz = 6.24 GHz: band 7 runs 6.25 GHz at the force level, band 8 6.20 GHz
    assert band_search.search(STEPPED, 195e6) == 7
    assert band_search.search(STEPPED, 195.3125e6) == 7
    assert band_search.search(STEPPED, 195.32e6) == 6


def test_search_reads_the_force_level():
    params = dict(STEPPED, force_v=0.75)
    # 60 MHz higher everywhere at 0.75 V, so band 8 (6.26 GHz there) is fast
    assert band_search.search(params, 195e6) == 8


def test_search_at_the_ends():
    assert band_search.search(STEPPED, 150e6) == 15
    assert band_search.search(STEPPED, 250e6) == 0


def test_acquire_inside_the_trips_takes_no_step():
    choice = band_search.acquire(STEPPED, 195e6)
    assert choice["band"] == 7 and choice["steps"] == 0
    assert choice["vctrl"] == pytest.approx(0.6 - 0.01e9 / 0.4e9)


def test_acquire_steps_toward_the_window_in_either_direction():
    # a steep band 7 places its lock below the low trip, so ACQUIRE steps to the slower band 8
    params = dict(STEPPED, vwin_lo_v=0.59, vwin_hi_v=0.75)
    choice = band_search.acquire(params, 195e6)
    assert choice["band"] == 8 and choice["steps"] == 1
    # above the high trip the band is too slow and steps to the faster one
    params = dict(STEPPED, force_v=0.75, vwin_lo_v=0.45, vwin_hi_v=0.62)
    choice = band_search.acquire(params, 195e6)
    assert choice["band"] == 7 and choice["steps"] == 1


def test_acquire_fails_after_two_steps_and_at_the_ends():
    narrow = dict(STEPPED, vwin_lo_v=0.599, vwin_hi_v=0.601)
    assert band_search.acquire(narrow, 195.1e6) is None
    assert band_search.acquire(STEPPED, 260e6) is None


def test_gain_and_lock_point_along_the_table():
    params = table([6.24e9] * 16)
    params["vco_band3_hz"] = [6.0e9, 6.1e9, 6.2e9, 6.26e9, 6.30e9]
    assert band_search.gain_at(params, 3, 0.5) == pytest.approx(0.1e9 / 0.15)
    assert band_search.gain_at(params, 3, 0.7) == pytest.approx(0.06e9 / 0.15)
    assert band_search.lock_vctrl(params, 3, 6.23e9) == pytest.approx(0.675)
    assert band_search.lock_vctrl(params, 3, 6.34e9) == pytest.approx(1.05)


def test_falling_or_mismatched_table_fails():
    params = table([6.24e9] * 16)
    params["vco_band2_hz"] = params["vco_band2_hz"][::-1]
    with pytest.raises(band_search.BandError):
        band_search.gain_at(params, 2, 0.6)
    params["vco_band2_hz"] = [6.0e9, 6.1e9]
    with pytest.raises(band_search.BandError):
        band_search.lock_vctrl(params, 2, 6.05e9)


def test_lock_points_cover_the_bands_that_reach_the_range():
    points = band_search.lock_points(STEPPED, [191e6, 199e6], points=31)
    bands = sorted({band for band, _, _ in points})
    # a band spans its mid-rail frequency 6.6 GHz - band x 50 MHz +- 60 MHz between the trips, so
    # bands 4 to 10 reach 6.112 to 6.368 GHz
    assert bands == list(range(4, 11))
    for band, vctrl, reference in points:
        assert 0.45 <= vctrl <= 0.75 and 191e6 <= reference <= 199e6


def test_no_lock_point_fails():
    with pytest.raises(band_search.BandError):
        band_search.lock_points(STEPPED, [100e6, 101e6])
