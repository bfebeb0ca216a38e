"""Block measurements shared by the loop, model and pump benches, each run through the corner's
$SIGNOFF_HEADER and $SIGNOFF_NETLIST in the bench's own run folder."""

import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BLOCKS = ["bias", "refdiv2", "pfd", "cp", "lpf", "vwin", "vco", "div4_ctrl", "div4", "c2c", "div8", "outgate"]

STEP_S = 3.2e-12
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
