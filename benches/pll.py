#!/usr/bin/env python3
"""Trock loop bench: preset from short block runs, then the loop runs that the lock rows read."""

import argparse
import os
import re
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import loopmeas  # noqa: E402
from blocks import BAND_BITS, BANDS, ROOT, STEP_S, Bench, band_nets  # noqa: E402

N = 32
REFERENCE_HZ = 195e6
PHASE_STEP_S = 150e-12
KICK_V = 0.025
SETTLE_S = (20e-9, 12e-9)
SETTLE_WINDOW_S = 6e-9
STEP_DWELL_S = 6e-9
STEP_WINDOW_S = 3e-9
LOCAL_V = 0.025
RELEASE_WINDOW_S = 4e-9
STAND_INS = ["vco", "div4", "c2c", "div8"]

# Nets that the settled start sets. The AC-coupled ones carry the kick given to the tank, so that
# their coupling capacitors start with the charge of the running oscillator.
COUPLED_TO_P = ["xvco.gate_low_p", "xvco.gate_high_p", "xdiv4.ga", "xdiv4.gtp"]
COUPLED_TO_N = ["xvco.gate_low_n", "xvco.gate_high_n", "xdiv4.gb", "xdiv4.gtn"]
HELD = ["xvco.bias_low", "xvco.bias_high", "vbiasp", "xdiv4.hold", "xc2c.vb", "xc2c.avg"]


class Shape:
    """Timing of one loop run: when the pump may be enabled, when the probe run starts its reference,
    and how many reference cycles the loop then runs."""

    def __init__(self, pump_on, probe, cycles, step):
        self.pump_on, self.probe, self.cycles, self.step = pump_on, probe, cycles, step


# The settling run's steps are held to 10 ps. At 50 ps the stand-in's fb edge got one or two time
# points, and the detector's timing wandered by up to 14 ps between cycles (doc/notes/static-error.md).
SETTLING = Shape(pump_on=20e-9, probe=30e-9, cycles=130, step=10e-12)
TRANSISTOR = Shape(pump_on=8e-9, probe=16.5e-9, cycles=11, step=STEP_S)
FULL = Shape(pump_on=8e-9, probe=16.5e-9, cycles=150, step=STEP_S)


