"""Model bench: the model's parameters from block runs at the corner, then the noise budget and the model."""

import math
import os
import resource
import sys
import threading
from concurrent.futures import Future, ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import loopmeas  # noqa: E402
from blocks import BANDS, FREE_STEP_S, IBIAS_MID, ROOT  # noqa: E402

sys.path.insert(0, str(ROOT / "model"))
import band_search  # noqa: E402
import runner  # noqa: E402

N = 32
NOMINAL_HZ = 195e6
REFERENCES_HZ = [191e6 + 1e6 * step for step in range(9)]
CROSSOVER_AIM_HZ = 4e6
WORKERS = 2
DRIVERS = 3

# oscillator tuning
VCO_POINTS = 5
OSCILLATOR_STOP_S = 2.3e-9
OSCILLATOR_WINDOW_S = 0.9e-9
OSCILLATOR_RUNS = 6
COUPLED_TOLERANCE_V = 5e-3
COUPLED_NETS = {"xvco.gate_low_p": "xvco.bias_low", "xvco.gate_low_n": "xvco.bias_low",
                "xvco.gate_high_p": "xvco.bias_high", "xvco.gate_high_n": "xvco.bias_high",
                "xdiv4.ga": "vbiasp", "xdiv4.gb": "vbiasp", "xdiv4.gtp": "xdiv4.hold", "xdiv4.gtn": "xdiv4.hold"}
FOLLOWER_NETS = ["xdiv4.tsp", "xdiv4.tsn", "xvco.tail"]
FOLLOWER_TOLERANCE_V = 10e-3
DIODE_NETS = ["xvco.bias_low"]
# vctrl's start below its setting, carried under this key, moves by 4 times the lift of its mean,
# because within a run the mean follows only 0.1 to 0.26 of a change of the start
VCTRL_DROP = "vctrl_drop"
VCTRL_GAIN = 4.0
SLOW_NETS = [*COUPLED_NETS, *DIODE_NETS, "xvco.top", "vbiasp", "xdiv4.hold", *FOLLOWER_NETS, "vctrl"]

# free-running prescaler
FREE_WARMUP_S = 30e-9
FREE_DWELL_S = 4.5e-9
FREE_SETTLE_S = 1.5e-9
ANCHOR_CODES = [10, 20, 31]
ANCHOR_DWELLS = 6

# driven divide-by-4
DRIVEN_NOMINAL_HZ = 6.24e9
DRIVEN_DOWN_HZ = [5.75e9, 5.25e9, 4.75e9]
DRIVEN_UP_HZ = [6.75e9, 7.25e9, 7.75e9]
DRIVEN_SETTLE_S = 1.5e-9
DRIVEN_CYCLES = 40

# loss cases
STATES = ["IBIAS_CAL", "BAND_SEARCH", "ACQUIRE", "LOCKED"]
OTHER_MODES = ["disabled", "bypass"]
LOSS_CODES = [0, IBIAS_MID, 31]
LOSS_HZ = 199e6
FALSE_FLAG_HZ = 191e6

# codes calibrated at one temperature extreme, locked at the other
EXTREMES_C = (-40.0, 125.0)
OTHER_POINTS = (0, 2, 4)
COIL_TC1 = 3.8e-3
COIL_TOLERANCE = 0.01
CROSSED_RUN_S = 6e-6
CROSSED_DRIVE_V = 0.25
TRIP_INSET_V = 2e-3

SEED_BAND = BANDS // 2
WHOLE_NOTE = "bands measured whole:"
CODES = 32
VECTORS = ["vco_vctrl_v", *[f"vco_band{band}_hz" for band in range(BANDS)],
           "div4_vctrl_v", *[f"div4_free_code{code}_hz" for code in range(CODES)]]
SCALARS = ["vdd_v", "temp_c", "div4_driven_min_hz", "div4_driven_max_hz", "icp_up_a", "icp_down_a",
           "lpf_r_ohm", "lpf_c1_f", "lpf_c2_f", "vctrl_load_f", "force_v", "force_ohm", "force_c1_ohm", "pfd_reset_s",
           "refdiv2_delay_s", "c2c_delay_s", "div8_delay_s", "vwin_hi_v", "vwin_lo_v"]
ORDER = ["corner", "vdd_v", "temp_c", *VECTORS, *SCALARS[2:]]


class ParamsError(ValueError):
    pass


class ModelFailure(RuntimeError):
    pass


# parameter file

def check_params(params):
    """Every name present once, numbers finite, force resistances positive, vectors of the right length
    and ascending."""
    missing = [name for name in ORDER if name not in params]
    if missing:
        raise ParamsError(f"parameter {missing[0]} missing")
    unknown = sorted(set(params) - set(ORDER) - {"whole_bands"})
    if unknown:
        raise ParamsError(f"unknown parameter {unknown[0]}")
    whole = params.get("whole_bands")
    if whole is not None and (not whole or len(set(whole)) != len(whole)
                              or not all(isinstance(band, int) and 0 <= band < BANDS for band in whole)):
        raise ParamsError(f"the bands measured whole must be distinct numbers from 0 to {BANDS - 1}")
    corner = params["corner"]
    if not isinstance(corner, str) or not corner or len(corner.split()) != 1 or "#" in corner:
        raise ParamsError("corner must be one word")
    for name in ORDER[1:]:
        values = np.atleast_1d(np.asarray(params[name], float))
        if values.size == 0 or not np.all(np.isfinite(values)):
            raise ParamsError(f"{name} is not a finite number")
        if name in SCALARS and values.size != 1:
            raise ParamsError(f"{name} takes one value")
    if not (params["force_ohm"] > 0 and params["force_c1_ohm"] > 0):
        raise ParamsError("the force legs' resistances must be positive")
    for axis, prefix, least in (("vco_vctrl_v", "vco_band", 5), ("div4_vctrl_v", "div4_free_code", 3)):
        volts = np.asarray(params[axis], float)
        if volts.size < least:
            raise ParamsError(f"{axis} needs {least} control voltages at least")
        if np.any(np.diff(volts) <= 0):
            raise ParamsError(f"{axis} does not ascend")
        for name in VECTORS:
            if name.startswith(prefix) and np.size(params[name]) != volts.size:
                raise ParamsError(f"{name} has {np.size(params[name])} values for {volts.size} control voltages")


def write_params(path, params, source):
    """Write the parameter file, its first line a comment naming the command that made it."""
    check_params(params)
    lines = [f"# {source}"]
    if "whole_bands" in params:
        lines.append(f"# {WHOLE_NOTE} " + " ".join(str(band) for band in params["whole_bands"])
                     + " (any other band is its own mid-rail point carried along the nearest of these)")
    for name in ORDER:
        value = params[name]
        if name == "corner":
            lines.append(f"corner {value}")
            continue
        values = np.atleast_1d(np.asarray(value, float))
        lines.append(name + " " + " ".join(f"{number:.9g}" for number in values))
    path = Path(path)
    partial = path.with_name(path.name + ".partial")
    partial.write_text("\n".join(lines) + "\n")
    partial.replace(path)


