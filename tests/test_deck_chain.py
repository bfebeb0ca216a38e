import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
MEASURE = ROOT / "benches" / "measure"
CASES = Path(__file__).resolve().parent / "cases" / "decks" / "chain"
VDD = 1.2

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)")
CODE_LINE = re.compile(r"^code (\S+) at (\S+) V: ring (\S+) mV after (\S+) ns, (?:clk4 (\S+) GHz, )?(\d+) clk4 and (\d+) "
                       r"ring edges in one fb period, kick (\S+) mV, (counted|miscounted|ring not started)$")


def run(folder, case, drop=None, **values):
    """Run a stand-in deck that includes the chain bench's own measurement files, with every @name@ in
    it replaced by values[name] and any line starting with drop left out. Returns the exit code, the
    figures, the per-code log lines and the whole log."""
    text = (CASES / case).read_text().replace("@measure@", str(MEASURE))
    for name, value in values.items():
        text = text.replace(f"@{name}@", str(value))
    assert "@" not in text, re.findall(r"@\w+@", text)
    lines = text.splitlines()
    if drop:
        lines = [line for line in lines if not line.startswith(drop)]
    lines[1:1] = [f".param vdd={VDD}"]
    (folder / "deck.sp").write_text("\n".join(lines) + "\n")
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, timeout=60)
    figures, codes = {}, []
    for line in result.stdout.splitlines():
        match = CODE_LINE.match(line.strip())
        if match:
            codes.append(match.groups())
            continue
        match = FIGURE.match(line)
        if match:
            figures[match[1]] = float(match[2])
    return result.returncode, figures, codes, result.stdout + result.stderr


# a running ring of 300 mV peak to peak at 1.5 GHz from 1 ns, clk4 with it and fb at an eighth
CODE = dict(ring_hz="1.5g", ring_mv=300, offset_mv=0, ring_delay="1n", kick_mv=10, clk4_hz="1.5g", fb_divide=8,
            fb_from=0, fb_to=VDD, run=5, code=5, stop="12n")


def test_chain_bench_measures_through_its_measurement_files():
    lines = (ROOT / "benches" / "chain.sp").read_text().splitlines()
    control = lines[lines.index(".control"):lines.index(".endc")]
    includes = [line for line in control if line.startswith(".include")]
    assert includes == [f".include measure/{name}.ngspice"
                        for name in ["chain_setup", "chain_run", "chain_tally", "chain_span", "chain_figures"]]
    run_file = (MEASURE / "chain_run.ngspice").read_text().splitlines()
    assert [line for line in run_file if line.startswith(".include")] == [".include chain.ngspice"]
    span_file = (MEASURE / "chain_span.ngspice").read_text().splitlines()
    assert [line.strip() for line in span_file if line.strip().startswith(".include")] == \
        [".include chain_span_tally.ngspice", ".include span_code.ngspice", ".include span_code.ngspice",
         ".include chain_span_tally.ngspice"]
    code_file = (MEASURE / "span_code.ngspice").read_text().splitlines()
    assert [line.strip() for line in code_file if line.strip().startswith(".include")] == [".include chain_run.ngspice"]
    assert not [line for line in control if line.strip().startswith("tran ")]
    assert not [line for line in control if re.search(r"\b(vecmin|vecmax|echo)\b", line)]


def test_running_code_is_counted_at_its_frequency(tmp_path):
    code, figures, codes, log = run(tmp_path, "code.sp", **CODE)
    assert code == 0, log
    assert figures == {"codes_running": 1, "codes_counted": 1, "ends_running": 0, "ends_counted": 0,
                       "miscounted": 0, "late_starts": 0, "free_min_ghz": pytest.approx(1.5, rel=1e-3),
                       "free_max_ghz": pytest.approx(1.5, rel=1e-3)}
    assert len(codes) == 1, log
    number, volts, mv, ns, ghz, clk4, ring, kick, verdict = codes[0]
    assert (number, float(volts), verdict) == ("5", 0.6, "counted")
    assert float(mv) == pytest.approx(300, abs=1)
    # 90 % of the peak is reached asin(0.9)/(2 pi f) after the ring starts, within a step
    assert float(ns) == pytest.approx(1.1188, abs=0.011)
    assert float(ghz) == pytest.approx(1.5, rel=1e-3)
    assert (clk4, ring) == ("8", "8")
    assert float(kick) == pytest.approx(10, abs=0.5)


def test_first_fb_period_after_the_start_is_skipped(tmp_path):
    # the first fb phase is a clk4 period short, as while div8 and the converter settle; the window
    # from the second fb edge holds eight clk4 periods
    values = {key: value for key, value in CODE.items() if key not in ("fb_divide", "fb_from", "fb_to")}
    code, figures, codes, log = run(tmp_path, "short_first_period.sp", **dict(values, stop="16n"))
    assert code == 0, log
    assert figures["miscounted"] == 0 and figures["codes_counted"] == 1, log
    assert codes[0][5:7] == ("8", "8")
    assert figures["free_min_ghz"] == pytest.approx(1.5, rel=1e-3)


