import math
import sys
from concurrent.futures import Future, ThreadPoolExecutor
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import loopmeas  # noqa: E402
import modelbench  # noqa: E402
import band_search  # noqa: E402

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


@pytest.mark.parametrize("name", ["force_ohm", "force_c1_ohm"])
@pytest.mark.parametrize("value", [0.0, -800.0])
def test_writer_refuses_a_force_leg_that_is_not_a_resistance(tmp_path, name, value):
    params = modelbench.read_params(CASES / "params_complete.txt")
    params[name] = value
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


def test_loop_extremes_pick_each_worst_in_either_order():
    # (band, vctrl, reference, gain, crossover, margin)
    slow = (9, 0.74, 191e6, 450e6, 3.3e6, 61.0)
    fast = (5, 0.46, 199e6, 620e6, 4.5e6, 54.0)
    for points in ([slow, fast], [fast, slow]):
        extremes = modelbench.loop_extremes(points, 4e6)
        assert extremes["gain_min"] == slow and extremes["gain_max"] == fast
        assert extremes["crossover_min"] == slow and extremes["crossover_max"] == fast
        assert extremes["margin_min"] == fast
        # 3.3 MHz is 19 % below 4 MHz, 4.5 MHz 12 % above
        assert extremes["crossover_worst"] == slow


def test_loop_extremes_fail_on_no_point_or_a_number_missing():
    with pytest.raises(modelbench.ModelFailure):
        modelbench.loop_extremes([], 4e6)
    with pytest.raises(modelbench.ModelFailure):
        modelbench.loop_extremes([(5, 0.5, 195e6, 500e6, float("nan"), 55.0)], 4e6)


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


def test_scaled_sweep_scales_only_the_codes_not_counted_from_their_own_start():
    assert modelbench.scaled_sweep([1e9, 2e9, 3e9], {1}, [1.1, 1.2, 1.3]) == pytest.approx([1.1e9, 2e9, 3.9e9])
    assert modelbench.scaled_sweep([1e9, 2e9], set(), [2.0, 0.5]) == pytest.approx([2e9, 1e9])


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


# oscillator steady state

KICK = {"tank_p": 0.625, "tank_n": 0.575}


def oscillator_run(vctrl_mean=0.6, gate_mean=0.7):
    """One run at 0.6 V whose vctrl started 20 mV below its setting, with every coupled node on its bias
    node but gate_high_n."""
    starts = dict.fromkeys(modelbench.SLOW_NETS, 0.7) | {"vctrl": 0.58}
    means = dict.fromkeys(modelbench.SLOW_NETS, 0.7) | {"vctrl": vctrl_mean, "xvco.gate_high_n": gate_mean}
    targets = {"xvco.bias_low": 0.7, "xvco.bias_high": 0.7, "vbiasp": 0.7, "xdiv4.hold": 0.7}
    return starts, means, targets


def test_settled_run_keeps_its_start():
    following, error = modelbench.next_start(0.6, KICK, *oscillator_run())
    assert error == pytest.approx(0.0, abs=1e-12)
    assert following[modelbench.VCTRL_DROP] == pytest.approx(0.02)
    assert following["xvco.gate_high_n"] == pytest.approx(0.7) and following["tank_p"] == 0.625


def test_vctrl_above_its_setting_starts_lower_and_counts_three_times():
    following, error = modelbench.next_start(0.6, KICK, *oscillator_run(vctrl_mean=0.602))
    assert error == pytest.approx(0.006)
    assert following[modelbench.VCTRL_DROP] == pytest.approx(0.02 + 4 * 0.002)
    following, error = modelbench.next_start(0.6, KICK, *oscillator_run(vctrl_mean=0.598))
    assert following[modelbench.VCTRL_DROP] == pytest.approx(0.02 - 4 * 0.002)


def test_coupled_node_above_its_bias_starts_lower():
    following, error = modelbench.next_start(0.6, KICK, *oscillator_run(gate_mean=0.703))
    assert error == pytest.approx(0.003)
    assert following["xvco.gate_high_n"] == pytest.approx(0.697)
    assert following["xvco.gate_high_p"] == pytest.approx(0.7)


def test_run_without_its_vctrl_mean_fails():
    starts, means, targets = oscillator_run()
    del means["vctrl"]
    with pytest.raises(KeyError):
        modelbench.next_start(0.6, KICK, starts, means, targets)


# cross-temperature cases

@pytest.mark.parametrize("temp_c, pairs", [(125.0, [(-40.0, 125.0)]), (-40.0, [(125.0, -40.0)]),
                                           (27.0, [(-40.0, 125.0), (125.0, -40.0)])])
def test_temperature_pairs_lock_at_the_corner_or_both_ways(temp_c, pairs):
    assert modelbench.temperature_pairs(temp_c) == pairs


@pytest.mark.parametrize("temp_c, others", [(125.0, [-40.0]), (-40.0, [125.0]), (27.0, [-40.0, 125.0])])
def test_other_temperatures_leave_the_corner_out(temp_c, others):
    assert modelbench.other_temperatures(temp_c) == others