class LoopBench(Bench):
    def __init__(self, behavioural, fitted=None):
        super().__init__(behavioural)
        self.fitted = fitted or {}

    def preamble(self, title):
        return super().preamble(title) + [f".param {name}={value:.9g}" for name, value in self.fitted.items()]

    # whole loop
    def loop_lines(self, title, setting, vctrl, start, reference, pump_on, stop, step, output):
        top = (ROOT / "analog" / "trock_analog.spice").read_text()
        for block in self.behavioural:
            top = re.sub(rf"(?m)^(X\S+ .*) {block}$", rf"\1 {block}_behav", top)
        if "vco" in self.behavioural:
            # the stand-in has no tank, so the coil would only ring at the time step
            top = re.sub(r"(?m)^Xcoil .*$", "", top)
        if "div4" not in self.behavioural:
            top = top.replace(".ends trock_analog", f"{self.RING_KICK}\n.ends trock_analog")
        # the settling run and the transistor run go side by side, so each top has a file of its own
        path = self.folder / ("trock_analog_stand_ins.spice" if self.behavioural else "trock_analog.spice")
        path.write_text(top)
        pump = f"PULSE(0 {self.vdd} {pump_on} 50p 50p 1 2)" if pump_on < stop else "0"
        initial = {"x1.vctrl": vctrl, "x1.xlpf.n1": vctrl}
        initial.update({f"x1.{net}": value for net, value in start.items()})
        return self.preamble(title) + [
            f'.include "{path}"',
            f"Vsupply vdd 0 {self.vdd}",
            f"Vref ref_source 0 {reference}",
            "Rref ref_source ref_in 50",
            *[f"V{name} {name}_level 0 {self.vdd}" for name in ("vco_en", "div_en", "guard", "sel_pll")],
            *[f"V{name} {name}_level 0 0" for name in ("force", "sel_ref", "ref_loss")],
            f"Vpump_en pump_en_level 0 {pump}",
            *self.code_sources("band", BAND_BITS, setting["band"]), *self.code_sources("ibias", 5, setting["code"]),
            *[f"R{name} {name}_level {name} 1k" for name in
              ("vco_en", "div_en", "pump_en", "guard", "force", "sel_pll", "sel_ref", "ref_loss")],
            f"X1 ref_in vco_en div_en pump_en guard force {band_nets('band')} ibias4 ibias3 ibias2 ibias1 ibias0",
            "+ sel_pll sel_ref ref_loss out_p out_n pll_on ref_on fb fb2 clk_half hi lo vdd 0 trock_analog",
            "Cout_p out_p 0 50f", "Cout_n out_n 0 50f",
            *[f"Clogic_{name} {name} 0 5f" for name in ("pll_on", "ref_on", "fb", "fb2", "clk_half", "hi", "lo")],
            *self.nodesets("x1.xbias", "x1.xcp", "x1.ib_cp"),
            ".ic " + " ".join(f"v({net})={value:.6f}" for net, value in initial.items()),
            ".options method=trap",
            ".control",
            f"save {' '.join(self.SAVED)}",
            f"tran {STEP_S} {stop} 0 {step}",
            "set wr_singlescale", "set wr_vecnames",
            f"wrdata {output} {' '.join(self.SAVED)}",
            ".endc",
        ]

    # The phase is read on the detector's own clocks, behind its two matched input buffers. At ref_buf
    # and fb the reading would also carry the difference between the refdiv2 driver's edge and the
    # divide-by-8's (or its stand-in's), which the loop does not see as phase (doc/notes/static-error.md).
    SAVED = ["v(x1.xpfd.ref_clock)", "v(x1.xpfd.fb_clock)", "v(x1.ref_buf)", "v(fb)", "v(x1.vctrl)", "vsupply#branch"]

    def edges(self, output, nets=("v(x1.xpfd.ref_clock)", "v(x1.xpfd.fb_clock)")):
        waves = loopmeas.read_wrdata(self.folder / output, ["time"] + self.SAVED)
        level = self.vdd / 2
        return waves, loopmeas.rising_edges(waves["time"], waves[nets[0]], level), \
            loopmeas.rising_edges(waves["time"], waves[nets[1]], level)


def preset(bench):
    target = N * REFERENCE_HZ
    middle = bench.vdd / 2
    trips = bench.window_thresholds()
    print(f"window comparators trip at {trips[1]:.4f} V (lo) and {trips[0]:.4f} V (hi)")

    # the sequencer's search at mid-rail, then the steps that ACQUIRE takes on hi or lo
    band, tuning = bench.band_search(target)
    for code, hertz in sorted(tuning.items()):
        print(f"band {code} at mid-rail: {hertz / 1e9:.4f} GHz")
    print(f"band search keeps band {band}")

    def estimate(band):
        if band not in tuning:
            tuning[band] = bench.oscillator_hz(band, middle)
        return lock_estimate(bench, band, tuning[band], target)

    band, slope, vctrl = acquire(band, estimate, trips)
    print(f"oscillator: band {band}, gain {slope / 1e6:.0f} MHz/V, preset vctrl {vctrl:.4f} V")

    # search on the free-running prescaler, then the neighbour check that the logic makes
    wanted = target / 4
    # the free-running frequency rises with the code (benches/div4.sp)
    counted = {}
    low_code, high_code = 0, 31
    while low_code < high_code:
        code = (low_code + high_code) // 2
        counted.setdefault(code, bench.prescaler_hz(code, vctrl))
        if counted[code] < wanted:
            low_code = code + 1
        else:
            high_code = code
    for code in (low_code - 1, low_code):
        if 0 <= code <= 31 and code not in counted:
            counted[code] = bench.prescaler_hz(code, vctrl)
    code = min(counted, key=lambda code: abs(counted[code] - wanted))
    for each in sorted(counted):
        print(f"ibias code {each}: free-running clk4 {counted[each] / 1e9:.4f} GHz")

    return finish(bench, band, slope, vctrl, code, trips)


