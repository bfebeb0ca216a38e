#!/usr/bin/env python3
"""Pump bench: reference spur from the locked ripple and the oscillator gain, static phase under mismatch,
and the settling of both filter nodes under the force after a band step."""

import os
import re
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import loopmeas  # noqa: E402
import modelbench  # noqa: E402
import pumpmeas  # noqa: E402
from blocks import BAND_BITS, IBIAS_MID, ROOT, SPARE_OHMS, STEP_S, Bench, band_nets  # noqa: E402

sys.path.insert(0, str(ROOT / "model"))
import runner  # noqa: E402

N = 32
REFERENCE_HZ = 195e6
PERIOD_S = 1 / REFERENCE_HZ
EDGE_S = 50e-12
SOURCE_OHM = 100
FIRST_EDGE_S = 2e-9
TYPICAL_PARAMS = ROOT / "model" / "params" / "typical.txt"

RIPPLE_PERIODS = 10
RIPPLE_WINDOW = 4

SETTLE_CYCLES = 2
CHARGE_CYCLES = 4
OFFSETS_S = (-20e-12, 20e-12)


def centre_wait():
    """clk_half cycles that the sequencer holds force after a band step, from the logic itself."""
    found = re.search(r"localparam logic \[\d+:0\] CENTRE_WAIT\s*=\s*\d+'d(\d+);", (ROOT / "rtl" / "ctrl_sequencer.sv").read_text())
    if not found:
        raise RuntimeError("rtl/ctrl_sequencer.sv declares no CENTRE_WAIT")
    return int(found.group(1))


# force after a band step, from 3/8 vdd on both filter nodes, read 20 ns after the release
FORCE_HOLD_S = centre_wait() * 2 / REFERENCE_HZ
FORCE_START_S = 2e-9
FORCE_FROM = 3 / 8
FORCE_READ_S = 20e-9
# The release leaves about a millivolt on vctrl, finer than the default reltol (1e-3 of 0.6 V)
# resolves, so the run is held to 1e-5. A 50 ps step then moves the figure by a few microvolts. The
# output is interpolated onto a 10 ps grid, which places the 50 ps release edge.
FORCE_STEP_S = 200e-12
FORCE_GRID_S = 10e-12
FORCE_RELTOL = 1e-5


