import re
import shutil
import subprocess
from pathlib import Path

import pytest

DECK = Path(__file__).resolve().parent.parent / "benches" / "chain.sp"

pytestmark = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")


def control_section():
    text = DECK.read_text()
    start = text.index(".control")
    end = text.index(".endc") + len(".endc")
    return text[start:end]


def run(tmp_path, ring_ratio=1.0, fb_ratio=8, amp=0.2, slope=0.03, delay=0.2e-9, fb_node="fb", clk4_node="clk4"):
    """The deck's own counting on ideal stand-ins: ring and clk4 at 1 GHz * (1 + slope*code), fb divided
    by fb_ratio from clk4, the ring ring_ratio times faster than clk4 and 2*amp peak to peak."""
    circuit = f"""chain measurement on known signals
.param vdd = 1.2
.param vc = 0.5
.param b4 = 0
.param b3 = 0
.param b2 = 0
.param b1 = 0
.param b0 = 0
.param code = {{16*b4 + 8*b3 + 4*b2 + 2*b1 + b0}}
.param f = {{1e9*(1 + {slope}*code)}}
Vdd vdd 0 {{vdd}}
Vvctrl vctrl 0 {{vdd*vc}}
Vqp q_p 0 sin(0.9 {{{amp}/2}} {{f*{ring_ratio}}})
Vqn q_n 0 sin(0.9 {{-{amp}/2}} {{f*{ring_ratio}}})
Vclk {clk4_node} 0 pulse(0 {{vdd}} {{{delay}}} 20p 20p {{0.5/f - 20p}} {{1/f}})
V{fb_node} {fb_node} 0 pulse(0 {{vdd}} {{{delay} + 0.1n}} 20p 20p {{{fb_ratio}*0.5/f - 20p}} {{{fb_ratio}/f}})
Rfb fb 0 1meg
"""
    deck = tmp_path / "chain.sp"
    deck.write_text(circuit + control_section() + "\n.end\n")
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True, timeout=300)
    text = done.stdout + done.stderr
    if done.returncode != 0 or re.search(r"(?m)^\s*Error", text):
        raise RuntimeError(text[-2000:])
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", text)}


def test_every_code_counts_with_a_faithful_chain(tmp_path):
    figures = run(tmp_path)
    assert figures["codes_running"] == 32
    assert figures["codes_counted"] == 32
    assert figures["ends_counted"] == 6
    assert figures["miscounted"] == 0
    assert figures["late_starts"] == 0
    assert figures["free_min_ghz"] == pytest.approx(1.0, rel=2e-3)
    assert figures["free_max_ghz"] == pytest.approx(1.93, rel=2e-3)


def test_frequency_ends_when_the_code_slows_the_ring(tmp_path):
    figures = run(tmp_path, slope=-0.02)
    assert figures["free_min_ghz"] == pytest.approx(0.38, rel=2e-3)
    assert figures["free_max_ghz"] == pytest.approx(1.0, rel=2e-3)
    assert figures["miscounted"] == 0


def test_converter_losing_every_other_edge_is_a_miscount(tmp_path):
    figures = run(tmp_path, ring_ratio=2.0)
    assert figures["codes_counted"] == 0
    assert figures["miscounted"] == 38


def test_divider_counting_nine_is_a_miscount(tmp_path):
    figures = run(tmp_path, fb_ratio=9)
    assert figures["codes_counted"] == 0
    assert figures["miscounted"] == 38


def test_ring_below_a_quarter_volt_is_not_running(tmp_path):
    assert run(tmp_path, amp=0.13)["codes_running"] == 32
    figures = run(tmp_path, amp=0.12)
    assert figures["codes_running"] == 0
    assert figures["miscounted"] == 0
    assert figures["free_max_ghz"] == 0


def test_missing_fb_is_a_miscount(tmp_path):
    figures = run(tmp_path, fb_node="fb_elsewhere")
    assert figures["codes_running"] == 32
    assert figures["codes_counted"] == 0
    assert figures["miscounted"] == 38


def test_missing_clk4_fails(tmp_path):
    with pytest.raises(RuntimeError):
        run(tmp_path, clk4_node="clk4_elsewhere")