def acquire(band, estimate, trips):
    """The band that ACQUIRE keeps after the band search. A lock estimate past the hi trip steps to the
    faster band below and one past the lo trip to the slower band above, at most twice and never beyond
    the last band. estimate(band) gives the gain and the lock vctrl, and trips are (hi, lo)."""
    high_trip, low_trip = trips
    if not low_trip < high_trip:
        raise RuntimeError(f"the window comparators' trips are swapped or equal (hi {high_trip:.4f} V, lo {low_trip:.4f} V)")
    for steps in range(3):
        slope, vctrl = estimate(band)
        high, low = vctrl > high_trip, vctrl < low_trip
        # ACQUIRE gives up here, and the check on the lock vctrl then fails
        if steps == 2 or not (high or low) or band == (0 if high else BANDS - 1):
            return band, slope, vctrl
        band += -1 if high else 1
        print(f"lock estimate {vctrl:.4f} V is past the {'hi' if high else 'lo'} trip, so ACQUIRE steps to band {band}")


def lock_estimate(bench, band, mid_rail_hz, target):
    """Gain from 0.1 V either side of mid-rail, and the control voltage at which it puts the band on
    target, held to the pump's range."""
    middle = bench.vdd / 2
    low, high = middle - 0.1, middle + 0.1
    slope = (bench.oscillator_hz(band, high) - bench.oscillator_hz(band, low)) / (high - low)
    if slope <= 0:
        raise RuntimeError(f"oscillator gain at band {band} is not positive")
    return slope, min(max(middle + (target - mid_rail_hz) / slope, bench.vdd / 4), 3 * bench.vdd / 4)


def finish(bench, band, slope, vctrl, code, trips):
    up, down = bench.pump_amps(vctrl)
    load = bench.vctrl_load_farads(band, code, vctrl)
    return {"band": band, "gain": slope, "vctrl": vctrl, "code": code,
            "pump_up": up, "pump_down": down, "load": load, "trips": trips,
            "filter": loopmeas.admittance_rc(bench.filter_admittance([1e3, 100e6]))}


def inside_window(setting, lock):
    """A lock outside the window comparators' trips is one that ACQUIRE would not accept."""
    high, low = setting["trips"]
    if not low < high:
        raise RuntimeError(f"the window comparators' trips are swapped or equal (hi {high:.4f} V, lo {low:.4f} V)")
    if not low < lock < high:
        raise RuntimeError(f"band {setting['band']} locks at {lock:.4f} V, outside the window comparators' trips "
                           f"({low:.4f} to {high:.4f} V), where ACQUIRE would step the band")
    print(f"lock vctrl {lock:.4f} V lies {lock - low:.4f} V above the lo trip and {high - lock:.4f} V below the hi trip")


def kicked(tank, coupled_p, coupled_n, held):
    """Initial conditions for a start with the tank kicked apart by KICK_V."""
    start = {"tank_p": tank + KICK_V, "tank_n": tank - KICK_V}
    start.update({net: value + KICK_V for net, value in coupled_p.items()})
    start.update({net: value - KICK_V for net, value in coupled_n.items()})
    start.update(held)
    return start


