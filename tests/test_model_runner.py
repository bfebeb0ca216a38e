"""Tests of the model runner: parsing of a run's printed lines, short Icarus runs, and the model in Verilator
against Icarus."""

import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
import runner  # noqa: E402

CASES = ROOT / "tests" / "cases"
TYPICAL = CASES / "model_typical.txt"
ZERO_PUMP = CASES / "model_zero_pump.txt"
STEP_S = 150e-12
BAND = 6
VCTRL_V = 0.6


# parsing

GOOD_RUN = """open loop fb period 5132.755 ps
model rule breach at 12.000 ns: output high time 100.0 ps under 40 % of 640.0 ps
edge reference 2.274662200000000e-08
edge feedback 2.289661800000000e-08
result lock_time_s 4.5e-06
result band 3
result cal_fail 0
result violations 1
result done 1
tb_trock.sv:120: $finish called at 14200000000 (1fs)
"""


def test_parse_reads_results_and_edges():
    results, edges, = runner.parse(GOOD_RUN)
    assert results == {"lock_time_s": 4.5e-06, "band": 3, "cal_fail": 0, "violations": 1, "done": 1}
    assert edges["reference"] == [2.2746622e-08]
    assert edges["feedback"] == [2.2896618e-08]


def test_parse_reads_none_as_missing_value():
    results, _ = runner.parse("result loss_periods none\nresult violations 0\nresult done 1\n")
    assert results["loss_periods"] is None


@pytest.mark.parametrize("text", [
    GOOD_RUN.replace("result done 1\n", ""),
    GOOD_RUN.replace("result violations 1\n", ""),
    GOOD_RUN.replace("result band 3", "result band three"),
    GOOD_RUN.replace("result band 3", "result band"),
    GOOD_RUN.replace("result band 3", "result band 3 4"),
    GOOD_RUN.replace("edge feedback", "edge fb"),
    GOOD_RUN.replace("result cal_fail 0", "result band 4"),
    GOOD_RUN.replace("4.5e-06", "nan"),
    "",
], ids=["no end", "no violations", "garbled value", "no value", "extra value", "unknown edge", "repeated",
        "not a number", "empty"])
def test_parse_rejects_a_missing_or_garbled_line(text):
    with pytest.raises(RuntimeError):
        runner.parse(text)


# breaches by rule

BREACHES = """model rule breach at 9.000 ns: ref_loss raised while the reference runs
model rule breach at 12.000 ns: output high time 100.0 ps under 40 % of 640.0 ps
model rule breach at 4012.250 ns: vctrl 0.912 V outside the window while locked
model rule breach at 5100.000 ns: vctrl 0.288 V outside the window while locked
model rule breach at 6000.500 ns: pump enabled while the reference is lost
result violations 5
result done 1
"""


def test_breaches_are_counted_by_rule():
    counts = runner.breaches(BREACHES, 5)
    assert counts == {**dict.fromkeys(runner.RULES, 0), "false_flag": 1, "output_pulse": 1, "window": 2,
                      "frozen_pump": 1}
    assert runner.breaches(GOOD_RUN, 1)["output_pulse"] == 1
    assert sum(runner.breaches("result violations 0\nresult done 1\n", 0).values()) == 0


@pytest.mark.parametrize("text, violations", [
    (BREACHES, 6),
    (BREACHES, 4),
    (BREACHES.replace("outside the window", "outside the band"), 5),
    (BREACHES.replace("ref_loss raised", "ref_loss rose"), 5),
    (BREACHES.replace("at 12.000 ns", "at twelve ns"), 5),
    (BREACHES.replace("vctrl 0.912 V outside", "vctrl outside"), 5),
    ("", 1),
], ids=["missing line", "extra line", "unknown rule", "changed wording", "garbled time", "garbled value", "empty"])
def test_breaches_refuse_an_unknown_rule_or_a_count_that_disagrees(text, violations):
    with pytest.raises(RuntimeError):
        runner.breaches(text, violations)


