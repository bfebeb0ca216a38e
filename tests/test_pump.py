import math
import re
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import pump  # noqa: E402
import pumpmeas  # noqa: E402
from loopmeas import MeasurementError  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
FREF = 195e6
PERIOD = 1 / FREF


def ripple(stop, step=2e-12, first=0.0, second=0.0, drift=0.0, phase=0.3):
    time = np.arange(0, stop, step)
    volts = (0.55 + first * np.sin(2 * np.pi * FREF * time + phase)
             + second * np.cos(4 * np.pi * FREF * time) + drift * (time / stop) ** 2)
    return time, volts


def test_the_reference_component_of_a_known_ripple():
    time, volts = ripple(10 * PERIOD, first=100e-6, second=300e-6)
    amplitude = pumpmeas.periodic_component(time, volts, PERIOD, 5.5 * PERIOD, 4)
    assert amplitude == pytest.approx(100e-6, rel=0.01)


def test_a_ripple_at_twice_the_reference_is_not_counted():
    time, volts = ripple(10 * PERIOD, second=300e-6)
    assert pumpmeas.periodic_component(time, volts, PERIOD, 5.5 * PERIOD, 4) < 1e-6
    assert pumpmeas.periodic_component(time, volts, PERIOD, 5.5 * PERIOD, 4, harmonic=2) == pytest.approx(300e-6, rel=0.01)


def test_a_settling_drift_does_not_leak_into_the_component():
    time, volts = ripple(10 * PERIOD, first=50e-6, drift=5e-3)
    amplitude = pumpmeas.periodic_component(time, volts, PERIOD, 5.5 * PERIOD, 4)
    assert amplitude == pytest.approx(50e-6, rel=0.02)


def test_the_reference_component_of_a_pulse_train():
    # a quarter-period rectangle of 1 mV has a fundamental of 2/pi sin(pi/4) mV
    time = np.arange(0, 10 * PERIOD, 1e-12)
    volts = 0.6 + 1e-3 * (((time / PERIOD) % 1) < 0.25)
    amplitude = pumpmeas.periodic_component(time, volts, PERIOD, 5 * PERIOD, 4, points=256)
    assert amplitude == pytest.approx(2e-3 / math.pi * math.sin(math.pi / 4), rel=0.01)


def test_the_oscillator_swing_on_vctrl_is_averaged_out():
    # An oscillator 0.25 % off 32 times the reference puts 1.3 mV at its own frequency, 13 mV at
    # twice and 3 mV at four times it on a 250 uV ripple. Sampled without the average, the last
    # folds to a third of the reference frequency.
    time, volts = ripple(10 * PERIOD, step=1e-12, first=250e-6)
    oscillator = 32.08 * FREF
    for harmonic, amplitude in ((1, 1.3e-3), (2, 13e-3), (4, 3e-3)):
        volts += amplitude * np.sin(2 * np.pi * harmonic * oscillator * time)
    averaged = pumpmeas.periodic_component(time, volts, PERIOD, 5.5 * PERIOD, 4, average=PERIOD / 32)
    assert averaged == pytest.approx(250e-6, rel=0.02)


def test_the_average_is_corrected_at_the_harmonic():
    time, volts = ripple(10 * PERIOD, first=100e-6, second=300e-6)
    wide = pumpmeas.periodic_component(time, volts, PERIOD, 5.5 * PERIOD, 4, harmonic=2, average=PERIOD / 8)
    assert wide == pytest.approx(300e-6, rel=0.01)


def test_the_ripple_window_must_lie_in_the_run():
    time, volts = ripple(6 * PERIOD, first=100e-6)
    with pytest.raises(MeasurementError):
        pumpmeas.periodic_component(time, volts, PERIOD, 3 * PERIOD, 4)
    with pytest.raises(MeasurementError):
        pumpmeas.periodic_component(time, volts, PERIOD, 1 * PERIOD, 1)
    volts[100] = np.nan
    with pytest.raises(MeasurementError):
        pumpmeas.periodic_component(time, volts, PERIOD, 1 * PERIOD, 4)