def settled_start(bench, setting):
    """Runs the oscillator and the whole prescaler at the preset until the varactor gates and the
    converter's duty loop have settled, and returns the initial conditions of a settled start."""
    band, code, vctrl = setting["band"], setting["code"], setting["vctrl"]
    point = bench.chain_operating_point(band, code, vctrl)
    start = kicked(point["tank_p"],
                   {"xvco.gate_low_p": point["xvco.bias_low"], "xvco.gate_high_p": point["xvco.bias_high"], "xdiv4.ga": point["vbiasp"],
                    "xdiv4.gtp": point["xdiv4.hold"]},
                   {"xvco.gate_low_n": point["xvco.bias_low"], "xvco.gate_high_n": point["xvco.bias_high"], "xdiv4.gb": point["vbiasp"],
                    "xdiv4.gtn": point["xdiv4.hold"]},
                   {})
    # The gates settle with about 30 ns, so a second run from the first one's means gets closer than
    # one run of the same length.
    for stage, stop in enumerate(SETTLE_S):
        path = bench.chain_run(f"settle{stage}", band, code, vctrl, stop, start)
        waves = loopmeas.read_wrdata(path, ["time"] + [f"v({net})" for net in bench.CHAIN_NETS])
        state = loopmeas.settled_chain(waves, bench.vdd, SETTLE_WINDOW_S)
        start = start_from(state["means"])
    state["start"] = start
    print(f"settled chain at the preset: vctrl {state['means']['vctrl']:.4f} V, oscillator {state['hz'] / 1e9:.5f} GHz, "
          f"tank common mode {(start['tank_p'] + start['tank_n']) / 2:.4f} V, "
          f"delays {state['div4_delay'] * 1e12:.1f} ps (divide-by-4), {state['c2c_delay'] * 1e12:.1f} ps (converter), "
          f"{state['div8_delay'] * 1e12:.1f} ps (divide-by-8)")
    return state


def start_from(means):
    start = kicked((means["tank_p"] + means["tank_n"]) / 2, {net: means[net] for net in COUPLED_TO_P},
                   {net: means[net] for net in COUPLED_TO_N}, {net: means[net] for net in HELD})
    # clk4 rests low at the operating point, and the duty sense's coupling capacitor must start with
    # the charge it holds around the running clock's mean
    start["clk4"] = 0.0
    start["xc2c.sx"] = means["xc2c.sx"] - means["clk4"]
    return start


def tuning_curve(bench, setting, settled):
    """Oscillator frequency at the preset band through the lock point. The chain settles at a first
    guess of the lock voltage, from the settled preset and the oscillator bench's gain, and vctrl's
    setting then steps to LOCAL_V below and LOCAL_V and 3 LOCAL_V above it, the span that the phase
    step sweeps, and to the window's ends for the settling run's stand-in. Each step is read once the
    chain has followed it.

    The varactors' two C-V steps make the gain change by nearly a factor of 2 within 0.15 V, so the
    points sit near the lock point rather than evenly across the window. Short runs started from a
    kicked tank read a higher gain than the stepped chain (343 against 214 MHz/V near the lock point at
    ff_cold), which the transistor loop follows. The settled part of the run also
    gives the charge that the varactors push onto vctrl while the kicked swing grows, from the
    current in the chain's vctrl resistor."""
    band, code = setting["band"], setting["code"]
    target = N * REFERENCE_HZ
    low, high = bench.vdd / 4, 3 * bench.vdd / 4
    guess = setting["vctrl"] + (target - settled["hz"]) / setting["gain"]
    guess = float(min(max(guess, low + 2 * LOCAL_V), high - 4 * LOCAL_V))
    levels = [guess - LOCAL_V, guess + LOCAL_V, guess + 3 * LOCAL_V, high, low]
    steps = [(SETTLE_S[0] + index * STEP_DWELL_S, volts) for index, volts in enumerate(levels)]
    stop = SETTLE_S[0] + len(levels) * STEP_DWELL_S

    path = bench.chain_run("tune_lock", band, code, guess, stop, settled["start"], steps)
    waves = loopmeas.read_wrdata(path, ["time"] + [f"v({net})" for net in bench.CHAIN_NETS])

    def until(end):
        inside = waves["time"] <= end + 1e-15
        return {name: values[inside] for name, values in waves.items()}

    state = loopmeas.settled_chain(until(SETTLE_S[0]), bench.vdd, SETTLE_WINDOW_S, delays=False)
    pushed = loopmeas.released_charge(waves["time"], waves["v(vctrl)"], guess, bench.CHAIN_VCTRL_OHM, RELEASE_WINDOW_S)
    start = start_from(state["means"])
    print(f"settled chain at {guess:.4f} V: oscillator {state['hz'] / 1e9:.5f} GHz, "
          f"{pushed * 1e15:.1f} fC pushed onto vctrl in the first {RELEASE_WINDOW_S * 1e9:.0f} ns")
    read = {guess: state}
    for time, volts in steps:
        read[volts] = loopmeas.settled_chain(until(time + STEP_DWELL_S), bench.vdd, STEP_WINDOW_S, delays=False)
        print(f"band {band} with vctrl stepped to {volts:.4f} V: {read[volts]['hz'] / 1e9:.5f} GHz"
              f"{'' if read[volts]['divides'] else ', not divided by 4'}")

    voltages = np.array(sorted(read))
    hertz = np.array([read[volts]["hz"] for volts in voltages])
    if np.any(np.diff(hertz) <= 0):
        raise RuntimeError(f"band {band} does not tune upward across the window")
    if not hertz[0] < target < hertz[-1]:
        raise RuntimeError(f"band {band} does not reach {target / 1e9:.4f} GHz inside the window")
    lock = float(np.interp(target, hertz, voltages))
    segment = min(np.searchsorted(voltages, lock), voltages.size - 1)
    gain = (hertz[segment] - hertz[segment - 1]) / (voltages[segment] - voltages[segment - 1])
    # the settled chain divided at the preset, or it would have failed its delay measurement
    driven = [settled["hz"]] + [run["hz"] for run in read.values() if run["divides"]]
    curve = {"voltages": voltages, "hertz": hertz, "lock_vctrl": lock, "gain": gain, "driven": (min(driven), max(driven))}
    return curve, start, pushed