# phase errors

def test_phase_errors_take_the_nearest_feedback_edge_with_its_sign():
    period = 5e-9
    reference = [10e-9, 15e-9, 20e-9]
    feedback = [7.6e-9, 10.15e-9, 14.9e-9, 17.6e-9, 20.02e-9]
    errors = runner.phase_errors(reference, feedback, period, 3)
    assert errors == pytest.approx([150e-12, -100e-12, 20e-12], abs=1e-15)


def test_phase_errors_pick_the_nearer_edge_in_either_order():
    period = 5e-9
    assert runner.phase_errors([10e-9], [9.9e-9, 10.3e-9], period, 1) == pytest.approx([-100e-12])
    assert runner.phase_errors([10e-9], [9.7e-9, 10.1e-9], period, 1) == pytest.approx([100e-12])


@pytest.mark.parametrize("reference, feedback", [
    ([10e-9, 15e-9], [10.1e-9]),
    ([10e-9], []),
    ([10e-9], [12.6e-9]),
], ids=["feedback missing for one edge", "no feedback", "beyond half a period"])
def test_phase_errors_reject_missing_edges(reference, feedback):
    with pytest.raises(RuntimeError):
        runner.phase_errors(reference, feedback, 5e-9, len(reference))


# real runs

def read_parameters(path):
    values = {}
    for line in Path(path).read_text().splitlines():
        words = line.split("#")[0].split()
        if len(words) > 1 and words[0] != "corner":
            values[words[0]] = [float(word) for word in words[1:]]
    return values


def tuning(values, band, vctrl):
    volts, hertz = values["vco_vctrl_v"], values[f"vco_band{band}_hz"]
    segment = max(index for index in range(len(volts) - 1) if index == 0 or vctrl > volts[index])
    slope = (hertz[segment + 1] - hertz[segment]) / (volts[segment + 1] - volts[segment])
    return hertz[segment] + slope * (vctrl - volts[segment])


def loop_errors(values, band, vctrl, reference_hz, step, cycles, dt=0.25e-12):
    """Independent cycle-by-cycle loop in plain time steps: pump current between the two edges, exact
    filter step, oscillator phase by the midpoint rule, fb at every 32 oscillator cycles."""
    current = values["icp_up_a"][0]
    resistor, c1 = values["lpf_r_ohm"][0], values["lpf_c1_f"][0]
    cv = values["lpf_c2_f"][0] + values["vctrl_load_f"][0]
    tau = resistor * c1 * cv / (c1 + cv)
    period = 1 / reference_hz
    first_feedback = period / 2
    phase = 32 - tuning(values, band, vctrl) * first_feedback
    vctrl_now = node1 = vctrl
    up = dn = False
    reference = [first_feedback - step + index * period for index in range(cycles)]
    feedback = []
    time, next_reference = 0.0, 0
    while len(feedback) < cycles:
        if next_reference < cycles and time + dt >= reference[next_reference]:
            if dn:
                dn = False
            else:
                up = True
            next_reference += 1
        amps = current * (up - dn)
        settled = amps * tau / cv
        mean = (c1 * node1 + cv * vctrl_now + amps * dt) / (c1 + cv)
        difference = settled + (vctrl_now - node1 - settled) * math.exp(-dt / tau)
        middle = vctrl_now + (mean + c1 / (c1 + cv) * difference - vctrl_now) / 2
        vctrl_now, node1 = mean + c1 / (c1 + cv) * difference, mean - cv / (c1 + cv) * difference
        advance = tuning(values, band, middle) * dt
        if phase + advance >= 32:
            feedback.append(time + (32 - phase) / advance * dt)
            phase -= 32
            if up:
                up = False
            else:
                dn = True
        phase += advance
        time += dt
    return [edge - start for edge, start in zip(feedback, reference)]


