"""Edge, phase and power measurements on the loop's transient waveforms."""

import math

import numpy as np


class MeasurementError(ValueError):
    pass


def read_wrdata(path, columns):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as stream:
            names = stream.readline().split()
            table = np.loadtxt(stream, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasurementError(f"{path}: {error}") from None
    if not names or table.size == 0:
        raise MeasurementError(f"{path}: no data")
    if table.shape[1] != len(names):
        raise MeasurementError(f"{path}: {table.shape[1]} columns under {len(names)} names")
    if not np.all(np.isfinite(table)):
        raise MeasurementError(f"{path}: a value is not a number")
    lowered = [name.lower() for name in names]
    picked = {}
    for column in columns:
        if column.lower() not in lowered:
            raise MeasurementError(f"{path}: no column {column}")
        picked[column] = table[:, lowered.index(column.lower())]
    time = picked[columns[0]]
    if np.any(np.diff(time) <= 0):
        raise MeasurementError(f"{path}: time does not rise")
    return picked


def rising_edges(time, volts, level):
    """Times at which the waveform crosses level going up, linearly interpolated."""
    time, volts = np.asarray(time, float), np.asarray(volts, float)
    if time.shape != volts.shape or time.size < 2:
        raise MeasurementError("a waveform needs matching time and voltage with two points at least")
    below = volts < level
    crossing = np.nonzero(below[:-1] & ~below[1:])[0]
    start, end = volts[crossing], volts[crossing + 1]
    return time[crossing] + (level - start) / (end - start) * (time[crossing + 1] - time[crossing])


def phase_errors(reference, feedback, period):
    """Feedback edge minus the nearest reference edge, for each reference edge that has a feedback edge
    within half a period. Positive means the feedback lags."""
    reference, feedback = np.asarray(reference, float), np.asarray(feedback, float)
    if period <= 0 or reference.size == 0 or feedback.size == 0:
        raise MeasurementError("phase needs reference and feedback edges and a positive period")
    nearest = np.clip(np.searchsorted(feedback, reference), 1, feedback.size - 1) if feedback.size > 1 else np.zeros(reference.size, int)
    errors = []
    for edge, index in zip(reference, nearest):
        candidates = feedback[max(index - 1, 0):index + 1]
        closest = candidates[np.argmin(np.abs(candidates - edge))]
        if abs(closest - edge) < period / 2:
            errors.append(closest - edge)
    if not errors:
        raise MeasurementError("no feedback edge lies within half a period of a reference edge")
    return np.array(errors)


def count_error(reference, feedback, period):
    """Difference between the feedback and reference edge counts in a window that starts and ends half a
    period beyond the first and last reference edges."""
    reference, feedback = np.asarray(reference, float), np.asarray(feedback, float)
    if reference.size < 2:
        raise MeasurementError("counting needs two reference edges at least")
    start, end = reference[0] - period / 2, reference[-1] + period / 2
    inside = np.count_nonzero((feedback >= start) & (feedback < end))
    return abs(int(inside) - int(reference.size))


def correction_pct(errors, cycles=10):
    """Share of the first phase error removed after the given number of reference cycles."""
    errors = np.asarray(errors, float)
    if errors.size <= cycles:
        raise MeasurementError(f"correction needs more than {cycles} phase errors")
    if abs(errors[0]) < 1e-12:
        raise MeasurementError("the starting phase error is under 1 ps, so no correction can be judged")
    return 100 * (1 - errors[cycles] / errors[0])


def lock_error(errors, cycles=20):
    """Largest phase error magnitude over the last cycles."""
    errors = np.asarray(errors, float)
    if errors.size < cycles:
        raise MeasurementError(f"lock error needs {cycles} phase errors")
    return float(np.max(np.abs(errors[-cycles:])))


def average_power(time, current, vdd, start, end):
    """Mean supply power between start and end from the current into the supply source (ngspice's sign:
    a source that delivers power carries negative current)."""
    time, current = np.asarray(time, float), np.asarray(current, float)
    if not (time[0] <= start < end <= time[-1]) or math.isnan(vdd):
        raise MeasurementError("the power window lies outside the run")
    inside = (time >= start) & (time <= end)
    if np.count_nonzero(inside) < 2:
        raise MeasurementError("the power window holds fewer than two points")
    charge = np.trapezoid(current[inside], time[inside])
    return -vdd * charge / (time[inside][-1] - time[inside][0])
