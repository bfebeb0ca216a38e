import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import outputmeas  # noqa: E402
from loopmeas import MeasurementError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
VDD = 1.2
PERIOD = 1 / 1.59e9


def levels(points, stop, step=1e-12, edge=20e-12):
    """A waveform through (time, volts) corners, each level change a ramp of one edge time."""
    time = np.arange(0, stop, step)
    corners_t, corners_v = [0.0], [points[0][1]]
    for when, volts in points[1:]:
        corners_t += [when - edge / 2, when + edge / 2]
        corners_v += [corners_v[-1], volts]
    corners_t.append(stop)
    corners_v.append(corners_v[-1])
    return time, np.interp(time, corners_t, corners_v)


def clock(period, stop, delay=0.0, high=None):
    high = period / 2 if high is None else high
    points = [(0, 0.0)]
    start = delay
    while start + period < stop:
        points += [(start, VDD), (start + high, 0.0)]
        start += period
    return levels(points, stop)


def test_square_at_the_output_rate_is_half_a_period():
    time, volts = clock(PERIOD, 10e-9, delay=0.3e-9)
    width, _, runts = outputmeas.shortest_pulse(time, volts, VDD)
    assert runts == 0
    assert width == pytest.approx(PERIOD / 2, abs=1e-12)
    assert 100 * width * outputmeas.CLOCK_HZ == pytest.approx(50, abs=0.2)


def test_one_short_high_pulse_is_found_where_it_ends():
    points = [(0, 0.0), (1e-9, VDD), (1.3e-9, 0.0), (2e-9, VDD), (2.2e-9, 0.0), (3e-9, VDD), (3.4e-9, 0.0)]
    time, volts = levels(points, 5e-9)
    width, at, _ = outputmeas.shortest_pulse(time, volts, VDD)
    assert width == pytest.approx(200e-12, abs=1e-12)
    assert at == pytest.approx(2.2e-9, abs=1e-12)


@pytest.mark.parametrize("order", ["high first", "low first"])
def test_short_high_and_low_pulses_in_either_order(order):
    # a 230 ps high pulse and a 260 ps low gap, in either order
    if order == "high first":
        points = [(0, 0.0), (1e-9, VDD), (1.23e-9, 0.0), (2e-9, VDD), (3e-9, 0.0), (3.26e-9, VDD), (4e-9, 0.0)]
    else:
        points = [(0, 0.0), (1e-9, VDD), (2e-9, 0.0), (2.26e-9, VDD), (3e-9, 0.0), (3.23e-9, VDD), (4e-9, 0.0)]
    time, volts = levels(points, 5e-9)
    width, _, _ = outputmeas.shortest_pulse(time, volts, VDD)
    assert width == pytest.approx(230e-12, abs=1e-12)


@pytest.mark.parametrize("short_on", ["v(out_p)", "v(out_n)"])
def test_the_worse_output_is_picked_whichever_it_is(short_on):
    time, normal = clock(PERIOD, 10e-9, delay=0.3e-9)
    _, short = clock(PERIOD, 10e-9, delay=0.3e-9, high=0.27e-9)
    waves = {"time": time, "v(out_p)": normal, "v(out_n)": VDD - normal}
    waves[short_on] = short
    width, _, name, _ = outputmeas.min_pulse(waves, VDD)
    assert name == short_on
    assert width == pytest.approx(0.27e-9, abs=1e-12)


def test_a_runt_counts_as_zero_width():
    # leaves the low rail, crosses vdd/2 and falls back short of 0.9 vdd
    points = [(0, 0.0), (1e-9, VDD), (1.5e-9, 0.0), (2e-9, 0.7 * VDD), (2.4e-9, 0.0), (3e-9, VDD), (3.5e-9, 0.0)]
    time, volts = levels(points, 5e-9)
    width, at, runts = outputmeas.shortest_pulse(time, volts, VDD)
    assert runts == 1
    assert width == 0
    assert 2.4e-9 < at < 2.5e-9


def test_a_dip_from_the_high_rail_is_a_runt_without_a_crossing():
    points = [(0, 0.0), (1e-9, VDD), (1.5e-9, 0.8 * VDD), (1.7e-9, VDD), (3e-9, 0.0), (4e-9, VDD), (4.5e-9, 0.0)]
    time, volts = levels(points, 6e-9)
    assert outputmeas.runts(time, volts, VDD) == [pytest.approx(1.7e-9 + 2e-12, abs=10e-12)]
    assert outputmeas.shortest_pulse(time, volts, VDD)[0] == 0