@pytest.mark.parametrize("fb_from, fb_to, ring_mv", [(0, VDD, 300), (VDD, 0, 300), (0, VDD, -300)])
def test_either_fb_edge_and_either_ring_sense_count(tmp_path, fb_from, fb_to, ring_mv):
    _, figures, _, log = run(tmp_path, "code.sp", **dict(CODE, fb_from=fb_from, fb_to=fb_to, ring_mv=ring_mv))
    assert figures["codes_counted"] == 1, log
    assert figures["free_max_ghz"] == pytest.approx(1.5, rel=1e-3)


def test_end_of_the_window_is_tallied_apart(tmp_path):
    _, figures, _, log = run(tmp_path, "code.sp", **dict(CODE, run=33))
    assert (figures["codes_running"], figures["ends_running"], figures["ends_counted"]) == (0, 1, 1), log
    assert figures["miscounted"] == 0
    _, figures, _, log = run(tmp_path, "code.sp", **dict(CODE, run=33, fb_divide=9))
    assert (figures["ends_running"], figures["ends_counted"], figures["miscounted"]) == (1, 0, 1), log


@pytest.mark.parametrize("first, second", [("1.2g", "1.8g"), ("1.8g", "1.2g")])
def test_free_running_range_in_either_order(tmp_path, first, second):
    code, figures, codes, log = run(tmp_path, "two_codes.sp", first_hz=first, second_hz=second, run=1)
    assert code == 0, log
    assert [line[-1] for line in codes] == ["counted", "counted"], log
    assert figures["free_min_ghz"] == pytest.approx(1.2, rel=1e-3)
    assert figures["free_max_ghz"] == pytest.approx(1.8, rel=1e-3)
    assert figures["codes_counted"] == 2


@pytest.mark.parametrize("change", [dict(ring_hz="3g"), dict(ring_hz="1.6875g"), dict(fb_divide=9), dict(fb_divide=7),
                                    dict(fb_to=0.5), dict(clk4_hz="0.75g", ring_hz="0.75g", fb_divide=4, stop="14n"),
                                    dict(clk4_hz="1.6875g", fb_divide=9)])
def test_wrong_count_is_a_miscount(tmp_path, change):
    # a converter that drops every other pulse or one in nine, div8 dividing by 9 or 7, an fb that
    # never reaches vdd/2, a divide-by-4 in place of div8 at half the rate, and a converter that adds
    # a pulse in every eight while div8 divides by 9, so that only clk4 is off
    code, figures, codes, log = run(tmp_path, "code.sp", **dict(CODE, **change))
    assert code == 0, log
    assert codes[0][-1] == "miscounted", log
    assert figures["codes_running"] == 1
    assert figures["miscounted"] == 1
    assert "free_min_ghz" not in figures and "free_max_ghz" not in figures


def test_run_too_short_for_a_whole_fb_period_is_a_miscount(tmp_path):
    _, figures, codes, log = run(tmp_path, "code.sp", **dict(CODE, stop="6n"))
    assert codes[0][-1] == "miscounted", log
    assert figures["miscounted"] == 1


@pytest.mark.parametrize("ring_mv, running", [(260, 1), (240, 0)])
def test_ring_below_a_quarter_volt_has_not_started(tmp_path, ring_mv, running):
    _, figures, codes, log = run(tmp_path, "code.sp", **dict(CODE, ring_mv=ring_mv))
    assert figures["codes_running"] == running, log
    assert figures["late_starts"] == 0
    assert (codes[0][-1] == "ring not started") == (not running)


@pytest.mark.parametrize("delay, ring_mv, running, late", [("9.5n", 300, 1, 0), ("10.5n", 300, 0, 1), ("10.5n", 200, 0, 0)])
def test_ring_starting_after_10_ns_is_a_late_start(tmp_path, delay, ring_mv, running, late):
    # a late ring below a quarter volt is no late start but a ring that never reached its swing
    _, figures, _, log = run(tmp_path, "code.sp", **dict(CODE, ring_delay=delay, ring_mv=ring_mv, stop="22n"))
    assert figures["codes_running"] == running, log
    assert figures["late_starts"] == late


@pytest.mark.parametrize("offset_mv, ring_mv", [(500, 0), (-500, 0), (400, 100), (-400, 100)])
def test_ring_held_to_one_side_has_not_started(tmp_path, offset_mv, ring_mv):
    # a latched ring, and one that swings 100 mV about a 400 mV offset
    code, figures, codes, log = run(tmp_path, "code.sp", **dict(CODE, offset_mv=offset_mv, ring_mv=ring_mv))
    assert code == 0, log
    assert codes[0][-1] == "ring not started", log
    assert float(codes[0][2]) == pytest.approx(ring_mv, abs=1)
    assert figures["codes_running"] == 0


def test_no_running_code_gives_no_miscount(tmp_path):
    _, figures, _, log = run(tmp_path, "code.sp", **dict(CODE, ring_mv=100))
    assert figures["codes_running"] == 0, log
    assert "miscounted" not in figures
    assert "free_min_ghz" not in figures and "free_max_ghz" not in figures