def read_params(path):
    """The parameter file as a dict: the corner as a word, vectors as lists, the rest as floats."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ParamsError(f"{path}: {error}") from None
    params = {}
    for number, line in enumerate(text.splitlines(), 1):
        note = line.strip().lstrip("#").strip()
        if line.strip().startswith("#") and note.startswith(WHOLE_NOTE):
            if "whole_bands" in params:
                raise ParamsError(f"{path}:{number}: the bands measured whole are given twice")
            try:
                params["whole_bands"] = [int(word) for word in note[len(WHOLE_NOTE):].split("(", 1)[0].split()]
            except ValueError:
                raise ParamsError(f"{path}:{number}: the bands measured whole are not band numbers") from None
            continue
        words = line.split("#", 1)[0].split()
        if not words:
            continue
        name, values = words[0], words[1:]
        if not values:
            raise ParamsError(f"{path}:{number}: {name} has no value")
        if name in params:
            raise ParamsError(f"{path}:{number}: {name} is given twice")
        if name == "corner":
            if len(values) != 1:
                raise ParamsError(f"{path}:{number}: corner must be one word")
            params[name] = values[0]
            continue
        try:
            numbers = [float(value) for value in values]
        except ValueError:
            raise ParamsError(f"{path}:{number}: {name} has a value that is not a number") from None
        params[name] = numbers if name in VECTORS else numbers[0] if len(numbers) == 1 else numbers
    check_params(params)
    return params


# waveform measurements

def falling_edges(time, volts, level):
    return loopmeas.rising_edges(time, -np.asarray(volts, float), -level)


def tank_window(time, difference, start):
    """Frequency over the whole cycles of the tank difference after start, and the mask of those cycles."""
    edges = loopmeas.rising_edges(time, difference, 0.0)
    edges = edges[edges >= start]
    if edges.size < 4:
        raise loopmeas.MeasurementError(f"the tank gave {edges.size} cycles after {start * 1e9:.2f} ns")
    inside = (time >= edges[0]) & (time <= edges[-1])
    return (edges.size - 1) / (edges[-1] - edges[0]), inside


def window_mean(time, volts, inside):
    chosen_time, chosen = time[inside], np.asarray(volts, float)[inside]
    return float(np.trapezoid(chosen, chosen_time) / (chosen_time[-1] - chosen_time[0]))


def counted_hz(time, clk4, fb, start, stop, level):
    """Free-running frequency as the calibration counter sees it, fb times 8, in [start, stop).

    The rate comes from clk4's rising edges in the window, scaled by how many clk4 periods div8 takes
    from one fb edge to the next of the same direction: eight when it divides correctly. The periods
    are counted with the fractions at both ends, from clk4's edge number interpolated at the fb
    edges, because near 2 GHz an fb edge lands close to a clk4 edge and a whole count would jump
    between 7 and 9. Every interval that overlaps the window is counted. A window with fewer than
    two clk4 edges, or with no fb interval over it, counts as zero, as the counter would read it."""
    time = np.asarray(time, float)
    if time.size < 2 or np.any(np.diff(time) <= 0):
        raise loopmeas.MeasurementError("a waveform needs rising time with two points at least")
    clocks = loopmeas.rising_edges(time, clk4, level)
    inside = clocks[(clocks >= start) & (clocks < stop)]
    if inside.size < 2:
        return 0.0
    rate = (inside.size - 1) / (inside[-1] - inside[0])
    periods = []
    for edges in (loopmeas.rising_edges(time, fb, level), falling_edges(time, fb, level)):
        edges = edges[(edges >= clocks[0]) & (edges <= clocks[-1])]
        for earlier, later in zip(edges[:-1], edges[1:]):
            if later > start and earlier < stop:
                periods.append(float(np.diff(np.interp([earlier, later], clocks, np.arange(clocks.size)))[0]))
    if not periods or sum(periods) <= 0:
        return 0.0
    return float(rate * 8 * len(periods) / sum(periods))


def divides_by_four(time, output, input_hz, start):
    """True when every output period after start is four input periods within 1 %, over six at least."""
    edges = loopmeas.rising_edges(time, output, 0.0)
    edges = edges[edges >= start]
    if edges.size < 7:
        return False
    periods = np.diff(edges) * input_hz / 4
    return bool(np.all(np.abs(periods - 1) < 0.01))


def edge_delays(source, target, longest):
    """For each target edge, the time since the latest source edge before it, if within longest."""
    source, target = np.asarray(source, float), np.asarray(target, float)
    delays = []
    for edge in target:
        earlier = source[source < edge]
        if earlier.size and edge - earlier[-1] < longest:
            delays.append(edge - earlier[-1])
    if not delays:
        raise loopmeas.MeasurementError("no edge follows its source within the allowed delay")
    return float(np.mean(delays))


def ripple_delay(clocks, middle, last, period):
    """clk4 to fb through the ripple divider. fb's edge can come more than a clk4 period after the
    edge that caused it (at ss_hot), so the delay read modulo the period is raised by whole periods
    until it is no shorter than the delay to fb2, the stage before."""
    before = edge_delays(clocks, middle, period)
    delay = edge_delays(clocks, last, period)
    while delay < before:
        delay += period
    return delay


def high_widths(time, volts, level, start):
    rises = loopmeas.rising_edges(time, volts, level)
    falls = falling_edges(time, volts, level)
    widths = []
    for rise in rises[rises >= start]:
        later = falls[falls > rise]
        if later.size:
            widths.append(later[0] - rise)
    if not widths:
        raise loopmeas.MeasurementError("no complete high pulse")
    return float(np.mean(widths))


def filter_elements(rows):
    """R, C1 and C2 of R in series with C1, both across C2, from the admittance at a mid and a high
    frequency (rows of frequency, real and imaginary part)."""
    if len(rows) < 2:
        raise loopmeas.MeasurementError("the filter fit needs two frequencies")
    (middle_hz, middle_real, middle_imaginary), (high_hz, high_real, high_imaginary) = rows[-2], rows[-1]
    middle = complex(middle_real, middle_imaginary)
    high = complex(high_real, high_imaginary)
    omega_middle, omega_high = 2 * math.pi * middle_hz, 2 * math.pi * high_hz
    c2, c1 = high.imag / omega_high, 0.0
    for _ in range(20):
        branches = high - 1j * omega_high * c2, middle - 1j * omega_middle * c2
        if min(abs(branch) for branch in branches) < 1e-6 * abs(high):
            raise loopmeas.MeasurementError("the filter admittance has no resistive branch")
        resistance = (1 / branches[0]).real
        series = 1 / branches[1]
        if series.imag >= 0 or resistance <= 0:
            raise loopmeas.MeasurementError("the filter admittance does not fit R in series with C1")
        c1 = -1 / (omega_middle * series.imag)
        branch = 1j * omega_high * c1 / (1 + 1j * omega_high * resistance * c1)
        c2 = (high - branch).imag / omega_high
    if min(resistance, c1, c2) <= 0:
        raise loopmeas.MeasurementError("the filter fit gave a value that is not positive")
    return resistance, c1, c2


# loop

def loop_gain(frequency, icp, kvco, resistance, c1, c2, n, delay):
    """Open-loop gain of the charge-pump loop: Icp Kvco Z(s) / (N s), with a pure delay."""
    s = 2j * math.pi * np.asarray(frequency, float)
    impedance = (1 + s * resistance * c1) / (s * (c1 + c2) * (1 + s * resistance * c1 * c2 / (c1 + c2)))
    return icp * kvco * impedance / (n * s) * np.exp(-s * delay)


def crossover(icp, kvco, resistance, c1, c2, n, delay):
    """Unity-gain frequency and phase margin in degrees."""
    if min(icp, kvco, resistance, c1, c2, n) <= 0 or delay < 0:
        raise ValueError("loop values must be positive")
    low, high = 1.0, 1e12
    if abs(loop_gain(low, icp, kvco, resistance, c1, c2, n, 0)) < 1:
        raise ValueError("the loop gain is below one at 1 Hz")
    for _ in range(200):
        middle = math.sqrt(low * high)
        if abs(loop_gain(middle, icp, kvco, resistance, c1, c2, n, 0)) > 1:
            low = middle
        else:
            high = middle
    omega = 2 * math.pi * low
    series = resistance * c1 * c2 / (c1 + c2)
    margin = math.atan(omega * resistance * c1) - math.atan(omega * series) - omega * delay
    return low, math.degrees(margin)


def loop_extremes(points, aim_hz):
    """The lowest and highest gain and crossover, the least phase margin, and the crossover farthest from
    aim_hz by ratio, over points of (band, vctrl, reference, gain, crossover, margin), each with its point."""
    if not points:
        raise ModelFailure("no lock point to judge the loop at")
    for point in points:
        if not all(math.isfinite(value) for value in point[1:]):
            raise ModelFailure(f"loop figures at band {point[0]}, {point[1]:.3f} V are not numbers")
    return {"gain_min": min(points, key=lambda point: point[3]), "gain_max": max(points, key=lambda point: point[3]),
            "crossover_min": min(points, key=lambda point: point[4]),
            "crossover_max": max(points, key=lambda point: point[4]),
            "crossover_worst": max(points, key=lambda point: abs(math.log(point[4] / aim_hz))),
            "margin_min": min(points, key=lambda point: point[5])}


# band choice

def carried_curves(volts, vdd, middles, curves):
    """Every band's curve over volts from its mid-rail frequency (middles, a value for each band) and the
    curves of the bands measured whole. A band not measured whole takes the shape of the measured band
    nearest to it at mid-rail, moved onto its own mid-rail point, with the shape's offsets from mid-rail
    scaled by the cube of the two bands' frequency ratio: the varactors are the same in every band, and
    a fixed step of capacitance moves an LC frequency by an amount that grows as its cube."""
    volts = np.asarray(volts, float)
    middle = vdd / 2
    if volts.size < 2 or np.any(np.diff(volts) <= 0) or not volts[0] <= middle <= volts[-1]:
        raise ParamsError("the control voltages must ascend across mid-rail")
    if sorted(middles) != list(range(BANDS)):
        raise ParamsError(f"mid-rail frequencies are given for bands {sorted(middles)}, not for all {BANDS}")
    for band, hertz in middles.items():
        if not math.isfinite(hertz) or hertz <= 0:
            raise ParamsError(f"band {band} has no mid-rail frequency")
    if not curves:
        raise ParamsError("no band was measured whole")
    measured = {}
    for band, curve in curves.items():
        curve = np.asarray(curve, float)
        if band not in middles or curve.shape != volts.shape or not np.all(np.isfinite(curve)) or np.any(np.diff(curve) <= 0):
            raise ParamsError(f"band {band} does not rise over the {volts.size} control voltages")
        measured[band] = curve
    filled = {}
    for band in range(BANDS):
        if band in measured:
            filled[band] = list(measured[band])
            continue
        nearest = min(measured, key=lambda other: (abs(middles[other] - middles[band]), other))
        shape = measured[nearest]
        centre = float(np.interp(middle, volts, shape))
        filled[band] = list(middles[band] + (shape - centre) * (middles[band] / centre) ** 3)
    return filled


def lockable_bands(volts, vdd, curves):
    """Bands whose curve reaches 32 times some reference from 191 to 199 MHz inside the pump's range,
    vdd/4 to 3 vdd/4. When no band does, the one nearest 32 times 195 MHz at mid-rail stands in, so
    that the model still has a measured curve where its search ends."""
    volts = np.asarray(volts, float)
    if volts[0] > vdd / 4 or volts[-1] < 3 * vdd / 4:
        raise ParamsError("the curves do not span the pump's range")
    if sorted(curves) != list(range(BANDS)):
        raise ParamsError(f"curves are given for bands {sorted(curves)}, not for all {BANDS}")
    lowest, highest = N * REFERENCES_HZ[0], N * REFERENCES_HZ[-1]
    bands = []
    for band in range(BANDS):
        bottom, top = np.interp([vdd / 4, 3 * vdd / 4], volts, curves[band])
        if bottom <= highest and top >= lowest:
            bands.append(band)
    if bands:
        return bands
    return [min(range(BANDS), key=lambda band: abs(np.interp(vdd / 2, volts, curves[band]) - N * NOMINAL_HZ))]


def whole_bands(lockable):
    """The bands to measure whole: the lockable ones and one beyond each end of them. ACQUIRE steps a band
    toward the window's centre, and in the band beyond an end no reference lies inside the pump's range,
    so a step there is followed by a step back."""
    return sorted({neighbour for band in lockable for neighbour in (band - 1, band, band + 1) if 0 <= neighbour < BANDS})


def covering_temperatures(temp_c, celsius):
    """Temperatures whose lockable bands the curves at celsius must cover: its own, and each at which the
    cross-temperature cases calibrate codes that are then held at celsius."""
    return sorted({celsius} | {first for first, second in temperature_pairs(temp_c) if second == celsius})


# worst cases

def worst_lock(starts, run_s):
    """Largest lock time over (reference, result) pairs. A start that ended in CAL_FAIL or never locked
    counts as the length of its run, a lower bound that fails the row; a result that says neither fails."""
    if not starts:
        raise ModelFailure("no cold start was run")
    times = []
    for reference, result in starts:
        if "cal_fail" not in result or "locked" not in result:
            raise ModelFailure(f"cold start at {reference / 1e6:.0f} MHz gave no verdict")
        if result["cal_fail"] or not result["locked"]:
            times.append((run_s, reference))
            continue
        lock_time = result.get("lock_time_s")
        if lock_time is None or not math.isfinite(lock_time) or lock_time <= 0:
            raise ModelFailure(f"cold start at {reference / 1e6:.0f} MHz locked with no lock time")
        times.append((lock_time, reference))
    return max(times, key=lambda pair: pair[0])


def worst_loss(cases, watched=runner.LOSS_WATCH_PERIODS):
    """Largest loss_periods over (case, result) pairs. A case whose flag never rose within the periods
    that the run watches counts as that many, a lower bound that fails the row; a missing figure fails."""
    if not cases:
        raise ModelFailure("no loss case was run")
    periods = []
    for case, result in cases:
        value = result.get("loss_periods")
        if value is None or math.isnan(value):
            raise ModelFailure(f"loss case {case} gave no figure")
        periods.append((watched if math.isinf(value) else value, case))
    return max(periods, key=lambda pair: pair[0])


# cross-temperature cases

def temperature_pairs(temp_c):
    """(calibration, lock) temperatures for a corner. A corner at one extreme locks there with the
    other extreme's codes, and a corner between them runs both ways."""
    low, high = EXTREMES_C
    if temp_c == high:
        return [(low, high)]
    if temp_c == low:
        return [(high, low)]
    return [(low, high), (high, low)]