def test_a_small_wiggle_is_no_runt():
    points = [(0, 0.0), (1e-9, VDD), (1.5e-9, 0.95 * VDD), (1.7e-9, VDD), (3e-9, 0.0), (3.5e-9, 0.05 * VDD), (3.7e-9, 0.0), (4.5e-9, VDD), (5e-9, 0.0)]
    time, volts = levels(points, 6e-9)
    assert outputmeas.runts(time, volts, VDD) == []
    assert outputmeas.shortest_pulse(time, volts, VDD)[0] == pytest.approx(0.5e-9, abs=1e-12)


def test_no_whole_pulse_fails():
    time, volts = levels([(0, 0.0), (1e-9, VDD)], 3e-9)
    with pytest.raises(MeasurementError):
        outputmeas.shortest_pulse(time, volts, VDD)


def test_mode_changes_name_both_selects():
    stop = 20e-9
    time, sel_pll = levels([(0, 0.0), (2e-9, VDD), (6e-9, 0.0), (14e-9, VDD)], stop)
    _, sel_ref = levels([(0, 0.0), (6e-9, VDD), (10e-9, 0.0)], stop)
    changes = outputmeas.mode_changes(time, sel_pll, sel_ref, VDD)
    assert [(before, after) for _, before, after in changes] == [("00", "01"), ("01", "10"), ("10", "00"), ("00", "01")]
    assert changes[1][0] == pytest.approx(6e-9, abs=1e-12)


def test_phase_is_taken_from_rising_edges():
    time, volts = clock(PERIOD, 10e-9, delay=1e-9)
    edges = outputmeas.rising_edges(time, volts, VDD / 2)
    event = [edges[3] + 100e-12]
    assert outputmeas.phase_bins(event, edges, PERIOD) == [1]
    inverted = outputmeas.rising_edges(time, VDD - volts, VDD / 2)
    assert outputmeas.phase_bins(event, inverted, PERIOD) == [5]


def test_coverage_counts_phase_bins_of_each_transition():
    clock_edges = np.arange(200) * PERIOD
    reference_edges = np.arange(30) * 5.128e-9
    changes = []
    for index in range(8):
        # the first time at the middle of clk4 bin index whose reference phase is in bin 3 index
        for edge in clock_edges[10:]:
            when = edge + (index + 0.5) / 8 * PERIOD
            if int((when % 5.128e-9) / 5.128e-9 * 8) == 3 * index % 8:
                changes.append((when, "00", "01"))
                break
    table = outputmeas.coverage(changes, clock_edges, reference_edges)
    assert len(table["00", "01"][0]) == 8
    assert len(table["00", "01"][1]) == 8
    assert table["01", "10"] == (set(), set())
    with pytest.raises(MeasurementError):
        outputmeas.coverage([(10e-9, "01", "11")], clock_edges, reference_edges)


def test_the_bench_fails_without_its_waveforms(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    assert outputmeas.main() == 1
    (tmp_path / "output.txt").write_text((CASES / "output_garbled.txt").read_text())
    assert outputmeas.main() == 1
    (tmp_path / "output.txt").write_text((CASES / "output_no_out_n.txt").read_text())
    assert outputmeas.main() == 1


def test_the_bench_fails_when_a_phase_is_missing(tmp_path, monkeypatch, capsys):
    # one round of mode changes only, so every transition has a single phase
    stop = 60e-9
    time, sel_pll = levels([(0, 0.0), (2e-9, VDD), (4e-9, 0.0), (12e-9, VDD), (20e-9, 0.0)], stop)
    _, sel_ref = levels([(0, 0.0), (4e-9, VDD), (12e-9, 0.0), (24e-9, VDD), (32e-9, 0.0)], stop)
    _, clk = clock(PERIOD, stop, delay=0.2e-9)
    _, ref = clock(5.128e-9, stop, delay=0.2e-9)
    columns = [time, clk, VDD - clk, clk, ref, sel_pll, sel_ref, 0 * time, sel_pll, sel_ref]
    table = np.column_stack(columns)
    header = " ".join(outputmeas.COLUMNS)
    np.savetxt(tmp_path / "output.txt", table, header=header, comments="")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    assert outputmeas.main() == 1
    assert "clk4 phases 1 of 8" in capsys.readouterr().out
