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


def static_error(errors, cycles=20):
    """Mean phase error over the last cycles."""
    errors = np.asarray(errors, float)
    if errors.size < cycles:
        raise MeasurementError(f"static error needs {cycles} phase errors")
    return float(np.mean(errors[-cycles:]))


def frequency_ppm(edges, target_hz):
    """Deviation of the mean frequency of a train of edges from a target, in ppm."""
    edges = np.asarray(edges, float)
    if edges.size < 3 or target_hz <= 0:
        raise MeasurementError("a frequency needs three edges and a positive target")
    period = (edges[-1] - edges[0]) / (edges.size - 1)
    if period <= 0:
        raise MeasurementError("edges do not rise in time")
    return 1e6 * (1 / (period * target_hz) - 1)


def model_error_pct(model, transistors, step):
    """Largest difference between the model's and the transistors' phase errors, cycle by cycle over
    the transistor run, as a share of the phase step."""
    model, transistors = np.asarray(model, float), np.asarray(transistors, float)
    if transistors.size == 0 or model.size < transistors.size:
        raise MeasurementError(f"the model gave {model.size} phase errors for {transistors.size} transistor cycles")
    if abs(step) < 1e-12:
        raise MeasurementError("the phase step is under 1 ps")
    if not (np.all(np.isfinite(model)) and np.all(np.isfinite(transistors))):
        raise MeasurementError("a phase error is not a number")
    return float(100 * np.max(np.abs(model[:transistors.size] - transistors)) / abs(step))


def cycle_means(time, volts, edges, period):
    """Mean of a waveform over the period before each edge."""
    time, volts, edges = np.asarray(time, float), np.asarray(volts, float), np.asarray(edges, float)
    if time.size < 2 or time.size != volts.size or period <= 0:
        raise MeasurementError("cycle means need a waveform and a positive period")
    if edges.size == 0 or edges[0] - period < time[0] or edges[-1] > time[-1]:
        raise MeasurementError("a cycle lies outside the run")
    means = []
    for edge in edges:
        grid = np.linspace(edge - period, edge, 401)
        means.append(np.trapezoid(np.interp(grid, time, volts), grid) / period)
    return np.array(means)


def released_charge(time, volts, setting, resistance, window):
    """Charge pushed into a node held at a setting through a resistance, over the first window of a run
    (positive when the node is pushed above its setting)."""
    time, volts = np.asarray(time, float), np.asarray(volts, float)
    if time.size < 2 or time.size != volts.size or resistance <= 0 or window <= 0:
        raise MeasurementError("the held node needs a waveform, a positive resistance and a window")
    if time[0] + window > time[-1]:
        raise MeasurementError("the window is longer than the run")
    inside = time <= time[0] + window
    return float(np.trapezoid((volts[inside] - setting) / resistance, time[inside]))


def latest_before(edges, events):
    """For each event, the time since the latest edge before it."""
    edges, events = np.asarray(edges, float), np.asarray(events, float)
    index = np.searchsorted(edges, events) - 1
    if edges.size == 0 or np.any(index < 0):
        raise MeasurementError("an event has no edge before it")
    return events - edges[index]


def settled_chain(waves, vdd, window, delays=True):
    """Steady state over the last window of a prescaler chain run: oscillator frequency, the mean of
    every net over whole divider cycles, whether the divide-by-4 divides and, if asked, the delays from a
    rising tank crossing to the divider's output, from there to clk4 and from clk4 to fb (through fb2)."""
    needed = ["time", "v(tank_p)", "v(tank_n)", "v(q_p)", "v(q_n)", "v(clk4)"] + (["v(fb)", "v(fb2)"] if delays else [])
    missing = [name for name in needed if name not in waves]
    if missing:
        raise MeasurementError(f"the chain run lacks {', '.join(missing)}")
    time = waves["time"]
    end = time[-1]
    start = end - window
    if start <= time[0]:
        raise MeasurementError("the window is longer than the run")
    tank = rising_edges(time, waves["v(tank_p)"] - waves["v(tank_n)"], 0.0)
    divided = rising_edges(time, waves["v(q_p)"] - waves["v(q_n)"], 0.0)
    clock = rising_edges(time, waves["v(clk4)"], vdd / 2)
    feedback = rising_edges(time, waves["v(fb)"], vdd / 2) if delays else np.array([])
    tank, divided, clock, feedback = (edges[edges >= start] for edges in (tank, divided, clock, feedback))
    if tank.size < 8 or (delays and (clock.size < 3 or feedback.size < 1)):
        raise MeasurementError("the chain gave too few edges in the window")
    period = (tank[-1] - tank[0]) / (tank.size - 1)
    divides = divided.size > 1 and abs((divided[-1] - divided[0]) / (divided.size - 1) / period - 4) < 0.05
    if delays and not divides:
        raise MeasurementError("the divide-by-4 does not divide by 4 in the window")
    whole = divided if divides else tank
    inside = (time >= whole[0]) & (time <= whole[-1])
    means = {name[2:-1]: float(np.trapezoid(values[inside], time[inside]) / (whole[-1] - whole[0]))
             for name, values in waves.items() if name.startswith("v(")}
    state = {"hz": 1 / period, "means": means, "divides": bool(divides)}
    if not delays:
        return state
    # The divide-by-8 ripples through three stages and can take longer than a clk4 period, so its
    # delay is read in two steps through fb2, each shorter than the period of its clock.
    middle = np.sort(np.concatenate([rising_edges(time, waves["v(fb2)"], vdd / 2),
                                     rising_edges(time, -waves["v(fb2)"], -vdd / 2)]))
    middle = middle[middle >= start]
    feedback = feedback[feedback > max(middle[0], clock[0])] if middle.size else feedback[:0]
    if feedback.size == 0:
        raise MeasurementError("no fb edge follows an fb2 edge in the window")
    stages = latest_before(middle, feedback)
    return state | {
        "div4_delay": float(np.median(latest_before(tank, divided[divided > tank[0]]))),
        "c2c_delay": float(np.median(latest_before(divided, clock[clock > divided[0]]))),
        "div8_delay": float(np.median(stages + latest_before(clock, feedback - stages))),
    }


def pulse_widths(time, volts, level):
    """Width of every whole high pulse, from a rising to the next falling crossing of level."""
    time, volts = np.asarray(time, float), np.asarray(volts, float)
    rising = rising_edges(time, volts, level)
    falling = rising_edges(time, -volts, -level)
    widths = [falling[falling > edge][0] - edge for edge in rising if np.any(falling > edge)]
    if not widths:
        raise MeasurementError("no whole pulse in the waveform")
    return np.array(widths)


def admittance_rc(rows):
    """R, C1 and C2 of a second-order filter (C2 at the node, R in series with C1) from its admittance
    at a low frequency, where it is the two capacitors together, and a high one, where C1 is a short.
    The high one must stay well below the resistor's own roll-off (100 MHz for the loop filter)."""
    if len(rows) != 2:
        raise MeasurementError("the filter needs its admittance at two frequencies")
    (low, _, low_imaginary), (high, high_real, high_imaginary) = sorted(rows)
    if not 0 < low < high or high_real <= 0 or low_imaginary <= 0 or high_imaginary <= 0:
        raise MeasurementError("the filter admittance is not that of an RC filter")
    total = low_imaginary / (2 * np.pi * low)
    shunt = high_imaginary / (2 * np.pi * high)
    if not 0 < shunt < total:
        raise MeasurementError("the filter's capacitors do not add up")
    return 1 / high_real, total - shunt, shunt