def test_parameters_from_the_runs_at_another_temperature():
    params = modelbench.read_params(CASES / "params_complete.txt")
    volts = [params["vco_vctrl_v"][index] for index in modelbench.OTHER_POINTS]
    # every band 20 MHz faster, bands 2 to 6 at the three points and the rest at mid-rail only
    tuning = {band: [hertz + 20e6 for hertz in np.interp(volts, params["vco_vctrl_v"], params[f"vco_band{band}_hz"])]
              for band in range(2, 7)}
    middle = {band: params[f"vco_band{band}_hz"][2] + 20e6 for band in range(modelbench.BANDS)}
    counted = [params[f"div4_free_code{code}_hz"][1] * 1.05 for code in range(32)]
    measured = {"volts": volts, "middle": middle, "tuning": tuning, "counted": counted, "thresholds": (0.8, 0.4),
                "force": {"held_v": 0.62, "vctrl_v": 0.621, "c1_v": 0.619, "vctrl_ohm": 1000.0, "c1_ohm": 2000.0}}
    other = modelbench.params_from_runs(params, 125, measured)
    assert other["temp_c"] == 125
    assert other["vco_band4_hz"] == pytest.approx([hertz + 20e6 for hertz in params["vco_band4_hz"]])
    assert other["whole_bands"] == [2, 3, 4, 5, 6]
    # band 0 carried along band 2 from 6.70 GHz: 120 MHz at the ends times (6.70 / 6.47956) cubed
    assert other["vco_band0_hz"][2] == pytest.approx(6.70e9)
    assert other["vco_band0_hz"][0] == pytest.approx(6.70e9 - 120e6 * 1.10557, rel=1e-5)
    assert other["div4_free_code16_hz"][1] == pytest.approx(1.05 * params["div4_free_code16_hz"][1])
    assert (other["vwin_hi_v"], other["vwin_lo_v"], other["force_v"]) == (0.8, 0.4, 0.62)
    assert (other["force_ohm"], other["force_c1_ohm"]) == (1000.0, 2000.0)
    tuning[3] = tuning[3][:1]
    with pytest.raises(modelbench.ParamsError):
        modelbench.params_from_runs(params, 125, measured)
    tuning[3] = tuning[4]
    del middle[9]
    with pytest.raises(modelbench.ParamsError):
        modelbench.params_from_runs(params, 125, measured)


def test_coil_resistance_follows_its_coefficient_and_catches_a_header_that_did_not_take():
    # 3.92 ohm at 27 C with tc1 = 3.8e-3: 2.922 ohm at -40 C and 5.380 ohm at 125 C
    assert modelbench.follows_temperature(3.92, 2.922, 27, -40)
    assert modelbench.follows_temperature(3.92, 5.380, 27, 125)
    assert modelbench.follows_temperature(5.380, 2.922, 125, -40)
    assert not modelbench.follows_temperature(2.922, 5.380, 125, -40)
    assert not modelbench.follows_temperature(3.92, 3.92, 27, 125)
    assert not modelbench.follows_temperature(3.92, 4.65, 27, 125)
    assert not modelbench.follows_temperature(0.0, 5.380, 27, 125)
    assert not modelbench.follows_temperature(3.92, float("nan"), 27, 125)


def test_free_table_scales_every_column_by_the_mid_rail_ratio():
    params = modelbench.read_params(CASES / "params_complete.txt")
    middle = [1.1 * params[f"div4_free_code{code}_hz"][1] for code in range(32)]
    middle[3], middle[5] = 0.0, 1.3e9
    params["div4_free_code5_hz"] = [0.0, 0.0, 0.0]
    table = modelbench.free_table_at(params, middle)
    assert table["div4_free_code16_hz"] == pytest.approx([1.1 * value for value in params["div4_free_code16_hz"]])
    assert table["div4_free_code31_hz"] == pytest.approx([2.215e9 * 0.98 * 1.1, 2.215e9 * 1.1, 2.215e9 * 1.02 * 1.1])
    assert table["div4_free_code3_hz"] == [0.0, 0.0, 0.0]
    assert table["div4_free_code5_hz"] == pytest.approx([1.3e9] * 3)


def test_free_table_refuses_a_short_row():
    params = modelbench.read_params(CASES / "params_complete.txt")
    with pytest.raises(modelbench.ParamsError):
        modelbench.free_table_at(params, [1e9] * 31)


def test_parameters_at_another_temperature_keep_the_rest():
    params = modelbench.read_params(CASES / "params_complete.txt")
    curves = {band: [hertz * 0.99 for hertz in params[f"vco_band{band}_hz"]] for band in range(modelbench.BANDS)}
    middle = [params[f"div4_free_code{code}_hz"][1] * 0.9 for code in range(32)]
    legs = {"held_v": 0.61, "vctrl_v": 0.61, "c1_v": 0.61, "vctrl_ohm": 700.0, "c1_ohm": 1400.0}
    other = modelbench.params_at(params, -40, curves, middle, (0.83, 0.37), legs)
    assert other["temp_c"] == -40
    assert other["vco_band4_hz"] == pytest.approx([hertz * 0.99 for hertz in params["vco_band4_hz"]])
    assert other["div4_free_code16_hz"][1] == pytest.approx(0.9 * 1.54e9)
    assert (other["vwin_hi_v"], other["vwin_lo_v"], other["force_v"]) == (0.83, 0.37, 0.61)
    assert (other["force_ohm"], other["force_c1_ohm"]) == (700.0, 1400.0) and params["force_ohm"] == 800
    assert other["lpf_c1_f"] == params["lpf_c1_f"] and other["icp_up_a"] == params["icp_up_a"]
    assert params["temp_c"] == 27 and params["vco_band4_hz"][0] == pytest.approx(6.11912e9)
    curves[2] = curves[2][:4]
    with pytest.raises(modelbench.ParamsError):
        modelbench.params_at(params, -40, curves, middle, (0.83, 0.37), legs)


