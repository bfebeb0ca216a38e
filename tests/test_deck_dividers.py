import math
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import vco_tuning  # noqa: E402

CASES = ROOT / "tests" / "cases" / "decks" / "dividers"
VALUE = re.compile(r"(?m)^(\w+) = (\S+)\s*$")
# lines for which signoff voids a deck's run
VOIDING = re.compile(r"(?m)^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)")


def simulate(tmp_path, case, temp=None, folder=ROOT, **params):
    """Run a stand-in deck from tests/cases with some of its parameters replaced."""
    text = (CASES / case).read_text()

    # The decks include the measurements by their path from the project's root, so a deck that
    # writes a file runs in its own folder with that path made absolute.
    if folder != ROOT:
        text = text.replace(".include benches/", f".include {ROOT}/benches/")
    overrides = "".join(f".param {name} = {value}\n" for name, value in params.items())
    text = text.replace("\n.control\n", f"\n{overrides}.control\n", 1)
    if temp is not None:
        text = re.sub(r"(?m)^\.temp .*$", f".temp {temp}", text)
    deck = tmp_path / case
    deck.write_text(text)

    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True, timeout=60)
    return done.returncode, done.stdout + done.stderr


def figures(result):
    code, output = result
    assert code == 0, output
    assert not VOIDING.search(output), output
    return {name: float(value) for name, value in VALUE.findall(output)}


def voided(result, name):
    """A run with a missing or broken input must stop with an error or leave its figure out."""
    code, output = result
    printed = dict(VALUE.findall(output))
    try:
        value = float(printed[name])
    except (KeyError, ValueError):
        return True
    return code != 0 or not math.isfinite(value)


# calibration on the fb count

def calibration(tmp_path, **params):
    """Codes counted in order, and the figures, of a calibration on a stand-in ring."""
    result = simulate(tmp_path, "calibration.sp", **params)
    counted = [int(code) for code in re.findall(r"(?m)^calibration at 27 C, code (\d+): fb count", result[1])]
    return counted, figures(result)


def test_calibration_takes_the_code_whose_count_meets_the_target(tmp_path):
    # 1.15 GHz + 25 MHz a code: code 16 counts floor(64 x 1.55/8/0.195) = 63 and code 17 counts 64
    counted, result = calibration(tmp_path)
    assert counted == [16, 24, 20, 18, 17]
    assert result["best"] == 17 and result["count_best"] == 64 and result["calibrated"] == 1


def test_calibration_keeps_the_nearer_code_of_the_pair(tmp_path):
    # 60 MHz a code: 63 at code 16 and 66 at code 17, within the tolerance of 3 counts
    counted, result = calibration(tmp_path, first="0.59g", step="60meg")
    assert counted == [16, 24, 20, 18, 17]
    assert result["best"] == 16 and result["count_best"] == 63 and result["calibrated"] == 1


def test_calibration_takes_the_upper_code_on_a_tie(tmp_path):
    # 36 MHz a code: 63 at code 16 and 65 at code 17
    _, result = calibration(tmp_path, first="0.974g", step="36meg")
    assert result["best"] == 17 and result["count_best"] == 65


def test_dead_codes_read_as_too_fast(tmp_path):
    # codes from 16 on do not run, and code 15 counts 62: the dead neighbour caps the step at 4 counts
    counted, result = calibration(tmp_path, first="1.145g", dead=16)
    assert counted == [16, 8, 12, 14, 15]
    assert result["best"] == 15 and result["count_best"] == 62 and result["calibrated"] == 1


def test_a_code_outside_the_tolerance_fails(tmp_path):
    # code 15 counts 60 beside a dead code 16, 4 counts short against a tolerance of 3
    _, result = calibration(tmp_path, first="1.095g", dead=16)
    assert result["best"] == 15 and result["count_best"] == 60 and result["calibrated"] == 0


def test_every_code_slow_counts_the_top_pair(tmp_path):
    # 0.5 GHz + 10 MHz a code never reaches the target, and code 30 was counted on the way. Code 16
    # at 0.66 GHz has no whole fb period in its first run, so it runs again, twice as long, and counts
    # 27; a count of zero would have sent the search down.
    counted, result = calibration(tmp_path, first="0.5g", step="10meg")
    assert counted == [16, 24, 28, 30, 31]
    assert result["best"] == 31 and result["calibrated"] == 0


