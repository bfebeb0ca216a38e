import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import noise_budget as nb  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
CARRIER = 6.24e9


# impulse sensitivity

def kicked_crossings(sensitivity, charge, period=160e-12, drift=2e-15, transient=30e-15):
    """Rising zero crossings of an oscillator whose period creeps up, kicked at nb.kick_times. Each kick
    moves the later crossings by its phase step, and the first crossing after it by a further transient
    that the extraction must skip."""
    times = nb.kick_times(1e-9, period)
    count = int((times[-1] - 1e-9) / period) + 2 * nb.CYCLES_PER_KICK
    index = np.arange(count)
    crossings = 0.2e-9 + index * period + drift * index ** 2
    phases = []
    for time in times:
        before = crossings[crossings < time][-1]
        local = crossings[np.searchsorted(crossings, time)] - before
        phase = 2 * math.pi * (time - before) / local
        phases.append(phase)
        step = sensitivity(phase) * charge
        later = crossings > time
        crossings[later] -= step / (2 * math.pi) * period
        crossings[np.argmax(later)] += transient
    return crossings, times, np.array(phases)


def test_isf_from_a_known_set_of_phase_steps():
    def sensitivity(phase):
        return 9e11 * np.cos(phase) - 3e11 * np.sin(phase) + 4e10

    crossings, times, phases = kicked_crossings(sensitivity, 8e-15)
    measured_phases, steps, period = nb.phase_shifts(crossings, times)
    wrapped = (measured_phases - phases + math.pi) % (2 * math.pi) - math.pi
    assert wrapped == pytest.approx(np.zeros(phases.size), abs=0.01)
    assert steps / 8e-15 == pytest.approx(sensitivity(phases), rel=0.02, abs=1e9)
    coefficients = nb.fourier_fit(measured_phases, steps / 8e-15)
    assert coefficients[0] == pytest.approx(4e10, rel=0.05)
    assert coefficients[1:3] == pytest.approx([9e11, -3e11], rel=0.02)
    assert period == pytest.approx(160e-12, rel=0.01)


def test_isf_sign_a_later_crossing_is_a_phase_lag():
    crossings, times, _ = kicked_crossings(lambda phase: -5e11, 8e-15)
    _, steps, _ = nb.phase_shifts(crossings, times)
    assert np.all(steps < 0)
    assert steps / 8e-15 == pytest.approx(np.full(steps.size, -5e11), rel=0.02)


def test_isf_needs_crossings_between_kicks():
    times = nb.kick_times(1e-9, 160e-12)
    crossings = 0.2e-9 + np.arange(20) * 160e-12
    with pytest.raises(nb.NoiseError):
        nb.phase_shifts(crossings, times)


def test_fourier_fit_needs_enough_samples():
    with pytest.raises(nb.NoiseError):
        nb.fourier_fit(np.linspace(0, 6, 5), np.ones(5))


# oscillator phase noise from the sensitivity and the noise at the bias points

def stationary_noise(points, white, flicker_at_1k=0.0, correlation=0.0):
    frequency = np.logspace(3, math.log10(3e10), 76)
    density = white + flicker_at_1k * 1e3 / frequency
    rows = np.tile(density, (points, 1))
    return {"frequency": frequency, "pp": rows, "nn": rows.copy(), "pn": correlation * rows, "gates": {}}


def test_white_phase_noise_of_a_sine_sensitivity():
    # s_p = A cos(x), s_n = -A cos(x): mean(s_p^2 S + s_n^2 S) = A^2 S, all of it near the carrier
    amplitude, white = 8e11, 1e-22
    coefficients = np.array([0.0, amplitude, 0.0])
    offsets = np.array([1e5, 1e6])
    near, low = nb.oscillator_phase_noise(coefficients, stationary_noise(16, white), CARRIER, offsets)
    assert near == pytest.approx(amplitude ** 2 * white / (2 * math.pi * offsets) ** 2, rel=1e-3)
    assert low == pytest.approx([0, 0], abs=1e-30)