def test_static_lock_point_inside_and_beyond_the_curve():
    params = modelbench.read_params(CASES / "params_complete.txt")
    # band 4 runs from 6.11912 GHz at 0.3 V at 0.4 GHz/V
    assert modelbench.static_lock_vctrl(params, 4, 6.23912e9) == pytest.approx(0.6, abs=1e-9)
    assert modelbench.static_lock_vctrl(params, 4, 6.39912e9) == pytest.approx(1.0, abs=1e-9)
    assert modelbench.static_lock_vctrl(params, 4, 6.07912e9) == pytest.approx(0.2, abs=1e-9)
    params["vco_band4_hz"] = params["vco_band4_hz"][::-1]
    with pytest.raises(modelbench.ParamsError):
        modelbench.static_lock_vctrl(params, 4, 6.2e9)


def test_window_margin_from_the_nearer_edge():
    assert modelbench.window_margin(0.6, 1.2) == pytest.approx(0.3)
    assert modelbench.window_margin(0.32, 1.2) == pytest.approx(0.02)
    assert modelbench.window_margin(0.86, 1.2) == pytest.approx(0.04)
    assert modelbench.window_margin(0.95, 1.2) == pytest.approx(-0.05)
    assert modelbench.window_margin(0.2, 1.14) == pytest.approx(-0.085)


def rules(**counts):
    assert set(counts) <= set(modelbench.runner.RULES)
    return {**dict.fromkeys(modelbench.runner.RULES, 0), **counts}


def crossed(margin=0.1, locked=1, cal_fail=0, lock_time=8e-6, band=4, ibias=20, divides=True, calibrated=1,
            breaches=None, calibration_breaches=None):
    return {"calibration": {"band": 4, "ibias": 20, "locked": calibrated, "cal_fail": 0,
                            "breaches": rules() if calibration_breaches is None else calibration_breaches},
            "lock": {"band": band, "ibias": ibias, "locked": locked, "cal_fail": cal_fail, "lock_time_s": lock_time,
                     "breaches": rules() if breaches is None else breaches},
            "margin_v": margin, "divides": divides}


def test_crossed_case_that_holds_lock_passes():
    assert modelbench.judge_crossed(crossed()) == []


def test_crossed_case_passes_a_breach_of_the_window_rule_alone():
    assert modelbench.judge_crossed(crossed(breaches=rules(window=3))) == []
    assert modelbench.judge_crossed(crossed(calibration_breaches=rules(window=1))) == []


@pytest.mark.parametrize("case, reason", [
    (crossed(margin=-0.01), "vctrl outside the window"),
    (crossed(locked=0), "lock flag low"),
    (crossed(cal_fail=1), "lock flag low"),
    (crossed(lock_time=math.inf), "count not within 100 ppm"),
    (crossed(band=5), "codes moved"),
    (crossed(divides=False), "divider does not divide"),
    (crossed(divides=None), "divider does not divide"),
    (crossed(calibrated=0), "no lock at the calibration temperature"),
    (crossed(margin=None), "no margin"),
    (crossed(margin=float("nan")), "no margin"),
    (crossed(breaches=rules(window=2, output_pulse=1)), "model rule breach"),
    (crossed(breaches=rules(frozen_band=1)), "model rule breach"),
    (crossed(calibration_breaches=rules(prescaler=1)), "model rule breach"),
    (crossed(breaches={}), "no breach count"),
    (crossed(breaches={"output_pulse": 0}), "no breach count"),
    ({}, "no result"),
])
def test_crossed_case_fails_for_each_reason(case, reason):
    assert reason in modelbench.judge_crossed(case)


def test_worst_crossed_counts_failures_and_picks_the_smallest_margin_in_either_order():
    cases = [("a", crossed(0.08)), ("b", crossed(-0.02)), ("c", crossed(0.05, divides=False))]
    assert modelbench.worst_crossed(cases) == (["b", "c"], (-0.02, "b"))
    assert modelbench.worst_crossed(cases[::-1]) == (["c", "b"], (-0.02, "b"))
    assert modelbench.worst_crossed([("a", crossed(0.08)), ("c", crossed(0.05))]) == ([], (0.05, "c"))


def test_worst_crossed_counts_a_case_without_a_margin_as_a_failure_only():
    cases = [("a", crossed(0.08)), ("b", crossed(None, calibrated=0)), ("c", crossed(float("nan")))]
    assert modelbench.worst_crossed(cases) == (["b", "c"], (0.08, "a"))
    assert modelbench.worst_crossed(cases[::-1]) == (["c", "b"], (0.08, "a"))
    assert modelbench.worst_crossed([("b", crossed(None, calibrated=0))]) == (["b"], None)


def test_report_crossed_counts_every_uncalibrated_case_as_a_failure_and_gives_no_margin(capsys):
    # a broken DAC can leave no code at the calibration temperature; the bench's other rows must
    # still print, and the crossed cases all count against xtemp_failures
    cases = [(name, dict(crossed(None, calibrated=0), calibration_c=-40)) for name in ("a", "b", "c")]
    modelbench.report_crossed(cases)
    out = capsys.readouterr().out
    assert "xtemp_failures = 3" in out
    assert "xtemp_margin_mv" not in out