def test_every_code_fast_counts_code_0(tmp_path):
    # 2.0 GHz + 10 MHz a code: codes 0 and 1 both count 82, so the tie keeps code 1
    counted, result = calibration(tmp_path, first="2.0g", step="10meg")
    assert counted == [16, 8, 4, 2, 1, 0]
    assert result["best"] == 1 and result["count_best"] == 82 and result["calibrated"] == 0


def test_calibration_without_fb_fails(tmp_path):
    assert voided(simulate(tmp_path, "calibration_no_fb.sp"), "best")


def test_both_benches_calibrate_through_the_measurement_files():
    for deck in ["div4.sp", "div4_layout.sp"]:
        lines = [line.strip() for line in (ROOT / "benches" / deck).read_text().splitlines()]
        assert ".include measure/div4_cal_setup.ngspice" in lines
        assert ".include measure/div4_calibrate.ngspice" in lines
        assert not [line for line in lines if line.startswith(".ic") or line.startswith("Cinp")]


# division check

def test_division_by_four_passes(tmp_path):
    result = figures(simulate(tmp_path, "divided.sp"))
    assert result["early_rises"] >= 3 and result["late_rises"] >= 3
    assert result["divided"] == 1


@pytest.mark.parametrize("ratio", [4.004, 3.996])
def test_division_within_the_tolerance_passes(tmp_path, ratio):
    assert figures(simulate(tmp_path, "divided.sp", early_ratio=ratio, late_ratio=ratio))["divided"] == 1


@pytest.mark.parametrize("ratio", [4.012, 3.988, 2, 8])
def test_other_ratios_fail(tmp_path, ratio):
    assert figures(simulate(tmp_path, "divided.sp", early_ratio=ratio, late_ratio=ratio))["divided"] == 0


@pytest.mark.parametrize("early, late", [(4, 4.04), (4.04, 4)])
def test_either_window_off_fails(tmp_path, early, late):
    assert figures(simulate(tmp_path, "divided.sp", early_ratio=early, late_ratio=late))["divided"] == 0


def test_an_output_that_stops_fails(tmp_path):
    # the second source rises once as the late window opens and stays high
    assert figures(simulate(tmp_path, "divided.sp", late_ratio=1000))["divided"] == 0


def test_two_rises_in_a_window_are_too_few(tmp_path):
    # a single period in the late window, however exact, does not count
    result = figures(simulate(tmp_path, "divided.sp", late_pulses=2))
    assert result["late_rises"] == 2
    assert result["divided"] == 0
    assert figures(simulate(tmp_path, "divided.sp", late_pulses=3))["divided"] == 1


def test_division_check_without_its_input_fails(tmp_path):
    assert voided(simulate(tmp_path, "divided_no_q_p.sp"), "divided")


# edge search

def test_upper_edge_from_below(tmp_path):
    result = figures(simulate(tmp_path, "search.sp", start=7.0, high=8.23))
    assert result["edge"] == pytest.approx(8.2, abs=1e-6)


def test_upper_edge_from_above(tmp_path):
    # a start that fails steps back toward the centre
    result = figures(simulate(tmp_path, "search.sp", start=9.0, high=7.46))
    assert 7.46 - 0.1 < result["edge"] <= 7.46


def test_upper_edge_in_fine_steps(tmp_path):
    result = figures(simulate(tmp_path, "search.sp", start=7.0, high=7.35, stride=0.1))
    assert result["edge"] == pytest.approx(7.3, abs=1e-6)
    assert result["trials"] == 5


def test_lower_edge_from_above(tmp_path):
    result = figures(simulate(tmp_path, "search.sp", start=2.6, low=2.07, direction=-1))
    assert 2.07 <= result["edge"] < 2.07 + 0.1


def test_lower_edge_from_below(tmp_path):
    result = figures(simulate(tmp_path, "search.sp", start=1.8, low=2.33, direction=-1))
    assert 2.33 <= result["edge"] < 2.33 + 0.1


def test_no_division_at_the_centre_gives_no_edge(tmp_path):
    # a range from 7.5 to 8 GHz is searched down to the centre from a start below it
    assert figures(simulate(tmp_path, "search.sp", start=7.0, low=7.5, high=8.0))["edge"] == 0


def test_sweep_ends_where_division_goes_on(tmp_path):
    code, output = simulate(tmp_path, "search.sp", start=15.0, high=30)
    assert "still dividing at 15.8 GHz, where the sweep ends" in output
    assert figures((code, output))["edge"] == pytest.approx(15.8, abs=1e-6)


# edges over the window

