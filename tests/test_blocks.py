import re
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import blocks  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def ladder_bench(step_hz=40e6, fastest_hz=6.6e9):
    """A bench whose oscillator runs step_hz slower with each band code, recording the bands it tried."""
    bench = object.__new__(blocks.Bench)
    bench.vdd = 1.2
    bench.tried = []

    def oscillator_hz(band, vctrl):
        bench.tried.append(band)
        return fastest_hz - step_hz * band
    bench.oscillator_hz = oscillator_hz
    return bench


@pytest.mark.parametrize("target_hz, band, tried", [(6.23e9, 9, [8, 12, 10, 9]), (6.29e9, 7, [8, 4, 6, 7]),
                                                    (6.7e9, 0, [8, 4, 2, 1, 0]), (5.9e9, 15, [8, 12, 14, 15])])
def test_band_search_keeps_the_slowest_band_at_or_above_the_target_in_four_steps(target_hz, band, tried):
    bench = ladder_bench()
    found, measured = bench.band_search(target_hz)
    assert found == band
    assert bench.tried == tried
    assert measured[band] == pytest.approx(6.6e9 - 40e6 * band)


def test_band_sources_drive_four_bits_with_the_most_significant_first():
    bench = ladder_bench()
    assert blocks.band_nets() == "b3 b2 b1 b0" and blocks.band_nets("band") == "band3 band2 band1 band0"
    assert bench.code_sources("b", blocks.BAND_BITS, 9) == ["Vb3 b3 0 1.2", "Vb2 b2 0 0", "Vb1 b1 0 0", "Vb0 b0 0 1.2"]


def bias_bench(log):
    bench = object.__new__(blocks.Bench)
    bench.vdd = 1.2
    bench.oscillator_lines = lambda title, band, vctrl: []
    bench.simulate = lambda name, lines: (CASES / log).read_text()
    return bench


def test_varactor_bias_takes_the_low_slope_against_top_from_the_two_supplies():
    bias = bias_bench("varactor_bias.log").varactor_bias()
    assert bias["top"] == pytest.approx(1.1629072)
    assert bias["levels"] == pytest.approx({"xvco.bias_low": 0.7842507, "xvco.bias_high": 0.9861084})
    # the high group's bias sits at vdd, so only the low one follows top
    assert bias["slopes"] == pytest.approx({"xvco.bias_low": 0.0077749 / 0.0090336}, rel=1e-4)


@pytest.mark.parametrize("log", ["varactor_bias_nan.log", "varactor_bias_missing.log"])
def test_varactor_bias_fails_on_a_missing_or_garbled_point(log):
    with pytest.raises(RuntimeError):
        bias_bench(log).varactor_bias()


def test_oscillator_bench_tunes_the_same_oscillator_as_the_other_benches(tmp_path, monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.setenv(name, str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    bench = blocks.Bench([])
    shared = bench.oscillator_and_divider(f"{blocks.band_nets('band')} en")
    deck = (blocks.ROOT / "benches" / "vco.sp").read_text().splitlines()
    start = deck.index("* oscillator as the part loads it")
    section = [line for line in deck[start:deck.index("", start)] if not line.startswith(("*", "Vi"))]
    assert sorted(" ".join(line.split()) for line in section) == sorted(" ".join(line.split()) for line in shared)


def test_oscillator_bench_steps_and_drives_its_band_as_the_other_benches():
    deck = (blocks.ROOT / "benches" / "vco.sp").read_text()
    steps = re.findall(r"(?m)^\s*tran\s+(\S+)p\s+\S+\s+0\s+(\S+)p\s*$", deck)
    assert steps and all(float(step) * 1e-12 == pytest.approx(blocks.STEP_S) for pair in steps for step in pair)
    sources = re.findall(r"(?m)^Vband(\d)\s+(\S+)\s+0\s", deck)
    assert sorted(sources) == [(str(bit), f"band{bit}") for bit in range(blocks.BAND_BITS)]
    assert re.search(r"(?m)^Ven\s+en\s+0\s", deck)


def legs_bench(text):
    bench = object.__new__(blocks.Bench)
    bench.vdd = 1.2
    bench.preamble = lambda title: []
    bench.cell = lambda block: block
    bench.nodesets = lambda *nets: []
    bench.simulate = lambda name, lines: text
    return bench


def test_force_legs_take_each_resistance_from_the_test_current():
    legs = legs_bench((CASES / "force_legs.log").read_text()).force_legs()
    assert legs["held_v"] == pytest.approx(0.59916964027)
    assert legs["vctrl_v"] == pytest.approx(0.59916964063) and legs["c1_v"] == pytest.approx(0.5991696327)
    # 10 uA lifts the pump's leg by 8.35 mV and the filter's by 16.71 mV
    assert legs["vctrl_ohm"] == pytest.approx((0.60752226503 - 0.59916964063) / 10e-6, rel=1e-9)
    assert legs["c1_ohm"] == pytest.approx((0.61587482943 - 0.5991696327) / 10e-6, rel=1e-9)
    assert legs["vctrl_ohm"] == pytest.approx(835.26, abs=0.01) and legs["c1_ohm"] == pytest.approx(1670.52, abs=0.01)


@pytest.mark.parametrize("case", ["force_legs_nan.log", "force_legs_missing.log"])
def test_force_legs_fail_on_a_missing_or_garbled_point(case):
    with pytest.raises(RuntimeError):
        legs_bench((CASES / case).read_text()).force_legs()


def test_force_legs_fail_when_the_test_current_lowers_a_leg():
    text = (CASES / "force_legs.log").read_text().replace("pump_loaded = 6.0752226503e-01", "pump_loaded = 5.9081701623e-01")
    with pytest.raises(RuntimeError):
        legs_bench(text).force_legs()