class PumpBench(Bench):
    def clock_pair(self, feedback_trains):
        """Reference and feedback through their source resistors. Each feedback train is (delay
        after the reference, first cycle, cycles)."""
        high = PERIOD_S / 2 - EDGE_S
        lines = [f"Vref ref_source 0 PULSE(0 {self.vdd} {FIRST_EDGE_S} {EDGE_S} {EDGE_S} {high} {PERIOD_S})",
                 f"Rref ref_source ref {SOURCE_OHM}"]
        nodes = [f"fb_train{index}" for index in range(len(feedback_trains) - 1)] + ["0"]
        for index, (delay, first, cycles) in enumerate(feedback_trains):
            start = FIRST_EDGE_S + first * PERIOD_S + delay
            lines.append(f"Vfb{index} {'fb_source' if index == 0 else nodes[index - 1]} {nodes[index]} "
                         f"PULSE(0 {self.vdd} {start} {EDGE_S} {EDGE_S} {high} {PERIOD_S} {cycles})")
        lines.append(f"Rfb fb_source fb {SOURCE_OHM}")
        return lines

    def detector_and_pump(self, output, enable="on", force="off"):
        return [
            f"Xbias on ib_cp ib_ota ib_dac ib_c2c vdd 0 {self.cell('bias')}",
            f"Xpfd ref fb {enable} {enable} up upb dn dnb vdd 0 {self.cell('pfd')}",
            f"Xcp up upb dn dnb {force} ib_cp {output} vdd 0 {self.cell('cp')}",
            f"Xlpf vctrl {force} vdd 0 {self.cell('lpf')}",
            *self.nodesets("xbias", "xcp", "ib_cp"),
        ]

    # locked ripple on vctrl with the oscillator running on its varactors
    def ripple(self, band, vctrl):
        stop = FIRST_EDGE_S + RIPPLE_PERIODS * PERIOD_S
        lines = self.preamble(f"locked pump ripple, band {band} at {vctrl:.3f} V") + [
            f"Vdd vdd 0 {self.vdd}", f"Von on 0 {self.vdd}", "Voff off 0 0",
            *self.code_sources("b", BAND_BITS, band), *self.code_sources("i", 5, IBIAS_MID),
            *self.clock_pair([(0, 0, RIPPLE_PERIODS + 1)]),
            *self.detector_and_pump("vctrl"),
            f"Xvwin vctrl on hi lo vdd 0 {self.cell('vwin')}",
            f"Xvco tank_p tank_n vctrl {band_nets()} on vdd 0 {self.cell('vco')}",
            "Xcoil tank_p tank_n 0 coil",
            f"Xctrl vctrl i4 i3 i2 i1 i0 on ib_dac ib_ota vbiasp vdd 0 {self.cell('div4_ctrl')}",
            f"Xdiv4 tank_p tank_n vbiasp i_p i_n q_p q_n vdd 0 {self.cell('div4')}",
            f"Xc2c q_p q_n ib_c2c clk4 vdd 0 {self.cell('c2c')}",
            "Cload_clk4 clk4 0 20f", "Clogic_hi hi 0 5f", "Clogic_lo lo 0 5f",
            f".ic v(vctrl)={vctrl} v(xlpf.n1)={vctrl} v(tank_p)={self.vdd / 2 + 0.05} v(tank_n)={self.vdd / 2 - 0.05}",
            ".options method=trap",
            ".control",
            "save v(vctrl)",
            f"tran {STEP_S} {stop} 0 {STEP_S}",
            "set wr_singlescale", "set wr_vecnames",
            "wrdata ripple.txt v(vctrl)",
            ".endc",
        ]
        self.simulate("ripple", lines)
        waves = loopmeas.read_wrdata(self.folder / "ripple.txt", ["time", "v(vctrl)"])
        start = FIRST_EDGE_S + (RIPPLE_PERIODS - RIPPLE_WINDOW) * PERIOD_S - PERIOD_S / 2
        # The tank's swing reaches vctrl through the varactors at twice the oscillator frequency,
        # up to 35 mV peak to peak, so the ripple is averaged over one oscillator period first.
        average = PERIOD_S / N
        amplitude = pumpmeas.periodic_component(waves["time"], waves["v(vctrl)"], PERIOD_S, start, RIPPLE_WINDOW, average=average)
        second = pumpmeas.periodic_component(waves["time"], waves["v(vctrl)"], PERIOD_S, start, RIPPLE_WINDOW, harmonic=2, average=average)
        return amplitude, second, waves["v(vctrl)"][-1]

    def charge_nodesets(self):
        """Starting guesses for the charge run's operating point: the detector idle with every flop
        clear, the dummy follower settled, and the bias block's two resistor strings in twelve even
        steps from vdd."""
        vdd = self.vdd
        high = ["refn", "fbn", "upre", "ux", "uy", "dpre", "dx", "dy", "nboth", "gpre", "grst", "gy", "apre", "ay",
                "idle1", "idle", "keep1", "idle1d", "idled", "ua", "da"]
        low = ["ref_clock", "fb_clock", "uq", "dq", "rst", "rs1", "rs2", "gx", "gq", "ax", "aq", "keep", "ub", "db"]
        guesses = {f"xpfd.{net}": vdd for net in high} | {f"xpfd.{net}": 0 for net in low}
        guesses |= {"up": 0, "upb": vdd, "dn": 0, "dnb": vdd}
        guesses |= {"xcp.fold": 0.42, "xcp.foldn1": 0.21, "xcp.foldn2": 0.21, "xcp.tailn": 0.23,
                    "xcp.foldp1": vdd - 0.2, "xcp.foldp2": vdd - 0.2, "xcp.tailp": vdd - 0.1}
        rb = [f"rb{step}" for step in range(1, 6)] + ["rbx"]
        divider = ["dtop", *[f"d{step}" for step in range(1, 6)], "vref", *[f"d{step}" for step in range(7, 12)], "dbot"]
        guesses |= {f"xbias.{net}": vdd * (11 - step) / 12 for step, net in enumerate(rb)}
        guesses |= {f"xbias.{net}": vdd * (12 - step) / 12 for step, net in enumerate(divider)}
        entries = [f"v({net})={volts:.4g}" for net, volts in guesses.items()]
        return [".nodeset " + " ".join(entries[start:start + 8]) for start in range(0, len(entries), 8)]

    # net charge a cycle at two feedback delays, in one run so that both see the same mismatch
    def charges(self, vctrl):
        first, second = OFFSETS_S
        switch = SETTLE_CYCLES + CHARGE_CYCLES
        cycles = switch + 1 + CHARGE_CYCLES
        stop = FIRST_EDGE_S + (cycles + 0.5) * PERIOD_S
        lines = self.preamble("pump charge at two feedback delays") + [
            f"Vdd vdd 0 {self.vdd}", f"Von on 0 {self.vdd}", "Voff off 0 0",
            *self.clock_pair([(first, 0, switch), (second, switch, cycles - switch + 1)]),
            *self.detector_and_pump("pump_out"),
            # The comparators, the divider control and the varactors are left out. They would hang
            # on vctrl beyond the meter and carry none of the pump's net charge.
            "Vmeter pump_out vctrl 0",
            *[f"Rspare_{port} {port} vdd {SPARE_OHMS[port]}" for port in ("ib_ota", "ib_dac", "ib_c2c")],
            # From the bias loops' guesses alone the operating point needed gmin or source stepping at
            # every draw and lost one to a singular matrix. With these guesses and node damping it
            # converges directly (doc/notes/pump-charge-operating-point.md).
            *self.charge_nodesets(),
            f".ic v(vctrl)={vctrl} v(xlpf.n1)={vctrl}",
            ".options method=trap nodedamping",
            ".control",
            "save i(Vmeter)",
            f"tran 2p {stop} 0 10p",
            "set wr_singlescale", "set wr_vecnames",
            "wrdata charge.txt i(Vmeter)",
            ".endc",
        ]
        self.simulate("charge", lines)
        waves = loopmeas.read_wrdata(self.folder / "charge.txt", ["time", "i(vmeter)"])
        measured = []
        for offset, cycle in ((first, SETTLE_CYCLES), (second, switch + 1)):
            start = FIRST_EDGE_S + (cycle - 0.5) * PERIOD_S
            measured.append(pumpmeas.charge_per_cycle(waves["time"], waves["i(vmeter)"], start, PERIOD_S, CHARGE_CYCLES))
            print(f"feedback delay {offset * 1e12:+.0f} ps: {measured[-1] * 1e15:+.3f} fC a cycle")
        return measured

    # Both filter nodes start at 3/8 vdd with the pump disabled, as after a band step, and the force is
    # held for CENTRE_WAIT clk_half cycles. rest_farads stands in for the oscillator, the window
    # comparators and the divider control on vctrl.
    def force_wave(self, rest_farads):
        start = FORCE_FROM * self.vdd
        high = FORCE_HOLD_S - EDGE_S
        stop = FORCE_START_S + FORCE_HOLD_S + FORCE_READ_S + 5e-9
        lines = self.preamble("force after a band step") + [
            f"Vdd vdd 0 {self.vdd}", f"Von on 0 {self.vdd}", "Voff off 0 0",
            f"Vforce force 0 PULSE(0 {self.vdd} {FORCE_START_S} {EDGE_S} {EDGE_S} {high} 1)",
            "Vref ref 0 0", "Vfb fb 0 0",
            *self.detector_and_pump("vctrl", enable="off", force="force"),
            f"Crest vctrl 0 {rest_farads:.6g}",
            *[f"Rspare_{port} {port} vdd {SPARE_OHMS[port]}" for port in ("ib_ota", "ib_dac", "ib_c2c")],
            f".ic v(vctrl)={start} v(xlpf.n1)={start}",
            f".options method=trap reltol={FORCE_RELTOL}",
            ".control",
            "save v(force) v(vctrl) v(xlpf.n1)",
            f"tran {FORCE_GRID_S} {stop} 0 {FORCE_STEP_S}",
            "linearize v(force) v(vctrl) v(xlpf.n1)",
            "set wr_singlescale", "set wr_vecnames",
            "wrdata force.txt v(force) v(vctrl) v(xlpf.n1)",
            ".endc",
        ]
        self.simulate("force", lines)
        return loopmeas.read_wrdata(self.folder / "force.txt", ["time", "v(force)", "v(vctrl)", "v(xlpf.n1)"])


