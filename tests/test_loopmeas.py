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


def test_static_error_is_the_mean_of_the_last_cycles():
    errors = np.concatenate([np.full(30, 80e-12), np.full(10, 4e-12), np.full(10, 8e-12)])
    assert loopmeas.static_error(errors) == pytest.approx(6e-12)
    assert loopmeas.static_error(-errors) == pytest.approx(-6e-12)
    with pytest.raises(loopmeas.MeasurementError):
        loopmeas.static_error(np.ones(19))


def test_frequency_ppm_of_a_slow_and_a_fast_train():
    slow = np.arange(50) / 194.9e6
    fast = np.arange(50) / 195.1e6
    assert loopmeas.frequency_ppm(slow, 195e6) == pytest.approx(-512.8, abs=0.1)
    assert loopmeas.frequency_ppm(fast, 195e6) == pytest.approx(512.8, abs=0.1)


def test_frequency_ppm_needs_rising_edges():
    with pytest.raises(loopmeas.MeasurementError):
        loopmeas.frequency_ppm([0, 1e-9], 195e6)
    with pytest.raises(loopmeas.MeasurementError):
        loopmeas.frequency_ppm(np.arange(5)[::-1] * 5e-9, 195e6)


def test_model_error_takes_the_worst_cycle_in_either_order():
    transistors = 150e-12 * 0.8 ** np.arange(12)
    model = transistors.copy()
    model[3] += 15e-12
    model[7] -= 6e-12
    assert loopmeas.model_error_pct(model, transistors, 150e-12) == pytest.approx(10)
    assert loopmeas.model_error_pct(transistors, model, 150e-12) == pytest.approx(10)


def test_model_error_ignores_model_cycles_beyond_the_transistor_run():
    transistors = np.full(10, 20e-12)
    model = np.concatenate([np.full(10, 20e-12), [900e-12]])
    assert loopmeas.model_error_pct(model, transistors, 150e-12) == pytest.approx(0)


def test_model_error_rejects_a_short_or_garbled_model():
    transistors = np.full(10, 20e-12)
    with pytest.raises(loopmeas.MeasurementError):
        loopmeas.model_error_pct(np.full(9, 20e-12), transistors, 150e-12)
    with pytest.raises(loopmeas.MeasurementError):
        loopmeas.model_error_pct(np.append(np.full(9, 20e-12), np.nan), transistors, 150e-12)
    with pytest.raises(loopmeas.MeasurementError):
        loopmeas.model_error_pct(transistors, transistors, 0)


def chain_waves(oscillator_hz=6.24e9, delays=(40e-12, 90e-12, 150e-12), stop=20e-9, step=0.5e-12, divided=4):
    time = np.arange(0, stop, step)
    cycles = oscillator_hz * time
    div4, c2c, div8 = delays
    tank = 0.4 * np.sin(2 * np.pi * cycles)
    quarter = np.sin(2 * np.pi * oscillator_hz * (time - div4) / divided)
    clock = np.sin(2 * np.pi * oscillator_hz * (time - div4 - c2c) / 4)
    feedback = np.sin(2 * np.pi * oscillator_hz * (time - div4 - c2c - div8) / 32)
    # fb2 toggles halfway through the divide-by-8's delay, and fb follows its rising edge
    middle = np.sin(2 * np.pi * oscillator_hz * (time - div4 - c2c - div8 / 2) / 16)
    return {
        "time": time, "v(tank_p)": 0.65 + tank / 2, "v(tank_n)": 0.65 - tank / 2,
        "v(q_p)": 0.6 + 0.2 * quarter, "v(q_n)": 0.6 - 0.2 * quarter,
        "v(clk4)": np.where(clock > 0, 1.2, 0.0), "v(fb)": np.where(feedback > 0, 1.2, 0.0),
        "v(fb2)": np.where(middle > 0, 1.2, 0.0),
        "v(xvco.gate_low_p)": 0.56 + 0.3 * np.sin(2 * np.pi * cycles),
    }


def test_settled_chain_reads_frequency_means_and_delays():
    waves = chain_waves()
    state = loopmeas.settled_chain(waves, 1.2, 12e-9)
    assert state["hz"] == pytest.approx(6.24e9, rel=1e-5)
    assert state["divides"]
    assert state["means"]["tank_p"] == pytest.approx(0.65, abs=2e-3)
    assert state["means"]["xvco.gate_low_p"] == pytest.approx(0.56, abs=2e-3)
    assert state["div4_delay"] == pytest.approx(40e-12, abs=1.5e-12)
    assert state["c2c_delay"] == pytest.approx(90e-12, abs=1.5e-12)
    assert state["div8_delay"] == pytest.approx(150e-12, abs=1.5e-12)


