"""The band that the logic's search and ACQUIRE leave for a reference, along the model's tuning table."""

import numpy as np

N = 32
BANDS = 16
SEARCH_BITS = 4
ACQUIRE_STEPS = 2


class BandError(ValueError):
    pass


def _curve(params, band):
    volts = np.asarray(params["vco_vctrl_v"], float)
    hertz = np.asarray(params[f"vco_band{band}_hz"], float)
    if volts.size < 2 or hertz.shape != volts.shape:
        raise BandError(f"vco_band{band}_hz does not match vco_vctrl_v")
    if np.any(np.diff(volts) <= 0) or np.any(np.diff(hertz) <= 0):
        raise BandError(f"band {band}: tuning table not rising")
    return volts, hertz


def segment(volts, vctrl):
    """Index of the table segment that holds vctrl, the end segments extended outward."""
    return int(np.clip(np.searchsorted(volts, vctrl) - 1, 0, volts.size - 2))


def gain_at(params, band, vctrl):
    """Slope of the band's table segment at vctrl."""
    volts, hertz = _curve(params, band)
    index = segment(volts, vctrl)
    return float((hertz[index + 1] - hertz[index]) / (volts[index + 1] - volts[index]))


def lock_vctrl(params, band, target_hz):
    """vctrl at which the band reaches target_hz, linear between table points and extended along the end
    segments, so that a lock point outside the table is placed too."""
    volts, hertz = _curve(params, band)
    index = int(np.clip(np.searchsorted(hertz, target_hz) - 1, 0, volts.size - 2))
    slope = (hertz[index + 1] - hertz[index]) / (volts[index + 1] - volts[index])
    return float(volts[index] + (target_hz - hertz[index]) / slope)


def search(params, reference_hz):
    """The four-bit search from 4'b1000 with vctrl at the force level. A band whose count reaches the
    reference's is fast and keeps its bit, so the search ends in the slowest band that is still fast."""
    target = N * reference_hz
    code = 0
    for bit in reversed(range(SEARCH_BITS)):
        trial = code | 1 << bit
        volts, hertz = _curve(params, trial)
        if np.interp(params["force_v"], volts, hertz) >= target:
            code = trial
    return code


def acquire(params, reference_hz):
    """Band, lock vctrl and band steps after ACQUIRE, or None where ACQUIRE fails. Above the high trip the
    band is too slow and steps down, below the low trip it steps up, at most twice."""
    band = search(params, reference_hz)
    for steps in range(ACQUIRE_STEPS + 1):
        vctrl = lock_vctrl(params, band, N * reference_hz)
        high, low = vctrl > params["vwin_hi_v"], vctrl < params["vwin_lo_v"]
        if not high and not low:
            return {"band": band, "vctrl": vctrl, "steps": steps}
        if steps == ACQUIRE_STEPS or (high and band == 0) or (low and band == BANDS - 1):
            return None
        band += -1 if high else 1
    return None


def lock_points(params, references_hz, points=61):
    """Every (band, vctrl, reference) between the trips at which a reference in the given range locks, on
    a grid of the window. ACQUIRE accepts any lock between the trips, and a drift after lock can carry it
    anywhere there, so these are all the points that the loop's dynamics must hold at."""
    lowest, highest = N * min(references_hz), N * max(references_hz)
    window = np.linspace(params["vwin_lo_v"], params["vwin_hi_v"], points)
    found = []
    for band in range(BANDS):
        volts, hertz = _curve(params, band)
        for vctrl in window:
            frequency = float(np.interp(vctrl, volts, hertz))
            if lowest <= frequency <= highest:
                found.append((band, float(vctrl), frequency / N))
    if not found:
        raise BandError("no reference in the range locks between the trips")
    return found