def place_reference(bench, lines_for, shape, name):
    """Open-loop probe of the same deck, then the times at which the pump is enabled and the reference
    source starts, so that the first compared reference edge leads its feedback edge by the step.

    The oscillator's start-up decides which of the 32 divider phases fb comes out in, and that choice
    turns on numerical noise. So no reference edge reaches the circuit before the pump is enabled, and
    until then the probe run and the loop run are the same simulation."""
    period = 1 / REFERENCE_HZ
    probe = f"PULSE(0 {bench.vdd} {shape.probe} 100p 100p {period / 2 - 100e-12} {period})"
    bench.simulate(f"{name}_probe", lines_for(probe, shape.probe + 2e-9, shape.probe + 2e-9, f"{name}_probe.txt"))
    waves, reference, feedback = bench.edges(f"{name}_probe.txt")
    probed = reference[reference > shape.probe]
    pins = bench.edges(f"{name}_probe.txt", ("v(x1.ref_buf)", "v(fb)"))[1]
    pins = pins[pins > shape.probe]
    if probed.size == 0 or pins.size == 0:
        raise RuntimeError("no reference edge passed the reference buffer in the probe run")
    clock_delay = probed[0] - (shape.probe + 50e-12)
    buffer_delay = pins[0] - (shape.probe + 50e-12)
    later = feedback[feedback > shape.pump_on + period / 2]
    if later.size == 0 or later[0] > shape.probe:
        raise RuntimeError("the prescaler gave no feedback edge between the pump's enable and the probe")
    first = later[0]
    pump_on = first - period / 2
    start = first - PHASE_STEP_S - clock_delay - 50e-12
    print(f"{name} probe: reference buffer delay {buffer_delay * 1e12:.1f} ps, {clock_delay * 1e12:.1f} ps to the detector's "
          f"clock, first compared feedback edge at {first * 1e9:.3f} ns")
    return pump_on, start, buffer_delay


