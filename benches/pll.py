#!/usr/bin/env python3
"""Trock loop bench: preset from short block runs, then the whole transistor loop started near lock."""

import argparse
import re
import resource
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import loopmeas  # noqa: E402
from blocks import BLOCKS, IBIAS_MID, ROOT, STEP_S, Bench  # noqa: E402,F401

N = 32
REFERENCE_HZ = 195e6
PHASE_STEP_S = 150e-12
PUMP_ON_S = 25e-9
PROBE_S = 40e-9
PRE_RUN_S = 42e-9
RUN_S = 360e-9


class LoopBench(Bench):
    # whole loop
    def loop_lines(self, title, band, code, vctrl, reference_delay, period, pump_on, stop, output):
        top = (ROOT / "analog" / "trock_analog.spice").read_text()
        for block in self.behavioural:
            top = re.sub(rf"(?m)^(X\S+ .*) {block}$", rf"\1 {block}_behav", top)
        (self.folder / "trock_analog.spice").write_text(top)
        pump = f"PULSE(0 {self.vdd} {pump_on} 50p 50p 1 2)" if pump_on < stop else "0"
        return self.preamble(title) + [
            f'.include "{self.folder / "trock_analog.spice"}"',
            f"Vsupply vdd 0 {self.vdd}",
            f"Vref ref_source 0 PULSE(0 {self.vdd} {reference_delay} 100p 100p {period / 2 - 100e-12} {period})",
            "Rref ref_source ref_in 50",
            *[f"V{name} {name}_level 0 {self.vdd}" for name in ("bias_en", "vco_en", "div_en", "guard", "sel_pll")],
            *[f"V{name} {name}_level 0 0" for name in ("force", "sel_ref", "ref_loss")],
            f"Vpump_en pump_en_level 0 {pump}",
            *self.code_sources("band", 3, band), *self.code_sources("ibias", 5, code),
            *[f"R{name} {name}_level {name} 1k" for name in
              ("bias_en", "vco_en", "div_en", "pump_en", "guard", "force", "sel_pll", "sel_ref", "ref_loss")],
            "X1 ref_in bias_en vco_en div_en pump_en guard force band2 band1 band0 ibias4 ibias3 ibias2 ibias1 ibias0",
            "+ sel_pll sel_ref ref_loss out_p out_n pll_on ref_on fb fb2 clk_half hi lo vdd 0 trock_analog",
            "Cout_p out_p 0 50f", "Cout_n out_n 0 50f",
            *[f"Clogic_{name} {name} 0 5f" for name in ("pll_on", "ref_on", "fb", "fb2", "clk_half", "hi", "lo")],
            *self.nodesets("x1.xbias", "x1.xcp", "x1.ib_cp"),
            f".ic v(x1.vctrl)={vctrl} v(x1.xlpf.n1)={vctrl} v(x1.tank_p)={self.vdd / 2 + 0.05} v(x1.tank_n)={self.vdd / 2 - 0.05}",
            ".options method=trap",
            ".control",
            "save v(x1.ref_buf) v(fb) v(x1.vctrl) vsupply#branch",
            f"tran {STEP_S} {stop} 0 {STEP_S}",
            "set wr_singlescale", "set wr_vecnames",
            f"wrdata {output} v(x1.ref_buf) v(fb) v(x1.vctrl) vsupply#branch",
            ".endc",
        ]

    def edges(self, output):
        waves = loopmeas.read_wrdata(self.folder / output, ["time", "v(x1.ref_buf)", "v(fb)", "v(x1.vctrl)", "vsupply#branch"])
        level = self.vdd / 2
        return waves, loopmeas.rising_edges(waves["time"], waves["v(x1.ref_buf)"], level), \
            loopmeas.rising_edges(waves["time"], waves["v(fb)"], level)


def preset(bench):
    target = N * REFERENCE_HZ
    middle = bench.vdd / 2

    # binary band search at mid-rail, as the sequencer makes it; a higher code is a lower frequency
    tuning = {}
    band = 0
    for bit in (4, 2, 1):
        trial = band | bit
        tuning[trial] = bench.oscillator_hz(trial, middle)
        if tuning[trial] >= target:
            band = trial
    if band not in tuning:
        tuning[band] = bench.oscillator_hz(band, middle)
    if band < 7:
        tuning.setdefault(band + 1, bench.oscillator_hz(band + 1, middle))
        if abs(tuning[band + 1] - target) < abs(tuning[band] - target):
            band += 1
    for code, hertz in sorted(tuning.items()):
        print(f"band {code} at mid-rail: {hertz / 1e9:.4f} GHz")

    low, high = middle - 0.1, middle + 0.1
    slope = (bench.oscillator_hz(band, high) - bench.oscillator_hz(band, low)) / (high - low)
    if slope <= 0:
        raise RuntimeError(f"oscillator gain at band {band} is not positive")
    vctrl = min(max(middle + (target - tuning[band]) / slope, bench.vdd / 4), 3 * bench.vdd / 4)
    print(f"oscillator: band {band}, gain {slope / 1e6:.0f} MHz/V, preset vctrl {vctrl:.4f} V")

    # binary search on the free-running prescaler, then the neighbour check that the logic makes
    wanted = target / 4
    if "div4" in bench.behavioural:
        print("the stand-in divider does not free-run, so the middle Ibias code is kept")
        return finish(bench, band, slope, vctrl, IBIAS_MID)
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

    return finish(bench, band, slope, vctrl, code)


