import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
MEASURE = ROOT / "benches" / "measure"
CASES = Path(__file__).resolve().parent / "cases" / "decks" / "pump_output"
VDD = 1.2

sys.path.insert(0, str(ROOT / "benches"))
import outputmeas  # noqa: E402
from loopmeas import MeasurementError, read_wrdata  # noqa: E402

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)")


def run(folder, case, drop=None, **params):
    """Run a stand-in deck that includes the bench's own measurement file, with params after its
    title and any line starting with drop (a prefix or a tuple of them) left out. Returns the exit
    code, the figures printed with a number, the names printed without one, and the log."""
    lines = (CASES / case).read_text().replace("@measure@", str(MEASURE)).splitlines()
    if drop:
        lines = [line for line in lines if not line.startswith(drop)]
    lines[1:1] = [f".param vdd={VDD}"] + [f".param {name}={value}" for name, value in params.items()]
    (folder / "deck.sp").write_text("\n".join(lines) + "\n")
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, timeout=60)
    figures, failed = {}, set()
    for line in result.stdout.splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                figures[match[1]] = float(match[2])
            except ValueError:
                failed.add(match[1])
    return result.returncode, figures, failed, result.stdout + result.stderr


def test_every_bench_measures_through_its_measurement_file():
    for deck, includes in [("c2c", ["c2c"]), ("div8", ["div8"]), ("refdiv2", ["refdiv2"]), ("pfd_cp", ["pfd_cp"]),
                           ("outgate", ["outgate", "outgate_pulse"]), ("output", ["output"])]:
        text = (ROOT / "benches" / f"{deck}.sp").read_text()
        for name in includes:
            assert f".include measure/{name}.ngspice" in text.splitlines(), deck
        assert not re.search(r"^\s*\.meas", text, re.MULTILINE | re.IGNORECASE), deck
        assert not re.search(r"^\s*(echo|wrdata|let)\b", text, re.MULTILINE), deck


def test_pfd_cp_starts_every_detector_flop_reset():
    # a flop left to choose its state stopped the operating point at ss, 1.14 V and -40 C
    text = (ROOT / "benches" / "pfd_cp.sp").read_text()
    detectors = re.findall(r"(?m)^(Xp\w+) .* pfd$", text)
    held = {name.lower(): value for name, value in re.findall(r"v\((xp\w+\.[udga][yq])\)=(\S+)", text)}
    assert len(detectors) == 5
    for detector in detectors:
        for flop in "udga":
            assert held[f"{detector.lower()}.{flop}y"] == "{vdd}", detector
            assert held[f"{detector.lower()}.{flop}q"] == "0", detector


# refdiv2

REFDIV2 = dict(tref=1 / 195e6, delay="115p", buffer_high=VDD, half_high=VDD)


def test_refdiv2_delay_ratio_and_power(tmp_path):
    code, figures, _, log = run(tmp_path, "refdiv2.sp", **REFDIV2)
    assert code == 0, log
    assert figures["ref_delay_ps"] == pytest.approx(115, abs=0.5)
    assert figures["half_ratio"] == pytest.approx(2, abs=1e-3)
    # 20 uA inside the window and 1 mA outside it
    assert figures["power_uw"] == pytest.approx(24.0, abs=0.05)


def test_refdiv2_buffer_ahead_of_its_input_reads_negative(tmp_path):
    _, figures, _, log = run(tmp_path, "refdiv2.sp", **{**REFDIV2, "delay": "-115p"})
    assert figures["ref_delay_ps"] == pytest.approx(-115, abs=0.5), log


@pytest.mark.parametrize("dead, lost", [("buffer_high", ["ref_delay_ps", "half_ratio"]), ("half_high", ["half_ratio"])])
def test_refdiv2_dead_output_gives_no_figure(tmp_path, dead, lost):
    _, figures, failed, log = run(tmp_path, "refdiv2.sp", **{**REFDIV2, dead: 0.5})
    for name in lost:
        assert name not in figures and name in failed, log
    assert figures["power_uw"] == pytest.approx(24.0, abs=0.05)