def run_loop(bench, setting, vctrl, start, shape, name):
    period = 1 / REFERENCE_HZ

    def lines_for(reference, pump_on, stop, output):
        return bench.loop_lines(f"{name} loop", setting, vctrl, start, reference, pump_on, stop, shape.step, output)

    pump_on, reference_start, buffer_delay = place_reference(bench, lines_for, shape, name)
    stop = reference_start + (shape.cycles + 0.5) * period
    reference = f"PULSE(0 {bench.vdd} {reference_start} 100p 100p {period / 2 - 100e-12} {period})"
    bench.simulate(name, lines_for(reference, pump_on, stop, f"{name}.txt"))
    waves, reference_edges, feedback = bench.edges(f"{name}.txt")
    compared = reference_edges[(reference_edges > pump_on) & (reference_edges < stop - period / 2)]
    fed = feedback[feedback > pump_on]
    errors = loopmeas.phase_errors(compared, fed, period)
    if errors.size != compared.size:
        raise RuntimeError(f"{compared.size - errors.size} reference edges had no feedback edge within half a period in the {name} run")
    for index in range(0, errors.size, 5 if errors.size < 60 else 20):
        print(f"{name} cycle {index}: phase error {errors[index] * 1e12:.1f} ps")
    _, pin_reference, pin_feedback = bench.edges(f"{name}.txt", ("v(x1.ref_buf)", "v(fb)"))
    pin_errors = loopmeas.phase_errors(pin_reference[(pin_reference > pump_on) & (pin_reference < stop - period / 2)],
                                       pin_feedback[pin_feedback > pump_on], period)
    print(f"{name}: mean phase error over the last {min(20, pin_errors.size)} cycles {np.mean(pin_errors[-20:]) * 1e12:.1f} ps "
          f"read at ref_buf and fb, {np.mean(errors[-20:]) * 1e12:.1f} ps at the detector's clocks")
    last = loopmeas.cycle_means(waves["time"], waves["v(x1.vctrl)"], [waves["time"][-1]], period)[0]
    print(f"{name}: vctrl {waves['v(x1.vctrl)'][0]:.4f} V at the start, {last:.4f} V mean over the last cycle")
    return {"waves": waves, "compared": compared, "feedback": fed, "errors": errors, "buffer_delay": buffer_delay,
            "stop": stop}


def fitted_stand_ins(bench, setting, settled, curve):
    values = {"vco_vctrl_f": 0.0, "div4_delay_s": settled["div4_delay"], "c2c_delay_s": settled["c2c_delay"],
              "div8_delay_s": settled["div8_delay"], "c2c_clock": 0}
    for index, (vctrl, hertz) in enumerate(zip(curve["voltages"], curve["hertz"])):
        values[f"vco_v{index}"], values[f"vco_f{index}"] = vctrl, hertz
    behavioural = LoopBench(STAND_INS, values)
    # the varactors' share of vctrl's load goes onto the stand-in
    values["vco_vctrl_f"] = setting["load"] - behavioural.vctrl_load_farads(setting["band"], setting["code"], setting["vctrl"])
    if not 0 <= values["vco_vctrl_f"] < setting["load"]:
        raise RuntimeError(f"the varactors' load on vctrl comes out at {values['vco_vctrl_f'] * 1e15:.0f} fF")
    print(f"stand-ins: varactor load {values['vco_vctrl_f'] * 1e15:.0f} fF, gain at the lock point {curve['gain'] / 1e6:.0f} MHz/V")
    return LoopBench(STAND_INS, values)


def settling_run(bench, setting, settled, curve):
    stand_ins = fitted_stand_ins(bench, setting, settled, curve)
    run = run_loop(stand_ins, setting, setting["vctrl"], {}, SETTLING, "settling")
    errors = run["errors"]
    return run, {"lock_error_ps": loopmeas.lock_error(errors) * 1e12,
                 "static_error_ps": loopmeas.static_error(errors) * 1e12}


def transistor_run(bench, setting, start, vctrl, shape, name):
    run = run_loop(bench, setting, vctrl, start, shape, name)
    period = 1 / REFERENCE_HZ
    time = run["waves"]["time"]
    power = loopmeas.average_power(time, run["waves"]["vsupply#branch"], bench.vdd, time[-1] - 5 * period, time[-1])
    return run, {"count_error": loopmeas.count_error(run["compared"], run["feedback"], period),
                 "correction_pct": loopmeas.correction_pct(run["errors"]),
                 "power_mw": power * 1e3}


def cpu_note(stage):
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu after {stage}: {(used.ru_utime + used.ru_stime) / 60:.2f} min")