def follows_temperature(own_ohms, other_ohms, own_c, other_c, tc1=COIL_TC1, tolerance=COIL_TOLERANCE):
    """True when the coil's resistance moved between the two temperatures as its tc1 says."""
    if min(own_ohms, other_ohms) <= 0 or not math.isfinite(own_ohms) or not math.isfinite(other_ohms):
        return False
    expected = (1 + tc1 * (other_c - 27)) / (1 + tc1 * (own_c - 27))
    return abs(other_ohms / own_ohms / expected - 1) < tolerance


def free_table_at(params, middle_hz):
    """The free-running table with its mid-rail column replaced by middle_hz (one value a code) and the
    other columns scaled by the same ratio. A code silent at mid-rail is silent everywhere, and a code
    that only runs at the new temperature keeps its mid-rail value across the window."""
    if len(middle_hz) != CODES:
        raise ParamsError(f"{len(middle_hz)} free-running values for {CODES} codes")
    middle = int(np.argmin(np.abs(np.asarray(params["div4_vctrl_v"]) - params["vdd_v"] / 2)))
    table = {}
    for code, hertz in enumerate(middle_hz):
        own = list(params[f"div4_free_code{code}_hz"])
        if hertz <= 0:
            table[f"div4_free_code{code}_hz"] = [0.0] * len(own)
        elif own[middle] <= 0:
            table[f"div4_free_code{code}_hz"] = [float(hertz)] * len(own)
        else:
            table[f"div4_free_code{code}_hz"] = [value * hertz / own[middle] for value in own]
    return table


def filled_curve(volts, own, measured_volts, measured_hz):
    """A band curve at another temperature from a few measured points: the corner's own curve moved by
    the shift measured at those points, interpolated linearly in vctrl between them."""
    own = np.asarray(own, float)
    if len(measured_volts) != len(measured_hz) or len(measured_hz) < 2:
        raise ParamsError("a band at another temperature needs two measured points at least")
    if np.any(np.diff(measured_volts) <= 0):
        raise ParamsError("the measured points do not ascend")
    shift = np.asarray(measured_hz, float) - np.interp(measured_volts, volts, own)
    return list(own + np.interp(volts, measured_volts, shift))


def params_at(params, celsius, curves, middle_hz, thresholds, legs):
    """The corner's parameters with what the calibration sees taken at celsius: the band curves, the
    free-running table, the window thresholds and the force legs."""
    other = dict(params, temp_c=float(celsius))
    other.update(force_parameters(legs))
    other["vwin_hi_v"], other["vwin_lo_v"] = thresholds
    for band in range(BANDS):
        other[f"vco_band{band}_hz"] = list(curves[band])
    other.update(free_table_at(params, middle_hz))
    check_params(other)
    return other


def force_parameters(legs):
    """The model's force parameters from the measured legs (blocks.Bench.force_legs)."""
    return {"force_v": float(legs["held_v"]), "force_ohm": float(legs["vctrl_ohm"]),
            "force_c1_ohm": float(legs["c1_ohm"])}


def static_lock_vctrl(params, band, target_hz):
    """vctrl at which a band reaches target_hz along the model's table law, a lock point outside the
    window included."""
    try:
        return band_search.lock_vctrl(params, band, target_hz)
    except band_search.BandError as error:
        raise ParamsError(str(error)) from None


def band_shifts(before, after):
    """For every band, the frequency change at mid-rail from one parameter set to another, and the
    change of vctrl that holds the mid-rail frequency of the first (positive when vctrl must rise)."""
    middle = before["vdd_v"] / 2
    shifts = []
    for band in range(BANDS):
        target = float(np.interp(middle, before["vco_vctrl_v"], before[f"vco_band{band}_hz"]))
        moved = float(np.interp(middle, after["vco_vctrl_v"], after[f"vco_band{band}_hz"]))
        shifts.append((moved - target, static_lock_vctrl(after, band, target) - middle))
    return shifts


def edge_margin(before, after, bands):
    """The smallest window margin, with its band and threshold, of a lock that sat exactly on an ACQUIRE
    threshold of the first parameter set and kept its band into the second: the worst that any
    reference can give, since ACQUIRE accepts every lock between the thresholds."""
    margins = []
    for band in bands:
        for edge in (before["vwin_lo_v"], before["vwin_hi_v"]):
            target = float(np.interp(edge, before["vco_vctrl_v"], before[f"vco_band{band}_hz"]))
            vctrl = static_lock_vctrl(after, band, target)
            margins.append((window_margin(vctrl, after["vdd_v"]), band, edge))
    if not margins:
        raise ModelFailure("no band to judge at the thresholds")
    return min(margins)


def trip_references(before, after, bands, inset=TRIP_INSET_V):
    """For each ACQUIRE threshold of the first parameter set, the lock inset inside it that keeps the
    smallest window margin once moved to the second set, over the bands whose reference there lies
    from 191 to 199 MHz: (margin, band, threshold, reference). A threshold that no reference reaches
    in any band gives nothing."""
    volts = before["vco_vctrl_v"]
    picked = []
    for edge, inside in ((before["vwin_lo_v"], before["vwin_lo_v"] + inset),
                         (before["vwin_hi_v"], before["vwin_hi_v"] - inset)):
        candidates = []
        for band in bands:
            target = float(np.interp(inside, volts, before[f"vco_band{band}_hz"]))
            if not REFERENCES_HZ[0] <= target / N <= REFERENCES_HZ[-1]:
                continue
            vctrl = static_lock_vctrl(after, band, target)
            candidates.append((window_margin(vctrl, after["vdd_v"]), band, edge, target / N))
        if candidates:
            picked.append(min(candidates))
    return picked


def worst_edge(directions):
    """The smaller edge margin over the directions, each (first, second, margin), with its direction.
    A direction with no margin, or none at all, fails."""
    if not directions:
        raise ModelFailure("no direction to judge at the thresholds")
    for first, second, margin in directions:
        if margin is None or not math.isfinite(margin):
            raise ModelFailure(f"no edge margin from {first:g} C to {second:g} C")
    return min(directions, key=lambda direction: direction[2])