def test_refdiv2_missing_half_rate_clock_gives_no_ratio(tmp_path):
    _, figures, failed, log = run(tmp_path, "refdiv2.sp", drop="Vhalf", **REFDIV2)
    assert "half_ratio" not in figures and "half_ratio" in failed, log
    assert figures["ref_delay_ps"] == pytest.approx(115, abs=0.5)


# div8

DIV8 = dict(divide_a=8, divide_b=8, divide_c=8, halve_a=4, halve_b=4, halve_c=4, rest_fb=0.02, rest_fb2=0.035,
            fb_high_a=VDD, fb_high_b=VDD)


def test_div8_ratios_idle_level_and_power(tmp_path):
    code, figures, _, log = run(tmp_path, "div8.sp", **DIV8)
    assert code == 0, log
    for stage in "abc":
        assert figures[f"ratio_{stage}"] == pytest.approx(8, abs=1e-3)
        assert figures[f"ratio2_{stage}"] == pytest.approx(4, abs=1e-3)
    assert figures["idle_mv"] == pytest.approx(35, abs=0.01)
    # 130 uA inside the window at 1.55 GHz and 1 mA outside it
    assert figures["power_uw"] == pytest.approx(156, abs=0.1)


@pytest.mark.parametrize("ratios", [(7.5, 8, 8.5), (8.5, 8, 7.5), (8, 8.5, 7.5)])
def test_div8_worst_ratios_in_any_order(tmp_path, ratios):
    params = dict(DIV8, **{f"divide_{stage}": ratio for stage, ratio in zip("abc", ratios)},
                  **{f"halve_{stage}": ratio / 2 for stage, ratio in zip("abc", reversed(ratios))})
    _, figures, _, log = run(tmp_path, "div8.sp", **params)
    assert figures["fb_ratio_min"] == pytest.approx(7.5, abs=1e-3), log
    assert figures["fb_ratio_max"] == pytest.approx(8.5, abs=1e-3)
    assert figures["fb2_ratio_min"] == pytest.approx(3.75, abs=1e-3)
    assert figures["fb2_ratio_max"] == pytest.approx(4.25, abs=1e-3)


@pytest.mark.parametrize("levels", [(0.02, 0.035), (0.035, 0.02)])
def test_div8_idle_level_is_the_higher_output(tmp_path, levels):
    _, figures, _, log = run(tmp_path, "div8.sp", **dict(DIV8, rest_fb=levels[0], rest_fb2=levels[1]))
    assert figures["idle_mv"] == pytest.approx(35, abs=0.01), log


@pytest.mark.parametrize("dead", ["fb_high_a", "fb_high_b"])
def test_div8_dead_stage_gives_no_worst_ratio(tmp_path, dead):
    # ngspice's min() and max() pass over a failed first argument, which the nested worst meets
    _, figures, failed, log = run(tmp_path, "div8.sp", **dict(DIV8, divide_c=7.5, **{dead: 0.5}))
    for name in ["fb_ratio_min", "fb_ratio_max"]:
        assert name not in figures and name in failed, log
    assert figures["fb2_ratio_min"] == pytest.approx(4, abs=1e-3)


# c2c

C2C = dict(fin="6.24g", settle="80n", lag="310p", delay="210p", duty=0.4, early_duty=0.45, clock_high=VDD)


@pytest.mark.parametrize("lag", ["310p", "-100p", "110p"])
def test_c2c_duty_period_delay_and_power(tmp_path, lag):
    # clk4 low at settle, high at settle, and rising before the first divider crossing after it
    code, figures, _, log = run(tmp_path, "c2c.sp", **dict(C2C, lag=lag))
    assert code == 0, log
    assert figures["period_ps"] == pytest.approx(4e12 / 6.24e9, abs=0.05)
    assert figures["duty_pct"] == pytest.approx(40, abs=0.05)
    assert figures["early_duty_pct"] == pytest.approx(45, abs=0.05)
    assert figures["delay_ps"] == pytest.approx(210, abs=0.5)
    # 1 mA inside the window and 5 mA outside it
    assert figures["power_uw"] == pytest.approx(1200, abs=1)