@pytest.mark.parametrize("source", ["Vfb", "Vclk4", "Vqn", "Vvctrl"])
def test_missing_node_fails(tmp_path, source):
    code, figures, codes, log = run(tmp_path, "code.sp", drop=source, **CODE)
    assert code != 0, log
    assert not figures and not codes


def span_lines(log):
    return [line for line in log.splitlines() if line.startswith("span at ")]


def table(hertz):
    return ",".join(f"{value:.6g}" for value in hertz)


def test_span_of_a_known_table(tmp_path):
    # 1.40 GHz at code 0 and 20 MHz a code: codes 0 to 6 lie below 1.528 GHz and 10 to 31 above 1.592 GHz
    code, figures, _, log = run(tmp_path, "span_table.sp", table=table([1.40e9 + 20e6 * code for code in range(32)]))
    assert code == 0, log
    assert figures == {"span_low_codes": 7, "span_high_codes": 22, "span_margin_codes": 7}, log
    assert "highest code below 1.528 GHz 6 (1.52 GHz), lowest above 1.592 GHz 10 (1.6 GHz)" in span_lines(log)[0]


def test_span_margin_takes_the_fewer_end(tmp_path):
    # 1.0 GHz at code 0: codes 0 to 26 below, 30 and 31 above, so the high end sets the margin
    code, figures, _, log = run(tmp_path, "span_table.sp", table=table([1.0e9 + 20e6 * code for code in range(32)]))
    assert code == 0, log
    assert figures == {"span_low_codes": 27, "span_high_codes": 2, "span_margin_codes": 2}, log


def test_code_that_does_not_count_ends_the_scan(tmp_path):
    hertz = [1.40e9 + 20e6 * code for code in range(32)]
    hertz[3] = 0
    hertz[29] = 0
    code, figures, _, log = run(tmp_path, "span_table.sp", table=table(hertz))
    assert code == 0, log
    assert figures == {"span_low_codes": 3, "span_high_codes": 2, "span_margin_codes": 2}, log


def test_no_counting_code_gives_no_span(tmp_path):
    code, figures, _, log = run(tmp_path, "span_table.sp", table=table([0] * 32))
    assert code == 0, log
    assert figures == {"span_low_codes": 0, "span_high_codes": 0, "span_margin_codes": 0}, log


@pytest.mark.parametrize("own, searched", [(-40, ["125"]), (125, ["-40"]), (27, ["-40", "125"])])
def test_search_at_the_other_extremes_finds_the_table_codes(tmp_path, own, searched):
    code, figures, _, log = run(tmp_path, "span_search.sp", low_hz="1.40e9", step_hz="20e6", own=own)
    assert code == 0, log
    lines = span_lines(log)
    assert [line.split()[2] for line in lines] == [str(own)] + searched, log
    for line in lines:
        assert "highest code below 1.528 GHz 6 (1.52 GHz), lowest above 1.592 GHz 10 (1.6 GHz)" in line, log
    assert figures["span_margin_codes"] == 7


def search_lines(log):
    found = re.findall(r"^span search at (\S+) C, code (\d+): (as run above, )?running (\S+), counted (\S+), (\S+) GHz$",
                       log, re.M)
    return [(heat, int(code), bool(again), float(ghz)) for heat, code, again, _, _, ghz in found]


def test_search_runs_each_code_once_a_temperature(tmp_path):
    # bisection 15, 7, 3, 5, 6 (1.52 GHz, the last below 1.528), then upward 7, 8, 9, 10 (1.60 GHz):
    # code 7 is taken from its run in the bisection at each temperature, and run again at the other
    code, figures, _, log = run(tmp_path, "span_search.sp", low_hz="1.40e9", step_hz="20e6", own=27)
    assert code == 0, log
    lines = search_lines(log)
    for heat in ("-40", "125"):
        searched = [(number, again) for each, number, again, _ in lines if each == heat]
        assert searched == [(15, False), (7, False), (3, False), (5, False), (6, False), (7, True), (8, False),
                            (9, False), (10, False)], log
    for _, number, _, ghz in lines:
        assert ghz == pytest.approx(1.40 + 0.02 * number, rel=1e-3), log


def test_search_with_every_code_too_fast(tmp_path):
    # 1.6 GHz at code 0: no code below the lower target at any temperature
    code, figures, _, log = run(tmp_path, "span_search.sp", low_hz="1.60e9", step_hz="20e6", own=125)
    assert code == 0, log
    assert figures["span_low_codes"] == 0 and figures["span_margin_codes"] == 0, log
    assert "highest code below 1.528 GHz -1" in span_lines(log)[1], log


def test_search_needs_the_corner_temperature(tmp_path):
    code, figures, _, log = run(tmp_path, "span_search.sp", drop=".temp", low_hz="1.40e9", step_hz="20e6", own=27)
    assert code != 0, log
    assert "no corner temperature" in log
    assert "span_margin_codes" not in figures
