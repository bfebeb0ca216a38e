import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import loopmeas  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def square(period, delay, stop, step=1e-12, high=1.2):
    time = np.arange(0, stop, step)
    phase = ((time - delay) % period) / period
    return time, np.where((time >= delay) & (phase < 0.5), high, 0.0)


def test_rising_edges_of_a_known_square():
    time, volts = square(5e-9, 1.3e-9, 30e-9)
    edges = loopmeas.rising_edges(time, volts, 0.6)
    assert edges[0] == pytest.approx(1.3e-9, abs=1.1e-12)
    assert np.diff(edges) == pytest.approx(np.full(edges.size - 1, 5e-9), abs=2e-12)


def test_rising_edges_ignore_falling_edges():
    time, volts = square(4e-9, 1e-9, 20e-9)
    edges = loopmeas.rising_edges(time, 1.2 - volts, 0.6)
    assert edges[0] == pytest.approx(3e-9, abs=1.1e-12)


def test_rising_edges_interpolate_a_ramp():
    edges = loopmeas.rising_edges([0, 1, 2], [0, 1, 2], 0.25)
    assert edges == pytest.approx([0.25])


def test_phase_error_sign_and_size():
    reference = np.arange(10) * 5e-9
    lagging = loopmeas.phase_errors(reference, reference + 120e-12, 5e-9)
    leading = loopmeas.phase_errors(reference, reference - 120e-12, 5e-9)
    assert lagging == pytest.approx(np.full(10, 120e-12))
    assert leading == pytest.approx(np.full(10, -120e-12))


def test_phase_error_picks_the_nearest_edge():
    reference = np.array([10e-9, 15e-9])
    feedback = np.array([9.5e-9, 10.1e-9, 14.0e-9, 15.3e-9])
    assert loopmeas.phase_errors(reference, feedback, 5e-9) == pytest.approx([0.1e-9, 0.3e-9])


def test_phase_error_needs_edges():
    with pytest.raises(loopmeas.MeasurementError):
        loopmeas.phase_errors([], [1e-9], 5e-9)
    with pytest.raises(loopmeas.MeasurementError):
        loopmeas.phase_errors([1e-9], [10e-9], 5e-9)


def test_count_error_catches_a_slip_either_way():
    reference = np.arange(20) * 5e-9
    assert loopmeas.count_error(reference, reference + 1e-10, 5e-9) == 0
    extra = np.sort(np.append(reference + 1e-10, 42.6e-9))
    assert loopmeas.count_error(reference, extra, 5e-9) == 1
    assert loopmeas.count_error(reference, np.delete(reference + 1e-10, 7), 5e-9) == 1


def test_correction_of_a_decaying_error():
    errors = 200e-12 * 0.5 ** (np.arange(30) / 10)
    assert loopmeas.correction_pct(errors) == pytest.approx(50)


def test_correction_is_negative_when_the_error_grows():
    errors = 100e-12 * (1 + np.arange(30) / 10)
    assert loopmeas.correction_pct(errors) == pytest.approx(-100)


def test_correction_counts_an_overshoot():
    errors = np.concatenate([[100e-12], np.full(29, -50e-12)])
    assert loopmeas.correction_pct(errors) == pytest.approx(150)


def test_correction_needs_a_starting_error():
    with pytest.raises(loopmeas.MeasurementError):
        loopmeas.correction_pct(np.zeros(30))
    with pytest.raises(loopmeas.MeasurementError):
        loopmeas.correction_pct(np.ones(5) * 1e-10)


def test_lock_error_takes_the_worst_of_the_last_cycles_in_either_order():
    rising = np.concatenate([np.full(40, 500e-12), np.linspace(-30e-12, 10e-12, 20)])
    falling = np.concatenate([np.full(40, 500e-12), np.linspace(10e-12, -30e-12, 20)])
    assert loopmeas.lock_error(rising) == pytest.approx(30e-12)
    assert loopmeas.lock_error(falling) == pytest.approx(30e-12)
    with pytest.raises(loopmeas.MeasurementError):
        loopmeas.lock_error(np.ones(19))


def test_average_power_of_a_known_current():
    time = np.linspace(0, 100e-9, 1001)
    current = np.where(time < 50e-9, -10e-3, -20e-3)
    assert loopmeas.average_power(time, current, 1.2, 60e-9, 100e-9) == pytest.approx(24e-3)
    assert loopmeas.average_power(time, current, 1.2, 0, 40e-9) == pytest.approx(12e-3)


def test_average_power_window_outside_the_run_fails():
    time = np.linspace(0, 100e-9, 11)
    with pytest.raises(loopmeas.MeasurementError):
        loopmeas.average_power(time, np.zeros(11), 1.2, 50e-9, 200e-9)


def test_read_wrdata_case():
    waves = loopmeas.read_wrdata(CASES / "wrdata_small.txt", ["time", "v(fb)"])
    assert waves["v(fb)"] == pytest.approx([0.0, 1.2, 0.0])


@pytest.mark.parametrize("name", ["wrdata_garbled.txt", "wrdata_short_row.txt", "wrdata_missing.txt"])
def test_read_wrdata_rejects_bad_files(name):
    with pytest.raises(loopmeas.MeasurementError):
        loopmeas.read_wrdata(CASES / name, ["time", "v(fb)"])


def test_read_wrdata_rejects_a_missing_column():
    with pytest.raises(loopmeas.MeasurementError):
        loopmeas.read_wrdata(CASES / "wrdata_small.txt", ["time", "v(ref)"])