def test_spur_of_a_known_ripple():
    # 400 MHz/V and 100 uV give a deviation of 40 kHz, beta = 2.05e-4 and sidebands at beta/2
    assert pumpmeas.spur_dbc(400e6, 100e-6, FREF) == pytest.approx(20 * math.log10(400e6 * 100e-6 / (2 * FREF)))
    assert pumpmeas.spur_dbc(400e6, 100e-6, FREF) == pytest.approx(-79.78, abs=0.01)
    assert pumpmeas.spur_dbc(400e6, 200e-6, FREF) - pumpmeas.spur_dbc(400e6, 100e-6, FREF) == pytest.approx(6.02, abs=0.01)


def test_spur_needs_a_gain_and_a_ripple():
    with pytest.raises(MeasurementError):
        pumpmeas.spur_dbc(0, 100e-6, FREF)
    with pytest.raises(MeasurementError):
        pumpmeas.spur_dbc(400e6, 0, FREF)


def test_charge_of_a_pulse_train():
    time = np.arange(0, 8 * PERIOD, 1e-12)
    current = np.where((time % PERIOD) < 20e-12, 150e-6, 0.0)
    assert pumpmeas.charge_per_cycle(time, current, 1.5 * PERIOD, PERIOD, 4) == pytest.approx(3e-15, rel=0.01)
    assert pumpmeas.charge_per_cycle(time, -current, 1.5 * PERIOD, PERIOD, 4) == pytest.approx(-3e-15, rel=0.01)
    with pytest.raises(MeasurementError):
        pumpmeas.charge_per_cycle(time, current, 5.5 * PERIOD, PERIOD, 4)


@pytest.mark.parametrize("zero", [7e-12, -7e-12])
def test_zero_charge_offset_and_its_sign(zero):
    offsets = [-20e-12, 20e-12]
    charges = [150e-6 * (offset - zero) + 1e-18 for offset in offsets]
    assert pumpmeas.zero_charge_offset(offsets, charges) == pytest.approx(zero, abs=0.05e-12)
    assert pumpmeas.zero_charge_offset(offsets[::-1], charges[::-1]) == pytest.approx(zero, abs=0.05e-12)


def test_a_reversed_charge_curve_fails():
    with pytest.raises(MeasurementError):
        pumpmeas.zero_charge_offset([-20e-12, 20e-12], [3e-15, -3e-15])
    with pytest.raises(MeasurementError):
        pumpmeas.zero_charge_offset([20e-12], [3e-15])


# force settling

HOLD = 205e-9
RELEASE = 2e-9 + HOLD


def force_case(left=50e-3, tau=10e-9, step=0.1e-9, stop=RELEASE + 30e-9):
    """force high from 2 ns for HOLD, vctrl left above 0.6 V at the release and decaying with tau."""
    time = np.arange(0, stop, step)
    force = np.interp(time, [0, 2e-9, 2.05e-9, RELEASE - 0.025e-9, RELEASE + 0.025e-9, stop], [0, 0, 1.2, 1.2, 0, 0])
    vctrl = 0.6 + left * np.exp(-np.clip(time - RELEASE, 0, None) / tau)
    return time, vctrl, force


def test_force_release_is_the_falling_crossing():
    time, _, force = force_case()
    assert pumpmeas.force_release(time, force, 0.6) == pytest.approx(RELEASE, abs=1e-13)


def test_force_settling_of_a_known_decay():
    # 50 mV left at the release falls to 50 e^-2 = 6.767 mV in 20 ns
    time, vctrl, force = force_case()
    assert pumpmeas.force_settle(time, vctrl, force, 0.6, 0.6, 20e-9) == pytest.approx(50e-3 * math.exp(-2), rel=1e-3)
    # read from the release, not from the rise, and a factor of 2 in the delay shows
    assert pumpmeas.force_settle(time, vctrl, force, 0.6, 0.6, 10e-9) == pytest.approx(50e-3 * math.exp(-1), rel=1e-3)