def test_report_crossed_gives_the_smallest_margin_when_one_case_calibrated(capsys):
    cases = [("a", dict(crossed(None, calibrated=0), calibration_c=-40)),
             ("b", dict(crossed(0.05), calibration_c=-40, lock_c=125, static_v=0.6, vctrl_v=0.6,
                        ring_hz=2e9, driven=True))]
    cases[1][1]["calibration"]["node1_v"] = 0.6
    cases[1][1]["lock"]["violations"] = 0
    modelbench.report_crossed(cases)
    out = capsys.readouterr().out
    assert "xtemp_failures = 1" in out
    assert "xtemp_margin_mv = 50.0" in out


def test_report_crossed_names_a_trip_case_and_counts_its_breach_by_rule(capsys):
    cases = []
    for name, breaches in (("a", rules(window=2)), ("b", rules(window=1, loss_pump=1))):
        case = dict(crossed(0.05, breaches=breaches), calibration_c=125, lock_c=-40, static_v=0.6, vctrl_v=0.6,
                    ring_hz=2e9, driven=True, trip={"trip": "upper", "predicted_v": -0.014})
        case["calibration"]["node1_v"] = 0.8
        case["lock"]["violations"] = sum(breaches.values())
        cases.append((name, case))
    modelbench.report_crossed(cases)
    out = capsys.readouterr().out
    assert "inside the upper threshold, -14.0 mV to the window's edge by the table" in out
    assert "model rule breaches 2 (window 2): passes" in out
    assert "model rule breaches 2 (loss_pump 1, window 1): fails, model rule breach" in out
    assert "xtemp_failures = 1" in out


def test_worst_crossed_fails_without_cases():
    with pytest.raises(modelbench.ModelFailure):
        modelbench.worst_crossed([])


def test_divider_checks_take_the_ring_farthest_above_and_below_at_each_temperature():
    def case(lock_c, ring, reference):
        return {"lock_c": lock_c, "ring_hz": ring, "reference_hz": reference}
    # input quarters of 1.528, 1.544, 1.560 and 1.592 GHz
    cases = [("a", case(125, 2.2e9, 191e6)), ("b", case(125, 1.5e9, 193e6)), ("c", case(125, 2.3e9, 195e6)),
             ("d", case(125, 1.55e9, 199e6)), ("e", case(-40, 1.00e9, 191e6)), ("f", case(-40, 1.10e9, 199e6)),
             ("g", case(-40, 1.08e9, 193e6))]
    assert modelbench.divider_checks(cases) == ["b", "c", "e", "g"]
    assert modelbench.divider_checks(cases[::-1]) == ["b", "c", "e", "g"]
    cases.append(("h", case(-40, 0.0, 195e6)))
    assert modelbench.divider_checks(cases) == ["b", "c", "g", "h"]


def test_ring_frequency_from_the_table_and_a_silent_code():
    params = modelbench.read_params(CASES / "params_complete.txt")
    assert modelbench.ring_hz(params, 16, 0.6) == pytest.approx(1.54e9)
    assert modelbench.ring_hz(params, 31, 0.75) == pytest.approx(2.215e9 * 1.01)
    params["div4_free_code31_hz"][2] = 0.0
    assert modelbench.ring_hz(params, 31, 0.45) == 0.0


def test_filled_curve_moves_the_corner_curve_by_the_measured_shift():
    volts = [0.3, 0.45, 0.6, 0.75, 0.9]
    own = [6.0e9, 6.1e9, 6.2e9, 6.3e9, 6.4e9]
    filled = modelbench.filled_curve(volts, own, [0.3, 0.6, 0.9], [5.98e9, 6.19e9, 6.36e9])
    assert filled == pytest.approx([5.98e9, 6.085e9, 6.19e9, 6.275e9, 6.36e9])
    assert modelbench.filled_curve(volts, own, [0.3, 0.9], own[::4]) == pytest.approx(own)


@pytest.mark.parametrize("measured_volts, measured_hz", [([0.3], [6e9]), ([0.3, 0.6], [6e9]), ([0.6, 0.3], [6e9, 6.1e9])])
def test_filled_curve_refuses_too_few_or_unordered_points(measured_volts, measured_hz):
    with pytest.raises(modelbench.ParamsError):
        modelbench.filled_curve([0.3, 0.45, 0.6, 0.75, 0.9], [6e9] * 5, measured_volts, measured_hz)


def test_band_shifts_in_frequency_and_vctrl_with_their_sign():
    params = modelbench.read_params(CASES / "params_complete.txt")
    slower = dict(params, **{f"vco_band{band}_hz": [hertz - 20e6 for hertz in params[f"vco_band{band}_hz"]]
                             for band in range(modelbench.BANDS)})
    # 0.4 GHz/V in every band, so 20 MHz is 50 mV
    for shift, volts in modelbench.band_shifts(params, slower):
        assert shift == pytest.approx(-20e6) and volts == pytest.approx(0.05)
    for shift, volts in modelbench.band_shifts(slower, params):
        assert shift == pytest.approx(20e6) and volts == pytest.approx(-0.05)


def test_edge_margin_of_a_lock_on_either_threshold():
    params = modelbench.read_params(CASES / "params_complete.txt")
    params["vwin_lo_v"], params["vwin_hi_v"] = 0.36, 0.84
    slower = dict(params, **{f"vco_band{band}_hz": [hertz - 20e6 for hertz in params[f"vco_band{band}_hz"]]
                             for band in range(modelbench.BANDS)})
    # 20 MHz at 0.4 GHz/V moves a lock by 50 mV, to 0.89 V from the upper threshold or 0.31 V from the lower
    margin, band, edge = modelbench.edge_margin(params, slower, [3, 4])
    assert margin == pytest.approx(0.01) and edge == 0.84
    margin, band, edge = modelbench.edge_margin(slower, params, [4, 3])
    assert margin == pytest.approx(0.01) and edge == 0.36
    with pytest.raises(modelbench.ModelFailure):
        modelbench.edge_margin(params, slower, [])