def test_edges_recorded_and_worst_over_the_window(tmp_path):
    # the other two positions hold 8.6 and 8.4 GHz at the top and 1.9 and 2.0 GHz at the bottom
    result = figures(simulate(tmp_path, "edge.sp", good_high=7.9, good_low=2.1))
    assert result["edge_high"] == 7.9 and result["edge_low"] == 2.1
    assert result["run_high"] == 7.9 and result["run_low"] == 2.1
    result = figures(simulate(tmp_path, "edge.sp", good_high=8.9, good_low=1.5))
    assert result["run_high"] == 8.4 and result["run_low"] == 2.0


def test_a_search_that_misses_the_centre_counts_as_no_range(tmp_path):
    result = figures(simulate(tmp_path, "edge.sp", good_high=0, good_low=2.1))
    assert result["run_high"] == 0
    result = figures(simulate(tmp_path, "edge.sp", good_high=7.9, good_low=0))
    assert result["run_low"] == 100


def test_a_failed_calibration_counts_as_no_range(tmp_path):
    result = figures(simulate(tmp_path, "edge.sp", calibrated=0))
    assert result["run_high"] == 0 and result["run_low"] == 100


def test_drawn_block_upper_edge_and_worst(tmp_path):
    assert figures(simulate(tmp_path, "layout_edge.sp", good_high=7.9))["run_high"] == 7.9
    assert figures(simulate(tmp_path, "layout_edge.sp", good_high=8.9))["run_high"] == 8.4
    assert figures(simulate(tmp_path, "layout_edge.sp", good_high=0))["run_high"] == 0
    assert figures(simulate(tmp_path, "layout_edge.sp", calibrated=0))["run_high"] == 0


# runs by temperature

def runs_at(tmp_path, temp):
    code, output = simulate(tmp_path, "runs.sp", temp=temp)
    count = figures((code, output))["runs"]
    pairs = re.findall(r"(?m)^run (\d+) trimmed at (\S+) divided at (\S+)$", output)
    assert len(pairs) == count
    return [(float(trimmed), float(divided)) for _, trimmed, divided in pairs]


def test_runs_at_the_hot_end(tmp_path):
    assert runs_at(tmp_path, 125) == [(125, 125), (-40, 125)]


def test_runs_at_the_cold_end(tmp_path):
    assert runs_at(tmp_path, -40) == [(-40, -40), (125, -40)]


def test_runs_inside_the_range_go_both_ways_round(tmp_path):
    assert runs_at(tmp_path, 27) == [(27, 27), (-40, 125), (125, -40)]


# figures

def test_own_and_other_temperature_figures(tmp_path):
    result = figures(simulate(tmp_path, "range.sp"))
    assert result["fmin_ghz"] == 1.8 and result["fmax_ghz"] == 7.9
    assert result["fmin_cross_ghz"] == 2.3 and result["fmax_cross_ghz"] == 6.9
    assert result["own_code"] == 12 and result["cross_code"] == 15


def test_other_temperature_figures_in_the_other_order(tmp_path):
    result = figures(simulate(tmp_path, "range.sp", high1=6.9, high2=7.1, low1=2.0, low2=2.3))
    assert result["fmin_cross_ghz"] == 2.3 and result["fmax_cross_ghz"] == 6.9
    assert result["cross_code"] == 9


def test_own_run_is_not_an_other_temperature_run(tmp_path):
    result = figures(simulate(tmp_path, "range.sp", high0=6.0, low0=3.0))
    assert result["fmin_ghz"] == 3.0 and result["fmax_ghz"] == 6.0
    assert result["fmin_cross_ghz"] == 2.3 and result["fmax_cross_ghz"] == 6.9


def test_two_runs_leave_the_third_out(tmp_path):
    result = figures(simulate(tmp_path, "range.sp", runs=2, high2=0, low2=100))
    assert result["fmin_cross_ghz"] == 2.3 and result["fmax_cross_ghz"] == 7.1
    assert result["cross_code"] == 9


def test_drawn_block_figures_come_from_the_run_at_the_corner(tmp_path):
    result = figures(simulate(tmp_path, "layout_range.sp"))
    assert result["fmax_ghz"] == 7.9 and result["own_code"] == 12
    assert result["free_ghz"] == 1.52
    assert "fmax_cross_ghz" not in result
    # a lower edge in a later slot is not the corner's
    result = figures(simulate(tmp_path, "layout_range.sp", high0=7.3, high1=6.9, code0=14))
    assert result["fmax_ghz"] == 7.3 and result["own_code"] == 14
    assert figures(simulate(tmp_path, "layout_range.sp", runs=1))["fmax_ghz"] == 7.9