def test_c2c_delay_is_taken_from_the_rising_divider_crossing(tmp_path):
    # the falling crossing is half a period later, which would read 530 ps
    _, figures, _, log = run(tmp_path, "c2c.sp", **dict(C2C, delay="530p"))
    assert figures["delay_ps"] == pytest.approx(530, abs=0.5), log


def test_c2c_dead_clock_gives_no_figure(tmp_path):
    _, figures, failed, log = run(tmp_path, "c2c.sp", **dict(C2C, clock_high=0.5))
    for name in ["period_ps", "duty_pct", "early_duty_pct", "delay_ps"]:
        assert name not in figures and name in failed, log


# outgate

OUTGATE = dict(out_n_lag="15p", clear_after="1.377n", pulse_start="149n", pulse_width="1.1n", loss_high=VDD)


def test_outgate_skew_clear_restart_and_power(tmp_path):
    code, figures, _, log = run(tmp_path, "outgate.sp", **OUTGATE)
    assert code == 0, log
    assert figures["skew_ps"] == pytest.approx(15, abs=0.2)
    assert figures["loss_clear_ps"] == pytest.approx(1377, abs=0.5)
    assert figures["restart_pulse_ps"] == pytest.approx(1100, abs=0.5)
    # 500 uA inside the window and 2 mA outside it
    assert figures["power_uw"] == pytest.approx(600, abs=0.5)


def test_outgate_out_n_ahead_reads_negative_skew(tmp_path):
    _, figures, _, log = run(tmp_path, "outgate.sp", **dict(OUTGATE, out_n_lag="-15p"))
    assert figures["skew_ps"] == pytest.approx(-15, abs=0.2), log


def test_outgate_pulse_already_high_at_the_restart_is_no_pass(tmp_path):
    # out_p rises 0.3 ns before the window opens and falls inside it
    _, figures, _, log = run(tmp_path, "outgate.sp", **dict(OUTGATE, pulse_start="148.4n"))
    assert "restart_pulse_ps" not in figures or figures["restart_pulse_ps"] < 251, log


def test_outgate_flag_that_never_rises_gives_no_clear(tmp_path):
    _, figures, failed, log = run(tmp_path, "outgate.sp", **dict(OUTGATE, loss_high=0.5))
    assert "loss_clear_ps" not in figures and "loss_clear_ps" in failed, log


def test_outgate_square_at_the_output_rate_is_half_a_period(tmp_path):
    code, figures, _, log = run(tmp_path, "pulse_square.sp")
    assert code == 0, log
    assert figures["min_pulse_ps"] == pytest.approx(1e12 / 1.59e9 / 2, abs=0.5)
    assert figures["out_edges"] == 20
    assert figures["out_runts"] == 0


@pytest.mark.parametrize("case, at_ns", [("pulse_high_first.sp", 2.23), ("pulse_low_first.sp", 1.73)])
def test_outgate_short_high_and_low_in_either_order(tmp_path, case, at_ns):
    # a 230 ps pulse and a 260 ps pulse of the other level
    code, figures, _, log = run(tmp_path, case)
    assert code == 0, log
    assert figures["min_pulse_ps"] == pytest.approx(230, abs=0.5)
    assert figures["min_pulse_at_ns"] == pytest.approx(at_ns, abs=1e-3)
    assert figures["out_edges"] == 7


def test_outgate_runt_counts_as_zero_width(tmp_path):
    _, figures, _, log = run(tmp_path, "pulse_runt.sp")
    assert figures["min_pulse_ps"] == 0, log
    assert figures["out_runts"] == 1
    assert figures["min_pulse_at_ns"] == pytest.approx(2.38, abs=0.01)


def test_outgate_sample_exactly_at_half_supply_is_a_crossing(tmp_path):
    # the old product test missed this edge and read the 500 ps pulse before it
    _, figures, _, log = run(tmp_path, "pulse_plateau.sp")
    assert 200 <= figures["min_pulse_ps"] <= 210.5, log
    assert figures["out_edges"] == 6


