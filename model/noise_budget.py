#!/usr/bin/env python3
"""Trock noise budget: phase noise by source and integrated jitter, estimated from simulated sensitivities
and device noise (.noise), since ngspice has no periodic noise analysis and its devices are silent in transient."""

import argparse
import math
import os
import resource
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import loopmeas  # noqa: E402
from blocks import BAND_BITS, BANDS, IBIAS_MID, band_nets  # noqa: E402

sys.path.insert(0, str(ROOT / "model"))
import band_search  # noqa: E402

N = 32
REFERENCE_HZ = 195e6
BAND_LOW_HZ = 10e3
BAND_HIGH_HZ = 40e6

# impulse sensitivity run
KICKS = 20
CYCLES_PER_KICK = 8
SKIPPED_CYCLES = 3
KICK_COULOMB = 8e-15
KICK_HALF_WIDTH_S = 4e-12
SETTLE_S = 5e-9
ISF_STEP_S = 2e-12
HARMONICS = 4

# oscillator bias points and sweeps
BIAS_POINTS = 16
SWEEP = "dec 10 1e3 3e10"
CARRIER_HARMONICS = 3


class NoiseError(RuntimeError):
    pass


# parameters

def read_params(path):
    """The model's parameter file: a name and its values on each line, # for comments."""
    params = {}
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise NoiseError(f"{path}: {error}") from None
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split("#", 1)[0].split()
        if not words:
            continue
        if len(words) < 2:
            raise NoiseError(f"{path}:{number}: {words[0]} has no value")
        name, values = words[0], words[1:]
        if name == "corner":
            params[name] = values[0]
            continue
        try:
            numbers = [float(value) for value in values]
        except ValueError:
            raise NoiseError(f"{path}:{number}: {name} has a value that is not a number") from None
        params[name] = numbers if len(numbers) > 1 or name.startswith(("vco_", "div4_vctrl", "div4_free")) else numbers[0]
    return params


def need(params, name):
    if name not in params:
        raise NoiseError(f"parameter {name} missing")
    return params[name]


def operating_point(params, reference_hz=REFERENCE_HZ):
    """Band, control voltage and gain at which the loop locks: the band that the logic's search and
    ACQUIRE leave, along the tuning table."""
    for name in ("vco_vctrl_v", "force_v", "vwin_hi_v", "vwin_lo_v", *[f"vco_band{band}_hz" for band in range(BANDS)]):
        need(params, name)
    try:
        choice = band_search.acquire(params, reference_hz)
        if choice is None:
            raise NoiseError(f"ACQUIRE finds no band for {reference_hz / 1e6:.1f} MHz in the tuning table")
        gain = band_search.gain_at(params, choice["band"], choice["vctrl"])
    except band_search.BandError as error:
        raise NoiseError(str(error)) from None
    return {"band": choice["band"], "vctrl": choice["vctrl"], "gain": gain, "hertz": N * reference_hz}


# impulse sensitivity function

def kick_times(start, period, kicks=KICKS, cycles=CYCLES_PER_KICK):
    """One kick every few cycles, each a further 1/kicks of a period along, so they sweep one cycle."""
    return np.array([start + (index * cycles + index / kicks) * period for index in range(kicks)])


def isf_deck(bench, band, vctrl, times, charge, stop):
    peak = charge / KICK_HALF_WIDTH_S
    points = ["0 0"]
    for time in times:
        points.append(f"{time - KICK_HALF_WIDTH_S:.6e} 0 {time:.6e} {peak:.6e} {time + KICK_HALF_WIDTH_S:.6e} 0")
    return bench.preamble("oscillator kicks for the impulse sensitivity function") + [
        f"Vdd vdd 0 {bench.vdd}", f"Vvctrl vctrl 0 {vctrl}", f"Ven en 0 {bench.vdd}",
        *bench.code_sources("b", BAND_BITS, band), *bench.code_sources("i", 5, IBIAS_MID),
        f"Xvco tank_p tank_n vctrl {band_nets()} en vdd 0 {bench.cell('vco')}",
        "Xcoil tank_p tank_n 0 coil",
        f"Xdiv4 tank_p tank_n vbiasp i_p i_n q_p q_n vdd 0 {bench.cell('div4')}",
        f"Xctrl vctrl i4 i3 i2 i1 i0 en ib ib_ota vbiasp vdd 0 {bench.cell('div4_ctrl')}",
        # the bias block's DAC reference at tt, which puts code 16 near the Idc of the calibrated code
        "Iib ib 0 48u", "Iota ib_ota 0 20u",
        "Cc2c_p q_p 0 15f", "Cc2c_n q_n 0 15f",
        "Ikick 0 tank_p PWL(" + " ".join(points) + ")",
        f".ic v(tank_p)={bench.vdd / 2 + 0.05} v(tank_n)={bench.vdd / 2 - 0.05}",
        ".options method=trap",
        ".control",
        "save v(tank_p) v(tank_n)",
        f"tran {ISF_STEP_S} {stop} 0 {ISF_STEP_S}",
        "set wr_singlescale", "set wr_vecnames",
        "wrdata noise_isf.txt v(tank_p) v(tank_n)",
        ".endc",
    ]


