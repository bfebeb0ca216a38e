"""Reference spur, static phase and force settling from the detector, pump and filter's waveforms."""

import math

import numpy as np

from loopmeas import MeasurementError


def periodic_component(time, volts, period, start, periods, harmonic=1, points=128, average=0.0):
    """Peak amplitude of one harmonic of the part of a waveform that repeats every period, over a
    window of whole periods from start. A quadratic drift is fitted together with the periodic
    part, so a slow settling or a net charge a cycle does not leak into the harmonic.

    With average > 0 the waveform is first averaged over that width, which removes a faster
    periodic signal (the oscillator's own swing coupled onto vctrl) before it is sampled. The
    result is corrected for the average's small loss at the harmonic."""
    time, volts = np.asarray(time, float), np.asarray(volts, float)
    if time.shape != volts.shape or time.size < 2 or not np.all(np.isfinite(volts)):
        raise MeasurementError("the ripple needs matching, finite time and voltage samples")
    if periods < 2 or period <= 0 or not 0 <= average < period:
        raise MeasurementError("the ripple needs two whole periods at least and an average shorter than one")
    end = start + periods * period
    if start - average / 2 < time[0] or end + average / 2 > time[-1]:
        raise MeasurementError(f"the window {start * 1e9:.2f} to {end * 1e9:.2f} ns lies outside the run")
    if not 0 < harmonic < points // 2:
        raise MeasurementError(f"harmonic {harmonic} is beyond the resolution of {points} points a period")

    grid = start + (np.arange(periods * points) + 0.5) * period / points
    if average > 0:
        area = np.concatenate([[0], np.cumsum(np.diff(time) * (volts[1:] + volts[:-1]) / 2)])
        samples = (np.interp(grid + average / 2, time, area) - np.interp(grid - average / 2, time, area)) / average
    else:
        samples = np.interp(grid, time, volts)

    # periodic samples (their mean tied to zero) plus 1, t and t^2
    phase = np.arange(grid.size) % points
    periodic = np.zeros((grid.size, points - 1))
    rows = np.nonzero(phase < points - 1)[0]
    periodic[rows, phase[rows]] = 1
    periodic[phase == points - 1, :] = -1
    scaled = (grid - grid.mean()) / (end - start)
    basis = np.column_stack([periodic, np.ones(grid.size), scaled, scaled ** 2])
    solution = np.linalg.lstsq(basis, samples, rcond=None)[0]
    shape = np.append(solution[:points - 1], -solution[:points - 1].sum())

    spectrum = np.fft.rfft(shape) / points
    loss = np.sinc(harmonic * average / period)
    return float(2 * abs(spectrum[harmonic]) / loss)


def spur_dbc(gain_hz_per_v, amplitude_v, reference_hz):
    """Sideband at the reference offset of a carrier whose control voltage carries a sinusoid of the
    given peak amplitude: narrowband FM, so the sideband is beta/2 with beta = K A / fref."""
    if gain_hz_per_v <= 0 or reference_hz <= 0:
        raise MeasurementError("the spur needs a positive oscillator gain and reference frequency")
    if amplitude_v <= 0:
        raise MeasurementError("the ripple amplitude is zero, so no spur can be given")
    return 20 * math.log10(gain_hz_per_v * amplitude_v / (2 * reference_hz))


def charge_per_cycle(time, current, start, period, cycles):
    """Mean charge a cycle carried by the current over whole cycles from start."""
    time, current = np.asarray(time, float), np.asarray(current, float)
    end = start + cycles * period
    if cycles < 1 or start < time[0] or end > time[-1]:
        raise MeasurementError("the charge window lies outside the run")
    inside = (time > start) & (time < end)
    points = np.concatenate([[start], time[inside], [end]])
    values = np.interp(points, time, current)
    return float(np.trapezoid(values, points) / cycles)


def zero_charge_offset(offsets, charges):
    """Feedback delay at which the net charge a cycle is zero, by a straight line through the
    measured points. More feedback delay must give more charge into vctrl."""
    offsets, charges = np.asarray(offsets, float), np.asarray(charges, float)
    if offsets.size < 2 or offsets.size != charges.size or np.unique(offsets).size < 2:
        raise MeasurementError("the zero-charge offset needs charges at two offsets at least")
    slope, intercept = np.polyfit(offsets, charges, 1)
    if not slope > 0:
        raise MeasurementError("the charge does not rise with the feedback delay, so the detector or pump is reversed")
    return float(-intercept / slope)


def force_release(time, force, threshold):
    """Time at which force falls through threshold. The run must hold one rise and, after it, one fall."""
    time, force = np.asarray(time, float), np.asarray(force, float)
    if time.shape != force.shape or time.size < 2 or not np.all(np.isfinite(force)) or np.any(np.diff(time) <= 0):
        raise MeasurementError("the force needs matching, finite samples in time order")
    above = force > threshold
    rises = np.nonzero(~above[:-1] & above[1:])[0]
    falls = np.nonzero(above[:-1] & ~above[1:])[0]
    if rises.size != 1 or falls.size != 1 or falls[0] < rises[0]:
        raise MeasurementError(f"force rose {rises.size} and fell {falls.size} times, not once each in turn")
    index = falls[0]
    share = (force[index] - threshold) / (force[index] - force[index + 1])
    return float(time[index] + share * (time[index + 1] - time[index]))


def force_settle(time, vctrl, force, threshold, held, delay):
    """Distance of vctrl from the level that the force holds, delay after force's release."""
    time, vctrl = np.asarray(time, float), np.asarray(vctrl, float)
    if time.shape != vctrl.shape or not np.all(np.isfinite(vctrl)) or not math.isfinite(held):
        raise MeasurementError("the force settling needs matching, finite vctrl samples and a held level")
    if delay <= 0:
        raise MeasurementError("vctrl is read after the release, so the delay must be positive")
    read = force_release(time, force, threshold) + delay
    if read > time[-1]:
        raise MeasurementError(f"the run ends {(read - time[-1]) * 1e9:.2f} ns before vctrl is read")
    return float(abs(np.interp(read, time, vctrl) - held))
