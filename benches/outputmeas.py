#!/usr/bin/env python3
"""Output pulse widths, runts and mode-change coverage from the output bench's wrdata file."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from loopmeas import MeasurementError, read_wrdata, rising_edges  # noqa: E402

CLOCK_HZ = 1.59e9
REFERENCE_HZ = 195e6
PHASES = 8
TRANSITIONS = [("00", "01"), ("01", "00"), ("00", "10"), ("10", "00"), ("01", "10"), ("10", "01")]
COLUMNS = ["time", "v(out_p)", "v(out_n)", "v(clk_free)", "v(ref_free)", "v(sel_pll)", "v(sel_ref)",
           "v(ref_loss)", "v(pll_on)", "v(ref_on)"]


def crossings(time, volts, level):
    """Times at which the waveform crosses level in either direction, linearly interpolated, and
    +1 for a rising crossing or -1 for a falling one."""
    time, volts = np.asarray(time, float), np.asarray(volts, float)
    if time.shape != volts.shape or time.size < 2:
        raise MeasurementError("a waveform needs matching time and voltage with two points at least")
    above = volts >= level
    index = np.nonzero(above[:-1] != above[1:])[0]
    start, end = volts[index], volts[index + 1]
    times = time[index] + (level - start) / (end - start) * (time[index + 1] - time[index])
    return times, np.where(above[index + 1], 1, -1)


def runts(time, volts, vdd):
    """Times at which a swing that left a rail by a tenth of vdd came back to it without reaching
    the other rail."""
    level = np.asarray(volts, float) / vdd
    found = []
    rail = None
    left = False
    for when, value in zip(time, level):
        if rail is None:
            rail = "low" if value < 0.1 else "high" if value > 0.9 else None
            continue
        if rail == "low":
            if value > 0.9:
                rail, left = "high", False
            elif value > 0.1:
                left = True
            elif left:
                found.append(when)
                left = False
        else:
            if value < 0.1:
                rail, left = "low", False
            elif value < 0.9:
                left = True
            elif left:
                found.append(when)
                left = False
    return found


def shortest_pulse(time, volts, vdd):
    """Shortest high or low time between two crossings of vdd/2, with the time at which it ends.
    The stretches before the first and after the last crossing are not pulses. A runt counts as
    a pulse of zero width."""
    times, _ = crossings(time, volts, vdd / 2)
    if times.size < 2:
        raise MeasurementError("the output crosses vdd/2 fewer than twice, so it has no whole pulse")
    widths = np.diff(times)
    shortest = int(np.argmin(widths))
    width, at = float(widths[shortest]), float(times[shortest + 1])
    found = runts(time, volts, vdd)
    if found:
        return 0.0, float(found[0]), len(found)
    return width, at, 0


def min_pulse(waves, vdd):
    """Shortest pulse of out_p and out_n: (width in seconds, where it ends, output, runts)."""
    results = []
    for name in ("v(out_p)", "v(out_n)"):
        width, at, count = shortest_pulse(waves["time"], waves[name], vdd)
        results.append((width, at, name, count))
    width, at, name, _ = min(results, key=lambda result: result[0])
    return width, at, name, sum(result[3] for result in results)


def mode_changes(time, sel_pll, sel_ref, vdd, together=200e-12):
    """Mode changes as (time, before, after), each mode written sel_ref then sel_pll ("10" is
    bypass). Select edges closer than together count as one change."""
    time = np.asarray(time, float)
    edges = np.sort(np.concatenate([crossings(time, sel_pll, vdd / 2)[0], crossings(time, sel_ref, vdd / 2)[0]]))
    if edges.size == 0:
        return []
    groups = [[edges[0]]]
    for edge in edges[1:]:
        if edge - groups[-1][-1] < together:
            groups[-1].append(edge)
        else:
            groups.append([edge])

    def mode(at):
        index = int(np.clip(np.searchsorted(time, at), 0, time.size - 1))
        return f"{int(sel_ref[index] > vdd / 2)}{int(sel_pll[index] > vdd / 2)}"

    changes = []
    for group in groups:
        before, after = mode(group[0] - together / 2), mode(group[-1] + together / 2)
        if before != after:
            changes.append((float(group[0]), before, after))
    return changes


def phase_bins(times, clock_edges, period, bins=PHASES):
    """The bin of each time's phase after the last rising clock edge before it."""
    clock_edges = np.asarray(clock_edges, float)
    result = []
    for when in times:
        index = np.searchsorted(clock_edges, when) - 1
        if index < 0:
            raise MeasurementError(f"no clock edge before {when * 1e9:.3f} ns")
        phase = (when - clock_edges[index]) / period
        if phase > 1.05:
            raise MeasurementError(f"the clock is stopped at {when * 1e9:.3f} ns")
        result.append(min(int(phase * bins), bins - 1))
    return result