def test_low_frequency_noise_upconverts_through_the_dc_of_the_sensitivity():
    # uncorrelated p and n: S_phi = 2 c0^2 S(f) / w^2, twice that when they are fully correlated
    c0, white, flicker = 2e10, 1e-22, 1e-17
    coefficients = np.array([c0, 8e11, 0.0])
    offsets = np.array([1e4, 1e5])
    _, low = nb.oscillator_phase_noise(coefficients, stationary_noise(16, white, flicker), CARRIER, offsets)
    expected = 2 * c0 ** 2 * (white + flicker * 1e3 / offsets) / (2 * math.pi * offsets) ** 2
    assert low == pytest.approx(expected, rel=0.01)
    _, correlated = nb.oscillator_phase_noise(coefficients, stationary_noise(16, white, flicker, 1.0), CARRIER, offsets)
    assert correlated == pytest.approx(2 * expected, rel=0.01)


def test_noise_near_the_second_harmonic_reaches_the_phase_through_its_own_harmonic():
    # s_p = B cos(2x) sees only the noise near 2 f0: S_phi w^2 = 2 (B^2 S / 4) for each side
    amplitude, white = 3e11, 1e-22
    noise = stationary_noise(16, 0.0)
    noise["pp"] = np.where(np.abs(noise["frequency"] - 2 * CARRIER) < 3e9, white, 1e-40)[None, :].repeat(16, axis=0)
    noise["nn"] = noise["pp"].copy()
    coefficients = np.array([0.0, 0.0, 0.0, amplitude, 0.0])
    near, _ = nb.oscillator_phase_noise(coefficients, noise, CARRIER, np.array([1e6]))
    assert near[0] == pytest.approx(amplitude ** 2 * white / (2 * math.pi * 1e6) ** 2, rel=0.05)


def test_noise_sweep_must_reach_the_third_harmonic():
    noise = stationary_noise(16, 1e-22)
    keep = noise["frequency"] < 1e10
    for key in ("pp", "nn", "pn"):
        noise[key] = noise[key][:, keep]
    noise["frequency"] = noise["frequency"][keep]
    with pytest.raises(nb.NoiseError):
        nb.oscillator_phase_noise(np.array([0.0, 8e11, 0.0]), noise, CARRIER, np.array([1e6]))


# gating and sampling

def test_gated_slow_noise_scales_with_the_duty_squared():
    frequency = np.logspace(3, 7, 41)
    grid = np.array([1e4, 1e5])
    gated = nb.fold(frequency, np.full(frequency.size, 1e-22), 195e6, nb.window_weights(0.02), grid)
    assert gated == pytest.approx(np.full(2, 0.02 ** 2 * 1e-22), rel=1e-6)


def test_gated_wideband_noise_scales_with_the_duty():
    frequency = np.logspace(3, 12, 91)
    gated = nb.fold(frequency, np.full(frequency.size, 1e-22), 195e6, nb.window_weights(0.05), np.array([1e5]))
    assert gated[0] == pytest.approx(0.05 * 1e-22, rel=0.02)


def test_sampled_white_noise_folds_into_the_band():
    # white to 1 GHz sampled at 100 MHz, seen at 100 kHz: k = 0, +-1 to +-9 and -10 fall inside, 20 in all
    frequency = np.linspace(1e3, 1e9, 100001)
    sampled = nb.fold(frequency, np.full(frequency.size, 1e-30), 100e6, lambda harmonic: np.ones_like(harmonic, float),
                      np.array([1e5]))
    assert sampled[0] == pytest.approx(20 * 1e-30, rel=1e-6)


# integration

def test_flat_phase_noise_gives_the_known_jitter():
    # -100 dBc/Hz from 10 kHz to 40 MHz: sqrt(2e-10 * 39.99e6) / (2 pi 6.24 GHz) = 2.281 ps
    grid = np.logspace(4, math.log10(40e6), 9)
    density = np.full(grid.size, 2 * 10 ** (-100 / 10))
    assert nb.rms_jitter(grid, density, CARRIER) == pytest.approx(2.2809e-12, rel=1e-3)
    assert nb.rms_jitter(grid, 4 * density, CARRIER) == pytest.approx(4.5618e-12, rel=1e-3)


def test_power_law_phase_noise_is_integrated_exactly_on_a_coarse_grid():
    # -100 dBc/Hz at 1 MHz falling as 1/f^2: 2e-10 * 1e12 * (1/1e4 - 1/4e7) rad^2
    grid = np.logspace(4, math.log10(40e6), 4)
    density = 2e-10 * (1e6 / grid) ** 2
    expected = math.sqrt(2e2 * (1e-4 - 2.5e-8)) / (2 * math.pi * CARRIER)
    assert nb.rms_jitter(grid, density, CARRIER) == pytest.approx(expected, rel=1e-6)