def test_other_breaches_leave_out_the_window_rule_alone():
    assert modelbench.other_breaches({"breaches": rules(window=4)}) == 0
    assert modelbench.other_breaches({"breaches": rules(window=4, loss_flag=1, output_pulse=2)}) == 3
    for garbled in ({}, {"breaches": None}, {"breaches": {"loss_flag": 0}}, {"breaches": 0}):
        with pytest.raises(modelbench.ModelFailure):
            modelbench.other_breaches(garbled)


def test_worst_edge_takes_the_smaller_direction_in_either_order():
    directions = [(-40.0, 125.0, 0.021), (125.0, -40.0, -0.014)]
    assert modelbench.worst_edge(directions) == (125.0, -40.0, -0.014)
    assert modelbench.worst_edge(directions[::-1]) == (125.0, -40.0, -0.014)
    assert modelbench.worst_edge(directions[:1]) == (-40.0, 125.0, 0.021)


@pytest.mark.parametrize("directions", [[], [(-40.0, 125.0, 0.02), (125.0, -40.0, None)],
                                        [(125.0, -40.0, float("nan")), (-40.0, 125.0, 0.02)]])
def test_worst_edge_fails_without_a_margin_in_every_direction(directions):
    with pytest.raises(modelbench.ModelFailure):
        modelbench.worst_edge(directions)


def test_trip_references_take_the_worst_band_at_each_threshold():
    params = modelbench.read_params(CASES / "params_complete.txt")
    params["vwin_lo_v"], params["vwin_hi_v"] = 0.36, 0.84
    # band b slower by 10 + 5 b MHz at 0.4 GHz/V, so its lock rises by 25 + 12.5 b mV
    after = dict(params, **{f"vco_band{band}_hz": [hertz - (10 + 5 * band) * 1e6 for hertz in params[f"vco_band{band}_hz"]]
                            for band in range(modelbench.BANDS)})
    # 2 mV inside the upper threshold bands 4 to 6 lie from 191 to 199 MHz, band 6 rising furthest; inside the
    # lower one bands 2 to 4 do, band 2 rising least and so keeping the least margin from vdd/4
    for bands in ([2, 3, 4, 5, 6], [6, 5, 4, 3, 2]):
        lower, upper = modelbench.trip_references(params, after, bands)
        assert lower[1:3] == (2, 0.36) and upper[1:3] == (6, 0.84)
        assert lower[0] == pytest.approx(0.362 + 0.05 - 0.3) and upper[0] == pytest.approx(0.9 - 0.838 - 0.1)
        assert lower[3] == pytest.approx((6.33956e9 + 0.062 * 0.4e9) / 32)
        assert upper[3] == pytest.approx((5.89868e9 + 0.538 * 0.4e9) / 32)


def test_trip_references_skip_a_threshold_that_no_reference_reaches():
    params = modelbench.read_params(CASES / "params_complete.txt")
    params["vwin_lo_v"], params["vwin_hi_v"] = 0.36, 0.84
    # bands 2 and 3 reach 204.8 and 201.4 MHz at the upper threshold, beyond 199 MHz
    picked = modelbench.trip_references(params, params, [2, 3])
    assert [(band, edge) for _, band, edge, _ in picked] == [(2, 0.36)]
    assert picked[0][0] == pytest.approx(0.062)
    assert modelbench.trip_references(params, params, [0, 7]) == []
    assert modelbench.trip_references(params, params, [2], inset=0.01)[0][3] == pytest.approx((6.33956e9 + 0.07 * 0.4e9) / 32)


def test_reachable_bands_lock_some_reference_between_the_thresholds():
    params = modelbench.read_params(CASES / "params_complete.txt")
    params["vwin_lo_v"], params["vwin_hi_v"] = 0.36, 0.84
    # between the thresholds band 2 starts at 6.364 GHz and band 6 ends at 6.115 GHz, just inside
    # 6.112 to 6.368 GHz, while band 1 starts at 6.474 GHz and band 7 ends at 6.005 GHz
    assert modelbench.reachable_bands(params) == [2, 3, 4, 5, 6]
    params["vwin_lo_v"], params["vwin_hi_v"] = 0.6, 0.62
    assert modelbench.reachable_bands(params) == [3, 4, 5]


def bench_with_header(folder, text):
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
    import blocks
    bench = object.__new__(blocks.Bench)
    bench.folder, bench.header = folder, folder / "header.spice"
    bench.header.write_text(text)
    return bench


def test_bench_at_another_temperature_changes_only_the_temperature_line(tmp_path):
    bench = bench_with_header(tmp_path, "* ss_hot\n.lib models.lib mos_ss\n.temp 125\n.param vdd=1.14\n")
    cold = bench.at_temperature(-40, "temp-40")
    assert cold.folder == tmp_path / "temp-40" and cold.header.parent == cold.folder
    assert cold.header.read_text() == "* ss_hot\n.lib models.lib mos_ss\n.temp -40\n.param vdd=1.14\n"
    assert bench.header.read_text().count(".temp 125") == 1 and bench.folder == tmp_path