# ring start from the latched state and from 0 V

def start(tmp_path, **params):
    return figures(simulate(tmp_path, "start.sp", **params))


def test_start_times_of_both_starts(tmp_path):
    # a ring of 0.3 V a side at 1.5 GHz completes its first full-swing cycle one period and 46 ps
    # after it starts, the time to cross 0.125 V on the way up
    result = start(tmp_path)
    assert result["start_latched_ns"] == pytest.approx(5.71, abs=0.02)
    assert result["start_rest_ns"] == pytest.approx(30.71, abs=0.02)
    assert result["start_ns"] == pytest.approx(30.71, abs=0.02)


def test_start_takes_the_later_start_in_either_order(tmp_path):
    result = start(tmp_path, latched_at="30n", rest_at="5n")
    assert result["start_latched_ns"] == pytest.approx(30.71, abs=0.02)
    assert result["start_rest_ns"] == pytest.approx(5.71, abs=0.02)
    assert result["start_ns"] == pytest.approx(30.71, abs=0.02)


def test_start_run_ends_once_the_ring_has_started(tmp_path):
    # eight cycles from 30.71 ns end at 35.38 ns, and the run goes on to the next 2 ns look
    assert start(tmp_path)["last_run_ns"] == pytest.approx(36, abs=0.1)


@pytest.mark.parametrize("case", [{"amp": 0}, {"amp": 0.05}, {"hz": "0.6g"}, {"calibrated_hz": 0}])
def test_a_ring_that_does_not_run_reads_the_whole_run(tmp_path, case):
    # held still, swinging 0.1 V across q, taking 2.5 calibrated periods a cycle, or with no calibrated
    # frequency to judge its cycles by
    result = start(tmp_path, **case)
    assert result["start_latched_ns"] == pytest.approx(100, abs=0.01)
    assert result["start_rest_ns"] == pytest.approx(100, abs=0.01)
    assert result["start_ns"] == pytest.approx(100, abs=0.01)
    assert result["last_run_ns"] == pytest.approx(100, abs=0.01)


def test_a_ring_up_to_twice_its_calibrated_period_runs(tmp_path):
    # 0.9 GHz: one period, 1.111 ns, and 76 ps to 0.125 V after 5 ns
    assert start(tmp_path, hz="0.9g")["start_latched_ns"] == pytest.approx(6.19, abs=0.02)


@pytest.mark.parametrize("cycles, latched_ns", [(8, 20.71), (9, 2.71)])
def test_a_burst_counts_only_with_eight_full_cycles(tmp_path, cycles, latched_ns):
    # a burst of n cycles from 2 ns holds n - 1 full-swing cycles before the ring starts at 20 ns
    result = start(tmp_path, latched_at="20n", burst_at="2n", burst_cycles=cycles)
    assert result["start_latched_ns"] == pytest.approx(latched_ns, abs=0.02)


def test_start_check_without_its_input_fails(tmp_path):
    assert voided(simulate(tmp_path, "start_no_q_n.sp"), "start_ns")


def test_div4_bench_runs_the_start_check():
    lines = [line.strip() for line in (ROOT / "benches" / "div4.sp").read_text().splitlines()]
    assert ".include measure/div4_start_setup.ngspice" in lines
    assert ".include measure/div4_starts.ngspice" in lines


# div4_ctrl tracking

def test_exact_tracking_has_no_error(tmp_path):
    assert figures(simulate(tmp_path, "tracking.sp"))["idc_error_pct"] < 1e-6


@pytest.mark.parametrize("offset", ["10u", "-10u"])
def test_an_offset_is_worst_at_the_bottom_of_the_window(tmp_path, offset):
    # 10 uA against 255 uA + 0.3 V / 65 kohm
    assert figures(simulate(tmp_path, "tracking.sp", offset=offset))["idc_error_pct"] == pytest.approx(100 * 10 / (255 + 0.3 / 65e3 * 1e6), rel=1e-4)


def test_a_gain_error_is_worst_at_the_top_of_the_window(tmp_path):
    # twice the slope: 0.9 V / 65 kohm too much at the top
    expected = 100 * (0.9 / 65e3) / (255e-6 + 0.9 / 65e3)
    assert figures(simulate(tmp_path, "tracking.sp", gain=2))["idc_error_pct"] == pytest.approx(expected, rel=1e-4)