@pytest.fixture(scope="module")
def folder(tmp_path_factory):
    return tmp_path_factory.mktemp("model")


def matched_reference(path, band=BAND):
    return tuning(read_parameters(path), band, VCTRL_V) / 32


def test_phase_step_holds_with_the_pump_at_zero(folder):
    result = runner.phase_step(ZERO_PUMP, folder, BAND, 16, VCTRL_V, matched_reference(ZERO_PUMP), STEP_S, 12)
    assert len(result["errors_s"]) == 12
    assert result["errors_s"] == pytest.approx([STEP_S] * 12, abs=0.05e-12)
    assert result["violations"] == 0


@pytest.mark.parametrize("band", [8, runner.BANDS - 1], ids=["top bit alone", "top band"])
def test_phase_step_runs_on_the_band_it_is_given(folder, band):
    # a neighbouring band is 0.8 % off, which moves fb by about 40 ps a cycle
    result = runner.phase_step(ZERO_PUMP, folder, band, 16, VCTRL_V, matched_reference(ZERO_PUMP, band), STEP_S, 4)
    assert result["errors_s"] == pytest.approx([STEP_S] * 4, abs=0.05e-12)


@pytest.mark.parametrize("band", [-1, runner.BANDS])
def test_a_band_outside_the_bank_is_refused(folder, band):
    with pytest.raises(ValueError):
        runner.phase_step(ZERO_PUMP, folder, band, 16, VCTRL_V, 195e6, STEP_S, 4)
    with pytest.raises(RuntimeError):
        runner.run(ZERO_PUMP, folder, "phase_step", reference_hz=195e6, band=band, ibias=16, vctrl_v=0.6,
                   step_s=STEP_S, cycles=4)


@pytest.mark.parametrize("step", [STEP_S, -STEP_S], ids=["feedback lags", "feedback leads"])
def test_phase_step_falls_toward_zero_as_the_loop_predicts(folder, step):
    reference_hz = matched_reference(TYPICAL)
    errors = runner.phase_step(TYPICAL, folder, BAND, 16, VCTRL_V, reference_hz, step, 12)["errors_s"]
    expected = loop_errors(read_parameters(TYPICAL), BAND, VCTRL_V, reference_hz, step, 12)
    assert errors[0] == pytest.approx(step, abs=0.05e-12)
    assert 0 < errors[10] / step < 0.6
    assert errors[5] == pytest.approx(expected[5], abs=0.01 * STEP_S)
    assert errors[10] == pytest.approx(expected[10], abs=0.01 * STEP_S)


# force settling

def force_expected(values, start, hold, read):
    """Both nodes at the release and read seconds later, from the two linear networks' matrix exponentials:
    each node pulled to force_v through its leg with R between them, then R alone."""
    resistor, c1 = values["lpf_r_ohm"][0], values["lpf_c1_f"][0]
    cv = values["lpf_c2_f"][0] + values["vctrl_load_f"][0]
    level, vctrl_leg, c1_leg = values["force_v"][0], values["force_ohm"][0], values["force_c1_ohm"][0]
    forced = np.array([[-(1 / vctrl_leg + 1 / resistor) / cv, 1 / (resistor * cv)],
                       [1 / (resistor * c1), -(1 / c1_leg + 1 / resistor) / c1]])
    free = np.array([[-1 / (resistor * cv), 1 / (resistor * cv)], [1 / (resistor * c1), -1 / (resistor * c1)]])

    def exponential(matrix, seconds):
        rates, vectors = np.linalg.eig(matrix)
        return vectors @ np.diag(np.exp(rates * seconds)) @ np.linalg.inv(vectors)
    released = level + exponential(forced, hold) @ np.array([start - level, start - level])
    return released, exponential(free, read) @ released


@pytest.mark.parametrize("old, new", [(None, None), ("force_c1_ohm 1600", "force_c1_ohm 3200"),
                                      ("force_ohm 800\nforce_c1_ohm 1600", "force_ohm 1600\nforce_c1_ohm 800")],
                         ids=["hand estimate", "C1's leg doubled", "legs swapped"])
