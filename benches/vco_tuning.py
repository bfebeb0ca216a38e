"""Coverage, band overlap and gain from the tuning table that benches/vco.sp writes.

Coverage and overlap are given over the whole window, vdd/4 to 3vdd/4, and again between the window
comparators' trips that the bench measures at its corner, where ACQUIRE accepts a lock (design review
D3). Each band's gain is taken between the trips, and its spread over the bands that a 191 to 199 MHz
reference can select. The swing takes every point from vdd/4 to 3vdd/4, where vctrl may drift once
locked."""

import math
import os
import sys
from pathlib import Path

BANDS = 16
MIN_POINTS = 4
TABLE = "tuning.txt"
HEADER = "band vctrl_v frequency_hz swing_v runs residual_mv"
TRIPS = "trips.txt"
TRIPS_HEADER = "lo_trip_v hi_trip_v"
SAME_V = 1e-4
LOCKED_HZ = (32 * 191e6, 32 * 199e6)


class TableError(Exception):
    pass


def read_table(path):
    """Curves as {band: [(vctrl_v, frequency_hz, swing_v), ...]} in ascending vctrl."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path} is missing")
    lines = [line.strip() for line in path.read_text().splitlines() if line.strip()]
    if not lines or lines[0] != HEADER:
        raise TableError(f"{path} does not start with its header")
    curves = {}
    for line in lines[1:]:
        if line == "incomplete":
            raise TableError(f"{path}: the bench marked its table incomplete")
        fields = line.split()
        if len(fields) != 6:
            raise TableError(f"{path}: cannot read '{line}'")
        try:
            band, runs = int(fields[0]), int(fields[4])
            vctrl, hz, swing, _ = (float(field) for field in fields[1:4] + fields[5:])
        except ValueError:
            raise TableError(f"{path}: cannot read '{line}'") from None
        if not 0 <= band < BANDS or runs < 1 or not all(map(math.isfinite, (vctrl, hz, swing))) or hz <= 0:
            raise TableError(f"{path}: impossible point '{line}'")
        curves.setdefault(band, []).append((vctrl, hz, swing))
    for band in range(BANDS):
        points = sorted(curves.get(band, []))
        if len(points) < MIN_POINTS:
            raise TableError(f"{path}: band {band} has {len(points)} points, fewer than {MIN_POINTS}")
        if len({vctrl for vctrl, _, _ in points}) != len(points):
            raise TableError(f"{path}: band {band} repeats a control voltage")
        curves[band] = points
    return curves


def read_trips(path):
    """The window comparators' trips (low, high) in volts, as the bench wrote them."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path} is missing")
    lines = [line.strip() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) != 2 or lines[0] != TRIPS_HEADER:
        raise TableError(f"{path} does not hold its header and one line of trips")
    try:
        low, high = (float(field) for field in lines[1].split())
    except ValueError:
        raise TableError(f"{path}: cannot read '{lines[1]}'") from None
    if not all(map(math.isfinite, (low, high))):
        raise TableError(f"{path}: impossible trips '{lines[1]}'")
    return low, high


def check_window(curves, vdd, trips):
    """Every band must run from vdd/4 to 3vdd/4 through both trips, which lie either side of mid-rail."""
    low, high = trips
    if not vdd / 4 < low < vdd / 2 < high < 3 * vdd / 4:
        raise TableError(f"trips at {low} and {high} V do not lie either side of mid-rail inside the window at {vdd} V")
    for band, points in curves.items():
        if abs(points[0][0] - vdd / 4) > 1e-3 or abs(points[-1][0] - 3 * vdd / 4) > 1e-3:
            raise TableError(f"band {band} spans {points[0][0]} to {points[-1][0]} V, not the window at {vdd} V")
        for trip in trips:
            if not any(abs(volts - trip) < SAME_V for volts, _, _ in points):
                raise TableError(f"band {band} has no point at the trip {trip} V")


def accepted(curves, trips):
    """Each band's points between the trips, where ACQUIRE accepts a lock."""
    low, high = trips
    return {band: [point for point in points if low - SAME_V <= point[0] <= high + SAME_V]
            for band, points in curves.items()}


def band_range(points):
    frequencies = [hz for _, hz, _ in points]
    return min(frequencies), max(frequencies)


def overlap_pct(curves):
    """Smallest overlap of adjacent bands, as a share of the smaller band's range (negative for a gap)."""
    shares = []
    for band in range(BANDS - 1):
        low_a, high_a = band_range(curves[band])
        low_b, high_b = band_range(curves[band + 1])
        span = min(high_a - low_a, high_b - low_b)
        if span <= 0:
            raise TableError(f"band {band} or {band + 1} does not tune")
        shares.append(100 * (min(high_a, high_b) - max(low_a, low_b)) / span)
    return min(shares)


def trip_gain(points, trips):
    """Slope between the band's points at the two trips, in Hz/V."""
    at_trips = [[point for point in points if abs(point[0] - trip) < SAME_V] for trip in trips]
    if not all(at_trips):
        raise TableError("no point at one of the trips")
    (v_low, f_low, _), (v_high, f_high, _) = at_trips[0][0], at_trips[1][0]
    return (f_high - f_low) / (v_high - v_low)


def locking_bands(inside):
    """Bands whose range between the trips meets the locked range, the ones a reference can select."""
    bands = [band for band in range(BANDS)
             if band_range(inside[band])[0] <= LOCKED_HZ[1] and band_range(inside[band])[1] >= LOCKED_HZ[0]]
    if not bands:
        raise TableError("no band reaches the locked range between the trips")
    return bands


def figures(curves, vdd, trips):
    check_window(curves, vdd, trips)
    inside = accepted(curves, trips)
    locked = [point for band in range(BANDS) for point in inside[band]]
    everything = [point for band in range(BANDS) for point in curves[band]]
    result = {
        "fmin_ghz": min(hz for _, hz, _ in everything) / 1e9,
        "fmax_ghz": max(hz for _, hz, _ in everything) / 1e9,
        "overlap_pct": overlap_pct(curves),
        "trip_low_v": trips[0],
        "trip_high_v": trips[1],
        "fmin_window_ghz": min(hz for _, hz, _ in locked) / 1e9,
        "fmax_window_ghz": max(hz for _, hz, _ in locked) / 1e9,
        "overlap_window_pct": overlap_pct(inside),
    }
    gains = [trip_gain(curves[band], trips) / 1e6 for band in range(BANDS)]
    for band, gain in enumerate(gains):
        result[f"gain_b{band}_mhz_per_v"] = gain
    result["gain_min_mhz_per_v"] = min(gains)
    result["gain_max_mhz_per_v"] = max(gains)
    locking = [gains[band] for band in locking_bands(inside)]
    result["gain_lock_min_mhz_per_v"] = min(locking)
    result["gain_lock_max_mhz_per_v"] = max(locking)
    result["swing_min_v"] = min(swing for _, _, swing in everything)
    return result


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    try:
        result = figures(read_table(folder / TABLE), vdd, read_trips(folder / TRIPS))
    except TableError as error:
        print(f"vco_tuning: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
