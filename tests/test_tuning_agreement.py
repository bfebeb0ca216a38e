import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import tuning_agreement  # noqa: E402

LOG = """preset: band 7, ibias code 16, vctrl 0.6049 V
settled chain at the preset: vctrl 0.6045 V, oscillator 6.22369 GHz, tank common mode 0.5719 V
settled chain at 0.6354 V: oscillator 6.24262 GHz, 40.0 fC pushed onto vctrl in the first 4 ns
"""


def params():
    # 400 MHz/V below mid-rail, 200 MHz/V above it
    table = {"vco_vctrl_v": [0.3, 0.6, 0.9]}
    for band in range(16):
        table[f"vco_band{band}_hz"] = [6.0e9 - 0.05e9 * band, 6.12e9 - 0.05e9 * band, 6.18e9 - 0.05e9 * band]
    return table


def test_loop_log_points():
    band, points = tuning_agreement.loop_points(LOG)
    assert band == 7
    assert points == [(0.6045, 6.22369e9), (0.6354, 6.24262e9)]


@pytest.mark.parametrize("text", ["", "preset: band 7, ibias code 16\n", LOG.replace("settled", "unsettled")])
def test_loop_log_without_its_lines_fails(text):
    with pytest.raises(tuning_agreement.AgreementError):
        tuning_agreement.loop_points(text)


def test_differences_in_millivolts_with_their_sign():
    table = [(2, 0.3, 5.896e9), (2, 0.6, 5.0e9), (2, 0.9, 6.084e9)]
    rows = tuning_agreement.compare(table, params(), 2, [(0.45, 5.964e9), (0.75, 6.052e9)])
    by_point = {(row[0], row[2]): row[6] for row in rows}
    # mid-rail is not an end of the grid, so it is not compared
    assert set(by_point) == {("oscillator", 0.3), ("oscillator", 0.9), ("loop", 0.45), ("loop", 0.75)}
    # the model runs 4 MHz above the bench at 0.3 V (10 mV at 400 MHz/V) and 4 MHz below at 0.9 V (-20 mV)
    assert by_point[("oscillator", 0.3)] == pytest.approx(10.0)
    assert by_point[("oscillator", 0.9)] == pytest.approx(-20.0)
    assert by_point[("loop", 0.45)] == pytest.approx(-10.0)
    assert by_point[("loop", 0.75)] == pytest.approx(-10.0)


def test_no_shared_point_fails():
    with pytest.raises(tuning_agreement.AgreementError):
        tuning_agreement.compare([(2, 0.45, 5.95e9)], params(), 2, [])


def test_bands_carried_by_the_model_are_not_compared():
    table = [(2, 0.3, 5.896e9), (3, 0.3, 5.846e9)]
    rows = tuning_agreement.compare(table, dict(params(), whole_bands=[3]), 3, [])
    assert [row[1] for row in rows] == [3]