def test_outgate_start_at_half_supply_is_no_runt(tmp_path):
    _, figures, _, log = run(tmp_path, "pulse_mid_start.sp")
    assert figures["out_runts"] == 0, log
    assert figures["min_pulse_ps"] == pytest.approx(400, abs=0.5)


@pytest.mark.parametrize("case", ["pulse_stuck.sp", "pulse_one_edge.sp"])
def test_outgate_no_whole_pulse_fails(tmp_path, case):
    code, figures, _, log = run(tmp_path, case)
    assert code != 0, log
    assert "min_pulse_ps" not in figures


# pfd_cp

PFD_CP = dict(per="5.1282n", t0="1n", tlead="200p", c1="13.6p", c2="{c1/14}", up_ua=150, dn_ua=153, cvctrl="75f",
              rfilt="16k", up_width="380p", up_lead="12p", up_trail="-25p", dn_width="360p", dn_lead="-30p",
              dn_trail="8p", dnb_pulses=9, supply_ma=1.5, resume_d="0.4n", resume_e="0.6n")
C1, C2 = 13.6, 13.6 / 14


def test_pfd_cp_pump_currents_capacitance_and_filter(tmp_path):
    code, figures, _, log = run(tmp_path, "pfd_cp.sp", **PFD_CP)
    assert code == 0, log
    assert figures["icp_up_ua"] == pytest.approx(150, abs=0.01)
    assert figures["icp_dn_ua"] == pytest.approx(153, abs=0.01)
    assert figures["cp_cvctrl_ff"] == pytest.approx(75, abs=0.05)
    assert figures["rfilt_kohm"] == pytest.approx(16, abs=1e-3)
    assert figures["icp_r_v"] == pytest.approx(2.4, abs=1e-3)
    assert figures["power_mw"] == pytest.approx(1.8, abs=1e-3)


@pytest.mark.parametrize("up, dn", [(150, 153), (153, 150)])
def test_pfd_cp_mismatch_sign_follows_the_larger_current(tmp_path, up, dn):
    _, figures, _, log = run(tmp_path, "pfd_cp.sp", **dict(PFD_CP, up_ua=up, dn_ua=dn))
    assert figures["icp_mismatch_pct"] == pytest.approx(200 * (up - dn) / (up + dn), abs=1e-3), log


def test_pfd_cp_charge_per_cycle_weights_the_filter_nodes(tmp_path):
    _, figures, _, log = run(tmp_path, "pfd_cp.sp", **PFD_CP)
    # C1 takes the n1 step and C2 the vctrl step, over four cycles
    assert figures["dvctrl_lead_mv"] == pytest.approx((C1 * 8 + C2 * 36) / (C1 + C2) / 4, abs=1e-3), log
    assert figures["dvctrl_lag_mv"] == pytest.approx((C1 * -6 + C2 * -30) / (C1 + C2) / 4, abs=1e-3)
    assert figures["dvctrl_aligned_mv"] == pytest.approx((C1 * 0.1 + C2 * 0.4) / (C1 + C2) / 4, abs=1e-4)
    assert figures["dvctrl_expect_mv"] == pytest.approx(150e-6 * 200e-12 / ((C1 + C2) * 1e-12) * 1e3, abs=1e-3)


def test_pfd_cp_switch_pulses_and_worst_skews(tmp_path):
    # up's complement is worse on its trailing edge, dn's on its leading edge
    _, figures, _, log = run(tmp_path, "pfd_cp.sp", **PFD_CP)
    assert figures["pulse_up_ps"] == pytest.approx(380, abs=0.2), log
    assert figures["pulse_dn_ps"] == pytest.approx(360, abs=0.2)
    assert figures["skew_up_ps"] == pytest.approx(25, abs=0.2)
    assert figures["skew_dn_ps"] == pytest.approx(30, abs=0.2)