@pytest.mark.parametrize("text", ["* tt\n.param vdd=1.2\n", "* tt\n.temp 27\n.TEMP 27\n"])
def test_bench_at_another_temperature_refuses_a_header_without_exactly_one_temperature(tmp_path, text):
    bench = bench_with_header(tmp_path, text)
    with pytest.raises(RuntimeError):
        bench.at_temperature(125, "temp+125")


# band choice

def ladder(measured=(4,)):
    """Mid-rail points of the complete parameter file's bands, and the curves of the measured ones."""
    params = modelbench.read_params(CASES / "params_complete.txt")
    middles = {band: params[f"vco_band{band}_hz"][2] for band in range(modelbench.BANDS)}
    return params["vco_vctrl_v"], middles, {band: params[f"vco_band{band}_hz"] for band in measured}


def test_carried_curve_scales_the_shape_by_the_cube_of_the_frequency_ratio():
    middles = {band: 6.0e9 for band in range(modelbench.BANDS)}
    middles[7] = 6.6e9
    curves = modelbench.carried_curves([0.3, 0.6, 0.9], 1.2, middles, {8: [5.9e9, 6.0e9, 6.1e9]})
    assert curves[8] == pytest.approx([5.9e9, 6.0e9, 6.1e9])
    assert curves[7] == pytest.approx([6.6e9 - 0.1331e9, 6.6e9, 6.6e9 + 0.1331e9])
    assert curves[0] == pytest.approx([5.9e9, 6.0e9, 6.1e9])


def test_carried_curve_takes_the_nearest_measured_band_in_either_order():
    middles = {band: 6.0e9 for band in range(modelbench.BANDS)}
    middles.update({4: 6.4e9, 6: 6.25e9, 7: 6.15e9})
    measured = {4: [6.3e9, 6.4e9, 6.5e9], 8: [5.95e9, 6.0e9, 6.05e9]}
    for order in (measured, dict(reversed(measured.items()))):
        curves = modelbench.carried_curves([0.3, 0.6, 0.9], 1.2, middles, order)
        # band 6 lies 150 MHz from band 4 and 250 MHz from band 8, band 7 the other way round
        assert curves[6][2] - curves[6][0] == pytest.approx(0.2e9 * (6.25 / 6.4) ** 3)
        assert curves[7][2] - curves[7][0] == pytest.approx(0.1e9 * (6.15 / 6.0) ** 3)


@pytest.mark.parametrize("change", ["missing band", "nan", "zero", "descending", "short", "none measured", "volts"])
def test_carried_curves_refuse_a_missing_or_garbled_input(change):
    volts, middles, curves = ladder()
    if change == "missing band":
        del middles[11]
    elif change == "nan":
        middles[3] = float("nan")
    elif change == "zero":
        middles[3] = 0.0
    elif change == "descending":
        curves[4] = curves[4][::-1]
    elif change == "short":
        curves[4] = curves[4][:4]
    elif change == "none measured":
        curves = {}
    else:
        volts = [0.3, 0.45, 0.4, 0.75, 0.9]
    with pytest.raises(modelbench.ParamsError):
        modelbench.carried_curves(volts, 1.2, middles, curves)


def test_lockable_bands_of_a_known_table():
    # 0.4 GHz/V, so each band spans 240 MHz over 0.3 to 0.9 V: band 2 starts at 6.340 GHz, just under
    # 6.368 GHz, band 1 at 6.450 GHz, band 6 ends at 6.139 GHz, just over 6.112 GHz, band 7 at 6.028 GHz
    volts, middles, _ = ladder()
    params = modelbench.read_params(CASES / "params_complete.txt")
    curves = {band: params[f"vco_band{band}_hz"] for band in range(modelbench.BANDS)}
    assert modelbench.lockable_bands(volts, 1.2, curves) == [2, 3, 4, 5, 6]
    assert modelbench.whole_bands([2, 3, 4, 5, 6]) == [1, 2, 3, 4, 5, 6, 7]


def test_lockable_bands_from_the_mid_rail_points_and_one_measured_band():
    # band 4 carried: band 2 then starts at 6.326 GHz, band 1 at 6.430 GHz, band 6 ends at 6.126 GHz
    # and band 7 at 6.010 GHz
    volts, middles, measured = ladder()
    curves = modelbench.carried_curves(volts, 1.2, middles, measured)
    assert curves[2][0] == pytest.approx(6.3264e9, rel=1e-4)
    assert modelbench.lockable_bands(volts, 1.2, curves) == [2, 3, 4, 5, 6]


def test_whole_bands_stop_at_the_ends_of_the_bank():
    assert modelbench.whole_bands([0, 1]) == [0, 1, 2]
    assert modelbench.whole_bands([15]) == [14, 15]
    assert modelbench.whole_bands([9, 4]) == [3, 4, 5, 8, 9, 10]


def test_lockable_bands_fall_back_to_the_band_nearest_the_nominal_reference():
    volts = [0.3, 0.6, 0.9]
    curves = {band: [5.0e9 + band * 0.01e9 + step * 0.05e9 for step in range(3)] for band in range(modelbench.BANDS)}
    assert modelbench.lockable_bands(volts, 1.2, curves) == [15]
    curves = {band: [7.0e9 + band * 0.01e9 + step * 0.05e9 for step in range(3)] for band in range(modelbench.BANDS)}
    assert modelbench.lockable_bands(volts, 1.2, curves) == [0]
    with pytest.raises(modelbench.ParamsError):
        modelbench.lockable_bands([0.45, 0.6, 0.75], 1.2, curves)
    del curves[15]
    with pytest.raises(modelbench.ParamsError):
        modelbench.lockable_bands(volts, 1.2, curves)