def tuning(bench):
    """Band that the sequencer's search keeps for 32 times the reference at mid-rail, the control
    voltage that puts that band on frequency, and the gain there."""
    target = N * REFERENCE_HZ
    middle = bench.vdd / 2
    band, mid_rail = bench.band_search(target)

    # first guess from a point 0.1 V toward the target
    side = middle + (0.1 if mid_rail[band] < target else -0.1)
    slope = (bench.oscillator_hz(band, side) - mid_rail[band]) / (side - middle)
    if slope <= 0:
        raise RuntimeError(f"the oscillator gain at band {band} is not positive")
    guess = middle + (target - mid_rail[band]) / slope

    # The varactors' curve bends by nearly a factor of 2 across the window at ss_hot, so the gain
    # is taken from two points 50 mV apart around the guess.
    low, high = guess - 0.025, guess + 0.025
    low_hz, high_hz = bench.oscillator_hz(band, low), bench.oscillator_hz(band, high)
    gain = (high_hz - low_hz) / (high - low)
    if gain <= 0:
        raise RuntimeError(f"the oscillator gain at band {band} is not positive")
    vctrl = guess + (target - (low_hz + high_hz) / 2) / gain
    for volts, hertz in ((middle, mid_rail[band]), (low, low_hz), (high, high_hz)):
        print(f"band {band} at {volts:.3f} V: {hertz / 1e9:.4f} GHz")
    if not bench.vdd / 4 <= vctrl <= 3 * bench.vdd / 4:
        raise RuntimeError(f"band {band} reaches {target / 1e9:.4f} GHz only at {vctrl:.3f} V, outside the control window")
    return band, vctrl, gain