def test_force_settling_is_a_distance_on_either_side():
    time, vctrl, force = force_case(left=-30e-3)
    assert pumpmeas.force_settle(time, vctrl, force, 0.6, 0.6, 20e-9) == pytest.approx(30e-3 * math.exp(-2), rel=1e-3)
    time, vctrl, force = force_case(left=0)
    assert pumpmeas.force_settle(time, vctrl, force, 0.6, 0.605, 20e-9) == pytest.approx(5e-3, rel=1e-9)
    assert pumpmeas.force_settle(time, vctrl, force, 0.6, 0.595, 20e-9) == pytest.approx(5e-3, rel=1e-9)


def test_force_settling_fails_on_a_bad_run():
    time, vctrl, force = force_case()
    with pytest.raises(MeasurementError):
        pumpmeas.force_settle(time, vctrl, force, 0.6, 0.6, 40e-9)
    with pytest.raises(MeasurementError):
        pumpmeas.force_settle(time, vctrl, np.zeros_like(force), 0.6, 0.6, 20e-9)
    with pytest.raises(MeasurementError):
        pumpmeas.force_settle(time, vctrl, np.where((time > 100e-9) & (time < 101e-9), 0.0, force), 0.6, 0.6, 20e-9)
    with pytest.raises(MeasurementError):
        pumpmeas.force_settle(time, vctrl, 1.2 - force, 0.6, 0.6, 20e-9)
    with pytest.raises(MeasurementError):
        pumpmeas.force_settle(time, vctrl[:-1], force, 0.6, 0.6, 20e-9)
    with pytest.raises(MeasurementError):
        pumpmeas.force_settle(time, vctrl, force, 0.6, float("nan"), 20e-9)
    with pytest.raises(MeasurementError):
        pumpmeas.force_settle(time, vctrl, force, 0.6, 0.6, 0.0)
    vctrl[100] = np.nan
    with pytest.raises(MeasurementError):
        pumpmeas.force_settle(time, vctrl, force, 0.6, 0.6, 20e-9)


# starting guesses of the charge run

def subcircuit_nets(block):
    nets = set()
    for line in (ROOT / "analog" / f"{block}.spice").read_text().splitlines():
        words = line.split("$")[0].split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            nets |= set(words[2:])
        elif words[0][0] in "Xx":
            # terminals run up to the model name, the last word before the parameters
            end = next((index for index, word in enumerate(words) if "=" in word), len(words))
            nets |= set(words[1:end - 1])
        elif words[0][0] in "RCrc":
            nets |= set(words[1:3])
    return nets


def charge_bench(vdd=1.2):
    bench = object.__new__(pump.PumpBench)
    bench.vdd = vdd
    return bench


def test_charge_run_guesses_only_nets_that_exist():
    # ngspice ignores a nodeset on a missing net with no more than a warning
    known = {f"x{block}.{net}" for block in ("bias", "pfd", "cp") for net in subcircuit_nets(block)}
    known |= {"up", "upb", "dn", "dnb"}
    guesses = re.findall(r"v\(([^)]+)\)=", " ".join(charge_bench().charge_nodesets()))
    assert len(guesses) == len(set(guesses)) > 60
    assert [net for net in guesses if net not in known] == []


def test_charge_run_guesses_follow_the_supply():
    for vdd in (1.14, 1.26):
        lines = charge_bench(vdd).charge_nodesets()
        assert all(line.startswith(".nodeset ") for line in lines)
        guesses = {net: float(volts) for net, volts in re.findall(r"v\(([^)]+)\)=(\S+)", " ".join(lines))}
        assert guesses["xpfd.uy"] == guesses["upb"] == guesses["xbias.dtop"] == pytest.approx(vdd)
        assert guesses["xpfd.uq"] == guesses["up"] == guesses["xbias.dbot"] == 0
        assert guesses["xbias.vref"] == guesses["xbias.rbx"] == pytest.approx(vdd / 2, abs=1e-3)
        assert guesses["xbias.rb1"] == guesses["xbias.d1"] == pytest.approx(vdd * 11 / 12, abs=1e-3)
        assert guesses["xcp.tailp"] == pytest.approx(vdd - 0.1, abs=1e-3)