def test_settled_chain_reads_a_divider_delay_longer_than_a_clk4_period():
    state = loopmeas.settled_chain(chain_waves(delays=(40e-12, 90e-12, 700e-12)), 1.2, 12e-9)
    assert state["div8_delay"] == pytest.approx(700e-12, abs=1.5e-12)


def test_settled_chain_catches_a_wrong_ratio():
    waves = chain_waves(divided=2)
    assert not loopmeas.settled_chain(waves, 1.2, 12e-9, delays=False)["divides"]
    with pytest.raises(loopmeas.MeasurementError):
        loopmeas.settled_chain(waves, 1.2, 12e-9)


def test_settled_chain_needs_a_window_inside_the_run():
    with pytest.raises(loopmeas.MeasurementError):
        loopmeas.settled_chain(chain_waves(), 1.2, 30e-9)


def test_pulse_widths_of_a_known_train():
    time, volts = square(5e-9, 1e-9, 30e-9)
    widths = loopmeas.pulse_widths(time, volts, 0.6)
    assert widths == pytest.approx(np.full(widths.size, 2.5e-9), abs=2e-12)
    with pytest.raises(loopmeas.MeasurementError):
        loopmeas.pulse_widths(time, np.zeros(time.size), 0.6)


def test_admittance_rc_of_a_known_filter():
    r, c1, c2 = 16e3, 13.6e-12, 0.1e-12

    def row(hertz):
        s = 2j * np.pi * hertz
        y = s * c2 + s * c1 / (1 + s * r * c1)
        return hertz, y.real, y.imag

    found = loopmeas.admittance_rc([row(100e6), row(1e3)])
    assert found == pytest.approx((r, c1, c2), rel=2e-3)


def test_admittance_rc_rejects_a_bad_table():
    with pytest.raises(loopmeas.MeasurementError):
        loopmeas.admittance_rc([(1e3, 0, 1e-8)])
    with pytest.raises(loopmeas.MeasurementError):
        loopmeas.admittance_rc([(1e3, 0, 1e-8), (1e9, -1e-4, 1e-3)])


def test_settled_chain_rejects_a_run_without_its_feedback():
    waves = chain_waves()
    del waves["v(fb2)"]
    with pytest.raises(loopmeas.MeasurementError):
        loopmeas.settled_chain(waves, 1.2, 12e-9)
    assert loopmeas.settled_chain(waves, 1.2, 12e-9, delays=False)["divides"]


def test_released_charge_of_a_decaying_push():
    time = np.linspace(0, 20e-9, 20001)
    volts = 0.6 + 0.04 * np.exp(-time / 1e-9)
    charge = loopmeas.released_charge(time, volts, 0.6, 1e3, 10e-9)
    assert charge == pytest.approx(0.04 * 1e-9 / 1e3 * (1 - np.exp(-10)), rel=1e-3)
    assert loopmeas.released_charge(time, 1.2 - volts, 0.6, 1e3, 10e-9) == pytest.approx(-charge, rel=1e-6)
    assert loopmeas.released_charge(time, volts, 0.6, 2e3, 10e-9) == pytest.approx(charge / 2, rel=1e-6)


def test_released_charge_needs_a_window_inside_the_run():
    time = np.linspace(0, 5e-9, 101)
    with pytest.raises(loopmeas.MeasurementError):
        loopmeas.released_charge(time, np.full(time.size, 0.6), 0.6, 1e3, 10e-9)
    with pytest.raises(loopmeas.MeasurementError):
        loopmeas.released_charge(time, np.full(time.size - 1, 0.6), 0.6, 1e3, 2e-9)
    with pytest.raises(loopmeas.MeasurementError):
        loopmeas.released_charge(time, np.full(time.size, 0.6), 0.6, 0, 2e-9)


def test_cycle_means_of_a_ramp_and_a_fast_ripple():
    time = np.linspace(0, 50e-9, 50001)
    ramp = 0.5 + 1e6 * time
    means = loopmeas.cycle_means(time, ramp, [10e-9, 30e-9], 5e-9)
    assert means == pytest.approx([0.5075, 0.5275], abs=1e-6)
    ripple = 0.6 + 0.035 * np.sin(2 * np.pi * 12.5e9 * time)
    assert loopmeas.cycle_means(time, ripple, [10e-9, 30e-9], 5.12e-9) == pytest.approx([0.6, 0.6], abs=2e-4)


def test_cycle_means_need_whole_cycles_inside_the_run():
    time = np.linspace(0, 10e-9, 101)
    with pytest.raises(loopmeas.MeasurementError):
        loopmeas.cycle_means(time, np.full(time.size, 0.6), [4e-9], 5e-9)
    with pytest.raises(loopmeas.MeasurementError):
        loopmeas.cycle_means(time, np.full(time.size, 0.6), [11e-9], 5e-9)
    with pytest.raises(loopmeas.MeasurementError):
        loopmeas.cycle_means(time, np.full(time.size, 0.6), [], 5e-9)