def finish(bench, band, slope, vctrl, code):
    up, down = bench.pump_amps(vctrl)
    load = bench.vctrl_load_farads(band, code, vctrl)
    return {"band": band, "gain": slope, "vctrl": vctrl, "code": code,
            "pump_up": up, "pump_down": down, "load": load}


def run_loop(bench, setting):
    # The oscillator's start-up decides which of the 32 divider phases fb comes out in, and that choice
    # turns on numerical noise. So no reference edge reaches the circuit before the pump is enabled:
    # until then the open-loop run and the loop run are the same simulation, and the open-loop run's
    # feedback edges tell where to put the reference. The reference takes the feedback period measured
    # once the varactor bias has settled, so the loop starts at the right frequency with a phase step.
    probe_period = 1 / REFERENCE_HZ
    bench.simulate("loop_open", bench.loop_lines("open loop start-up", setting["band"], setting["code"], setting["vctrl"],
                                                 PROBE_S, probe_period, PRE_RUN_S, PRE_RUN_S, "open.txt"))
    waves, reference, feedback = bench.edges("open.txt")
    settled = feedback[(feedback > PROBE_S - 20e-9) & (feedback < PROBE_S)]
    if settled.size < 3:
        raise RuntimeError("the prescaler gave fewer than three feedback edges in the open-loop run")
    feedback_period = (settled[-1] - settled[0]) / (settled.size - 1)
    if not 1 / 199e6 <= feedback_period <= 1 / 191e6:
        raise RuntimeError(f"the preset puts the feedback at {1e-6 / feedback_period:.2f} MHz, outside the reference range")
    period = feedback_period
    probed = reference[reference > PROBE_S]
    if probed.size == 0:
        raise RuntimeError("no reference edge passed the reference buffer in the open-loop run")
    buffer_delay = probed[0] - (PROBE_S + 50e-12)
    # the detector is enabled half a period ahead of the first compared feedback edge, with no edge pending
    first = feedback[feedback > PUMP_ON_S + period / 2][0]
    pump_on = first - period / 2
    reference_delay = first - PHASE_STEP_S - buffer_delay - 50e-12
    print(f"open loop: feedback period {feedback_period * 1e12:.1f} ps, reference buffer delay {buffer_delay * 1e12:.1f} ps")

    bench.simulate("loop", bench.loop_lines("loop near lock", setting["band"], setting["code"], setting["vctrl"],
                                            reference_delay, period, pump_on, RUN_S, "loop.txt"))
    waves, reference, feedback = bench.edges("loop.txt")
    compared = reference[(reference > pump_on) & (reference < RUN_S - period / 2)]
    fed = feedback[feedback > pump_on]
    errors = loopmeas.phase_errors(compared, fed, period)
    if errors.size != compared.size:
        raise RuntimeError(f"{compared.size - errors.size} reference edges had no feedback edge within half a period")
    for index in range(0, errors.size, 5):
        print(f"cycle {index}: phase error {errors[index] * 1e12:.1f} ps")
    vctrl = waves["v(x1.vctrl)"]
    print(f"vctrl at the end {vctrl[-1]:.4f} V")
    power = loopmeas.average_power(waves["time"], waves["vsupply#branch"], bench.vdd, RUN_S - 100e-9, RUN_S)
    return {
        "lock_error_ps": loopmeas.lock_error(errors) * 1e12,
        "count_error": loopmeas.count_error(compared, fed, period),
        "correction_pct": loopmeas.correction_pct(errors),
        "power_mw": power * 1e3,
        "start_error_ps": errors[0] * 1e12,
        "reference_mhz": 1e-6 / period,
    }


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=["loop", "model"])
    parser.add_argument("--behavioural", default="", help="comma-separated blocks to replace by their stand-ins")
    arguments = parser.parse_args()
    bench = LoopBench([block for block in arguments.behavioural.split(",") if block])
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
    figures = run_loop(bench, setting)
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_minutes = {(used.ru_utime + used.ru_stime) / 60:.2f}")


if __name__ == "__main__":
    main()
