#!/usr/bin/env python3
"""Trock loop bench: preset from short block runs, then the whole transistor loop started near lock."""

import argparse
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import loopmeas  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
BLOCKS = ["bias", "refdiv2", "pfd", "cp", "lpf", "vwin", "vco", "div4_ctrl", "div4", "c2c", "div8", "outgate"]

N = 32
REFERENCE_HZ = 195e6
STEP_S = 3.2e-12
PHASE_STEP_S = 150e-12
PUMP_ON_S = 25e-9
PROBE_S = 40e-9
PRE_RUN_S = 42e-9
RUN_S = 360e-9
IBIAS_MID = 16


class Bench:
    def __init__(self, behavioural):
        self.folder = Path(os.environ["SIGNOFF_DIR"])
        self.header = Path(os.environ["SIGNOFF_HEADER"])
        self.netlist = Path(os.environ["SIGNOFF_NETLIST"])
        self.vdd = float(os.environ["SIGNOFF_VDD"])
        self.behavioural = set(behavioural)
        unknown = self.behavioural - set(BLOCKS)
        if unknown:
            raise SystemExit(f"unknown block {sorted(unknown)}")

    def cell(self, block):
        return f"{block}_behav" if block in self.behavioural else block

    def preamble(self, title):
        lines = [f"* {title}", f'.include "{self.header}"', f'.include "{self.netlist}"']
        if self.behavioural:
            lines.append(f'.include "{ROOT}/benches/behavioural/digital.spice"')
            lines += [f'.include "{ROOT}/benches/behavioural/{block}.spice"' for block in sorted(self.behavioural)]
        return lines

    def nodesets(self, bias, pump=None, pump_bias=None):
        """Starting guesses for the bias loops, which otherwise need source stepping."""
        lines = []
        if "bias" not in self.behavioural:
            lines.append(f".nodeset v({bias}.vn)=0.36 v({bias}.vp)=0.69 v({bias}.vg)=0.46 v({bias}.nref)=0.43 v({bias}.ncas)=0.57")
        if pump and "cp" not in self.behavioural:
            lines.append(f".nodeset v({pump_bias})=0.7 v({pump}.pcas)=0.55 v({pump}.ncas)=0.6 v({pump}.nbias)=0.43 v({pump}.dummy)={self.vdd / 2}")
        return lines

    def code_sources(self, prefix, bits, code):
        return [f"V{prefix}{bit} {prefix}{bit} 0 {self.vdd if code >> bit & 1 else 0}" for bit in reversed(range(bits))]

    def simulate(self, name, lines, may_fail=()):
        deck = self.folder / f"{name}.sp"
        log = self.folder / f"{name}.log"
        deck.write_text("\n".join(lines + [".end", ""]))
        done = subprocess.run(["ngspice", "-b", "-o", str(log), str(deck)], cwd=self.folder,
                              stdin=subprocess.DEVNULL, capture_output=True, text=True)
        text = log.read_text(errors="replace") if log.exists() else ""
        bad = [line for line in text.splitlines()
               if re.search(r"^\s*(Error|ERROR|Fatal)\b|error:|Timestep too small|simulation\(s\) aborted", line)
               and not any(re.search(rf"measure\s+{measure}\b", line) for measure in may_fail)]
        if done.returncode != 0 or bad:
            raise RuntimeError(f"ngspice failed on {deck.name} (exit {done.returncode}): {bad[:2]}")
        return text

    @staticmethod
    def measure(text, name):
        match = re.search(rf"(?m)^\s*{name}\s*=\s*(\S+)", text)
        if not match:
            raise RuntimeError(f"measure {name} missing")
        try:
            return float(match[1])
        except ValueError:
            raise RuntimeError(f"measure {name} failed") from None

    def oscillator_and_divider(self, band_and_enable):
        """The oscillator, its coil and the divide-by-4 with its control and converter, as in the loop."""
        return [
            f"Xbias en ib_cp ib_ota ib_dac ib_c2c vdd 0 {self.cell('bias')}",
            f"Xvco tank_p tank_n vctrl {band_and_enable} vdd 0 {self.cell('vco')}",
            "Xcoil tank_p tank_n 0 coil",
            f"Xctrl vctrl i4 i3 i2 i1 i0 en ib_dac ib_ota vbiasp vdd 0 {self.cell('div4_ctrl')}",
            f"Xdiv4 tank_p tank_n vbiasp i_p i_n q_p q_n vdd 0 {self.cell('div4')}",
            f"Xc2c q_p q_n ib_c2c clk4 vdd 0 {self.cell('c2c')}",
            "Rcp ib_cp vdd 20k",
            "Cload_clk4 clk4 0 20f",
            *self.nodesets("xbias"),
        ]

    # oscillator tuning at one band and control voltage, loaded by the prescaler
    def oscillator_hz(self, band, vctrl):
        lines = self.preamble(f"oscillator band {band} at {vctrl:.3f} V") + [
            f"Vdd vdd 0 {self.vdd}", f"Vvctrl vctrl 0 {vctrl}", f"Ven en 0 {self.vdd}",
            *self.code_sources("b", 3, band), *self.code_sources("i", 5, IBIAS_MID),
            *self.oscillator_and_divider("b2 b1 b0 en"),
            f".ic v(tank_p)={self.vdd / 2 + 0.05} v(tank_n)={self.vdd / 2 - 0.05}",
            ".options method=trap",
            f".tran {STEP_S} 6n 0 {STEP_S}",
            ".meas tran t_first when v(tank_p)=v(tank_n) rise=10",
            ".meas tran t_last when v(tank_p)=v(tank_n) rise=30",
            ".meas tran period param='(t_last-t_first)/20'",
        ]
        return 1 / self.measure(self.simulate(f"tune_b{band}_{vctrl:.3f}", lines), "period")

    # free-running divider with the oscillator off, as in the Ibias calibration; a code at which it
    # does not oscillate counts as zero, as it would in the counter
    def prescaler_hz(self, code, vctrl):
        lines = self.preamble(f"free-running divider at code {code}") + [
            f"Vdd vdd 0 {self.vdd}", f"Vvctrl vctrl 0 {vctrl}", f"Ven en 0 {self.vdd}", "Voff off 0 0",
            *self.code_sources("i", 5, code),
            *self.oscillator_and_divider("off off off off"),
            ".options method=trap",
            f".tran {STEP_S} 25n 0 {STEP_S}",
            ".control", "run", "let swing = v(q_p) - v(q_n)",
            "meas tran t_first when swing=0 rise=1 td=15n",
            "meas tran t_last when swing=0 rise=7 td=15n",
            "meas tran swing_pp pp swing from=15n to=25n",
            "if swing_pp > 0.1", "let cycles = (t_last - t_first)/6", "print cycles", "end", ".endc",
        ]
        text = self.simulate(f"free_code{code}", lines, may_fail=("t_first", "t_last"))
        if "cycles =" not in text:
            return 0.0
        return 1 / self.measure(text, "cycles")

    def pump_amps(self, vctrl):
        lines = self.preamble("pump current") + [
            f"Vdd vdd 0 {self.vdd}", f"Von on 0 {self.vdd}", "Voff off 0 0",
            f"Vup_out vctrl_up 0 {vctrl}", f"Vdn_out vctrl_dn 0 {vctrl}",
            f"Xbias_up on ib_cp_up ib_ota_up ib_dac_up ib_c2c_up vdd 0 {self.cell('bias')}",
            f"Xcp_up on off off on on off ib_cp_up vctrl_up vdd 0 {self.cell('cp')}",
            f"Xbias_dn on ib_cp_dn ib_ota_dn ib_dac_dn ib_c2c_dn vdd 0 {self.cell('bias')}",
            f"Xcp_dn off on on off on off ib_cp_dn vctrl_dn vdd 0 {self.cell('cp')}",
            *[f"Rspare_{port}_{side} {port}_{side} vdd 20k" for side in ("up", "dn") for port in ("ib_ota", "ib_dac", "ib_c2c")],
            *self.nodesets("xbias_up", "xcp_up", "ib_cp_up"), *self.nodesets("xbias_dn", "xcp_dn", "ib_cp_dn"),
            ".op",
            ".control", "op", "let up_current = i(Vup_out)", "let down_current = -i(Vdn_out)",
            "print up_current down_current", ".endc",
        ]
        text = self.simulate("pump", lines)
        return self.measure(text, "up_current"), self.measure(text, "down_current")

    def vctrl_load_farads(self, band, code, vctrl):
        frequency = 1e6
        lines = self.preamble("load on vctrl") + [
            f"Vdd vdd 0 {self.vdd}", f"Von on 0 {self.vdd}", "Voff off 0 0",
            f"Vvctrl vctrl 0 dc {vctrl} ac 1",
            *self.code_sources("b", 3, band), *self.code_sources("i", 5, code),
            f"Xbias on ib_cp ib_ota ib_dac ib_c2c vdd 0 {self.cell('bias')}",
            f"Xcp off vdd off vdd on off ib_cp vctrl vdd 0 {self.cell('cp')}",
            f"Xvwin vctrl on hi lo vdd 0 {self.cell('vwin')}",
            f"Xvco tank_p tank_n vctrl b2 b1 b0 on vdd 0 {self.cell('vco')}",
            "Xcoil tank_p tank_n 0 coil",
            f"Xctrl vctrl i4 i3 i2 i1 i0 on ib_dac ib_ota vbiasp vdd 0 {self.cell('div4_ctrl')}",
            "Rvbiasp vbiasp vdd 5k",
            *self.nodesets("xbias", "xcp", "ib_cp"),
            "Rc2c ib_c2c vdd 20k",
            f".ac lin 1 {frequency} {frequency}",
            ".control", "run", f"let load = -imag(i(Vvctrl))/(2*pi*{frequency})", "print load", ".endc",
        ]
        return self.measure(self.simulate("vctrl_load", lines), "load")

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
    parser.add_argument("bench", choices=["loop"])
    parser.add_argument("--behavioural", default="", help="comma-separated blocks to replace by their stand-ins")
    arguments = parser.parse_args()
    bench = Bench([block for block in arguments.behavioural.split(",") if block])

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