@pytest.mark.parametrize("temp_c, celsius, covering", [(27.0, 27.0, [27.0]), (27.0, -40.0, [-40.0, 125.0]),
                                                        (27.0, 125.0, [-40.0, 125.0]), (125.0, 125.0, [-40.0, 125.0]),
                                                        (125.0, -40.0, [-40.0]), (-40.0, -40.0, [-40.0, 125.0])])
def test_covering_temperatures_add_the_calibration_temperature_of_each_case_held_there(temp_c, celsius, covering):
    assert modelbench.covering_temperatures(temp_c, celsius) == covering


def fake_oscillator(monkeypatch):
    """settle_oscillator replaced by the complete parameter file's table, counting its runs."""
    params = modelbench.read_params(CASES / "params_complete.txt")
    runs = []

    def settle(bench, band, vctrl, initial, name):
        runs.append((band, round(vctrl, 3)))
        return float(np.interp(vctrl, params["vco_vctrl_v"], params[f"vco_band{band}_hz"])), {"xvco.top": 0.9}
    monkeypatch.setattr(modelbench, "settle_oscillator", settle)
    return settle, runs


def test_bands_measured_whole_are_the_lockable_ones_and_their_neighbours(monkeypatch, capsys):
    settle, runs = fake_oscillator(monkeypatch)
    bench = type("Bench", (), {"vdd": 1.2})()
    volts = [0.3, 0.45, 0.6, 0.75, 0.9]
    with ThreadPoolExecutor(2) as pool:
        seed = pool.submit(settle, bench, modelbench.SEED_BAND, 0.6, None, "tune_seed")
        plans = {27.0: Future()}
        middles, curves = modelbench.measure_bands(bench, pool, volts, seed, plans, 27.0, [27.0])
    assert sorted(curves) == [1, 2, 3, 4, 5, 6, 7]
    assert plans[27.0].result() == [2, 3, 4, 5, 6]
    assert sorted(middles) == list(range(16))
    assert len(runs) == 16 + 7 * 4 and len(set(runs)) == len(runs)
    assert "bands measured whole at 27 C: 1 2 3 4 5 6 7," in capsys.readouterr().out


def test_bands_measured_whole_cover_those_locked_at_another_temperature(monkeypatch):
    settle, runs = fake_oscillator(monkeypatch)
    bench = type("Bench", (), {"vdd": 1.2})()
    volts = [0.3, 0.6, 0.9]
    with ThreadPoolExecutor(2) as pool:
        seed = pool.submit(settle, bench, modelbench.SEED_BAND, 0.6, None, "tune_seed")
        plans = {125.0: Future(), -40.0: Future()}
        plans[-40.0].set_result([10])
        _, curves = modelbench.measure_bands(bench, pool, volts, seed, plans, 125.0, [-40.0, 125.0])
    assert sorted(curves) == [1, 2, 3, 4, 5, 6, 7, 9, 10, 11]
    assert len(runs) == 16 + 10 * 2


def test_a_failed_seed_fails_the_plan_that_other_temperatures_wait_on(monkeypatch):
    bench = type("Bench", (), {"vdd": 1.2})()
    with ThreadPoolExecutor(2) as pool:
        seed = pool.submit(lambda: (_ for _ in ()).throw(RuntimeError("seed did not settle")))
        plans = {27.0: Future()}
        with pytest.raises(RuntimeError):
            modelbench.measure_bands(bench, pool, [0.3, 0.6, 0.9], seed, plans, 27.0, [27.0])
    with pytest.raises(RuntimeError):
        plans[27.0].result(timeout=1)


def test_parameter_file_keeps_the_bands_measured_whole(tmp_path):
    params = modelbench.read_params(CASES / "params_complete.txt")
    assert "whole_bands" not in params
    params["whole_bands"] = [3, 4, 5, 6, 7]
    path = tmp_path / "params.txt"
    modelbench.write_params(path, params, "written by the test")
    assert path.read_text().splitlines()[1].startswith("# bands measured whole: 3 4 5 6 7 (")
    assert modelbench.read_params(path)["whole_bands"] == [3, 4, 5, 6, 7]


@pytest.mark.parametrize("note", ["# bands measured whole: 3 four 5", "# bands measured whole: 3 4 16",
                                  "# bands measured whole: 3 3 4", "# bands measured whole:",
                                  "# bands measured whole: 3\n# bands measured whole: 4"])
def test_parameter_file_refuses_a_garbled_list_of_bands_measured_whole(tmp_path, note):
    path = tmp_path / "params.txt"
    path.write_text(note + "\n" + (CASES / "params_complete.txt").read_text())
    with pytest.raises(modelbench.ParamsError):
        modelbench.read_params(path)