def other_breaches(result):
    """Model rule breaches of a run other than the window rule's, which a drift after lock may breach."""
    counts = result.get("breaches")
    if not isinstance(counts, dict) or "window" not in counts:
        raise ModelFailure("the run gave no breach count by rule")
    return sum(count for rule, count in counts.items() if rule != "window")


def reachable_bands(params):
    """Bands in which some reference from 191 to 199 MHz locks between the ACQUIRE thresholds."""
    lowest, highest = N * REFERENCES_HZ[0], N * REFERENCES_HZ[-1]
    bands = []
    for band in range(BANDS):
        bottom, top = np.interp([params["vwin_lo_v"], params["vwin_hi_v"]], params["vco_vctrl_v"],
                                params[f"vco_band{band}_hz"])
        if bottom <= highest and top >= lowest:
            bands.append(band)
    return bands


def window_margin(vctrl, vdd):
    """Distance of vctrl from the nearer edge of the control window vdd/4 to 3 vdd/4, negative outside."""
    return min(vctrl - vdd / 4, 3 * vdd / 4 - vctrl)


def judge_crossed(case):
    """The reasons a cross-temperature case fails, none when it passes. The calibration must have locked
    at its own temperature, and the lock run must hold lock with the given codes, its count within
    100 ppm to the end, vctrl inside the control window and the divider dividing there. Neither run
    may breach a model rule but the window rule's."""
    reasons = []
    calibration, lock = case.get("calibration"), case.get("lock")
    if not calibration or not lock:
        return ["no result"]
    if calibration.get("cal_fail") or not calibration.get("locked"):
        reasons.append("no lock at the calibration temperature")
    if lock.get("cal_fail") or not lock.get("locked"):
        reasons.append("lock flag low")
    lock_time = lock.get("lock_time_s")
    if lock_time is None or not math.isfinite(lock_time):
        reasons.append("count not within 100 ppm")
    if lock.get("band") != calibration.get("band") or lock.get("ibias") != calibration.get("ibias"):
        reasons.append("codes moved")
    margin = case.get("margin_v")
    if margin is None or not math.isfinite(margin):
        reasons.append("no margin")
    elif margin < 0:
        reasons.append("vctrl outside the window")
    if case.get("divides") is not True:
        reasons.append("divider does not divide")
    try:
        if other_breaches(calibration) or other_breaches(lock):
            reasons.append("model rule breach")
    except ModelFailure:
        reasons.append("no breach count")
    return reasons


def worst_crossed(cases):
    """Failing cases, and the smallest margin with its case over the cases that have one. A case whose
    calibration failed has no lock point to judge, so it counts only as a failure."""
    if not cases:
        raise ModelFailure("no cross-temperature case was run")
    failures = [name for name, case in cases if judge_crossed(case)]
    margins = [(case["margin_v"], name) for name, case in cases
               if case.get("margin_v") is not None and math.isfinite(case["margin_v"])]
    if not margins:
        return failures, None
    return failures, min(margins, key=lambda pair: pair[0])


# parameter runs

BIAS_POINTS = {}
BIAS_LOCK = threading.Lock()


def varactor_bias(bench):
    """The bench's operating point of top and the varactor bias nodes, run once a bench folder."""
    with BIAS_LOCK:
        if bench.folder not in BIAS_POINTS:
            BIAS_POINTS[bench.folder] = bench.varactor_bias()
        return BIAS_POINTS[bench.folder]


def diode_targets(bias, top):
    """Levels of the varactor bias nodes at a mean of top, along their slopes from the operating point.
    A node with no slope (the high group's, on vdd) stays at its level."""
    return {net: level + bias["slopes"].get(net, 0.0) * (top - bias["top"]) for net, level in bias["levels"].items()}


def next_start(vctrl, kick, starts, means, targets):
    """The start of the next run at vctrl from one run's starting values and window means, and that
    run's worst error against steady state. vctrl's error counts three times, since it moves all four
    varactor groups. Its start is carried as a drop below the setting, so that it moves with the point."""
    following = dict(kick, **{net: targets[net] for net in DIODE_NETS})
    error = max(abs(targets[net] - means[net]) for net in DIODE_NETS)
    for net, source in COUPLED_NETS.items():
        following[net] = starts[net] + targets[source] - means[net]
        error = max(error, abs(targets[source] - means[net]))
    lift = means["vctrl"] - vctrl
    following[VCTRL_DROP] = vctrl - starts["vctrl"] + VCTRL_GAIN * lift
    error = max(error, 3 * abs(lift))
    following.update({net: means[net] for net in FOLLOWER_NETS})
    return following, error


def settle_oscillator(bench, band, vctrl, initial, name):
    """One steady-state frequency, and the start that the next run at a nearby point should take.

    The varactor gates and the divider's clock coupling nodes are AC-coupled and settle over tens of
    nanoseconds once the tank swings. Each run therefore starts with those nodes holding the charge
    that makes their mean equal to their bias node's, found from the run before, and with the tail
    nodes at their running levels. The swing also lifts vctrl by a few mV as it grows, and the
    bench's 1 kohm takes nanoseconds to pull it back, so vctrl starts below its setting by as much as
    puts its mean on the setting. A run whose coupled nodes are off by over 5 mV, whose vctrl is off
    by over 1.7 mV, or whose tails moved by over 10 mV, is repeated from the corrected start. The low
    group's bias node follows the mean of top through the diode and starts at that level, and the high
    group's stays at vdd."""
    kick = {"tank_p": bench.vdd / 2 + 0.025, "tank_n": bench.vdd / 2 - 0.025}
    start = dict(kick, **(initial or {}))
    drop = start.pop(VCTRL_DROP, 0.0)
    bias = varactor_bias(bench)
    for attempt in range(OSCILLATOR_RUNS):
        path = bench.oscillator_wave(f"{name}_{attempt}", band, vctrl, dict(start, vctrl=vctrl - drop),
                                     OSCILLATOR_STOP_S, SLOW_NETS)
        waves = loopmeas.read_wrdata(path, ["time", "v(tank_p)", "v(tank_n)", *[f"v({net})" for net in SLOW_NETS]])
        time = waves["time"]
        frequency, inside = tank_window(time, waves["v(tank_p)"] - waves["v(tank_n)"], OSCILLATOR_WINDOW_S)
        means = {net: window_mean(time, waves[f"v({net})"], inside) for net in SLOW_NETS}
        starts = {net: waves[f"v({net})"][0] for net in SLOW_NETS}
        targets = diode_targets(bias, means["xvco.top"]) | {"vbiasp": means["vbiasp"], "xdiv4.hold": means["xdiv4.hold"]}
        following, error = next_start(vctrl, kick, starts, means, targets)
        drift = max(abs(means[net] - starts[net]) for net in FOLLOWER_NETS)
        print(f"  band {band} at {vctrl:.3f} V, run {attempt}: {frequency / 1e9:.5f} GHz, "
              f"state off by {error * 1e3:.1f} mV, vctrl {(means['vctrl'] - vctrl) * 1e3:+.1f} mV from its setting, "
              f"tails moved {drift * 1e3:.1f} mV")
        if error < COUPLED_TOLERANCE_V and drift < FOLLOWER_TOLERANCE_V:
            return frequency, following
        start = dict(following)
        drop = start.pop(VCTRL_DROP)
    raise RuntimeError(f"band {band} at {vctrl:.3f} V: the oscillator's coupled nodes did not settle")


def band_side(bench, band, volts, state):
    """Steady-state frequencies of a band at volts, in order outward from its settled mid-rail run, each
    point starting from the state extrapolated from the two runs before it."""
    hertz, states = [], [state]
    for vctrl in volts:
        if len(states) >= 2:
            start = {net: 2 * states[-1][net] - states[-2][net] for net in states[-1]}
        else:
            start = states[-1]
        frequency, following = settle_oscillator(bench, band, vctrl, start, f"tune_b{band}_{vctrl * 1e3:.0f}mv")
        hertz.append(frequency)
        states.append(following)
    return hertz


def band_curve(pool, bench, band, volts, middle_hz, state):
    """A band's curve at volts from its mid-rail run, the points below and above it run side by side."""
    index = len(volts) // 2
    below = pool.submit(band_side, bench, band, volts[:index][::-1], state)
    above = pool.submit(band_side, bench, band, volts[index + 1:], state)
    return lambda: below.result()[::-1] + [middle_hz] + above.result()