def report(figures, run_name):
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
        print(f"  {name} comes from the {run_name}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=["loop", "loop-full", "model"])
    parser.add_argument("--behavioural", default="", help="comma-separated blocks to replace by their stand-ins")
    arguments = parser.parse_args()
    behavioural = [block for block in arguments.behavioural.split(",") if block]
    if set(behavioural) & set(STAND_INS):
        raise SystemExit("the oscillator and divider stand-ins are fitted at the corner and run only in the settling run")
    bench = LoopBench(behavioural)
    if arguments.bench == "model":
        import modelbench
        modelbench.run(bench)
        return

    setting = preset(bench)
    print(f"preset: band {setting['band']}, ibias code {setting['code']}, vctrl {setting['vctrl']:.4f} V")
    print(f"icp_up_ua = {setting['pump_up'] * 1e6:.2f}")
    print(f"icp_down_ua = {setting['pump_down'] * 1e6:.2f}")
    print(f"vctrl_load_pf = {setting['load'] * 1e12:.4f}")
    print(f"kvco_mhz_per_v = {setting['gain'] / 1e6:.1f}")

    cpu_note("the preset")
    settled = settled_start(bench, setting)
    cpu_note("the settled chain")
    report({"frequency_error_ppm": 1e6 * (settled["hz"] / (N * REFERENCE_HZ) - 1)},
           "settled prescaler chain at the preset vctrl (transistors)")

    if arguments.bench == "loop-full":
        inside_window(setting, setting["vctrl"])
        run, figures = transistor_run(bench, setting, settled["start"], setting["vctrl"], FULL, "full")
        errors = run["errors"]
        figures.update({"lock_error_ps": loopmeas.lock_error(errors) * 1e12,
                        "static_error_ps": loopmeas.static_error(errors) * 1e12})
        report(figures, "whole transistor loop from the preset")
        write_errors(bench, "full", run)
    else:
        curve, start, pushed = tuning_curve(bench, setting, settled)
        cpu_note("the tuning runs")
        lock = curve["lock_vctrl"]
        inside_window(setting, lock)
        # vctrl starts low by the charge that the varactors push onto it while the kicked swing grows,
        # which the node's own capacitance takes before the filter's resistor can pass it on
        fast = setting["load"] + setting["filter"][2]
        start = start | {"vctrl": lock - pushed / fast}
        print(f"lock vctrl from the tuning points near it: {lock:.4f} V, vctrl node started at {start['vctrl']:.4f} V")

        # the two runs share nothing but the tuning points, so they go side by side
        with ThreadPoolExecutor(2) as pool:
            settling = pool.submit(settling_run, bench, setting, settled, curve)
            transistor = pool.submit(transistor_run, bench, setting, start, lock, TRANSISTOR, "transistor")
            run, figures = settling.result()
            report(figures, "settling run (behavioural oscillator and dividers, other blocks transistors)")
            write_errors(bench, "settling", run)
            run, figures = transistor.result()
        report(figures, "transistor run (every block transistors, started in lock)")
        write_errors(bench, "transistor", run)
        cpu_note("the settling and transistor runs")
        report(compare_model(bench, setting, settled, curve, run), "model's phase step against the transistor run")

    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_minutes = {(used.ru_utime + used.ru_stime) / 60:.2f}")


def write_errors(bench, name, run):
    """Phase error and vctrl of a run, for the lock transient plot."""
    waves = run["waves"]
    edges = run["compared"][:run["errors"].size]
    vctrl = loopmeas.cycle_means(waves["time"], waves["v(x1.vctrl)"], edges, 1 / REFERENCE_HZ)
    table = np.column_stack([edges, run["errors"], vctrl])
    np.savetxt(bench.folder / f"{name}_errors.txt", table, header="reference_edge_s phase_error_s vctrl_mean_over_the_cycle_before_v")


def write_parameters(bench, setting, settled, curve, run):
    """The model's parameter file for this corner. Only the band in use is measured here, so the other
    bands and the free-running codes read 0, which the phase step never uses."""
    band = setting["band"]
    resistance, c1, c2 = setting["filter"]
    detector = loopmeas.read_wrdata(bench.detector_wave("detector", REFERENCE_HZ, 12e-9), ["time", "v(up)", "v(dn)"])
    widths = np.concatenate([loopmeas.pulse_widths(detector["time"], detector[net], bench.vdd / 2) for net in ("v(up)", "v(dn)")])
    high, low = setting["trips"]
    legs = bench.force_legs()
    driven = list(curve["driven"])
    if loopmeas.count_error(run["compared"], run["feedback"], 1 / REFERENCE_HZ) == 0:
        swept = np.interp(run["compared"], run["waves"]["time"], run["waves"]["v(x1.vctrl)"])
        driven += list(np.interp([swept.min(), swept.max()], curve["voltages"], curve["hertz"]))
    corner, temperature = os.environ["SIGNOFF_CORNER"], float(os.environ["SIGNOFF_TEMP"])

    def numbers(values):
        return " ".join(f"{value:.9g}" for value in values)

    lines = [
        f"# Generated by benches/pll.py loop at {corner} for the model's phase step",
        f"corner {corner}", f"vdd_v {bench.vdd}", f"temp_c {temperature}",
        f"vco_vctrl_v {numbers(curve['voltages'])}",
        f"# band {band} only: the short tuning runs, moved together onto the longer settled run",
        *[f"vco_band{index}_hz {numbers(curve['hertz'] if index == band else np.zeros(curve['hertz'].size))}"
          for index in range(BANDS)],
        f"div4_vctrl_v {numbers([bench.vdd / 4, bench.vdd / 2, 3 * bench.vdd / 4])}",
        "# free-running frequencies not measured by the loop bench",
        *[f"div4_free_code{code}_hz 0 0 0" for code in range(32)],
        "# the settled point, the tuning points at which the divider divided, and the span that the",
        "# transistor run swept with no count error",
        f"div4_driven_min_hz {min(driven):.9g}", f"div4_driven_max_hz {max(driven):.9g}",
        f"icp_up_a {setting['pump_up']:.9g}", f"icp_down_a {setting['pump_down']:.9g}",
        f"lpf_r_ohm {resistance:.9g}", f"lpf_c1_f {c1:.9g}", f"lpf_c2_f {c2:.9g}",
        f"vctrl_load_f {setting['load']:.9g}",
        f"force_v {legs['held_v']:.9g}", f"force_ohm {legs['vctrl_ohm']:.9g}", f"force_c1_ohm {legs['c1_ohm']:.9g}",
        f"pfd_reset_s {np.median(widths):.9g}",
        f"refdiv2_delay_s {run['buffer_delay']:.9g}",
        f"c2c_delay_s {settled['c2c_delay']:.9g}", f"div8_delay_s {settled['div8_delay']:.9g}",
        f"vwin_hi_v {high:.9g}", f"vwin_lo_v {low:.9g}",
    ]
    path = bench.folder / "params.txt"
    path.write_text("\n".join(lines) + "\n")
    return path


def compare_model(bench, setting, settled, curve, run):
    """The model's response to the same phase step from the same start as the transistor run."""
    sys.path.insert(0, str(ROOT / "model"))
    try:
        import runner
    except ImportError as error:
        print(f"model comparison not run: the model's runner cannot be imported ({error})")
        return {}
    params = write_parameters(bench, setting, settled, curve, run)
    result = runner.phase_step(str(params), str(bench.folder / "model"), setting["band"], setting["code"],
                               curve["lock_vctrl"], REFERENCE_HZ, PHASE_STEP_S, run["errors"].size)
    model = np.asarray(result["errors_s"], float)
    for index in range(0, run["errors"].size, 2):
        print(f"cycle {index}: transistors {run['errors'][index] * 1e12:.1f} ps, model {model[index] * 1e12:.1f} ps")
    print(f"model violations in the phase step: {result['violations']}")
    return {"model_error_pct": loopmeas.model_error_pct(model, run["errors"], PHASE_STEP_S)}


if __name__ == "__main__":
    main()