def nominal(bench):
    band, vctrl, gain = tuning(bench)
    print(f"oscillator: band {band}, on frequency at {vctrl:.4f} V")
    load = bench.vctrl_load_farads(band, IBIAS_MID, vctrl)
    amplitude, second, final = bench.ripple(band, vctrl)
    print(f"ripple at twice the reference {second * 1e6:.2f} uV, vctrl at the end {final:.4f} V")
    print(f"kvco_mhz_per_v = {gain / 1e6:.1f}")
    print(f"vctrl_v = {vctrl:.4f}")
    print(f"vctrl_load_pf = {load * 1e12:.4f}")
    print(f"ripple_uv = {amplitude * 1e6:.3f}")
    print(f"spur_dbc = {pumpmeas.spur_dbc(gain, amplitude, REFERENCE_HZ):.2f}")
    force_settling(bench, band, vctrl, load)


def force_settling(bench, band, vctrl, load):
    legs = bench.force_legs()
    print(f"force legs: the pump's holds {legs['vctrl_v']:.4f} V through {legs['vctrl_ohm']:.0f} ohm, the filter's "
          f"{legs['c1_v']:.4f} V through {legs['c1_ohm']:.0f} ohm, together {legs['held_v']:.4f} V")
    print(f"force_ohm = {legs['vctrl_ohm']:.1f}")
    print(f"force_c1_ohm = {legs['c1_ohm']:.1f}")
    pump = bench.vctrl_load_farads(band, IBIAS_MID, vctrl, pump_only=True)
    waves = bench.force_wave(load - pump)
    release = pumpmeas.force_release(waves["time"], waves["v(force)"], bench.vdd / 2)
    at_release = {net: float(np.interp(release, waves["time"], waves[net])) for net in ("v(vctrl)", "v(xlpf.n1)")}
    print(f"at the release vctrl {at_release['v(vctrl)']:.4f} V and C1 {at_release['v(xlpf.n1)']:.4f} V")
    settle = pumpmeas.force_settle(waves["time"], waves["v(vctrl)"], waves["v(force)"], bench.vdd / 2,
                                   legs["held_v"], FORCE_READ_S)
    print(f"force_settle_mv = {settle * 1e3:.3f}")

    # the same case in the model, with this corner's legs, filter and load
    resistance, c1, c2 = modelbench.filter_elements(bench.filter_admittance([10e3, 4e6, 40e6]))
    params = modelbench.read_params(TYPICAL_PARAMS)
    params.update(corner=os.environ["SIGNOFF_CORNER"], vdd_v=bench.vdd, temp_c=float(os.environ["SIGNOFF_TEMP"]),
                  lpf_r_ohm=resistance, lpf_c1_f=c1, lpf_c2_f=c2, vctrl_load_f=load)
    params.update(modelbench.force_parameters(legs))
    path = bench.folder / "force_params.txt"
    modelbench.write_params(path, params, "force case of benches/pump.py: filter, load and force legs of this "
                                          "corner, the rest from model/params/typical.txt and unused")
    model = runner.force_settle(path, bench.folder / "model", FORCE_FROM * bench.vdd, FORCE_HOLD_S, FORCE_READ_S,
                                REFERENCE_HZ)
    print(f"model at the release vctrl {model['release_vctrl_v']:.4f} V and C1 {model['release_node1_v']:.4f} V")
    print(f"force_settle_model_mv = {abs(model['vctrl_v'] - legs['held_v']) * 1e3:.3f}")


def mismatch(bench):
    # Samples hold vctrl at mid-rail, where the band search puts it, because the lock voltage takes
    # a minute of oscillator runs to find. At tt the nominal run locks 70 mV below it.
    charges = bench.charges(bench.vdd / 2)
    offset = pumpmeas.zero_charge_offset(OFFSETS_S, charges)
    print(f"zero net charge with the feedback {abs(offset) * 1e12:.2f} ps {'behind' if offset > 0 else 'ahead of'} the reference")
    print(f"static_phase_ps = {abs(offset) * 1e12:.3f}")
    # signed, so that the samples' mean shows the systematic part and their sigma the spread
    print(f"static_phase_offset_ps = {offset * 1e12:.3f}")


def main():
    bench = PumpBench([])
    try:
        if os.environ.get("SIGNOFF_SEED"):
            mismatch(bench)
        else:
            nominal(bench)
    except (RuntimeError, loopmeas.MeasurementError, modelbench.ParamsError) as error:
        print(f"pump bench: {error}", file=sys.stderr)
        return 1
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_minutes = {(used.ru_utime + used.ru_stime) / 60:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
