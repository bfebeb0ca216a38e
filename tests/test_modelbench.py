import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import loopmeas  # noqa: E402
import modelbench  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def square(period, delay, stop, step=1e-12, high=1.2):
    time = np.arange(0, stop, step)
    phase = ((time - delay) % period) / period
    return time, np.where((time >= delay) & (phase < 0.5), high, 0.0)


def divided(time, clock, ratio, delay, level=0.6, high=1.2):
    """A counter output that toggles every ratio/2 rising clock edges, delay after the edge."""
    edges = loopmeas.rising_edges(time, clock, level)
    toggles = edges[ratio // 2 - 1::ratio // 2] + delay
    state = np.searchsorted(toggles, time, side="right") % 2
    return state * high


# parameter file

def test_parameter_file_round_trip(tmp_path):
    params = modelbench.read_params(CASES / "params_complete.txt")
    path = tmp_path / "params.txt"
    modelbench.write_params(path, params, "written by the round-trip test")
    assert path.read_text().splitlines()[0] == "# written by the round-trip test"
    again = modelbench.read_params(path)
    assert again.keys() == params.keys()
    assert again["corner"] == "tt"
    for name in modelbench.ORDER[1:]:
        assert again[name] == pytest.approx(params[name], rel=1e-9)
    assert again["div4_free_code31_hz"] == pytest.approx([2.215e9 * 0.98, 2.215e9, 2.215e9 * 1.02])
    assert len(again["vco_band7_hz"]) == 5 and len(again["div4_free_code0_hz"]) == 3


def test_parameter_file_keeps_vectors_and_scalars_apart():
    params = modelbench.read_params(CASES / "params_complete.txt")
    assert params["vco_vctrl_v"] == pytest.approx([0.3, 0.45, 0.6, 0.75, 0.9])
    assert params["div4_free_code16_hz"][1] == pytest.approx(1.54e9)
    assert params["lpf_c1_f"] == pytest.approx(13.6e-12)
    assert isinstance(params["force_v"], float)


@pytest.mark.parametrize("case", ["params_missing.txt", "params_garbled.txt", "params_short_row.txt", "no_such_file.txt"])
def test_parameter_file_refuses_a_bad_file(case):
    with pytest.raises(modelbench.ParamsError):
        modelbench.read_params(CASES / case)


def test_writer_refuses_a_missing_name(tmp_path):
    params = modelbench.read_params(CASES / "params_complete.txt")
    del params["pfd_reset_s"]
    with pytest.raises(modelbench.ParamsError):
        modelbench.write_params(tmp_path / "params.txt", params, "test")
    assert not (tmp_path / "params.txt").exists()


def test_writer_refuses_a_value_that_is_not_finite(tmp_path):
    params = modelbench.read_params(CASES / "params_complete.txt")
    params["vco_band2_hz"][3] = float("nan")
    with pytest.raises(modelbench.ParamsError):
        modelbench.write_params(tmp_path / "params.txt", params, "test")


def test_reader_refuses_a_descending_axis(tmp_path):
    text = (CASES / "params_complete.txt").read_text().replace("div4_vctrl_v 0.3 0.6 0.9", "div4_vctrl_v 0.3 0.9 0.6")
    path = tmp_path / "params.txt"
    path.write_text(text)
    with pytest.raises(modelbench.ParamsError):
        modelbench.read_params(path)


# worst-case pickers

def start(lock_time, locked=True, cal_fail=False):
    return {"lock_time_s": lock_time, "locked": locked, "cal_fail": cal_fail, "violations": 0}


def test_worst_lock_picks_the_slowest_in_either_order():
    starts = [(191e6, start(4.2e-6)), (199e6, start(7.9e-6))]
    assert modelbench.worst_lock(starts, 14e-6) == (7.9e-6, 199e6)
    assert modelbench.worst_lock(starts[::-1], 14e-6) == (7.9e-6, 199e6)


@pytest.mark.parametrize("unlocked", [start(None, locked=False), start(3e-6, cal_fail=True)])
def test_worst_lock_takes_the_run_length_for_a_start_that_did_not_lock(unlocked):
    starts = [(191e6, start(4e-6)), (195e6, unlocked)]
    assert modelbench.worst_lock(starts, 14e-6) == (14e-6, 195e6)
    assert modelbench.worst_lock(starts[::-1], 14e-6) == (14e-6, 195e6)


@pytest.mark.parametrize("garbled", [start(float("nan")), start(None), start(-1e-6), {}])
def test_worst_lock_fails_on_a_start_with_no_verdict_or_time(garbled):
    with pytest.raises(modelbench.ModelFailure):
        modelbench.worst_lock([(191e6, start(4e-6)), (195e6, garbled)], 14e-6)
    with pytest.raises(modelbench.ModelFailure):
        modelbench.worst_lock([], 14e-6)


def test_worst_loss_picks_the_largest_in_either_order():
    cases = [("LOCKED", {"loss_periods": 6.4}), ("bypass", {"loss_periods": 7.1}), ("disabled", {"loss_periods": 5.0})]
    assert modelbench.worst_loss(cases) == (7.1, "bypass")
    assert modelbench.worst_loss(cases[::-1]) == (7.1, "bypass")


def test_worst_loss_takes_the_watched_periods_when_no_flag_rose():
    cases = [("LOCKED", {"loss_periods": 6.0}), ("bypass", {"loss_periods": float("inf")})]
    assert modelbench.worst_loss(cases, 20) == (20, "bypass")
    assert modelbench.worst_loss(cases[::-1], 20) == (20, "bypass")


def test_worst_loss_fails_on_a_missing_figure():
    with pytest.raises(modelbench.ModelFailure):
        modelbench.worst_loss([("LOCKED", {"loss_periods": 6.0}), ("bypass", {"loss_periods": None})])
    with pytest.raises(modelbench.ModelFailure):
        modelbench.worst_loss([("LOCKED", {"loss_periods": float("nan")})])
    with pytest.raises(modelbench.ModelFailure):
        modelbench.worst_loss([])


# loop

def known_loop(delay=0.0):
    """A loop whose crossover sits at the filter's peak phase, 1/sqrt(RC1 RCs), where the margin is
    atan(sqrt(b)) - atan(1/sqrt(b)) with b = 1 + C1/C2."""
    resistance, c1, c2, n = 16e3, 14e-12, 1e-12, 32
    series = c1 * c2 / (c1 + c2)
    omega = 1 / math.sqrt(resistance * c1 * resistance * series)
    ratio = 1 + c1 / c2
    gain_product = n * omega ** 2 * (c1 + c2) / math.sqrt(ratio)
    icp = 150e-6
    return (icp, gain_product / icp, resistance, c1, c2, n, delay), omega / (2 * math.pi), ratio


def test_crossover_and_margin_of_a_known_loop():
    values, frequency, ratio = known_loop()
    found, margin = modelbench.crossover(*values)
    assert found == pytest.approx(frequency, rel=1e-6)
    assert margin == pytest.approx(math.degrees(math.atan(math.sqrt(ratio)) - math.atan(1 / math.sqrt(ratio))), abs=1e-4)
    assert margin == pytest.approx(61.04, abs=0.01)


def test_delay_costs_its_phase_at_crossover():
    values, frequency, _ = known_loop(delay=1 / (2 * 195e6))
    found, margin = modelbench.crossover(*values)
    assert found == pytest.approx(frequency, rel=1e-6)
    assert margin == pytest.approx(61.04 - 360 * frequency / (2 * 195e6), abs=0.01)


def test_doubling_the_pump_current_moves_the_crossover_up():
    values, frequency, _ = known_loop()
    doubled = (2 * values[0],) + values[1:]
    found, margin = modelbench.crossover(*doubled)
    assert found > 1.5 * frequency
    assert margin < 61.0


def test_crossover_refuses_a_negative_gain():
    values, _, _ = known_loop()
    with pytest.raises(ValueError):
        modelbench.crossover(values[0], -values[1], *values[2:])


def test_filter_elements_from_an_exact_admittance():
    resistance, c1, c2 = 16e3, 13.6e-12, 0.11e-12
    rows = []
    for hertz in (10e3, 4e6, 40e6):
        s = 2j * math.pi * hertz
        admittance = s * c2 + s * c1 / (1 + s * resistance * c1)
        rows.append((hertz, admittance.real, admittance.imag))
    found = modelbench.filter_elements(rows)
    assert found == pytest.approx((resistance, c1, c2), rel=1e-4)


def test_filter_elements_refuse_a_bare_capacitor():
    rows = [(hertz, 0.0, 2 * math.pi * hertz * 1e-12) for hertz in (10e3, 4e6, 40e6)]
    with pytest.raises(loopmeas.MeasurementError):
        modelbench.filter_elements(rows)


def test_lock_point_takes_the_band_nearest_at_mid_rail_and_its_slope():
    params = modelbench.read_params(CASES / "params_complete.txt")
    band, vctrl, gain = modelbench.lock_point(params, 32 * 195e6)
    middles = [np.interp(0.6, params["vco_vctrl_v"], params[f"vco_band{index}_hz"]) for index in range(8)]
    assert band == int(np.argmin(np.abs(np.array(middles) - 32 * 195e6)))
    assert gain == pytest.approx(0.4e9, rel=1e-6)
    assert np.interp(vctrl, params["vco_vctrl_v"], params[f"vco_band{band}_hz"]) == pytest.approx(32 * 195e6, rel=1e-9)


# waveform measurements

def test_counted_frequency_of_a_chain_that_divides_by_eight():
    time, clock = square(625e-12, 100e-12, 40e-9)
    feedback = divided(time, clock, 8, 150e-12)
    assert modelbench.counted_hz(time, clock, feedback, 10e-9, 30e-9, 0.6) == pytest.approx(1.6e9, rel=1e-3)


def test_counted_frequency_of_a_slow_chain_with_one_transition_in_the_window():
    time, clock = square(1.4e-9, 100e-12, 40e-9)
    feedback = divided(time, clock, 8, 150e-12)
    assert modelbench.counted_hz(time, clock, feedback, 21e-9, 27e-9, 0.6) == pytest.approx(1 / 1.4e-9, rel=1e-3)


def test_counted_frequency_follows_a_divider_that_miscounts():
    time, clock = square(625e-12, 100e-12, 60e-9)
    edges = loopmeas.rising_edges(time, clock, 0.6)
    toggles = np.sort(np.concatenate([edges[3::7], edges[6::7]])) + 150e-12
    feedback = (np.searchsorted(toggles, time, side="right") % 2) * 1.2
    counted = modelbench.counted_hz(time, clock, feedback, 10e-9, 50e-9, 0.6)
    assert counted == pytest.approx(1.6e9 * 8 / 7, rel=0.02)


def test_counted_frequency_of_a_stopped_chain_is_zero():
    time = np.arange(0, 20e-9, 1e-12)
    assert modelbench.counted_hz(time, np.full(time.size, 1.2), np.zeros(time.size), 5e-9, 15e-9, 0.6) == 0
    _, clock = square(625e-12, 100e-12, 20e-9)
    assert modelbench.counted_hz(time, clock, np.zeros(time.size), 5e-9, 15e-9, 0.6) == 0


def test_counted_frequency_with_clock_and_feedback_swapped_does_not_pass():
    time, clock = square(625e-12, 100e-12, 40e-9)
    feedback = divided(time, clock, 8, 150e-12)
    assert modelbench.counted_hz(time, feedback, clock, 10e-9, 30e-9, 0.6) != pytest.approx(1.6e9, rel=0.1)


def test_counted_frequency_refuses_a_garbled_time_axis():
    time, clock = square(625e-12, 100e-12, 10e-9)
    time[500] = time[499]
    with pytest.raises(loopmeas.MeasurementError):
        modelbench.counted_hz(time, clock, clock, 1e-9, 9e-9, 0.6)


def test_division_by_four_is_told_from_two_and_from_a_slip():
    hertz = 6e9
    time = np.arange(0, 10e-9, 0.5e-12)
    assert modelbench.divides_by_four(time, np.sin(2 * math.pi * hertz / 4 * time), hertz, 1e-9)
    assert not modelbench.divides_by_four(time, np.sin(2 * math.pi * hertz / 2 * time), hertz, 1e-9)
    assert not modelbench.divides_by_four(time, np.sin(2 * math.pi * hertz / 4 * 1.02 * time), hertz, 1e-9)
    assert not modelbench.divides_by_four(time, np.zeros(time.size), hertz, 1e-9)


def test_edge_delay_and_its_direction():
    source = np.arange(10) * 5e-9
    assert modelbench.edge_delays(source, source + 120e-12, 1e-9) == pytest.approx(120e-12)
    with pytest.raises(loopmeas.MeasurementError):
        modelbench.edge_delays(source + 120e-12, source, 1e-9)


def test_high_width_of_known_pulses():
    time = np.arange(0, 20e-9, 1e-12)
    phase = time % 5e-9
    pulses = np.where((phase > 1e-9) & (phase < 1.3e-9), 1.2, 0.0)
    assert modelbench.high_widths(time, pulses, 0.6, 0) == pytest.approx(300e-12, abs=2e-12)
    assert modelbench.high_widths(time, 1.2 - pulses, 0.6, 2e-9) == pytest.approx(4.7e-9, abs=2e-12)
    with pytest.raises(loopmeas.MeasurementError):
        modelbench.high_widths(time, np.zeros(time.size), 0.6, 0)


def test_counted_frequency_of_a_code_with_two_clock_edges_in_its_window():
    time, clock = square(1.3e-9, 100e-12, 60e-9)
    feedback = divided(time, clock, 8, 150e-12)
    assert modelbench.counted_hz(time, clock, feedback, 36.5e-9, 40e-9, 0.6) == pytest.approx(1 / 1.3e-9, rel=1e-3)
    assert modelbench.counted_hz(time, clock, feedback, 36.5e-9, 37.5e-9, 0.6) == 0


def test_recovering_codes_of_a_smooth_sweep_are_none():
    assert modelbench.recovering_codes([0.8e9 * 1.03 ** code for code in range(32)]) == []


def test_recovering_codes_around_a_jump_either_way_and_a_zero():
    rising = [1e9] * 10 + [1.3e9] * 22
    falling = [1.3e9] * 10 + [1e9] * 22
    assert modelbench.recovering_codes(rising) == [9, 10, 11, 12]
    assert modelbench.recovering_codes(falling) == [9, 10, 11, 12]
    stopped = [1e9] * 32
    stopped[31] = 0.0
    assert modelbench.recovering_codes(stopped) == [30, 31]


def test_settled_ratios_interpolate_between_anchor_codes():
    swept = [1e9 + 0.04e9 * code for code in range(32)]
    settled = [swept[10] * 1.05, swept[20] * 1.03, swept[31] * 1.02]
    ratios = modelbench.settled_ratios(swept, settled, [10, 20, 31])
    assert ratios[0] == pytest.approx(1.0)
    assert ratios[5] == pytest.approx(1.025)
    assert ratios[10] == pytest.approx(1.05)
    assert ratios[15] == pytest.approx(1.04)
    assert ratios[31] == pytest.approx(1.02)


def test_settled_ratios_skip_a_dead_anchor_and_fail_without_any():
    swept = [1e9] * 32
    ratios = modelbench.settled_ratios(swept, [0.0, 1.1e9, 1.1e9], [10, 20, 31])
    assert ratios[10] == pytest.approx(1.05)
    with pytest.raises(loopmeas.MeasurementError):
        modelbench.settled_ratios(swept, [0.0, 0.0, 0.0], [10, 20, 31])


def test_ripple_delay_longer_than_a_clock_period():
    period = 640e-12
    clocks = np.arange(64) * period
    middle = clocks[3::4] + 480e-12
    last = clocks[7::8] + 670e-12
    assert modelbench.ripple_delay(clocks, middle, last, period) == pytest.approx(670e-12)
    assert modelbench.ripple_delay(clocks, middle - 200e-12, last - 200e-12, period) == pytest.approx(470e-12)