def phase_shifts(crossings, times, skipped=SKIPPED_CYCLES):
    """Phase at which each kick landed and the phase step that it left, from the rising zero crossings of
    one kicked run. The settled crossings on either side of a kick are fitted together with one quadratic
    in the cycle count, which follows the slow drift of the varactor bias, plus a step after the kick.
    The first cycles after a kick still carry its amplitude transient and are left out. Positive steps are
    advances."""
    crossings = np.asarray(crossings, float)
    times = np.asarray(times, float)
    if crossings.size < 4 or np.any(np.diff(crossings) <= 0):
        raise NoiseError("too few or unordered zero crossings")
    if times.size < 2:
        raise NoiseError("the sensitivity needs two kicks at least")
    spacing = times[1] - times[0]
    bounds = np.concatenate([[times[0] - spacing], times, [times[-1] + spacing]])
    guard = 0.1 * np.median(np.diff(crossings))
    stretches = []
    for start, end in zip(bounds[:-1], bounds[1:]):
        inside = np.nonzero((crossings > start) & (crossings < end))[0]
        if start > bounds[0]:
            inside = inside[skipped:]
        inside = inside[crossings[inside] < end - guard]
        if inside.size < 3:
            raise NoiseError(f"too few crossings between kicks at {start * 1e9:.3f} and {end * 1e9:.3f} ns")
        stretches.append(inside)

    phases, steps, periods = [], [], []
    for index, time in enumerate(times):
        # a crossing that falls during the kick counts as the first one after it
        origin = np.searchsorted(crossings, time - guard)
        before, after = stretches[index], stretches[index + 1]
        before = before[before < origin]
        count = np.concatenate([before, after]) - origin
        design = np.stack([np.ones(count.size), count, count ** 2, (count >= 0).astype(float)], axis=1)
        (offset, period, curvature, jump), *_ = np.linalg.lstsq(design, crossings[np.concatenate([before, after])], rcond=None)
        last = offset - period + curvature
        phases.append(2 * math.pi * ((time - last) / period % 1.0))
        steps.append(-2 * math.pi * jump / period)
        periods.append(period)
    return np.array(phases), np.array(steps), float(np.median(periods))


def fourier_fit(phases, values, harmonics=HARMONICS):
    """Least-squares Fourier series of a function sampled at arbitrary phases: [c0, a1, b1, a2, b2, ...]."""
    phases, values = np.asarray(phases, float), np.asarray(values, float)
    if phases.size < 2 * harmonics + 1:
        raise NoiseError(f"{phases.size} samples cannot fit {harmonics} harmonics")
    columns = [np.ones_like(phases)]
    for harmonic in range(1, harmonics + 1):
        columns += [np.cos(harmonic * phases), np.sin(harmonic * phases)]
    coefficients, *_ = np.linalg.lstsq(np.stack(columns, axis=1), values, rcond=None)
    return coefficients