@pytest.mark.parametrize("hold", [10.45e-9, 40.3e-9, 40 / 195e6])
def test_force_moves_both_nodes_as_the_linear_network(folder, tmp_path, old, new, hold):
    path = TYPICAL
    if old:
        path = tmp_path / "params.txt"
        path.write_text(TYPICAL.read_text().replace(old, new, 1))
    released, read = force_expected(read_parameters(path), 0.45, hold, 20e-9)
    result = runner.force_settle(path, folder, 0.45, hold, 20e-9)
    assert [result["release_vctrl_v"], result["release_node1_v"]] == pytest.approx(released, abs=2e-6)
    assert [result["vctrl_v"], result["node1_v"]] == pytest.approx(read, abs=2e-6)
    assert result["violations"] == 0


def test_force_settles_c1_within_the_wait_with_the_typical_parameters(folder):
    typical = ROOT / "model" / "params" / "typical.txt"
    level = read_parameters(typical)["force_v"][0]
    settled = runner.force_settle(typical, folder, 0.45, 40 / 195e6, 20e-9)
    assert abs(settled["vctrl_v"] - level) < 0.1e-3 and abs(settled["node1_v"] - level) < 0.1e-3
    # C1 is still well away after 10 ns, so the model does not set it at once
    early = runner.force_settle(typical, folder, 0.45, 10e-9, 20e-9)
    assert level - early["release_node1_v"] > 50e-3


@pytest.mark.parametrize("case", ["model_missing.txt", "model_garbled.txt", "no_such_file.txt"])
def test_a_missing_or_garbled_parameter_stops_the_run(folder, case):
    with pytest.raises(RuntimeError):
        runner.phase_step(CASES / case, folder, BAND, 16, VCTRL_V, 195e6, STEP_S, 4)


@pytest.mark.parametrize("old, new", [
    ("force_v 0.6", "force_v 0.6\nforce_v 0.6"),
    ("force_v 0.6", "force_v 0.6 0.7"),
    ("force_v 0.6", "force_v 0.6.1"),
    ("force_v 0.6", "force_v 0.6\nforce_level_v 0.6"),
    ("vco_vctrl_v 0.3 0.4", "vco_vctrl_v 0.4 0.3"),
    ("div4_vctrl_v 0.3 ", "div4_vctrl_v 0.2 0.3 "),
    ("vco_band15_hz", "vco_band16_hz"),
    ("force_c1_ohm 1600\n", ""),
    ("force_ohm 800", "force_ohm -800"),
    ("force_c1_ohm 1600", "force_c1_ohm 16OO"),
], ids=["repeated", "two values", "two points", "unknown", "descending", "short table", "no band 15",
        "no C1 leg", "negative leg", "garbled leg"])
def test_a_wrong_parameter_file_stops_the_run(folder, tmp_path, old, new):
    text = TYPICAL.read_text()
    assert old in text
    path = tmp_path / "params.txt"
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(RuntimeError):
        runner.phase_step(path, folder, BAND, 16, VCTRL_V, 195e6, STEP_S, 4)


# rule checks