def test_bands_measured_whole_grow_when_the_measured_gain_is_larger_than_the_first_bands(monkeypatch):
    # bands 150 MHz apart, band 4 at 6.24 GHz and 0.1 GHz/V, every other band 1.2 GHz/V: band 4's
    # curve alone makes bands 3 to 5 lockable, and bands 2 and 6 measured make 1 and 7 lockable too
    runs = []

    def settle(bench, band, vctrl, initial, name):
        runs.append(band)
        gain = 0.1e9 if band == 4 else 1.2e9
        return 6.84e9 - 0.15e9 * band + gain * (vctrl - 0.6), {"xvco.top": 0.9}
    monkeypatch.setattr(modelbench, "settle_oscillator", settle)
    bench = type("Bench", (), {"vdd": 1.2})()
    with ThreadPoolExecutor(2) as pool:
        seed = pool.submit(settle, bench, modelbench.SEED_BAND, 0.6, None, "tune_seed")
        plans = {27.0: Future()}
        _, curves = modelbench.measure_bands(bench, pool, [0.3, 0.6, 0.9], seed, plans, 27.0, [27.0])
    assert plans[27.0].result() == [3, 4, 5]
    assert sorted(curves) == [0, 1, 2, 3, 4, 5, 6, 7, 8]
    assert len(runs) == 16 + 9 * 2


def test_diode_targets_move_each_bias_node_along_its_own_slope():
    bias = {"top": 1.16, "levels": {"xvco.bias_low": 0.78, "xvco.bias_high": 0.99},
            "slopes": {"xvco.bias_low": 0.86, "xvco.bias_high": 0.94}}
    assert modelbench.diode_targets(bias, 1.16) == pytest.approx({"xvco.bias_low": 0.78, "xvco.bias_high": 0.99})
    assert modelbench.diode_targets(bias, 1.14) == pytest.approx({"xvco.bias_low": 0.78 - 0.0172,
                                                                  "xvco.bias_high": 0.99 - 0.0188})


def stepped_acquire(runs):
    """A stand-in for ACQUIRE that takes two band steps where the force level lies in one of the runs."""
    def acquire(params, reference):
        level = round(params["force_v"], 3)
        return {"band": 3, "vctrl": 0.6, "steps": 2 if any(low <= level <= high for low, high in runs) else 1}
    return acquire


def test_search_levels_run_from_the_middle_of_the_widest_run(monkeypatch):
    monkeypatch.setattr(band_search, "acquire", stepped_acquire([(0.33, 0.34), (0.40, 0.46)]))
    params = {"force_v": 0.6, "vco_vctrl_v": [0.3, 0.45, 0.6, 0.75, 0.9]}
    levels = modelbench.stepped_search_levels(params, 195e6)
    assert levels == pytest.approx([0.43, 0.44, 0.42, 0.45, 0.41, 0.46, 0.40])
    monkeypatch.setattr(band_search, "acquire", stepped_acquire([(0.40, 0.41), (0.32, 0.36)]))
    assert modelbench.stepped_search_levels(params, 195e6) == pytest.approx([0.34, 0.35, 0.33, 0.36, 0.32])


def test_search_levels_are_empty_where_no_level_gives_the_steps():
    params = modelbench.read_params(CASES / "params_complete.txt")
    assert modelbench.stepped_search_levels(params, 195e6, steps=5) == []


def fake_starts(monkeypatch, levels, steps_at):
    monkeypatch.setattr(modelbench, "stepped_search_levels", lambda params, reference, steps=2: levels.get(reference, []))
    seen = []

    def cold_start(params_path, folder, reference):
        text = Path(params_path).read_text()
        seen.append((reference, text))
        level = next(value for value in levels[reference] if f"force_v {value}" in text)
        return {"band_steps": steps_at(reference, level), "cal_fail": 0, "locked": 1, "lock_time_s": 8e-6}
    monkeypatch.setattr(modelbench.runner, "cold_start", cold_start)
    return seen


def test_two_step_starts_take_the_next_level_out_until_a_start_steps_twice(monkeypatch, tmp_path):
    params = modelbench.read_params(CASES / "params_complete.txt")
    levels = {195e6: [0.43, 0.44, 0.42], 199e6: [0.38]}
    seen = fake_starts(monkeypatch, levels, lambda reference, level: 2 if level == 0.44 else 1)
    with ThreadPoolExecutor(max_workers=1) as pool:
        stepped = modelbench.two_step_starts(params, "params.txt", tmp_path, pool)
    assert sorted((reference, level) for reference, level, _ in stepped) == [(195e6, 0.43), (195e6, 0.44), (199e6, 0.38)]
    assert len(seen) == 3


def test_two_step_starts_stop_after_their_rounds(monkeypatch, tmp_path):
    params = modelbench.read_params(CASES / "params_complete.txt")
    levels = {195e6: [0.43, 0.44, 0.42, 0.45, 0.41]}
    seen = fake_starts(monkeypatch, levels, lambda reference, level: 1)
    with ThreadPoolExecutor(max_workers=1) as pool:
        stepped = modelbench.two_step_starts(params, "params.txt", tmp_path, pool)
    assert len(stepped) == modelbench.TWO_STEP_ROUNDS == len(seen)


def test_two_step_starts_fail_where_no_reference_has_a_level(monkeypatch, tmp_path):
    monkeypatch.setattr(modelbench, "stepped_search_levels", lambda params, reference, steps=2: [])
    with ThreadPoolExecutor(max_workers=1) as pool, pytest.raises(modelbench.ModelFailure):
        modelbench.two_step_starts({"force_v": 0.6}, "params.txt", tmp_path, pool)


def test_diode_targets_hold_a_node_without_a_slope():
    # the high group's bias on vdd stays put while top falls 20 mV
    bias = {"top": 1.16, "levels": {"xvco.bias_low": 0.72, "xvco.bias_high": 1.2}, "slopes": {"xvco.bias_low": 0.8}}
    assert modelbench.diode_targets(bias, 1.14) == pytest.approx({"xvco.bias_low": 0.72 - 0.016, "xvco.bias_high": 1.2})