def test_integration_grid_must_cover_the_band():
    grid = np.logspace(5, math.log10(40e6), 5)
    with pytest.raises(nb.NoiseError):
        nb.rms_jitter(grid, np.full(grid.size, 1e-12), CARRIER)


# loop transfer functions

LOOP = dict(pump_amps=152e-6, gain_hz=423e6, resistance=16e3, c1=13.6e-12, c2=0.95e-12)


def test_open_loop_gain_at_one_frequency():
    frequency = 1e6
    s = 2j * math.pi * frequency
    series = 16e3 + 1 / (s * 13.6e-12)
    impedance = 1 / (1 / series + s * 0.95e-12)
    expected = 152e-6 * impedance * 2 * math.pi * 423e6 / s / (2 * math.pi) / 32
    assert nb.open_loop(frequency, **LOOP) == pytest.approx(expected, rel=1e-9)


def test_sampling_delay_adds_phase_lag():
    plain = nb.open_loop(4e6, **LOOP)
    delayed = nb.open_loop(4e6, **LOOP, delay=1 / (2 * 195e6))
    assert abs(delayed) == pytest.approx(abs(plain), rel=1e-9)
    assert np.angle(delayed / plain) == pytest.approx(-2 * math.pi * 4e6 / (2 * 195e6), rel=1e-6)


def test_reference_path_is_low_pass_with_gain_n_and_oscillator_path_high_pass():
    low, high = nb.transfers(nb.open_loop(np.array([1e2, 1e9]), **LOOP, delay=1 / (2 * 195e6)))
    assert abs(low[0]) == pytest.approx(32, rel=1e-3)
    assert abs(low[1]) < 0.01
    assert abs(high[0]) < 1e-4
    assert abs(high[1]) == pytest.approx(1, rel=0.01)


def test_crossover_near_the_loop_bench_figure():
    grid = np.logspace(6, 7, 2001)
    loop = nb.open_loop(grid, **LOOP, delay=1 / (2 * 195e6))
    crossover = grid[np.argmin(np.abs(np.abs(loop) - 1))]
    assert 3.5e6 < crossover < 5.5e6


# .noise output and parameters

def test_spectrum_read_from_a_sweep():
    frequency, density = nb.read_spectrum(CASES / "noise_spectrum.txt")
    assert frequency == pytest.approx([1e3, 1e4, 1e5, 1e6])
    assert density[1] == pytest.approx(1.41421356e-09)


@pytest.mark.parametrize("name", ["noise_missing.txt", "noise_empty.txt", "noise_garbled.txt", "noise_nan.txt",
                                  "noise_falling.txt", "noise_one_column.txt"])
def test_missing_or_garbled_noise_output_fails(name):
    with pytest.raises(nb.NoiseError):
        nb.read_spectrum(CASES / name)


def test_operating_point_is_the_logic_search_result():
    # band 4 is the slowest band still fast at the force level, so the search ends there and not in
    # band 3, which would lock at mid-rail
    point = nb.operating_point(nb.read_params(CASES / "noise_params.txt"))
    assert point["band"] == 4
    assert point["vctrl"] == pytest.approx(0.42)
    assert point["gain"] == pytest.approx(0.1e9 / 0.3)


def test_operating_point_follows_acquire_past_a_trip():
    params = nb.read_params(CASES / "noise_params.txt")
    params["vwin_lo_v"] = 0.45
    params["vco_band5_hz"] = [6.14e9, 6.24e9, 6.34e9]
    point = nb.operating_point(params)
    assert point["band"] == 5 and point["vctrl"] == pytest.approx(0.6)


def test_operating_point_fails_without_its_parameters():
    params = nb.read_params(CASES / "noise_params.txt")
    del params["force_v"]
    with pytest.raises(nb.NoiseError):
        nb.operating_point(params)
    params = nb.read_params(CASES / "noise_params.txt")
    del params["vco_band15_hz"]
    with pytest.raises(nb.NoiseError):
        nb.operating_point(params)


def test_operating_point_fails_when_no_band_locks_inside_the_trips():
    params = nb.read_params(CASES / "noise_params.txt")
    params["vwin_lo_v"], params["vwin_hi_v"] = 0.58, 0.62
    with pytest.raises(nb.NoiseError):
        nb.operating_point(params)


def test_worst_varactor_group_in_either_order():
    quiet, loud = np.array([1.0, 4.0]), np.array([2.0, 3.0])
    assert nb.worst_gate_noise({"low": quiet, "high": loud}) == pytest.approx([2.0, 4.0])
    assert nb.worst_gate_noise({"low": loud, "high": quiet}) == pytest.approx([2.0, 4.0])