def coverage(changes, clock_edges, reference_edges):
    """For each transition, the sets of clk4 and reference phase bins at which it was made."""
    table = {transition: (set(), set()) for transition in TRANSITIONS}
    for when, before, after in changes:
        if (before, after) not in table:
            raise MeasurementError(f"unexpected mode change {before} to {after} at {when * 1e9:.3f} ns")
        table[before, after][0].update(phase_bins([when], clock_edges, 1 / CLOCK_HZ))
        table[before, after][1].update(phase_bins([when], reference_edges, 1 / REFERENCE_HZ))
    return table


def unsettled(changes, waves, vdd):
    """Mode changes after which pll_on and ref_on had not reached the new mode by the next change
    (or the end of the run). ref_on stays low while ref_loss is high."""
    time = waves["time"]
    late = []
    for index, (when, _, after) in enumerate(changes):
        check = changes[index + 1][0] - 20e-12 if index + 1 < len(changes) else time[-1]
        sample = int(np.clip(np.searchsorted(time, check), 0, time.size - 1))
        loss = waves["v(ref_loss)"][sample] > vdd / 2
        expected = (after == "01", after == "10" and not loss)
        seen = (waves["v(pll_on)"][sample] > vdd / 2, waves["v(ref_on)"][sample] > vdd / 2)
        if seen != expected:
            late.append((when, after))
    return late


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        print(f"output bench: no run folder or supply ({error})", file=sys.stderr)
        return 1
    try:
        waves = read_wrdata(folder / "output.txt", COLUMNS)
        changes = mode_changes(waves["time"], waves["v(sel_pll)"], waves["v(sel_ref)"], vdd)
        table = coverage(changes, rising_edges(waves["time"], waves["v(clk_free)"], vdd / 2),
                         rising_edges(waves["time"], waves["v(ref_free)"], vdd / 2))
        width, at, name, count = min_pulse(waves, vdd)
    except MeasurementError as error:
        print(f"output bench: {error}", file=sys.stderr)
        return 1

    failed = False
    for (before, after), (clock, reference) in table.items():
        print(f"mode change {before} to {after}: clk4 phases {len(clock)} of {PHASES}, reference phases {len(reference)} of {PHASES}")
        failed |= len(clock) < PHASES or len(reference) < PHASES
    for when, after in unsettled(changes, waves, vdd):
        print(f"the change to {after} at {when * 1e9:.3f} ns had not reached the gate's returned selects by the next change")
        failed = True
    if failed:
        print("output bench: the run does not cover every mode change at every phase", file=sys.stderr)
        return 1

    print(f"shortest pulse on {name[2:-1]}")
    print(f"min_pulse_ps = {width * 1e12:.1f}")
    print(f"min_pulse_at_ns = {at * 1e9:.3f}")
    print(f"out_runts = {count}")
    print(f"mode_changes = {len(changes)}")
    print(f"min_pulse_pct = {100 * width * CLOCK_HZ:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
