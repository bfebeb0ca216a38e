import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import pll  # noqa: E402

TRIPS = (0.75, 0.45)


def curve(locks):
    """A stand-in for the lock estimate: each band's lock vctrl from a table, gain 500 MHz/V."""
    asked = []

    def estimate(band):
        asked.append(band)
        return 500e6, locks[band]
    return estimate, asked


def test_a_lock_between_the_trips_keeps_the_searched_band():
    estimate, asked = curve({6: 0.49})
    assert pll.acquire(6, estimate, TRIPS) == (6, 500e6, 0.49)
    assert asked == [6]


def test_a_lock_past_the_hi_trip_steps_to_the_faster_band():
    estimate, asked = curve({7: 0.80, 6: 0.52})
    assert pll.acquire(7, estimate, TRIPS)[:2] == (6, 500e6)
    assert asked == [7, 6]


def test_a_lock_past_the_lo_trip_steps_to_the_slower_band():
    estimate, asked = curve({6: 0.40, 7: 0.62})
    assert pll.acquire(6, estimate, TRIPS)[0] == 7


def test_acquire_steps_twice_at_most():
    estimate, asked = curve({5: 0.9, 4: 0.85, 3: 0.8, 2: 0.6})
    assert pll.acquire(5, estimate, TRIPS)[0] == 3
    assert asked == [5, 4, 3]


def test_acquire_stops_at_the_last_band():
    estimate, asked = curve({0: 0.9})
    assert pll.acquire(0, estimate, TRIPS)[0] == 0
    estimate, asked = curve({pll.BANDS - 1: 0.3})
    assert pll.acquire(pll.BANDS - 1, estimate, TRIPS)[0] == pll.BANDS - 1


def test_swapped_trips_fail():
    estimate, _ = curve({6: 0.6})
    with pytest.raises(RuntimeError, match="swapped"):
        pll.acquire(6, estimate, (0.45, 0.75))


def test_a_lock_inside_the_window_passes():
    pll.inside_window({"band": 6, "trips": TRIPS}, 0.49)


@pytest.mark.parametrize("lock", [0.449, 0.751, 0.30, 0.90])
def test_a_lock_outside_the_window_fails(lock):
    with pytest.raises(RuntimeError, match="outside the window"):
        pll.inside_window({"band": 6, "trips": TRIPS}, lock)


def test_swapped_trips_fail_the_lock_check():
    with pytest.raises(RuntimeError, match="swapped"):
        pll.inside_window({"band": 6, "trips": (0.45, 0.75)}, 0.6)