def fourier_value(coefficients, phases):
    phases = np.asarray(phases, float)
    total = np.full_like(phases, coefficients[0])
    for harmonic in range(1, (len(coefficients) - 1) // 2 + 1):
        total += coefficients[2 * harmonic - 1] * np.cos(harmonic * phases) + coefficients[2 * harmonic] * np.sin(harmonic * phases)
    return total


def impulse_sensitivity(bench, band, vctrl, hertz):
    """Phase step per coulomb injected into tank_p over one cycle (rad/C, a Fourier series), the period,
    and the tank voltages along one unkicked cycle."""
    period = 1 / hertz
    times = kick_times(SETTLE_S + period / 2, period)
    stop = times[-1] + (CYCLES_PER_KICK + 1) * period
    bench.simulate("noise_isf", isf_deck(bench, band, vctrl, times, KICK_COULOMB, stop))
    waves = loopmeas.read_wrdata(bench.folder / "noise_isf.txt", ["time", "v(tank_p)", "v(tank_n)"])
    time, positive, negative = waves["time"], waves["v(tank_p)"], waves["v(tank_n)"]
    crossings = loopmeas.rising_edges(time, positive - negative, 0.0)
    crossings = crossings[crossings > SETTLE_S - 4 * period]
    phases, steps, measured_period = phase_shifts(crossings, times)
    sensitivity = fourier_fit(phases, steps / KICK_COULOMB)

    # one cycle before the first kick, for the bias points
    first = crossings[crossings < times[0]][-2]
    cycle_times = first + measured_period * np.arange(BIAS_POINTS) / BIAS_POINTS
    cycle = np.stack([np.interp(cycle_times, time, positive), np.interp(cycle_times, time, negative)], axis=1)
    inside = (time >= first) & (time <= first + measured_period)
    swing = float(np.max(np.abs(positive - negative)[inside]))
    if swing < 0.1:
        raise NoiseError(f"the oscillator swings only {swing:.3f} V before the kicks")
    return {"coefficients": sensitivity, "phases": phases, "steps": steps, "period": measured_period,
            "cycle": cycle, "swing": swing}


# .noise output

def read_spectrum(path):
    """Frequency and density columns of a wrdata file of onoise_spectrum (V/rtHz or A/rtHz)."""
    try:
        text = Path(path).read_text()
        table = np.loadtxt(text.splitlines(), ndmin=2) if text.strip() else np.zeros((0, 2))
    except (OSError, ValueError) as error:
        raise NoiseError(f"{path}: {error}") from None
    if table.shape[0] < 2 or table.shape[1] != 2:
        raise NoiseError(f"{path}: expected two columns of a sweep, got shape {table.shape}")
    frequency, density = table[:, 0], table[:, 1]
    if not np.all(np.isfinite(table)):
        raise NoiseError(f"{path}: a value is not a number")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise NoiseError(f"{path}: frequency does not rise")
    if np.any(density < 0):
        raise NoiseError(f"{path}: negative noise density")
    return frequency, density


def noise_runs(bench, name, lines, source, runs):
    """Runs each (label, output, setup) .noise sweep in one ngspice session, the setup being the alter
    commands before it, and returns power densities by label on their common frequency grid."""
    control = [".options sparse", ".control"]
    for index, (_, output, setup) in enumerate(runs):
        control += [*setup, f"noise {output} {source} {SWEEP}",
                    f"wrdata {name}_{index}.txt noise{2 * index + 1}.onoise_spectrum"]
    bench.simulate(name, lines + control + [".endc"])
    spectra = {}
    grid = None
    for index, (label, _, _) in enumerate(runs):
        frequency, density = read_spectrum(bench.folder / f"{name}_{index}.txt")
        if grid is None:
            grid = frequency
        elif frequency.shape != grid.shape or not np.allclose(frequency, grid):
            raise NoiseError(f"{name}: sweeps on different grids")
        spectra[label] = density ** 2
    return grid, spectra


# oscillator noise

def oscillator_lines(bench, band, vctrl, title):
    return bench.preamble(title) + [
        f"Vdd vdd 0 {bench.vdd}", f"Vvctrl vctrl 0 {vctrl}", f"Ven en 0 {bench.vdd}",
        *bench.code_sources("b", BAND_BITS, band), *bench.code_sources("i", 5, IBIAS_MID),
        f"Xvco tank_p tank_n vctrl {band_nets()} en vdd 0 {bench.cell('vco')}",
        f"Xdiv4 tank_p tank_n vbiasp i_p i_n q_p q_n vdd 0 {bench.cell('div4')}",
        f"Xctrl vctrl i4 i3 i2 i1 i0 en ib ib_ota vbiasp vdd 0 {bench.cell('div4_ctrl')}",
        # the bias block's DAC reference at tt, which puts code 16 near the Idc of the calibrated code
        "Iib ib 0 48u", "Iota ib_ota 0 20u",
        "Cc2c_p q_p 0 15f", "Cc2c_n q_n 0 15f",
    ]


def oscillator_noise(bench, band, vctrl, cycle):
    """Short-circuit noise currents into tank_p and tank_n at each bias point of the cycle, with both
    tank nodes held by sources, and the noise on the four varactor gates at the common mode."""
    # The coil goes through a 1 F block so the held tank nodes can sit apart at DC.
    lines = oscillator_lines(bench, band, vctrl, "oscillator noise at bias points along the cycle") + [
        "Xcoil tank_p coil_n 0 coil", "Cblock coil_n tank_n 1",
        f"Vforce_p tank_p 0 dc {cycle[0, 0]} ac 1", f"Vforce_n tank_n 0 {cycle[0, 1]}",
        "Hsense_p sense_p 0 Vforce_p 1", "Hsense_n sense_n 0 Vforce_n 1",
    ]
    runs = []
    for point, (positive, negative) in enumerate(cycle):
        alter = [f"alter vforce_p dc = {positive:.6f}", f"alter vforce_n dc = {negative:.6f}"]
        runs += [(f"p{point}", "v(sense_p)", alter), (f"n{point}", "v(sense_n)", []),
                 (f"d{point}", "v(sense_p,sense_n)", [])]
    middle = float(np.mean(cycle))
    alter = [f"alter vforce_p dc = {middle:.6f}", f"alter vforce_n dc = {middle:.6f}"]
    for group in ("low", "high"):
        gate_p, gate_n = f"xvco.gate_{group}_p", f"xvco.gate_{group}_n"
        runs += [(f"{group}_p", f"v({gate_p})", alter), (f"{group}_n", f"v({gate_n})", []),
                 (f"{group}_d", f"v({gate_p},{gate_n})", [])]
    frequency, spectra = noise_runs(bench, "noise_oscillator", lines, "vforce_p", runs)
    points = len(cycle)
    positive, negative, difference = (np.array([spectra[f"{side}{point}"] for point in range(points)]) for side in "pnd")
    # common mode of each group's two gates, which is what moves its capacitance
    gates = {}
    for group in ("low", "high"):
        first, second = spectra[f"{group}_p"], spectra[f"{group}_n"]
        gates[group] = (first + second + 2 * cross(first, second, spectra[f"{group}_d"])) / 4
    return {"frequency": frequency, "pp": positive, "nn": negative, "pn": cross(positive, negative, difference),
            "gates": gates}


def worst_gate_noise(gates):
    """The noisier varactor group at each frequency. Each group's share of the gain is not simulated, so
    the whole gain is given to the noisier one, which bounds this term from above."""
    return np.maximum(gates["low"], gates["high"])


def cross(first, second, difference):
    """Real part of the cross density of two outputs from their own densities and that of their difference."""
    return (first + second - difference) / 2


def interpolate(frequency, rows, hertz):
    """Each row of densities at the given frequencies, interpolated on log frequency."""
    return np.array([np.interp(np.log(hertz), np.log(frequency), row) for row in np.atleast_2d(rows)])


def oscillator_phase_noise(coefficients, noise, carrier_hz, offsets):
    """Single-sided phase noise density S_phi (rad^2/Hz) of the free-running oscillator: the noise near
    the carrier's harmonics and the low-frequency noise (flicker included) upconverted into the offsets.
    Each bias point's noise amplitude modulates the sensitivity, and the noise near harmonic k reaches
    the phase through harmonic k of that product (Hajimiri's effective ISF; its DC term carries the
    low-frequency noise). p and n are combined with their cycle-average correlation."""
    points = noise["pp"].shape[0]
    phases = 2 * math.pi * np.arange(points) / points
    sense = {"p": fourier_value(coefficients, phases), "n": fourier_value(coefficients, phases + math.pi)}
    frequency = noise["frequency"]
    omega = 2 * math.pi * np.asarray(offsets, float)

    def upconverted(hertz, harmonic):
        densities = {key: interpolate(frequency, noise[key], hertz) for key in ("pp", "nn", "pn")}
        amplitude = {"p": np.sqrt(np.maximum(densities["pp"], 0)), "n": np.sqrt(np.maximum(densities["nn"], 0))}
        rotation = np.exp(-1j * harmonic * phases)[:, None]
        effective = {side: np.mean(sense[side][:, None] * amplitude[side] * rotation, axis=0) for side in "pn"}
        scale = amplitude["p"] * amplitude["n"]
        correlation = np.clip(np.mean(np.divide(densities["pn"], scale, out=np.zeros_like(scale), where=scale > 0), axis=0), -1, 1)
        total = (np.abs(effective["p"]) ** 2 + np.abs(effective["n"]) ** 2
                 + 2 * correlation * np.real(effective["p"] * np.conj(effective["n"])))
        # both sidebands of a harmonic fold onto the offset
        return total if harmonic == 0 else 2 * total

    if frequency[-1] < CARRIER_HARMONICS * carrier_hz:
        raise NoiseError(f"the noise sweep stops below harmonic {CARRIER_HARMONICS} of the carrier")
    carrier = sum(upconverted(np.array([harmonic * carrier_hz]), harmonic)[0] for harmonic in range(1, CARRIER_HARMONICS + 1))
    low = upconverted(np.asarray(offsets, float), 0)
    return carrier / omega ** 2, low / omega ** 2


# loop sources

def pump_noise(bench, vctrl, duty, reference_hz, grid):
    """Pump output current noise (A^2/Hz, on grid) with vctrl held at its locked level: both switches on
    for the reset pulse's share of each reference period, both off for the rest. The on-state noise is
    gated by that window, so its slow part reaches vctrl scaled by the duty squared and only its wideband
    part by the duty."""
    on, off = bench.vdd, 0
    lines = bench.preamble("pump output noise at the locked operating point") + [
        f"Vdd vdd 0 {bench.vdd}", f"Von on 0 {bench.vdd}", "Voff off 0 0",
        f"Vup up 0 {on}", f"Vupb upb 0 {off}", f"Vdn dn 0 {on}", f"Vdnb dnb 0 {off}",
        f"Xbias on ib_cp ib_ota ib_dac ib_c2c vdd 0 {bench.cell('bias')}",
        f"Xcp up upb dn dnb off ib_cp vctrl vdd 0 {bench.cell('cp')}",
        *[f"Rspare_{port} {port} vdd 20k" for port in ("ib_ota", "ib_dac", "ib_c2c")],
        f"Vout vctrl 0 dc {vctrl} ac 1", "Hsense sense 0 Vout 1",
        *bench.nodesets("xbias", "xcp", "ib_cp"),
    ]
    switched_off = [f"alter vup dc = {off}", f"alter vupb dc = {on}", f"alter vdn dc = {off}", f"alter vdnb dc = {on}"]
    frequency, spectra = noise_runs(bench, "noise_pump", lines, "vout", [("on", "v(sense)", []), ("off", "v(sense)", switched_off)])
    return (fold(frequency, spectra["on"], reference_hz, window_weights(duty), grid)
            + fold(frequency, spectra["off"], reference_hz, window_weights(1 - duty), grid))


def filter_noise(bench, vctrl, load):
    """Open-loop noise voltage on vctrl from the filter's own resistor, with vctrl's other load beside it.
    A noiseless 1 Tohm resistor gives the floating node its DC level."""
    lines = bench.preamble("filter noise on vctrl") + [
        f"Vdd vdd 0 {bench.vdd}",
        f"Xlpf vctrl 0 vdd 0 {bench.cell('lpf')}",
        f"Cload vctrl 0 {load}",
        f"Vhold hold 0 dc {vctrl} ac 1", "Rhold hold vctrl 1e12 noisy=0",
    ]
    frequency, spectra = noise_runs(bench, "noise_filter", lines, "vhold", [("vctrl", "v(vctrl)", [])])
    return frequency, spectra["vctrl"]


# loop transfer

def open_loop(frequency, pump_amps, gain_hz, resistance, c1, c2, n=N, delay=0.0):
    """Open-loop gain of the charge-pump loop: Icp Kvco Z(s) / (N s), with the sampling delay."""
    s = 2j * math.pi * np.asarray(frequency, float)
    branch = resistance + 1 / (s * c1)
    impedance = branch / (1 + s * c2 * branch)
    return pump_amps * gain_hz * impedance / (n * s) * np.exp(-s * delay)


def transfers(loop, n=N):
    """Closed-loop responses: an input-referred phase (reference or feedback) low-pass to the oscillator
    with gain N at DC, and the oscillator's own phase high-pass."""
    return n * loop / (1 + loop), 1 / (1 + loop)


# edge jitter of the reference buffer and the prescaler's clock gate

def edge_noise(bench, name, lines, source_node, node, rate_hz, stop, grid):
    """Phase noise density (rad^2/Hz, on grid) at the detector from the timing noise of one edge per
    reference period. The block's noise is referred to its input at its trip point and divided by the
    slew of a real input edge. The chain's small-signal gain at the trip point is far above the gain of
    a real edge, so only the band in which that gain still exceeds the edge's own (output slew over input
    slew) is counted."""
    half = bench.vdd / 2
    # The shunt gives the dynamic nodes of the flops a DC path, without which the sweep crawls through gmin stepping.
    control = [
        ".options sparse rshunt=1e10", ".control",
        f"dc vin 0 {bench.vdd} 5m",
        f"meas dc trip when v({node})={half} cross=1",
        "alter vin dc = $&trip",
        f"noise v({node}) vin {SWEEP}",
        f"wrdata {name}_output.txt noise1.onoise_spectrum",
        f"wrdata {name}_input.txt noise1.inoise_spectrum",
        f"tran 2p {stop} 0 2p",
        "set wr_singlescale", "set wr_vecnames",
        f"wrdata {name}_edge.txt v({source_node}) v({node})",
        ".endc",
    ]
    bench.simulate(name, lines + control)
    frequency, output = read_spectrum(bench.folder / f"{name}_output.txt")
    input_frequency, referred = read_spectrum(bench.folder / f"{name}_input.txt")
    if input_frequency.shape != frequency.shape or np.any(referred <= 0):
        raise NoiseError(f"{name}: input-referred noise missing or zero")
    waves = loopmeas.read_wrdata(bench.folder / f"{name}_edge.txt", ["time", f"v({source_node})", f"v({node})"])
    input_slew = rising_slew(waves["time"], waves[f"v({source_node})"], half)
    output_slew = rising_slew(waves["time"], waves[f"v({node})"], half)
    timing, top = edge_timing(frequency, output, referred, input_slew, output_slew)
    folded = fold(frequency, timing, rate_hz, lambda harmonic: np.ones_like(harmonic, float), grid)
    return (2 * math.pi * rate_hz) ** 2 * folded, input_slew, top


def edge_timing(frequency, output, referred, input_slew, output_slew):
    """Timing noise density (s^2/Hz) of an edge from the output and input-referred noise densities (V/rtHz)
    at the trip point, and the highest frequency counted."""
    if input_slew <= 0 or output_slew <= 0:
        raise NoiseError("an edge slew is not positive")
    gain = output / referred
    outside = np.nonzero(gain < output_slew / input_slew)[0]
    top = outside[0] if outside.size else frequency.size
    if top == 0:
        raise NoiseError("the small-signal gain at the trip point is below the edge's own gain")
    timing = np.where(np.arange(frequency.size) < top, referred ** 2 / input_slew ** 2, 0.0)
    return timing, frequency[top - 1]


def rising_slew(time, volts, level):
    rising = np.nonzero((volts[:-1] < level) & (volts[1:] >= level))[0]
    if rising.size == 0:
        raise NoiseError(f"no rising edge through {level:.3f} V")
    index = rising[0]
    return (volts[index + 1] - volts[index]) / (time[index + 1] - time[index])


def fold(frequency, density, rate_hz, weight, grid):
    """Single-sided density seen at offsets grid after the noise is gated or sampled at rate_hz: the sum over
    harmonics k of weight(k) S(|f + k rate|), with S zero beyond the sweep."""
    harmonics = np.arange(-int(frequency[-1] / rate_hz) - 1, int(frequency[-1] / rate_hz) + 2)
    shifted = np.abs(grid[:, None] + harmonics[None, :] * rate_hz)
    inside = (shifted >= frequency[0]) & (shifted <= frequency[-1])
    values = np.interp(np.log(np.clip(shifted, frequency[0], frequency[-1])), np.log(frequency), density)
    return np.sum(np.where(inside, values, 0.0) * weight(harmonics)[None, :], axis=1)


def window_weights(duty):
    """|c_k|^2 of a rectangular window of the given duty: the pump reaches vctrl only while it is on."""
    return lambda harmonic: (duty * np.sinc(harmonic * duty)) ** 2


def reference_edge(bench, reference_hz, grid):
    period = 1 / reference_hz
    return edge_noise(bench, "noise_reference_edge", bench.preamble("reference buffer edge noise") + [
        f"Vdd vdd 0 {bench.vdd}", f"Von on 0 {bench.vdd}", "Voff off 0 0",
        f"Vin ref_source 0 dc {bench.vdd / 2} ac 1 PULSE(0 {bench.vdd} 0.5n 100p 100p {period / 2 - 100e-12} {period})",
        "Rref ref_source ref_in 50",
        f"Xrefdiv2 ref_in ref_buf clk_half vdd 0 {bench.cell('refdiv2')}",
        f"Xpfd ref_buf off on off up upb dn dnb vdd 0 {bench.cell('pfd')}",
        f"Xoutgate off ref_buf on off off out_p out_n pll_on ref_on vdd 0 {bench.cell('outgate')}",
        "Cw_ref_buf ref_buf 0 8f", "Cclk_half clk_half 0 5f", "Cout_p out_p 0 50f", "Cout_n out_n 0 50f",
    ], "ref_in", "ref_buf", reference_hz, 0.8e-9, grid)


def feedback_edge(bench, reference_hz, grid):
    """The prescaler's clock gate at the input of div8. The converter, the TSPC stages and the detector
    are not in the budget."""
    period = 4 / (N * reference_hz)
    return edge_noise(bench, "noise_feedback_edge", bench.preamble("prescaler clock gate edge noise") + [
        f"Vdd vdd 0 {bench.vdd}", f"Von on 0 {bench.vdd}", "Voff off 0 0",
        f"Vin clk_source 0 dc {bench.vdd / 2} ac 1 PULSE(0 {bench.vdd} 0.2n 40p 40p {period / 2 - 40e-12} {period})",
        "Rclk clk_source clk4 100",
        f"Xdiv8 clk4 on fb fb2 vdd 0 {bench.cell('div8')}",
        f"Xpfd off fb on off up upb dn dnb vdd 0 {bench.cell('pfd')}",
        "Cw_clk4 clk4 0 8f", "Cw_fb fb 0 6f", "Clogic_fb fb 0 5f", "Clogic_fb2 fb2 0 5f",
    ], "clk4", "xdiv8.clock1", reference_hz, 0.2e-9 + period, grid)


# integration

def integrate(frequency, density):
    """Integral of a density over its grid, exact for a power law between neighbouring points."""
    frequency, density = np.asarray(frequency, float), np.asarray(density, float)
    if frequency.size < 2:
        return 0.0
    low, high = frequency[:-1], frequency[1:]
    first, second = np.maximum(density[:-1], 1e-300), np.maximum(density[1:], 1e-300)
    slope = np.log(second / first) / np.log(high / low)
    linear = np.abs(slope + 1) < 1e-9
    power = np.where(linear, 0.0, first * low / np.where(linear, 1.0, slope + 1) * ((high / low) ** (slope + 1) - 1))
    return float(np.sum(np.where(linear, first * low * np.log(high / low), power)))


def rms_jitter(frequency, phase_density, carrier_hz, low_hz=BAND_LOW_HZ, high_hz=BAND_HIGH_HZ):
    """Rms jitter (s) of a single-sided phase noise density S_phi (rad^2/Hz) integrated from low_hz to high_hz."""
    frequency, phase_density = np.asarray(frequency, float), np.asarray(phase_density, float)
    if frequency[0] > low_hz * (1 + 1e-9) or frequency[-1] < high_hz * (1 - 1e-9):
        raise NoiseError("the phase noise grid does not cover the integration band")
    grid = np.unique(np.concatenate([[low_hz, high_hz], frequency[(frequency > low_hz) & (frequency < high_hz)]]))
    values = np.exp(np.interp(np.log(grid), np.log(frequency), np.log(np.maximum(phase_density, 1e-300))))
    return math.sqrt(integrate(grid, values)) / (2 * math.pi * carrier_hz)


def on_grid(frequency, density, grid):
    return np.exp(np.interp(np.log(grid), np.log(frequency), np.log(np.maximum(density, 1e-300))))


# budget

def estimate(bench, params, reference_hz=REFERENCE_HZ):
    """Phase noise by source at the oscillator and the integrated jitter, at the bench's corner."""
    point = operating_point(params, reference_hz)
    band, vctrl, gain, carrier = point["band"], point["vctrl"], point["gain"], point["hertz"]
    pump_amps = (need(params, "icp_up_a") + need(params, "icp_down_a")) / 2
    resistance, c1 = need(params, "lpf_r_ohm"), need(params, "lpf_c1_f")
    c2 = need(params, "lpf_c2_f") + need(params, "vctrl_load_f")
    duty = need(params, "pfd_reset_s") * reference_hz
    print(f"noise budget: band {band}, vctrl {vctrl:.3f} V, gain {gain / 1e6:.0f} MHz/V, pump {pump_amps * 1e6:.1f} uA")

    grid = np.logspace(math.log10(BAND_LOW_HZ), math.log10(BAND_HIGH_HZ), 4 * 20 + 1)
    sensitivity = impulse_sensitivity(bench, band, vctrl, carrier)
    oscillator = oscillator_noise(bench, band, vctrl, sensitivity["cycle"])
    pump_density = pump_noise(bench, vctrl, duty, reference_hz, grid)
    filter_frequency, filter_density = filter_noise(bench, vctrl, need(params, "vctrl_load_f"))
    reference_density, reference_slew, reference_band = reference_edge(bench, reference_hz, grid)
    feedback_density, feedback_slew, feedback_band = feedback_edge(bench, reference_hz, grid)
    loop = open_loop(grid, pump_amps, gain, resistance, c1, c2, delay=1 / (2 * reference_hz))
    low_pass, high_pass = transfers(loop)
    low_pass, high_pass = np.abs(low_pass) ** 2, np.abs(high_pass) ** 2

    near_carrier, low_frequency = oscillator_phase_noise(sensitivity["coefficients"], oscillator, 1 / sensitivity["period"], grid)
    gate_frequency = oscillator["frequency"]
    gate_density = worst_gate_noise(oscillator["gates"])
    contributions = {
        "oscillator": (near_carrier + low_frequency) * high_pass,
        "varactor_bias": gain ** 2 * on_grid(gate_frequency, gate_density, grid) / grid ** 2 * high_pass,
        "pump": (2 * math.pi / pump_amps) ** 2 * pump_density * low_pass,
        "filter": gain ** 2 * on_grid(filter_frequency, filter_density, grid) / grid ** 2 * high_pass,
        "reference": reference_density * low_pass,
        "feedback": feedback_density * low_pass,
    }
    total = sum(contributions.values())
    jitter = rms_jitter(grid, total, carrier)

    fine = np.logspace(5, 8, 3001)
    fine_loop = open_loop(fine, pump_amps, gain, resistance, c1, c2, delay=1 / (2 * reference_hz))
    index = np.nonzero(np.abs(fine_loop) >= 1)[0][-1]
    print(f"loop: crossover {fine[index] / 1e6:.2f} MHz, phase margin {180 + math.degrees(np.angle(fine_loop[index])):.1f} deg")
    coefficients = sensitivity["coefficients"]
    print(f"sensitivity: dc {coefficients[0]:.3e} rad/C, first harmonic {math.hypot(coefficients[1], coefficients[2]):.3e} rad/C, "
          f"swing {sensitivity['swing']:.3f} V, period {sensitivity['period'] * 1e12:.2f} ps")
    print(f"edges: ref_in {reference_slew * 1e-9:.1f} V/ns counted to {reference_band / 1e9:.2f} GHz, "
          f"clk4 {feedback_slew * 1e-9:.1f} V/ns counted to {feedback_band / 1e9:.2f} GHz")
    print("jitter by source, an estimate from the impulse sensitivity, .noise and the loop's transfer functions, "
          "since ngspice has no periodic noise analysis and its devices are silent in transient:")
    for source, density in contributions.items():
        print(f"  {source:14s} {rms_jitter(grid, density, carrier) * 1e15:8.1f} fs rms")

    phase_noise = {source: 10 * np.log10(np.maximum(density / 2, 1e-300)) for source, density in contributions.items()}
    phase_noise["total"] = 10 * np.log10(total / 2)
    write_csv(bench.folder / "phase_noise.csv", grid, phase_noise, jitter)
    return {"jitter_ps": jitter * 1e12, "frequency_hz": grid, "phase_noise_dbc": phase_noise,
            "band": band, "vctrl_v": vctrl, "gain_hz_per_v": gain, "carrier_hz": carrier}


def write_csv(path, grid, phase_noise, jitter):
    corner = os.environ.get("SIGNOFF_CORNER", "unknown")
    names = list(phase_noise)
    lines = [f"# model/noise_budget.py at corner {corner}: L(f) in dBc/Hz at the oscillator, an estimate from simulated sensitivities and device noise",
             f"# integrated jitter from 10 kHz to 40 MHz: {jitter * 1e12:.4f} ps rms",
             ",".join(["offset_hz"] + names)]
    for index, hertz in enumerate(grid):
        lines.append(",".join([f"{hertz:.6e}"] + [f"{phase_noise[name][index]:.3f}" for name in names]))
    Path(path).write_text("\n".join(lines) + "\n")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--params", required=True, help="the model's parameter file for this corner")
    options = parser.parse_args()
    from blocks import Bench

    try:
        result = estimate(Bench([]), read_params(options.params))
    except (RuntimeError, ValueError, loopmeas.MeasurementError) as error:
        print(f"noise budget failed: {error}")
        return 1
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime + resource.getrusage(resource.RUSAGE_SELF).ru_utime
    print(f"noise budget CPU time {cpu:.0f} s")
    print(f"jitter_ps = {result['jitter_ps']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