def measure_bands(bench, pool, volts, seed, plans, celsius, covering):
    """Every band's mid-rail frequency, and the curve at volts of each band that the model can lock in at
    a temperature in covering, as (mid-rail frequencies, curves measured whole).

    The band nearest 32 times 195 MHz at mid-rail is measured whole first, and its curve, carried to
    the other bands, gives the lockable bands at celsius. They go into plans for the other temperatures
    before their own are read. Once the curves asked for are measured, the lockable bands are found
    again from them, until no new band is needed."""
    index = len(volts) // 2
    try:
        if abs(volts[index] - bench.vdd / 2) > 1e-9:
            raise ValueError("the middle control voltage is not mid-rail")
        hertz, state = seed.result()
        runs = {band: pool.submit(settle_oscillator, bench, band, volts[index], state, f"tune_b{band}_mid")
                for band in range(BANDS) if band != SEED_BAND}
        middles, states = {SEED_BAND: hertz}, {SEED_BAND: state}
        for band, run in runs.items():
            middles[band], states[band] = run.result()
        first = min(range(BANDS), key=lambda band: abs(middles[band] - N * NOMINAL_HZ))
        curves = {first: band_curve(pool, bench, first, volts, middles[first], states[first])()}
        lockable = lockable_bands(volts, bench.vdd, carried_curves(volts, bench.vdd, middles, curves))
    except BaseException as error:
        plans[celsius].set_exception(error)
        raise
    plans[celsius].set_result(lockable)
    print(f"mid-rail frequencies at {celsius:g} C (GHz): " + " ".join(f"{middles[band] / 1e9:.4f}" for band in range(BANDS)))

    wanted = set(lockable)
    for other in covering:
        if other != celsius:
            try:
                wanted.update(plans[other].result())
            except Exception as error:  # noqa: BLE001
                print(f"the bands that lock at {other:g} C are not known ({error}), "
                      f"so only those of {celsius:g} C are measured whole")
    while True:
        missing = [band for band in whole_bands(wanted) if band not in curves]
        if not missing:
            break
        pending = {band: band_curve(pool, bench, band, volts, middles[band], states[band]) for band in missing}
        curves.update({band: result() for band, result in pending.items()})
        wanted.update(lockable_bands(volts, bench.vdd, carried_curves(volts, bench.vdd, middles, curves)))
    for band in sorted(curves):
        print(f"band {band} at {celsius:g} C (GHz): " + " ".join(f"{value / 1e9:.4f}" for value in curves[band]))
    print(f"bands measured whole at {celsius:g} C: " + " ".join(str(band) for band in sorted(curves))
          + f", the others carried from their mid-rail points ({len(curves) * (len(volts) - 1) + BANDS} oscillator points)")
    return middles, curves


def free_running(bench, vctrl):
    """Counted frequency of every code with the codes applied in turn to the running chain, and the
    codes that were measured again from their own start.

    The first dwells are spent at code 0 while the ring starts and the converter's duty loop settles,
    which slows the ring by several per cent over about 30 ns. A later code is read 1.5 to 4.5 ns after
    it is applied, before the converter has followed it, so the sweep reads a few per cent low and is
    scaled afterwards by settled_ratios. Where the sweep jumps by more than 10 % or reads zero, that
    code, the one before and the two after it are measured again, each after 27 ns at that code."""
    warmup = round(FREE_WARMUP_S / FREE_DWELL_S)
    counted = sweep_codes(bench, f"free_{vctrl:.3f}", vctrl, list(range(CODES)), warmup)
    again = recovering_codes(counted)
    if again:
        print(f"free-running at {vctrl:.3f} V: codes {again} measured again from their own start")
        for code, hertz in zip(again, sweep_codes(bench, f"free_again_{vctrl:.3f}", vctrl, again, ANCHOR_DWELLS, True)):
            counted[code] = hertz
    print(f"free-running clk4 at {vctrl:.3f} V, sweep (GHz): " + " ".join(f"{hertz / 1e9:.3f}" for hertz in counted))
    return counted, set(again)


def settled_ratios(swept, settled, codes):
    """Settled over swept frequency for every code, interpolated between the anchor codes. Code 0
    is read after the whole warm-up, so it anchors itself at 1."""
    anchors = [(0, 1.0)] + [(code, value / swept[code]) for code, value in zip(codes, settled)
                            if value > 0 and swept[code] > 0]
    if len(anchors) < 2:
        raise loopmeas.MeasurementError("no anchor code gave a settled count")
    points, ratios = zip(*anchors)
    return list(np.interp(range(len(swept)), points, ratios))


def scaled_sweep(swept, fresh, ratios):
    """The swept free-running table, every code that was not counted from its own start scaled by its
    settled ratio."""
    return [hertz if code in fresh else hertz * ratios[code] for code, hertz in enumerate(swept)]


def recovering_codes(counted, jump=0.1):
    """Codes next to a step of more than jump (as a share of the larger value) or a zero reading: the
    code before, the code itself and the two after it."""
    suspect = set()
    for code, hertz in enumerate(counted):
        previous = counted[code - 1] if code else hertz
        if hertz == 0 or abs(hertz - previous) > jump * max(hertz, previous):
            suspect.update(range(max(code - 1, 0), min(code + 3, len(counted))))
    return sorted(suspect)


def sweep_codes(bench, name, vctrl, codes, warmup, each=False):
    """One chain run through the codes, warmed up at the first, or at every code when each is set.

    The run starts with one dwell at the reset code, as the divider does after reset. At ff_cold the
    operating point of a low code can be the ring's latched state, which no kick leaves."""
    steps = [IBIAS_MID]
    for index, code in enumerate(codes):
        if each or index == 0:
            steps += [code] * warmup
        steps.append(code)
    # one more dwell at the last code, so that its fb intervals can close
    path = bench.free_running_wave(name, vctrl, steps + steps[-1:], FREE_DWELL_S, FREE_STEP_S)
    waves = loopmeas.read_wrdata(path, ["time", "v(clk4)", "v(fb)"])
    if each:
        measured = [1 + (position + 1) * (warmup + 1) - 1 for position in range(len(codes))]
    else:
        measured = list(range(1 + warmup, len(steps)))
    return [counted_hz(waves["time"], waves["v(clk4)"], waves["v(fb)"], index * FREE_DWELL_S + FREE_SETTLE_S,
                       (index + 1) * FREE_DWELL_S, bench.vdd / 2) for index in measured]


def driven(bench, code, vctrl, input_hz, feedback=False):
    stop = DRIVEN_SETTLE_S + DRIVEN_CYCLES / input_hz
    name = f"driven_{input_hz / 1e9:.2f}" + ("_chain" if feedback else "")
    path = bench.driven_wave(name, code, vctrl, input_hz, stop, feedback=feedback)
    columns = ["time", "v(q_p)", "v(q_n)", "v(clk4)"] + (["v(fb)", "v(fb2)"] if feedback else [])
    waves = loopmeas.read_wrdata(path, columns)
    divided = divides_by_four(waves["time"], waves["v(q_p)"] - waves["v(q_n)"], input_hz, DRIVEN_SETTLE_S)
    print(f"divide-by-4 at code {code} driven at {input_hz / 1e9:.2f} GHz: {'divides' if divided else 'fails'}")
    return divided, waves


def outward(bench, code, vctrl, frequencies):
    passed = None
    for hertz in frequencies:
        if not driven(bench, code, vctrl, hertz)[0]:
            break
        passed = hertz
    return passed


def tuning_volts(vdd):
    return list(np.linspace(vdd / 4, 3 * vdd / 4, VCO_POINTS))