@pytest.fixture(scope="module")
def checks_bench(tmp_path_factory):
    compiled = tmp_path_factory.mktemp("checks") / "checks.vvp"
    files = [ROOT / "model" / "base.sv", ROOT / "model" / "trock_checks.sv", CASES / "model_checks_tb.sv"]
    result = subprocess.run(["iverilog", "-g2012", "-o", str(compiled), *map(str, files)], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    return compiled


@pytest.mark.parametrize("case, rules", [
    ("clean", {}), ("pulse", {"output_pulse": 1}), ("prescaler", {"prescaler": 1}),
    ("loss", {"loss_flag": 1, "loss_pump": 1, "frozen_band": 1}), ("false_flag", {"false_flag": 1}),
    ("window", {"window": 1}),
])
def test_checks_count_each_planted_breach(checks_bench, case, rules):
    result = subprocess.run(["vvp", "-n", str(checks_bench), f"+params={TYPICAL}", f"+case={case}"],
                            capture_output=True, text=True, timeout=60)
    results, _ = runner.parse(result.stdout)
    assert results["violations"] == sum(rules.values()), result.stdout
    assert runner.breaches(result.stdout, results["violations"]) == {**dict.fromkeys(runner.RULES, 0), **rules}


# a second simulator

@pytest.mark.parametrize("top", ["trock", runner.TOP])
def test_model_lints_in_verilator(tmp_path, top):
    # standard SystemVerilog only, so that Verilator reads the model and its bench as Icarus does
    result = subprocess.run(["verilator", "--lint-only", "--timing", "-Wno-fatal", "--top-module", top,
                             *map(str, runner.sources())], capture_output=True, text=True, timeout=300, cwd=tmp_path)
    assert result.returncode == 0, result.stderr[-3000:]
    assert "%Error" not in result.stderr, result.stderr[-3000:]


# One Verilator build of the model and its bench (about 24 CPU seconds), shared by the cases below. A
# missing verilator fails them.

# At 199 MHz and phase 0.81 the first clk_half edge comes 4.2 ns after time 0, late enough that the
# divider's code before it and the filter's time steps change the calibration or the lock time.
@pytest.mark.parametrize("reference_hz, window_phase", [(195e6, 0), (199e6, 0.81)], ids=["195 MHz", "199 MHz"])
def test_cold_start_in_verilator_matches_icarus(folder, reference_hz, window_phase):
    typical = ROOT / "model" / "params" / "typical.txt"
    icarus = runner.cold_start(typical, folder, reference_hz, window_phase)
    verilator = runner.cold_start(typical, folder, reference_hz, window_phase, simulator="verilator")
    assert icarus["locked"] == 1 and math.isfinite(icarus["lock_time_s"])
    clk_half_s = 2 / reference_hz
    assert abs(verilator["lock_time_s"] - icarus["lock_time_s"]) <= clk_half_s
    for name in ("cal_fail", "locked", "ibias", "band", "band_steps", "violations", "breaches"):
        assert verilator[name] == icarus[name], name


def test_reference_loss_in_verilator_matches_icarus(folder):
    typical = ROOT / "model" / "params" / "typical.txt"
    icarus = runner.loss(typical, folder, 195e6, "LOCKED", "locked", 16, 1, 1)
    verilator = runner.loss(typical, folder, 195e6, "LOCKED", "locked", 16, 1, 1, simulator="verilator")
    assert icarus["loss_periods"] < 8
    assert verilator["loss_periods"] == pytest.approx(icarus["loss_periods"], abs=0.01)
    assert verilator["violations"] == icarus["violations"] == 0


def test_a_missing_or_unknown_simulator_is_an_error(folder, monkeypatch):
    with pytest.raises(ValueError):
        runner.compile_model(folder, "nosim")
    monkeypatch.setenv("PATH", str(folder))
    with pytest.raises(RuntimeError, match="verilator is not installed"):
        runner.compile_model(folder, "verilator")


def test_cold_start_counts_the_band_steps_of_acquire(folder, tmp_path):
    # with the force level at 0.35 V the search at 197 MHz ends two bands fast, and ACQUIRE steps back twice
    typical = ROOT / "model" / "params" / "typical.txt"
    moved = tmp_path / "moved.txt"
    moved.write_text("\n".join("force_v 0.35" if line.startswith("force_v ") else line
                               for line in typical.read_text().splitlines()) + "\n")
    assert runner.cold_start(str(typical), str(folder), 197e6)["band_steps"] == 0
    stepped = runner.cold_start(str(moved), str(folder), 197e6)
    assert stepped["band_steps"] == 2 and stepped["locked"] == 1
