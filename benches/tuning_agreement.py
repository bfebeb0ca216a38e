#!/usr/bin/env python3
"""Tuning points of the oscillator, model and loop benches side by side, in mV of vctrl."""

import argparse
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import vco_tuning  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import band_search  # noqa: E402
import modelbench  # noqa: E402

MATCH_V = 1e-4
LOOP_POINT = re.compile(r"^settled chain at (?:the preset: vctrl )?(\d+\.\d+) V[:,] oscillator (\d+\.\d+) GHz", re.M)
LOOP_BAND = re.compile(r"^preset: band (\d+),", re.M)


class AgreementError(ValueError):
    pass


def loop_points(text):
    """The loop bench's band and its settled chain runs, as (vctrl, hertz)."""
    bands = LOOP_BAND.findall(text)
    points = [(float(volts), float(hertz) * 1e9) for volts, hertz in LOOP_POINT.findall(text)]
    if len(bands) != 1 or not points:
        raise AgreementError("the loop log has no preset band or no settled chain run")
    return int(bands[0]), points


def model_hz(params, band, vctrl):
    return float(np.interp(vctrl, params["vco_vctrl_v"], params[f"vco_band{band}_hz"]))


def in_mv(params, band, vctrl, difference_hz):
    return 1e3 * difference_hz / band_search.gain_at(params, band, vctrl)


def compare(table, params, loop_band, loop_runs):
    """Rows of (source, band, vctrl, oscillator bench, model, loop, difference in mV). The oscillator and
    model benches share the control window's ends in the bands that the model measured whole, and the
    loop's settled runs are read against the model's table law at their own vctrl."""
    rows = []
    ends = params["vco_vctrl_v"][0], params["vco_vctrl_v"][-1]
    whole = params.get("whole_bands", range(band_search.BANDS))
    for band, vctrl, hertz in table:
        if band in whole and min(abs(vctrl - end) for end in ends) < MATCH_V:
            model = model_hz(params, band, vctrl)
            rows.append(("oscillator", band, vctrl, hertz, model, None, in_mv(params, band, vctrl, model - hertz)))
    if not rows:
        raise AgreementError("the oscillator table has no point at the ends of the model's grid")
    for vctrl, hertz in loop_runs:
        model = model_hz(params, loop_band, vctrl)
        rows.append(("loop", loop_band, vctrl, None, model, hertz, in_mv(params, loop_band, vctrl, model - hertz)))
    return rows


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", type=Path, help="a signoff spec folder holding vco, model and loop at one corner")
    parser.add_argument("--corner", default="tt")
    arguments = parser.parse_args()
    corner = arguments.corner
    table = vco_tuning.read_table(arguments.folder / "vco" / corner / "tuning.txt")
    params = modelbench.read_params(arguments.folder / "model" / corner / "params.txt")
    band, runs = loop_points((arguments.folder / "loop" / corner / "command.log").read_text())
    rows = compare([(band, vctrl, hertz) for band, points in sorted(table.items()) for vctrl, hertz, _ in points],
                   params, band, runs)

    def ghz(value):
        return "" if value is None else f"{value / 1e9:.5f}"

    print(f"{'bench':<11}{'band':>5}{'vctrl V':>9}{'osc GHz':>10}{'model GHz':>11}{'loop GHz':>10}{'model - bench mV':>18}")
    for source, band, vctrl, oscillator, model, loop, difference in rows:
        print(f"{source:<11}{band:>5}{vctrl:>9.4f}{ghz(oscillator):>10}{ghz(model):>11}{ghz(loop):>10}{difference:>18.1f}")
    for source in ("oscillator", "loop"):
        worst = max((row for row in rows if row[0] == source), key=lambda row: abs(row[6]))
        print(f"worst_{source}_mv = {worst[6]:.2f}")


if __name__ == "__main__":
    main()