def test_pfd_cp_guard_with_reference_stopped_low(tmp_path):
    _, figures, _, log = run(tmp_path, "pfd_cp.sp", **PFD_CP)
    assert figures["guard_low_dn_ns"] == pytest.approx(5.1282, abs=1e-3), log
    assert figures["guard_low_up_ns"] == pytest.approx(0.3, abs=1e-3)
    # 20 fC into the pump, less 75 fF times the 2 mV that vctrl fell over the window
    assert figures["guard_low_q_fc"] == pytest.approx(20 - 0.15, abs=0.01)
    assert figures["guard_low_droop_mv"] == pytest.approx((C1 * -8 + C2 * -7) / (C1 + C2), abs=1e-3)
    assert figures["guard_low_resume_ns"] == pytest.approx(0.4, abs=1e-3)


def test_pfd_cp_guard_with_reference_stopped_high(tmp_path):
    _, figures, _, log = run(tmp_path, "pfd_cp.sp", **PFD_CP)
    assert figures["guard_high_dn_ns"] == pytest.approx(2.5, abs=1e-3), log
    assert figures["guard_high_up_ns"] == pytest.approx(0.2, abs=1e-3)
    assert figures["guard_high_q_fc"] == pytest.approx(-15 - 0.225, abs=0.01)
    assert figures["guard_high_droop_mv"] == pytest.approx((C1 * 5 + C2 * 1) / (C1 + C2), abs=1e-3)
    assert figures["guard_high_resume_ns"] == pytest.approx(0.6, abs=1e-3)


def test_pfd_cp_dead_dn_current_reads_zero_and_whole_mismatch(tmp_path):
    _, figures, _, log = run(tmp_path, "pfd_cp.sp", drop="Idng", **PFD_CP)
    assert figures["icp_dn_ua"] == pytest.approx(0, abs=1e-6), log
    assert figures["icp_mismatch_pct"] == pytest.approx(200, abs=1e-3)


def test_pfd_cp_missing_resistor_copy_gives_no_filter_figure(tmp_path):
    _, figures, failed, log = run(tmp_path, "pfd_cp.sp", drop=("Vrt", "Rt"), **PFD_CP)
    for name in ["rfilt_kohm", "icp_r_v"]:
        assert name not in figures and name in failed, log


def test_pfd_cp_missing_edges_give_no_figure(tmp_path):
    # dnb stops after three pulses and up never returns after the low reference
    _, figures, failed, log = run(tmp_path, "pfd_cp.sp", **dict(PFD_CP, dnb_pulses=3, resume_d="60n"))
    for name in ["skew_dn_ps", "guard_low_resume_ns"]:
        assert name not in figures and name in failed, log
    assert figures["skew_up_ps"] == pytest.approx(25, abs=0.2)


# output

def test_output_waveforms_reach_outputmeas_under_their_names(tmp_path):
    code, _, _, log = run(tmp_path, "output.sp")
    assert code == 0, log
    waves = read_wrdata(tmp_path / "output.txt", outputmeas.COLUMNS)
    levels = {"v(clk_free)": 0.11, "v(ref_free)": 0.12, "v(sel_pll)": 0.15, "v(sel_ref)": 0.16, "v(ref_loss)": 0.17,
              "v(pll_on)": 0.18, "v(ref_on)": 0.19}
    assert set(levels) == set(outputmeas.COLUMNS[3:])
    for name, level in levels.items():
        assert np.allclose(waves[name], level), name
    assert np.allclose(waves["v(out_p)"] + waves["v(out_n)"], VDD)
    width, at, _, runts = outputmeas.min_pulse(waves, VDD)
    assert width == pytest.approx(290e-12, abs=0.5e-12)
    assert at == pytest.approx(2.6e-9, abs=1e-12)
    assert runts == 0


def test_output_missing_vector_fails(tmp_path):
    run(tmp_path, "output.sp", drop="Vref_on")
    with pytest.raises(MeasurementError):
        read_wrdata(tmp_path / "output.txt", outputmeas.COLUMNS)