def test_a_reversed_slope_is_an_error(tmp_path):
    expected = 100 * (2 * 0.9 / 65e3) / (255e-6 + 0.9 / 65e3)
    assert figures(simulate(tmp_path, "tracking.sp", gain=-1))["idc_error_pct"] == pytest.approx(expected, rel=1e-4)


@pytest.mark.parametrize("case", ["tracking_no_r1.sp", "tracking_no_sweep.sp"])
def test_tracking_without_its_input_fails(tmp_path, case):
    assert voided(simulate(tmp_path, case), "idc_error_pct")


# oscillator period count

@pytest.mark.parametrize("freq", [5.0e9, 6.2e9, 7.0e9])
def test_oscillator_frequency_of_a_known_tank(tmp_path, freq):
    assert figures(simulate(tmp_path, "vco_frequency.sp", freq=freq))["hz"] == pytest.approx(freq, rel=1e-3)


def test_oscillator_swing_a_side(tmp_path):
    result = figures(simulate(tmp_path, "vco_frequency.sp", side_p=0.3, side_n=0.3))
    assert result["swing"] == pytest.approx(0.3, rel=5e-3)
    assert result["first_peak"] == pytest.approx(0.6, rel=5e-3)
    result = figures(simulate(tmp_path, "vco_frequency.sp", side_p=0.4, side_n=0.2, cm_n=0.7))
    assert result["swing"] == pytest.approx(0.3, rel=5e-3)
    assert result["hz"] == pytest.approx(6.2e9, rel=1e-3)


def test_too_few_periods_give_no_frequency(tmp_path):
    # under eight rises between 0.8 and 2.5 ns
    result = figures(simulate(tmp_path, "vco_frequency.sp", freq=4.0e9))
    assert result["hz"] == 0 and result["swing"] == 0


def tuning_figures(tmp_path, **params):
    figures(simulate(tmp_path, "vco_table.sp", folder=tmp_path, **params))
    # the stand-in's points lie at 3/8 and 5/8 of 1.2 V, where the trips are taken here
    return vco_tuning.figures(vco_tuning.read_table(tmp_path / vco_tuning.TABLE), 1.2, (0.45, 0.75))


def test_band_overlap_from_the_tuning_table(tmp_path):
    # spans of 0.3 GHz, 0.1 GHz apart
    result = tuning_figures(tmp_path)
    assert result["overlap_pct"] == pytest.approx(100 * 0.2 / 0.3, abs=0.3)
    assert result["fmin_ghz"] == pytest.approx(5.75, rel=1e-3)
    assert result["fmax_ghz"] == pytest.approx(7.55, rel=1e-3)
    assert result["gain_b3_mhz_per_v"] == pytest.approx(500, rel=0.02)
    assert result["gain_b15_mhz_per_v"] == pytest.approx(500, rel=0.02)
    assert result["swing_min_v"] == pytest.approx(0.3, rel=5e-3)
    # between the trips each band tunes 0.15 GHz, 0.1 GHz apart
    assert result["overlap_window_pct"] == pytest.approx(100 * 0.05 / 0.15, abs=0.5)
    assert result["fmin_window_ghz"] == pytest.approx(5.825, rel=1e-3)


def test_band_overlap_of_wider_spaced_bands(tmp_path):
    result = tuning_figures(tmp_path, spacing="0.2g")
    assert result["overlap_pct"] == pytest.approx(100 * 0.1 / 0.3, abs=0.3)
    result = tuning_figures(tmp_path, spacing="0.4g")
    assert result["overlap_pct"] == pytest.approx(-100 * 0.1 / 0.3, abs=0.3)


def test_oscillator_count_without_its_input_fails(tmp_path):
    assert voided(simulate(tmp_path, "vco_frequency_no_tank_n.sp"), "hz")


# inputs that a bench must not pass on

def test_runs_without_a_corner_temperature_fail(tmp_path):
    assert voided(simulate(tmp_path, "runs_no_temp.sp"), "runs")


def test_figures_without_an_other_temperature_run_fail(tmp_path):
    # a single run would take run 0 for the cross-temperature figures
    assert voided(simulate(tmp_path, "range.sp", runs=1), "fmax_cross_ghz")


def test_drawn_block_figures_without_a_run_fail(tmp_path):
    assert voided(simulate(tmp_path, "layout_range.sp", runs=0), "fmax_ghz")