def measure_parameters(bench, pool, plans):
    vdd = bench.vdd
    params = {"corner": os.environ["SIGNOFF_CORNER"], "vdd_v": vdd,
              "temp_c": float(os.environ["SIGNOFF_TEMP"])}
    volts = tuning_volts(vdd)
    window = [vdd / 4, vdd / 2, 3 * vdd / 4]
    params["vco_vctrl_v"] = volts
    params["div4_vctrl_v"] = window

    seed = pool.submit(settle_oscillator, bench, SEED_BAND, vdd / 2, None, "tune_seed")
    free = {vctrl: pool.submit(free_running, bench, vctrl) for vctrl in window}
    anchors = pool.submit(sweep_codes, bench, "free_anchors", vdd / 2, ANCHOR_CODES, ANCHOR_DWELLS, True)
    pump = pool.submit(bench.pump_amps, vdd / 2)
    load = pool.submit(bench.vctrl_load_farads, SEED_BAND, IBIAS_MID, vdd / 2)
    admittance = pool.submit(bench.filter_admittance, [10e3, 4e6, 40e6])
    force = pool.submit(bench.force_legs)
    thresholds = pool.submit(bench.window_thresholds)
    buffer = pool.submit(bench.reference_buffer_wave, "refdiv2", NOMINAL_HZ, 1e-9 + 4 / NOMINAL_HZ)
    detector = pool.submit(bench.detector_wave, "detector", NOMINAL_HZ, 1e-9 + 2.2 / NOMINAL_HZ)
    own_c = params["temp_c"]
    middles, whole = measure_bands(bench, pool, volts, seed, plans, own_c, covering_temperatures(own_c, own_c))
    curves = carried_curves(volts, vdd, middles, whole)
    for band in range(BANDS):
        params[f"vco_band{band}_hz"] = curves[band]
    params["whole_bands"] = sorted(whole)
    settled = anchors.result()
    ratios = settled_ratios(free[vdd / 2].result()[0], settled, ANCHOR_CODES)
    print("settled over swept at codes " + ", ".join(f"{code}: {value:.3f}" for code, value in
                                                       zip(ANCHOR_CODES, np.asarray(ratios)[ANCHOR_CODES])))
    for index, vctrl in enumerate(window):
        swept, fresh = free[vctrl].result()
        for code, hertz in enumerate(scaled_sweep(swept, fresh, ratios)):
            params.setdefault(f"div4_free_code{code}_hz", [0.0] * len(window))[index] = hertz
    for index, vctrl in enumerate(window):
        print(f"free-running clk4 at {vctrl:.3f} V (GHz): " + " ".join(
            f"{params[f'div4_free_code{code}_hz'][index] / 1e9:.3f}" for code in range(CODES)))
    params["icp_up_a"], params["icp_down_a"] = pump.result()
    params["vctrl_load_f"] = load.result()
    params["lpf_r_ohm"], params["lpf_c1_f"], params["lpf_c2_f"] = filter_elements(admittance.result())
    params.update(force_parameters(force.result()))
    params["vwin_hi_v"], params["vwin_lo_v"] = thresholds.result()

    level = vdd / 2
    waves = loopmeas.read_wrdata(buffer.result(), ["time", "v(ref_in)", "v(ref_buf)"])
    params["refdiv2_delay_s"] = edge_delays(loopmeas.rising_edges(waves["time"], waves["v(ref_in)"], level),
                                            loopmeas.rising_edges(waves["time"], waves["v(ref_buf)"], level),
                                            1 / NOMINAL_HZ / 2)
    # the second coincident pair, since the first finds the flops in their power-up state
    waves = loopmeas.read_wrdata(detector.result(), ["time", "v(up)", "v(dn)"])
    settled = 1e-9 + 0.5 / NOMINAL_HZ
    params["pfd_reset_s"] = (high_widths(waves["time"], waves["v(up)"], level, settled)
                             + high_widths(waves["time"], waves["v(dn)"], level, settled)) / 2

    # calibrated code at mid-rail, as the logic picks it, then the driven range outward from the band
    wanted = N * NOMINAL_HZ / 4
    code = min(range(CODES), key=lambda code: abs(params[f"div4_free_code{code}_hz"][1] - wanted))
    print(f"calibrated code at {NOMINAL_HZ / 1e6:.0f} MHz: {code}")
    nominal = pool.submit(driven, bench, code, vdd / 2, DRIVEN_NOMINAL_HZ, True)
    lowest = pool.submit(outward, bench, code, vdd / 2, DRIVEN_DOWN_HZ)
    highest = pool.submit(outward, bench, code, vdd / 2, DRIVEN_UP_HZ)
    divided, waves = nominal.result()
    if not divided:
        raise RuntimeError(f"the divide-by-4 does not divide {DRIVEN_NOMINAL_HZ / 1e9:.2f} GHz at its calibrated code {code}")
    params["div4_driven_min_hz"] = lowest.result() or DRIVEN_NOMINAL_HZ
    params["div4_driven_max_hz"] = highest.result() or DRIVEN_NOMINAL_HZ

    time, level = waves["time"], vdd / 2
    period = 4 / DRIVEN_NOMINAL_HZ
    crossings = loopmeas.rising_edges(time, waves["v(q_p)"] - waves["v(q_n)"], 0.0)
    clocks = loopmeas.rising_edges(time, waves["v(clk4)"], level)
    params["c2c_delay_s"] = edge_delays(crossings[crossings > DRIVEN_SETTLE_S], clocks, period)
    params["div8_delay_s"] = ripple_delay(clocks[clocks > DRIVEN_SETTLE_S], loopmeas.rising_edges(time, waves["v(fb2)"], level),
                                          loopmeas.rising_edges(time, waves["v(fb)"], level), period)
    return params


# model runs

def worker_folders(folder):
    """A function giving each pool thread its own model folder, so that each compiles once."""
    workers = [folder / f"model{index}" for index in range(WORKERS)]
    for worker in workers:
        worker.mkdir(parents=True, exist_ok=True)
    local = threading.local()
    names = iter(workers)
    lock = threading.Lock()

    def place():
        if not hasattr(local, "folder"):
            with lock:
                local.folder = next(names)
        return local.folder
    return place


def model_runs(params_path, folder, pool):
    place = worker_folders(folder)

    def start(reference):
        return reference, runner.cold_start(str(params_path), str(place()), reference)

    def lose(case):
        reference, state, mode, code, phase, level = case
        return case, runner.loss(str(params_path), str(place()), reference, state, mode, code, phase, level)

    starts = list(pool.map(start, REFERENCES_HZ))
    cases = [(LOSS_HZ, state, "locked", code, phase, level)
             for state in STATES for code in LOSS_CODES for phase in (0, 1) for level in (0, 1)]
    cases += [(LOSS_HZ, None, mode, code, phase, level)
              for mode in OTHER_MODES for code in LOSS_CODES for phase in (0, 1) for level in (0, 1)]
    checks = [(FALSE_FLAG_HZ, "LOCKED", "locked", 31, 0, 0), (FALSE_FLAG_HZ, None, "bypass", 31, 0, 0),
              (FALSE_FLAG_HZ, None, "disabled", 31, 0, 0)]
    losses = list(pool.map(lose, cases + checks))
    return starts, losses


# The search counts fb edges against 128 in a window of 64 clk_half cycles, so a band within one count
# (0.8 %, most of the 1.1 % between bands) of the reference is kept or passed by the phase of the window
TWO_STEP_ROUNDS = 3


def stepped_search_levels(params, reference, steps=2, pitch=0.01):
    """The widest run of force levels below the measured one at which the search, along the table, leaves
    a band that ACQUIRE must step out of the given number of times, ordered from its middle outward."""
    runs, current = [], []
    level = params["force_v"]
    while level - pitch > params["vco_vctrl_v"][0]:
        level -= pitch
        choice = band_search.acquire(dict(params, force_v=level), reference)
        if choice is not None and choice["steps"] == steps:
            current.append(level)
        elif current:
            runs.append(current)
            current = []
    if current:
        runs.append(current)
    widest = max(runs, key=len, default=[])
    middle = len(widest) // 2
    return sorted(widest, key=lambda value: (abs(widest.index(value) - middle), widest.index(value)))


def two_step_starts(params, params_path, folder, pool, steps=2):
    """Cold starts with the force level moved so that the search, along the table, ends the given number
    of bands off, a level a reference. The logic's count decides a band near the reference by the
    window's phase, so some take a step fewer. A round of every reference runs at the next level out
    from the middle until a round has a start with the steps asked for. Each is (reference, level,
    result)."""
    place = worker_folders(folder / "two_steps")
    levels = {reference: stepped_search_levels(params, reference, steps) for reference in REFERENCES_HZ}
    if not any(levels.values()):
        raise ModelFailure(f"no force level leaves {steps} band steps at any reference")

    def start(case):
        reference, level = case
        moved = place()
        changed = moved / "params_two_steps.txt"
        write_params(changed, dict(params, force_v=level), f"{params_path} with force_v moved to {level:.3f} V")
        return reference, level, runner.cold_start(str(changed), str(moved), reference)

    done = []
    for turn in range(TWO_STEP_ROUNDS):
        cases = [(reference, found[turn]) for reference, found in levels.items() if turn < len(found)]
        done += list(pool.map(start, cases))
        if any(result["band_steps"] == steps for _, _, result in done):
            break
    return done


# cross-temperature runs

def other_temperatures(temp_c):
    """Temperatures that the cross-temperature cases need beside the corner's own."""
    return sorted({value for pair in temperature_pairs(temp_c) for value in pair} - {temp_c})


def measure_other_temperature(own, pool, celsius, plans, covering):
    """The runs at another temperature that the calibration sees: every band at mid-rail and the bands
    that lock there or at a temperature in covering at three control voltages, the free-running table at
    mid-rail, the thresholds and the force legs. They need nothing from the corner's own runs, so they
    go beside them."""
    bench = own.at_temperature(celsius, f"temp{celsius:+.0f}")
    middle = own.vdd / 2
    volts = [tuning_volts(own.vdd)[index] for index in OTHER_POINTS]
    seed = pool.submit(settle_oscillator, bench, SEED_BAND, middle, None, "tune_seed")
    sweep = pool.submit(free_running, bench, middle)
    anchors = pool.submit(sweep_codes, bench, "free_anchors", middle, ANCHOR_CODES, ANCHOR_DWELLS, True)
    thresholds = pool.submit(bench.window_thresholds)
    force = pool.submit(bench.force_legs)
    ohms = pool.submit(bench.coil_ohms)
    middles, whole = measure_bands(bench, pool, volts, seed, plans, celsius, covering)

    # codes measured again from their own start are settled already, so the anchors only scale the rest
    swept, fresh = sweep.result()
    settled = anchors.result()
    ratios = settled_ratios(swept, settled, ANCHOR_CODES) if len(fresh) < CODES else [1.0] * CODES
    counted = scaled_sweep(swept, fresh, ratios)
    print(f"free-running clk4 at {middle:.3f} V and {celsius:g} C (GHz): " + " ".join(f"{hertz / 1e9:.3f}" for hertz in counted))
    return {"bench": bench, "volts": volts, "middle": middles, "tuning": whole,
            "counted": counted, "thresholds": thresholds.result(), "force": force.result(), "ohms": ohms.result()}


def params_from_runs(params, celsius, measured):
    """The corner's parameters with what the calibration sees taken from the runs at celsius."""
    curves = {band: filled_curve(params["vco_vctrl_v"], params[f"vco_band{band}_hz"], measured["volts"], hertz)
              for band, hertz in measured["tuning"].items()}
    curves = carried_curves(params["vco_vctrl_v"], params["vdd_v"], measured["middle"], curves)
    other = params_at(params, celsius, curves, measured["counted"], measured["thresholds"], measured["force"])
    other["whole_bands"] = sorted(measured["tuning"])
    return other


