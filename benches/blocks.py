"""Block measurements shared by the loop, model and pump benches, each run through the corner's
$SIGNOFF_HEADER and $SIGNOFF_NETLIST in the bench's own run folder."""

import copy
import math
import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BLOCKS = ["bias", "refdiv2", "pfd", "cp", "lpf", "vwin", "vco", "div4_ctrl", "div4", "c2c", "div8", "outgate"]

STEP_S = 3.2e-12
# free-running ring with the oscillator off, about 30 steps a clk4 period
FREE_STEP_S = 20e-12
IBIAS_MID = 16
BAND_BITS = 4
BANDS = 2 ** BAND_BITS
# loads on the bias block's unused outputs, each dropping about 0.25 V at its current (20, 48 and 50 uA)
SPARE_OHMS = {"ib_ota": "12k", "ib_dac": "5k", "ib_c2c": "5k"}
# test current into each force leg, a few mV across its resistance, and the most taken as a leg
FORCE_TEST_A = 10e-6
FORCE_MAX_OHM = 100e3


def band_nets(prefix="b"):
    return " ".join(f"{prefix}{bit}" for bit in reversed(range(BAND_BITS)))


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

    def at_temperature(self, celsius, name):
        """The same bench at another temperature, in a subfolder of its own: the corner's header with
        its one .temp line changed, so the process, the passives and the supply stay the corner's."""
        lines = self.header.read_text().splitlines()
        found = [index for index, line in enumerate(lines) if re.match(r"(?i)^\s*\.temp\s", line)]
        if len(found) != 1:
            raise RuntimeError(f"{self.header} has {len(found)} .temp lines, not one")
        lines[found[0]] = f".temp {celsius:g}"
        other = copy.copy(self)
        other.folder = self.folder / name
        other.folder.mkdir(parents=True, exist_ok=True)
        other.header = other.folder / "header.spice"
        other.header.write_text("\n".join(lines) + "\n")
        return other

    def coil_ohms(self, name="coil_resistance"):
        """Series resistance of the coil model from a DC operating point."""
        lines = self.preamble("coil series resistance") + [
            "Vcoil tank_p 0 10m", "Xcoil tank_p 0 0 coil",
            ".control", "op", "let ohms = 10m / -i(Vcoil)", "print ohms", ".endc",
        ]
        return self.measure(self.simulate(name, lines), "ohms")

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
        """The oscillator, its coil and the divide-by-4 with its control and converter, loaded as in the
        loop by the filter on vctrl and the analog top's wire loads. benches/vco.sp holds the same lines,
        so that every bench tunes the same oscillator."""
        return [
            f"Xbias en ib_cp ib_ota ib_dac ib_c2c vdd 0 {self.cell('bias')}",
            f"Xvco tank_p tank_n vctrl {band_and_enable} vdd 0 {self.cell('vco')}",
            "Xcoil tank_p tank_n 0 coil",
            f"Xctrl vctrl i4 i3 i2 i1 i0 en ib_dac ib_ota vbiasp vdd 0 {self.cell('div4_ctrl')}",
            f"Xdiv4 tank_p tank_n vbiasp i_p i_n q_p q_n vdd 0 {self.cell('div4')}",
            f"Xc2c q_p q_n ib_c2c clk4 vdd 0 {self.cell('c2c')}",
            f"Xlpf vctrl 0 vdd 0 {self.cell('lpf')}",
            "Rcp ib_cp vdd 20k",
            "Cload_clk4 clk4 0 20f",
            *self.top_wire_loads(["vctrl", "tank_p", "tank_n", "clk4"]),
            *self.nodesets("xbias"),
        ]

    def vctrl_setting(self, vctrl):
        """vctrl set through 1 kohm onto the filter: the varactors' second harmonic then sees the node's
        own capacitance as in the loop, while the gates' charge cannot walk vctrl away from its setting."""
        return [f"Vvctrl vctrl_set 0 {vctrl}", f"Rvctrl vctrl_set vctrl {self.CHAIN_VCTRL_OHM:g}"]

    # oscillator tuning at one band and control voltage, loaded by the prescaler
    def oscillator_hz(self, band, vctrl):
        lines = self.preamble(f"oscillator band {band} at {vctrl:.3f} V") + [
            f"Vdd vdd 0 {self.vdd}", *self.vctrl_setting(vctrl), f"Ven en 0 {self.vdd}",
            *self.code_sources("b", BAND_BITS, band), *self.code_sources("i", 5, IBIAS_MID),
            *self.oscillator_and_divider(f"{band_nets()} en"),
            f".ic v(tank_p)={self.vdd / 2 + 0.05} v(tank_n)={self.vdd / 2 - 0.05}",
            ".options method=trap",
            f".tran {STEP_S} 6n 0 {STEP_S}",
            ".meas tran t_first when v(tank_p)=v(tank_n) rise=10",
            ".meas tran t_last when v(tank_p)=v(tank_n) rise=30",
            ".meas tran period param='(t_last-t_first)/20'",
        ]
        return 1 / self.measure(self.simulate(f"tune_b{band}_{vctrl:.3f}", lines), "period")

    def band_search(self, target):
        """Band that the sequencer's binary search keeps for target at mid-rail (a higher code is a
        lower frequency), with the mid-rail frequencies that it measured."""
        middle = self.vdd / 2
        measured = {}
        band = 0
        for bit in (1 << index for index in reversed(range(BAND_BITS))):
            trial = band | bit
            measured[trial] = self.oscillator_hz(trial, middle)
            if measured[trial] >= target:
                band = trial
        if band not in measured:
            measured[band] = self.oscillator_hz(band, middle)
        return band, measured

    # free-running divider with the oscillator off, as in the Ibias calibration; a code at which it
    # does not oscillate counts as zero, as it would in the counter
    def prescaler_hz(self, code, vctrl):
        lines = self.preamble(f"free-running divider at code {code}") + [
            f"Vdd vdd 0 {self.vdd}", f"Vvctrl vctrl 0 {vctrl}", f"Ven en 0 {self.vdd}", "Voff off 0 0",
            *self.code_sources("i", 5, code),
            *self.oscillator_and_divider(" ".join(["off"] * (BAND_BITS + 1))),
            ".options method=trap",
            f".tran {FREE_STEP_S} 25n 0 {FREE_STEP_S}",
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
            f"Xcp_up on off off on off ib_cp_up vctrl_up vdd 0 {self.cell('cp')}",
            f"Xbias_dn on ib_cp_dn ib_ota_dn ib_dac_dn ib_c2c_dn vdd 0 {self.cell('bias')}",
            f"Xcp_dn off on on off off ib_cp_dn vctrl_dn vdd 0 {self.cell('cp')}",
            *[f"Rspare_{port}_{side} {port}_{side} vdd {SPARE_OHMS[port]}" for side in ("up", "dn") for port in ("ib_ota", "ib_dac", "ib_c2c")],
            *self.nodesets("xbias_up", "xcp_up", "ib_cp_up"), *self.nodesets("xbias_dn", "xcp_dn", "ib_cp_dn"),
            ".op",
            ".control", "op", "let up_current = i(Vup_out)", "let down_current = -i(Vdn_out)",
            "print up_current down_current", ".endc",
        ]
        text = self.simulate("pump", lines)
        return self.measure(text, "up_current"), self.measure(text, "down_current")

    def vctrl_load_farads(self, band, code, vctrl, pump_only=False):
        """Capacitance on vctrl besides the filter: the pump, the window comparators, the oscillator and
        the divider control, or the pump's own share alone."""
        frequency = 1e6
        if pump_only:
            others = [f"R{port} {port} vdd {SPARE_OHMS[port]}" for port in ("ib_ota", "ib_dac")]
        else:
            others = [
                *self.code_sources("b", BAND_BITS, band), *self.code_sources("i", 5, code),
                f"Xvwin vctrl on hi lo vdd 0 {self.cell('vwin')}",
                f"Xvco tank_p tank_n vctrl {band_nets()} on vdd 0 {self.cell('vco')}",
                "Xcoil tank_p tank_n 0 coil",
                f"Xctrl vctrl i4 i3 i2 i1 i0 on ib_dac ib_ota vbiasp vdd 0 {self.cell('div4_ctrl')}",
                "Rvbiasp vbiasp vdd 5k",
            ]
        lines = self.preamble("load on vctrl") + [
            f"Vdd vdd 0 {self.vdd}", f"Von on 0 {self.vdd}", "Voff off 0 0",
            f"Vvctrl vctrl 0 dc {vctrl} ac 1",
            f"Xbias on ib_cp ib_ota ib_dac ib_c2c vdd 0 {self.cell('bias')}",
            f"Xcp off vdd off vdd off ib_cp vctrl vdd 0 {self.cell('cp')}",
            *others,
            *self.nodesets("xbias", "xcp", "ib_cp"),
            "Rc2c ib_c2c vdd 20k",
            f".ac lin 1 {frequency} {frequency}",
            ".control", "run", f"let load = -imag(i(Vvctrl))/(2*pi*{frequency})", "print load", ".endc",
        ]
        return self.measure(self.simulate("pump_load" if pump_only else "vctrl_load", lines), "load")

    # oscillator, divide-by-4, converter and divide-by-8 at a held control voltage, with the
    # given initial conditions, saving the nets that the steady state is read from
    CHAIN_NETS = ["tank_p", "tank_n", "q_p", "q_n", "clk4", "fb", "fb2", "vctrl", "vbiasp", "xdiv4.ga", "xdiv4.gb",
                  "xdiv4.gtp", "xdiv4.gtn", "xdiv4.hold",
                  "xvco.gate_low_p", "xvco.gate_low_n", "xvco.gate_high_p", "xvco.gate_high_n",
                  "xvco.bias_low", "xvco.bias_high", "xvco.top", "xc2c.vb", "xc2c.avg", "xc2c.sx", "xc2c.tap"]

    CHAIN_VCTRL_OHM = 1e3

    # The divider free-runs before the oscillator starts, so on the chip its ring is already apart when
    # the clock arrives. From the balanced operating point a symmetric clock holds the drawn ring still,
    # and an .ic on the ring stops the operating point at ff_cold, so a 5 fC kick parts it at the start.
    RING_KICK = "Iring q_n q_p PULSE(0 100u 0 5p 5p 40p 1)"

    @staticmethod
    def top_wire_loads(nets):
        """The wire loads that the analog top puts between blocks on the given nets. The tank's 8 fF a
        side alone move the oscillator by about 0.3 %."""
        text = (ROOT / "analog" / "trock_analog.spice").read_text()
        loads = re.findall(r"(?m)^(Cw\S*)\s+(\S+)\s+vss\s+(\S+)", text)
        return [f"{name} {net} 0 {value}" for name, net, value in loads if net in nets]

    def chain_lines(self, title, band, code, vctrl):
        return self.preamble(title) + [
            f"Vdd vdd 0 {self.vdd}", *self.vctrl_setting(vctrl), f"Ven en 0 {self.vdd}",
            *self.code_sources("b", BAND_BITS, band), *self.code_sources("i", 5, code),
            *self.oscillator_and_divider(f"{band_nets()} en"), *self.top_wire_loads(["fb"]),
            f"Xdiv8 clk4 en fb fb2 vdd 0 {self.cell('div8')}",
            "Cload_fb fb 0 15f", "Cload_fb2 fb2 0 5f", self.RING_KICK,
        ]

    def chain_operating_point(self, band, code, vctrl):
        nets = ["tank_p", "vbiasp", "xvco.bias_low", "xvco.bias_high", "xvco.top", "xdiv4.hold"]
        lines = self.chain_lines("prescaler chain operating point", band, code, vctrl) + [
            ".control", "op", *[f"print v({net})" for net in nets], ".endc",
        ]
        text = self.simulate(f"chain_op_b{band}", lines)
        return {net: self.measure(text, re.escape(f"v({net})")) for net in nets}

    def chain_run(self, name, band, code, vctrl, stop, initial, steps=()):
        """The chain from the given initial conditions, vctrl's setting moving to each (time, volts)
        of steps over 0.1 ns."""
        setting = vctrl
        if steps:
            points, level = [f"0 {vctrl}"], vctrl
            for time, volts in steps:
                points += [f"{time:.6e} {level}", f"{time + 0.1e-9:.6e} {volts}"]
                level = volts
            setting = f"PWL({' '.join(points)})"
        lines = self.chain_lines(f"prescaler chain at {vctrl:.4f} V", band, code, setting) + [
            ".ic " + " ".join(f"v({net})={value:.6f}" for net, value in initial.items()),
            ".options method=trap",
            ".control",
            f"tran {STEP_S} {stop} 0 {STEP_S}",
            "set wr_singlescale", "set wr_vecnames",
            f"wrdata {name}.txt " + " ".join(f"v({net})" for net in self.CHAIN_NETS),
            ".endc",
        ]
        self.simulate(name, lines)
        return self.folder / f"{name}.txt"

    # model parameter runs

    def oscillator_lines(self, title, band, vctrl):
        """The oscillator as every bench tunes it, at a band and a held vctrl."""
        return self.preamble(title) + [
            f"Vdd vdd 0 {self.vdd}", *self.vctrl_setting(vctrl), f"Ven en 0 {self.vdd}",
            *self.code_sources("b", BAND_BITS, band), *self.code_sources("i", 5, IBIAS_MID),
            *self.oscillator_and_divider(f"{band_nets()} en"),
        ]

    def oscillator_wave(self, name, band, vctrl, initial, stop, nets=()):
        """Tank difference and the given slow nets of the oscillator driving the divide-by-4."""
        lines = self.oscillator_lines(f"oscillator band {band} at {vctrl:.4f} V", band, vctrl) + [
            ".ic " + " ".join(f"v({net})={value:.6f}" for net, value in initial.items()),
            ".options method=trap",
            ".control",
            f"tran {STEP_S} {stop} 0 {STEP_S}",
            "set wr_singlescale", "set wr_vecnames",
            f"wrdata {name}.txt v(tank_p) v(tank_n) " + " ".join(f"v({net})" for net in nets),
            ".endc",
        ]
        self.simulate(name, lines)
        return self.folder / f"{name}.txt"

    def varactor_bias(self):
        """top and the varactor bias nodes with the tank still, and the low node's slope against top.
        The low group's bias hangs on top through the diode, so its slope is taken from a second
        operating point 10 mV up in supply, as in the oscillator bench. The high group's bias sits at
        vdd, so it has no slope against top."""
        nets = {"top": "xvco.top", "low": "xvco.bias_low", "high": "xvco.bias_high"}
        control = []
        for supply, suffix in ((self.vdd, "first"), (self.vdd + 0.01, "second")):
            control += [f"alter vdd dc = {supply}", "op",
                        *[f"let {name}_{suffix} = v({net})" for name, net in nets.items()],
                        "print " + " ".join(f"{name}_{suffix}" for name in nets)]
        text = self.simulate("varactor_bias", self.oscillator_lines("varactor bias at two supplies", 0, self.vdd / 2)
                             + [".control", *control, ".endc"])
        first = {name: self.measure(text, f"{name}_first") for name in nets}
        second = {name: self.measure(text, f"{name}_second") for name in nets}
        if not all(math.isfinite(value) for value in [*first.values(), *second.values()]):
            raise RuntimeError("the varactor bias operating points are not numbers")
        rise = second["top"] - first["top"]
        if not rise > 0:
            raise RuntimeError("top does not rise with the supply")
        return {"top": first["top"],
                "levels": {nets[name]: first[name] for name in ("low", "high")},
                "slopes": {nets["low"]: (second["low"] - first["low"]) / rise}}

    def free_running_wave(self, name, vctrl, codes, dwell, step):
        """The prescaler chain free-running with the oscillator off, stepping through the codes.
        Each code gets a small differential kick into the first latch as it is applied, so a ring
        that stood still at the code before is started again."""
        def bit_source(bit):
            points = []
            for index, code in enumerate(codes):
                level = self.vdd if code >> bit & 1 else 0
                start = index * dwell
                points += [f"{start + 20e-12 if index else 0:.6e} {level}", f"{start + dwell:.6e} {level}"]
            return f"Vi{bit} i{bit} 0 PWL({' '.join(points)})"

        kicks = []
        for index in range(len(codes)):
            start = index * dwell + 50e-12
            kicks += [f"{start:.6e} 0", f"{start + 10e-12:.6e} 5u", f"{start + 40e-12:.6e} 5u", f"{start + 50e-12:.6e} 0"]
        lines = self.preamble(f"free-running prescaler at {vctrl:.4f} V") + [
            f"Vdd vdd 0 {self.vdd}", f"Vvctrl vctrl 0 {vctrl}", f"Ven en 0 {self.vdd}", "Voff off 0 0",
            *[bit_source(bit) for bit in reversed(range(5))],
            *self.oscillator_and_divider(" ".join(["off"] * (BAND_BITS + 1))),
            f"Xdiv8 clk4 en fb fb2 vdd 0 {self.cell('div8')}",
            "Cload_fb fb 0 15f", "Cload_fb2 fb2 0 5f",
            f"Ikick xdiv4.l1_n xdiv4.l1_p PWL({' '.join(kicks)})",
            ".options method=trap rshunt=1e10",
            ".control",
            f"tran {step} {len(codes) * dwell} 0 {step}",
            "set wr_singlescale", "set wr_vecnames",
            f"wrdata {name}.txt v(q_p) v(q_n) v(clk4) v(fb)",
            ".endc",
        ]
        self.simulate(name, lines)
        return self.folder / f"{name}.txt"

    def driven_wave(self, name, code, vctrl, input_hz, stop, amplitude=0.35, feedback=False):
        """The divide-by-4 driven through 100 ohm a side at the oscillator's smallest swing, with its
        converter, and the divide-by-8 when the chain delays are wanted."""
        step = 1 / (40 * input_hz)
        lines = self.preamble(f"divide-by-4 driven at {input_hz / 1e9:.3f} GHz") + [
            f"Vdd vdd 0 {self.vdd}", f"Vvctrl vctrl 0 {vctrl}", f"Ven en 0 {self.vdd}",
            *self.code_sources("i", 5, code),
            f"Vclk_p source_p 0 SIN({self.vdd / 2} {amplitude} {input_hz})",
            f"Vclk_n source_n 0 SIN({self.vdd / 2} {-amplitude} {input_hz})",
            "Rclk_p source_p clk_p 100", "Rclk_n source_n clk_n 100",
            f"Xbias en ib_cp ib_ota ib_dac ib_c2c vdd 0 {self.cell('bias')}",
            f"Xctrl vctrl i4 i3 i2 i1 i0 en ib_dac ib_ota vbiasp vdd 0 {self.cell('div4_ctrl')}",
            f"Xdiv4 clk_p clk_n vbiasp i_p i_n q_p q_n vdd 0 {self.cell('div4')}",
            f"Xc2c q_p q_n ib_c2c clk4 vdd 0 {self.cell('c2c')}",
            "Rcp ib_cp vdd 20k",
            "Cload_clk4 clk4 0 20f",
            *(["Xdiv8 clk4 en fb fb2 vdd 0 " + self.cell("div8"), "Cload_fb fb 0 15f", "Cload_fb2 fb2 0 5f"]
              if feedback else []),
            *self.nodesets("xbias"),
            ".ic v(xdiv4.l1_p)=0.905 v(xdiv4.l1_n)=0.895",
            ".options method=trap rshunt=1e10",
            ".control",
            f"tran {step:.4g} {stop:.4g} 0 {step:.4g}",
            "set wr_singlescale", "set wr_vecnames",
            f"wrdata {name}.txt v(q_p) v(q_n) v(clk4)" + (" v(fb) v(fb2)" if feedback else ""),
            ".endc",
        ]
        self.simulate(name, lines)
        return self.folder / f"{name}.txt"

    def filter_admittance(self, frequencies):
        """Admittance of the lpf cell at vctrl, as (frequency, real, imaginary) rows."""
        lines = self.preamble("loop filter admittance") + [
            f"Vdd vdd 0 {self.vdd}",
            f"Vvctrl vctrl 0 dc {self.vdd / 2} ac 1",
            f"Xlpf vctrl 0 vdd 0 {self.cell('lpf')}",
            ".control",
            *[f"ac lin 1 {hertz} {hertz}\nlet y{index}r = -real(i(Vvctrl))\nlet y{index}i = -imag(i(Vvctrl))\n"
              f"print y{index}r y{index}i" for index, hertz in enumerate(frequencies)],
            ".endc",
        ]
        text = self.simulate("lpf_admittance", lines)
        return [(hertz, self.measure(text, f"y{index}r"), self.measure(text, f"y{index}i"))
                for index, hertz in enumerate(frequencies)]

    def force_legs(self):
        """Level that the pump's and the filter's force legs hold vctrl at together, and each leg's own
        level and Thevenin resistance, from operating points without and with a test current into it.
        The filter's leg is read at C1's node behind R, which carries the test current unchanged."""
        lines = self.preamble("force legs") + [
            f"Vdd vdd 0 {self.vdd}", f"Von on 0 {self.vdd}", "Voff off 0 0",
            f"Xbias on ib_cp ib_ota ib_dac ib_c2c vdd 0 {self.cell('bias')}",
            f"Xcp off vdd off vdd on ib_cp vctrl vdd 0 {self.cell('cp')}",
            f"Xlpf vctrl on vdd 0 {self.cell('lpf')}",
            f"Xbias_pump on ib_pump ib_ota_pump ib_dac_pump ib_c2c_pump vdd 0 {self.cell('bias')}",
            f"Xcp_pump off vdd off vdd on ib_pump pump_leg vdd 0 {self.cell('cp')}",
            f"Xlpf_filter filter_leg on vdd 0 {self.cell('lpf')}",
            "Ipump 0 pump_leg 0", "Ifilter 0 filter_leg 0",
            *[f"R{port}{suffix} {port}{suffix} vdd {SPARE_OHMS[port]}"
              for suffix in ("", "_pump") for port in ("ib_ota", "ib_dac", "ib_c2c")],
            *self.nodesets("xbias", "xcp", "ib_cp"), *self.nodesets("xbias_pump", "xcp_pump", "ib_pump"),
            ".control",
            "op", "let held = v(vctrl)", "let pump_open = v(pump_leg)", "let filter_open = v(xlpf_filter.n1)",
            "print held pump_open filter_open",
            f"alter Ipump dc = {FORCE_TEST_A}", f"alter Ifilter dc = {FORCE_TEST_A}",
            "op", "let pump_loaded = v(pump_leg)", "let filter_loaded = v(xlpf_filter.n1)",
            "print pump_loaded filter_loaded",
            ".endc",
        ]
        text = self.simulate("force_legs", lines)
        values = {name: self.measure(text, name)
                  for name in ("held", "pump_open", "filter_open", "pump_loaded", "filter_loaded")}
        if not all(math.isfinite(value) for value in values.values()):
            raise RuntimeError("the force legs' operating points are not numbers")
        legs = {"held_v": values["held"], "vctrl_v": values["pump_open"], "c1_v": values["filter_open"],
                "vctrl_ohm": (values["pump_loaded"] - values["pump_open"]) / FORCE_TEST_A,
                "c1_ohm": (values["filter_loaded"] - values["filter_open"]) / FORCE_TEST_A}
        for name in ("vctrl_ohm", "c1_ohm"):
            if not 0 < legs[name] < FORCE_MAX_OHM:
                raise RuntimeError(f"force leg {name} = {legs[name]:.4g}, outside 0 to {FORCE_MAX_OHM:g} ohm")
        if not 0 < legs["held_v"] < self.vdd:
            raise RuntimeError(f"the force holds vctrl at {legs['held_v']:.4g} V, outside the supply")
        return legs

    def window_thresholds(self):
        """vctrl at which the window comparators' hi and lo outputs switch, from a slow sweep."""
        lines = self.preamble("window thresholds") + [
            f"Vdd vdd 0 {self.vdd}", f"Von on 0 {self.vdd}", "Vvctrl vctrl 0 0",
            f"Xvwin vctrl on hi lo vdd 0 {self.cell('vwin')}",
            "Chi hi 0 5f", "Clo lo 0 5f",
            ".control",
            f"dc Vvctrl 0 {self.vdd} 1m",
            f"meas dc hi_rise when v(hi)={self.vdd / 2} rise=1",
            f"meas dc lo_fall when v(lo)={self.vdd / 2} fall=1",
            ".endc",
        ]
        text = self.simulate("vwin_thresholds", lines)
        return self.measure(text, "hi_rise"), self.measure(text, "lo_fall")

    def reference_buffer_wave(self, name, reference_hz, stop):
        """The reference divider through 50 ohm with 100 ps edges, ref_buf loaded by the detector,
        the output gate and their wire (35 fF)."""
        period = 1 / reference_hz
        lines = self.preamble("reference buffer delay") + [
            f"Vdd vdd 0 {self.vdd}",
            f"Vref ref_source 0 PULSE(0 {self.vdd} 1n 100p 100p {period / 2 - 100e-12} {period})",
            "Rref ref_source ref_in 50",
            f"Xrefdiv2 ref_in ref_buf clk_half vdd 0 {self.cell('refdiv2')}",
            "Cload_ref_buf ref_buf 0 35f", "Cload_clk_half clk_half 0 20f",
            ".options method=trap rshunt=1e10",
            ".control",
            f"tran 5p {stop} 0 5p",
            "set wr_singlescale", "set wr_vecnames",
            f"wrdata {name}.txt v(ref_in) v(ref_buf)",
            ".endc",
        ]
        self.simulate(name, lines)
        return self.folder / f"{name}.txt"

    def detector_wave(self, name, reference_hz, stop):
        """The detector with ref and fb rising together, as in lock, driving the pump."""
        period = 1 / reference_hz
        high = period / 2 - 30e-12
        lines = self.preamble("detector reset pulse") + [
            f"Vdd vdd 0 {self.vdd}", f"Von on 0 {self.vdd}", "Voff off 0 0",
            f"Vlock_ref lock_ref_source 0 PULSE(0 {self.vdd} 1n 30p 30p {high} {period})",
            f"Vlock_fb lock_fb_source 0 PULSE(0 {self.vdd} 1n 30p 30p {high} {period})",
            "Rlock_ref lock_ref_source lock_ref 100", "Rlock_fb lock_fb_source lock_fb 100",
            f"Xpfd lock_ref lock_fb on off up upb dn dnb vdd 0 {self.cell('pfd')}",
            f"Xbias on ib_cp ib_ota ib_dac ib_c2c vdd 0 {self.cell('bias')}",
            f"Xcp up upb dn dnb off ib_cp vctrl vdd 0 {self.cell('cp')}",
            f"Vvctrl vctrl 0 {self.vdd / 2}",
            *[f"R{port} {port} vdd {SPARE_OHMS[port]}" for port in ("ib_ota", "ib_dac", "ib_c2c")],
            *self.nodesets("xbias", "xcp", "ib_cp"),
            ".options method=trap",
            ".control",
            f"tran 5p {stop} 0 5p",
            "set wr_singlescale", "set wr_vecnames",
            f"wrdata {name}.txt v(up) v(dn)",
            ".endc",
        ]
        self.simulate(name, lines)
        return self.folder / f"{name}.txt"