def test_parameter_file_with_a_bad_number_fails(tmp_path):
    path = tmp_path / "params.txt"
    path.write_text("# test\nicp_up_a 1.5e-4x\n")
    with pytest.raises(nb.NoiseError):
        nb.read_params(path)
    path.write_text("# test\nicp_up_a\n")
    with pytest.raises(nb.NoiseError):
        nb.read_params(path)
    with pytest.raises(nb.NoiseError):
        nb.need(nb.read_params(CASES / "noise_params.txt"), "lpf_r_ohm")


class FakeBench:
    """Stands in for a corner's bench: simulate copies prepared outputs instead of running ngspice."""

    def __init__(self, folder, outputs):
        self.folder = folder
        self.outputs = outputs

    def simulate(self, name, lines):
        for index, case in enumerate(self.outputs):
            if case is not None:
                (self.folder / f"{name}_{index}.txt").write_text((CASES / case).read_text())
        return ""


def test_noise_runs_returns_power_densities(tmp_path):
    bench = FakeBench(tmp_path, ["noise_spectrum.txt", "noise_spectrum.txt"])
    frequency, spectra = nb.noise_runs(bench, "check", [], "vin", [("a", "v(a)", []), ("b", "v(b)", [])])
    assert frequency == pytest.approx([1e3, 1e4, 1e5, 1e6])
    assert spectra["b"][1] == pytest.approx(2e-18)


@pytest.mark.parametrize("outputs", [["noise_spectrum.txt", None], ["noise_spectrum.txt", "noise_garbled.txt"]])
def test_noise_runs_fail_on_a_missing_or_garbled_sweep(tmp_path, outputs):
    bench = FakeBench(tmp_path, outputs)
    with pytest.raises(nb.NoiseError):
        nb.noise_runs(bench, "check", [], "vin", [("a", "v(a)", []), ("b", "v(b)", [])])


# edge timing

def test_edge_timing_from_input_noise_and_slew_up_to_the_edge_gain():
    frequency = np.logspace(3, 10, 8)
    referred = np.full(8, 2e-9)
    gain = np.array([200, 200, 200, 200, 200, 50, 5, 0.5])
    timing, top = nb.edge_timing(frequency, gain * referred, referred, 1e10, 2e10)
    assert top == pytest.approx(1e9)
    assert timing[:7] == pytest.approx(np.full(7, 4e-18 / 1e20))
    assert timing[7] == 0
    slower, _ = nb.edge_timing(frequency, gain * referred, referred, 0.5e10, 1e10)
    assert slower[0] == pytest.approx(4 * timing[0])


def test_edge_timing_fails_without_gain_or_slew():
    frequency = np.logspace(3, 5, 3)
    with pytest.raises(nb.NoiseError):
        nb.edge_timing(frequency, np.full(3, 1e-9), np.full(3, 1e-9), 1e10, 2e10)
    with pytest.raises(nb.NoiseError):
        nb.edge_timing(frequency, np.full(3, 1e-7), np.full(3, 1e-9), 0.0, 2e10)


def test_rising_slew_of_a_ramp_and_of_a_flat_line():
    time = np.linspace(0, 1e-9, 101)
    assert nb.rising_slew(time, 1.2e9 * time, 0.6) == pytest.approx(1.2e9)
    with pytest.raises(nb.NoiseError):
        nb.rising_slew(time, np.full(101, 0.3), 0.6)
    with pytest.raises(nb.NoiseError):
        nb.rising_slew(time, 1.2 - 1.2e9 * time, 0.6)


# phase noise table for the plot

def test_plot_reads_the_table_and_the_jitter():
    import plot_phase_noise

    table, jitter = plot_phase_noise.read_csv(CASES / "noise_phase.csv")
    assert jitter == pytest.approx(0.3642)
    assert table["offset_hz"] == pytest.approx([1e4, 1e6, 4e7])
    assert table["pump"][1] == pytest.approx(-110.0)


@pytest.mark.parametrize("name", ["noise_phase_garbled.csv", "noise_spectrum.txt", "noise_missing.csv"])
def test_plot_refuses_a_garbled_or_missing_table(name):
    import plot_phase_noise

    with pytest.raises((ValueError, OSError)):
        plot_phase_noise.read_csv(CASES / name)