def divides_at(bench, code, vctrl, input_hz, name):
    stop = DRIVEN_SETTLE_S + DRIVEN_CYCLES / input_hz
    path = bench.driven_wave(name, code, vctrl, input_hz, stop, amplitude=CROSSED_DRIVE_V)
    waves = loopmeas.read_wrdata(path, ["time", "v(q_p)", "v(q_n)", "v(clk4)"])
    return divides_by_four(waves["time"], waves["v(q_p)"] - waves["v(q_n)"], input_hz, DRIVEN_SETTLE_S)


def ring_hz(params, code, vctrl):
    """The free-running frequency of a code at vctrl from the parameter table, 0 where it is silent."""
    column = np.asarray(params[f"div4_free_code{code}_hz"], float)
    if np.any(column <= 0):
        return 0.0
    return float(np.interp(vctrl, params["div4_vctrl_v"], column))


def divider_checks(cases):
    """The cases whose divider is simulated: at each lock temperature the one whose input quarter lies
    farthest above its ring's free-running frequency and the one farthest below it. A silent ring
    counts as farthest above."""
    groups = {}
    for name, case in cases:
        ring = case["ring_hz"]
        ratio = math.inf if ring <= 0 else N * case["reference_hz"] / 4 / ring
        groups.setdefault(case["lock_c"], []).append((ratio, name))
    picked = set()
    for ratios in groups.values():
        picked.update({min(ratios)[1], max(ratios)[1]})
    return sorted(picked)


def crossed_runs(bench, params, params_path, folder, pool, others):
    """Every cross-temperature case as (name, case): the model calibrated over the references at one
    extreme, its codes held at the other, and the divider driven there at the locked vctrl. others
    holds the runs at each other temperature, as futures of measure_other_temperature."""
    own_c = params["temp_c"]
    pairs = temperature_pairs(own_c)
    benches, paths, sets = {own_c: bench}, {own_c: params_path}, {own_c: params}
    own_ohms = bench.coil_ohms()
    for celsius in other_temperatures(own_c):
        measured = others[celsius].result()
        other, ohms = measured["bench"], measured["ohms"]
        other_params = params_from_runs(params, celsius, measured)
        print(f"coil resistance {own_ohms:.3f} ohm at {own_c:g} C and {ohms:.3f} ohm at {celsius:g} C")
        if not follows_temperature(own_ohms, ohms, own_c, celsius):
            raise RuntimeError(f"the coil's resistance at {celsius:g} C does not follow its tc1, so the runs there "
                               "did not see that temperature")
        path = folder / f"params_{celsius:+.0f}C.txt"
        write_params(path, other_params, f"generated by benches/modelbench.py (python3 benches/pll.py model) at corner "
                     f"{params['corner']} and {celsius:g} C for the cross-temperature cases")
        benches[celsius], paths[celsius], sets[celsius] = other, path, read_params(path)
    low, high = EXTREMES_C
    directions, trips = [], {}
    for first, second in ((low, high), (high, low)):
        print(f"band shift from {first:g} C to {second:g} C at mid-rail: " + ", ".join(
            f"band {band} {shift / 1e6:+.1f} MHz ({volts * 1e3:+.0f} mV)"
            for band, (shift, volts) in enumerate(band_shifts(sets[first], sets[second]))))
        bands = reachable_bands(sets[first])
        if not bands:
            print(f"no band locks a reference between the ACQUIRE thresholds at {first:g} C")
            directions.append((first, second, None))
            continue
        margin, band, edge = edge_margin(sets[first], sets[second], bands)
        directions.append((first, second, margin))
        print(f"a lock on an ACQUIRE threshold at {first:g} C keeps {margin * 1e3:.0f} mV to the window's edge at "
              f"{second:g} C at worst (band {band}, threshold {edge:.3f} V)"
              + ("" if (first, second) in pairs else ", a direction not run here"))
        if (first, second) not in pairs:
            continue
        for predicted, band, edge, reference in trip_references(sets[first], sets[second], bands):
            side = "upper" if edge == sets[first]["vwin_hi_v"] else "lower"
            trips[(first, second, reference, band)] = {"trip": side, "predicted_v": predicted}
            print(f"trip case from {first:g} C to {second:g} C: {reference / 1e6:.4f} MHz locks band {band} "
                  f"{TRIP_INSET_V * 1e3:g} mV inside the {side} threshold ({edge:.3f} V), "
                  f"{predicted * 1e3:.1f} mV to the window's edge at {second:g} C by the table")
    try:
        first, second, margin = worst_edge(directions)
        print(f"smallest edge margin from {first:g} C to {second:g} C")
        print(f"edge_margin_mv = {margin * 1e3:.1f}")
    except ModelFailure as error:
        print(f"no edge margin is given: {error}")
    print(f"cross-temperature parameter runs done: {cpu_minutes():.2f} CPU minutes")

    place = worker_folders(folder)

    # A trip case holds its band through the calibration as well, since the search may take the
    # neighbouring band at that reference, while a miscount or a comparator's offset can leave a part
    # on the trip.
    def calibrate(job):
        celsius, reference, band = job
        return job, runner.cold_start(str(paths[celsius]), str(place()), reference, band=band)

    jobs = [(first, reference, None) for first in sorted({pair[0] for pair in pairs}) for reference in REFERENCES_HZ]
    calibrated = dict(pool.map(calibrate, jobs + [(first, reference, band) for first, _, reference, band in trips]))

    def hold(job):
        first, second, reference, band = job
        codes = calibrated[(first, reference, band)]
        return job, runner.cold_start(str(paths[second]), str(place()), reference, run_s=CROSSED_RUN_S,
                                      band=codes["band"], ibias=codes["ibias"])

    jobs = [(first, second, reference, None) for first, second in pairs for reference in REFERENCES_HZ]
    cases = []
    for (first, second, reference, band), result in pool.map(hold, jobs + list(trips)):
        calibration = calibrated[(first, reference, band)]
        vdd = sets[second]["vdd_v"]
        target = N * reference
        static = static_lock_vctrl(sets[second], calibration["band"], target)
        locked = result["locked"] and not result["cal_fail"]
        held = calibration["locked"] and not calibration["cal_fail"]
        vctrl = result["node1_v"] if locked else static
        name = f"{first:g}C_to_{second:g}C_{reference / 1e6:.0f}MHz"
        trip = trips.get((first, second, reference, band))
        if trip:
            name = f"{first:g}C_to_{second:g}C_{reference / 1e6:.4f}MHz_band{band}_{trip['trip']}_trip"
        cases.append((name, {"calibration_c": first, "lock_c": second, "reference_hz": reference,
                             "calibration": calibration, "lock": result, "static_v": static, "vctrl_v": vctrl,
                             "margin_v": window_margin(vctrl, vdd) if held else None, "trip": trip,
                             "ring_hz": ring_hz(sets[second], calibration["ibias"], min(max(vctrl, 0.0), vdd))}))

    # a case whose calibration failed holds no code worth driving
    checked = divider_checks([(name, case) for name, case in cases if case["margin_v"] is not None])
    named = dict(cases)

    def drive(name):
        case = named[name]
        vctrl = min(max(case["vctrl_v"], 0.0), sets[case["lock_c"]]["vdd_v"])
        return name, divides_at(benches[case["lock_c"]], case["calibration"]["ibias"], vctrl,
                                N * case["reference_hz"], f"xtemp_driven_{name}")

    divided = dict(pool.map(drive, checked))
    for name, case in cases:
        # a case between the two driven at its lock temperature takes the worse of them
        case["driven"] = name in divided
        if name in divided:
            case["divides"] = divided[name]
        else:
            group = [divided[other] for other in checked if named[other]["lock_c"] == case["lock_c"]]
            case["divides"] = bool(group) and all(group)
    return cases


def report_crossed(cases):
    for name, case in cases:
        calibration, lock = case["calibration"], case["lock"]
        reasons = judge_crossed(case)
        if case["margin_v"] is None:
            print(f"cross-temperature {name}: no lock at {case['calibration_c']:g} C (cal_fail "
                  f"{calibration['cal_fail']}, ibias {calibration['ibias']}), so no codes to hold: fails")
            continue
        found = ", ".join(f"{rule} {count}" for rule, count in (lock.get("breaches") or {}).items() if count)
        trip = case.get("trip")
        if trip:
            print(f"cross-temperature {name}: a lock {TRIP_INSET_V * 1e3:g} mV inside the {trip['trip']} threshold, "
                  f"{trip['predicted_v'] * 1e3:.1f} mV to the window's edge by the table")
        print(f"cross-temperature {name}: band {calibration['band']}, ibias {calibration['ibias']} from "
              f"{case['calibration_c']:g} C (vctrl there {calibration['node1_v']:.3f} V), locked {lock['locked']}, "
              f"lock time {lock['lock_time_s'] * 1e6:.2f} us, vctrl {case['vctrl_v']:.3f} V "
              f"(static {case['static_v']:.3f} V), margin {case['margin_v'] * 1e3:.0f} mV, "
              f"ring {case['ring_hz'] / 1e9:.3f} GHz, divider {'divides' if case['divides'] else 'fails'}"
              f"{f' at {CROSSED_DRIVE_V:g} V a side' if case['driven'] else ' (between the two driven cases)'}, "
              f"model rule breaches {lock['violations']} ({found or 'none'}): "
              + ("passes" if not reasons else "fails, " + ", ".join(reasons)))
    failures, worst = worst_crossed(cases)
    print(f"xtemp_failures = {len(failures)}")
    if worst is None:
        # every case failed already in xtemp_failures; the margin has no row, so its absence
        # must not take the bench's other figures with it
        print("no cross-temperature case calibrated, so no margin is given")
        return
    print(f"smallest cross-temperature margin in {worst[1]}")
    print(f"xtemp_margin_mv = {worst[0] * 1e3:.1f}")


def unblock(plan, future):
    """Fail a temperature's plan that its runs ended without setting, so that no other waits on it."""
    if not plan.done():
        plan.set_exception(future.exception() or RuntimeError("the runs ended before the bands were chosen"))


def cpu_minutes():
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    own = resource.getrusage(resource.RUSAGE_SELF)
    return (children.ru_utime + children.ru_stime + own.ru_utime + own.ru_stime) / 60


def run(bench):
    folder = bench.folder
    failures = []
    # The runs at the other temperatures are driven from threads of their own, which wait on the
    # workers' results, so that no worker waits on another.
    with ThreadPoolExecutor(WORKERS) as pool, ThreadPoolExecutor(DRIVERS) as drivers:
        own_c = float(os.environ["SIGNOFF_TEMP"])
        plans = {celsius: Future() for celsius in [own_c, *other_temperatures(own_c)]}
        others = {celsius: drivers.submit(measure_other_temperature, bench, pool, celsius, plans,
                                          covering_temperatures(own_c, celsius))
                  for celsius in other_temperatures(own_c)}
        for celsius, future in others.items():
            future.add_done_callback(lambda future, plan=plans[celsius]: unblock(plan, future))
        params = measure_parameters(bench, pool, plans)
        print(f"parameter runs: {cpu_minutes():.2f} CPU minutes")
        params_path = folder / "params.txt"
        corner = params["corner"]
        write_params(params_path, params, f"generated by benches/modelbench.py (python3 benches/pll.py model) at corner {corner}")
        params = read_params(params_path)
        print(f"parameter file {params_path}")

        # half a reference period of sampling delay, and vctrl's own load beside the drawn C2
        def loop_at(band, vctrl, reference):
            gain = band_search.gain_at(params, band, vctrl)
            frequency, margin = crossover((params["icp_up_a"] + params["icp_down_a"]) / 2, gain, params["lpf_r_ohm"],
                                          params["lpf_c1_f"], params["lpf_c2_f"] + params["vctrl_load_f"], N,
                                          1 / (2 * reference))
            return gain, frequency, margin

        for reference in REFERENCES_HZ:
            choice = band_search.acquire(params, reference)
            if choice is None:
                print(f"loop at {reference / 1e6:.0f} MHz: ACQUIRE finds no band in the tuning table")
                continue
            gain, frequency, margin = loop_at(choice["band"], choice["vctrl"], reference)
            print(f"loop at {reference / 1e6:.0f} MHz: band {choice['band']} after {choice['steps']} band steps, "
                  f"vctrl {choice['vctrl']:.3f} V, gain {gain / 1e6:.0f} MHz/V, "
                  f"crossover {frequency / 1e6:.2f} MHz, margin {margin:.1f} deg")
        points = [(band, vctrl, reference, *loop_at(band, vctrl, reference))
                  for band, vctrl, reference in band_search.lock_points(params, REFERENCES_HZ)]
        extremes = loop_extremes(points, CROSSOVER_AIM_HZ)
        bands = sorted({point[0] for point in points})
        print(f"lock points between the trips: bands {' '.join(str(band) for band in bands)}, {len(points)} points")
        for name, label in (("gain_min", "lowest gain"), ("gain_max", "highest gain"),
                            ("crossover_min", "lowest crossover"), ("crossover_max", "highest crossover"),
                            ("margin_min", "least margin")):
            band, vctrl, reference, gain, frequency, margin = extremes[name]
            print(f"{label}: band {band} at {vctrl:.3f} V ({reference / 1e6:.2f} MHz), gain {gain / 1e6:.0f} MHz/V, "
                  f"crossover {frequency / 1e6:.2f} MHz, margin {margin:.1f} deg")
        print(f"gain_spread = {extremes['gain_max'][3] / extremes['gain_min'][3]:.3f}")
        print(f"crossover_min_mhz = {extremes['crossover_min'][4] / 1e6:.3f}")
        print(f"crossover_max_mhz = {extremes['crossover_max'][4] / 1e6:.3f}")
        print(f"crossover_mhz = {extremes['crossover_worst'][4] / 1e6:.3f}")
        print(f"phase_margin_deg = {extremes['margin_min'][5]:.2f}")

        try:
            import noise_budget
            jitter = drivers.submit(noise_budget.estimate, bench, params)
        except (ImportError, AttributeError) as error:
            print(f"no jitter figure: the noise budget cannot be called ({error})")
            jitter = None
        starts, losses = model_runs(params_path, folder, pool)
        try:
            crossed = crossed_runs(bench, params, params_path, folder, pool, others)
        except (RuntimeError, ValueError, loopmeas.MeasurementError) as error:
            failures.append(f"cross-temperature cases: {error}")
            crossed = None
        if jitter is not None:
            try:
                print(f"jitter_ps = {jitter.result()['jitter_ps']:.4f}")
            except Exception as error:  # noqa: BLE001
                failures.append(f"noise budget: {error}")

    stepped = []
    for reference, result in starts:
        if result.get("band_steps"):
            stepped.append((result.get("lock_time_s") or math.inf, reference, result["band_steps"]))
        print(f"cold start at {reference / 1e6:.0f} MHz: lock {result.get('lock_time_s')}, ibias {result.get('ibias')}, "
              f"band {result.get('band')} after {result.get('band_steps')} ACQUIRE band steps, "
              f"cal_fail {result.get('cal_fail')}, violations {result.get('violations')}")
    if stepped:
        lock, reference, steps = max(stepped)
        print(f"slowest cold start with ACQUIRE band steps: {steps} at {reference / 1e6:.0f} MHz, lock {lock * 1e6:.4f} us")
    else:
        print("no cold start took an ACQUIRE band step")
    unlocked = [f"{reference / 1e6:.0f} MHz" for reference, result in starts
                if result.get("cal_fail") or not result.get("locked", True)]
    if unlocked:
        print(f"no lock within the {runner.COLD_START_S * 1e6:.0f} us run at {', '.join(unlocked)}, "
              "so the run's length stands as the lock time")
    try:
        lock_time, reference = worst_lock(starts, runner.COLD_START_S)
        print(f"slowest cold start at {reference / 1e6:.0f} MHz")
        print(f"lock_time_us = {lock_time * 1e6:.4f}")

        # ACQUIRE takes at most two band steps, so a search that ends two bands off bounds the lock time
        with ThreadPoolExecutor(WORKERS) as starting:
            stepped = two_step_starts(params, params_path, folder, starting)
        for reference, level, result in stepped:
            print(f"cold start at {reference / 1e6:.0f} MHz with the force level at {level:.3f} V: band {result['band']} "
                  f"after {result['band_steps']} ACQUIRE band steps, lock {result['lock_time_s'] * 1e6:.4f} us, "
                  f"cal_fail {result['cal_fail']}")
        failed = [f"{reference / 1e6:.0f} MHz" for reference, _, result in stepped
                  if result["cal_fail"] or not result["locked"]]
        if failed:
            raise ModelFailure("cold starts with the force level moved failed to lock at " + ", ".join(failed))
        twice = [(reference, result) for reference, _, result in stepped if result["band_steps"] == 2]
        if not twice:
            raise ModelFailure("no cold start with the force level moved took two ACQUIRE band steps")
        lock, reference = worst_lock(twice, runner.COLD_START_S)
        print(f"slowest of {len(twice)} cold starts with two band steps at {reference / 1e6:.0f} MHz")
        print(f"lock_time_two_steps_us = {lock * 1e6:.4f}")
    except (ModelFailure, RuntimeError, ValueError) as error:
        failures.append(str(error))
    try:
        silent = [case for case, result in losses if result.get("loss_periods") == math.inf]
        if silent:
            print(f"ref_loss never rose within {runner.LOSS_WATCH_PERIODS} periods in {len(silent)} cases, first {silent[0]}, "
                  "so that count stands as the loss figure")
        periods, case = worst_loss(losses)
        print(f"slowest loss flag: {case}")
        print(f"loss_periods = {periods:.4f}")
    except ModelFailure as error:
        failures.append(str(error))
    violations = sum(int(result["violations"]) for _, result in starts + losses)
    print(f"rule_violations = {violations}")
    if crossed is not None:
        try:
            report_crossed(crossed)
        except ModelFailure as error:
            failures.append(f"cross-temperature cases: {error}")

    print(f"cpu_minutes = {cpu_minutes():.2f}")
    if failures:
        raise SystemExit("model bench failed: " + "; ".join(failures))
