from typing import NamedTuple

import numpy as np

from .waveform import crossings
from .wrdata import MeasureError

STRAIGHT = (0.3, 0.7)  # share of the triangle taken as the straight part of a ramp
MINIMUM_POINTS = 5


class RampLoss(NamedTuple):
    charge_pct: float  # worst jump of a charging ramp, share of the triangle
    discharge_pct: float
    triangle: float  # V, peak to peak


def ramp_jump(time, tc, start, stop, low, high, rising):
    """Jump of one ramp at its start, from the straight part extrapolated back to start."""
    inside = (time >= start) & (time <= stop)
    lower = low + STRAIGHT[0] * (high - low)
    upper = low + STRAIGHT[1] * (high - low)
    straight = inside & (tc >= lower) & (tc <= upper)
    if np.count_nonzero(straight) < MINIMUM_POINTS:
        raise MeasureError(f"ramp from {start:.6g} s has fewer than {MINIMUM_POINTS} points in its straight part")

    slope, intercept = np.polyfit(time[straight], tc[straight], 1)
    if (slope > 0) != rising:
        kind = "charging" if rising else "discharging"
        raise MeasureError(f"{kind} ramp from {start:.6g} s runs the wrong way, check the FB polarity")

    extrapolated = slope * start + intercept
    actual = float(np.interp(start, time, tc))
    jump = extrapolated - actual if rising else actual - extrapolated
    return jump


def ramp_loss(time, tc, fb, vdd, ramps=4):
    """Share of the triangle on tc lost at the start of each ramp, worst of the last ramps.

    Charging starts where FB falls and discharging where FB rises.
    """
    time = np.asarray(time, dtype=float)
    tc = np.asarray(tc, dtype=float)
    fb = np.asarray(fb, dtype=float)
    if vdd <= 0:
        raise MeasureError(f"supply {vdd:.6g} V is not positive")

    falls = crossings(time, fb, vdd / 2, "falling")
    rises = crossings(time, fb, vdd / 2, "rising")
    edges = sorted([(when, True) for when in falls] + [(when, False) for when in rises])
    if len(edges) < 2 * ramps + 1:
        raise MeasureError(f"{len(edges)} FB edges, {2 * ramps + 1} needed")
    edges = edges[-(2 * ramps + 1):]

    window = (time >= edges[0][0]) & (time <= edges[-1][0])
    low, high = tc[window].min(), tc[window].max()
    triangle = high - low
    if triangle < 0.1 * vdd:
        raise MeasureError(f"tc swings only {triangle:.3g} V")

    jumps = {True: [], False: []}
    for (start, rising), (stop, _) in zip(edges[:-1], edges[1:]):
        jumps[rising].append(ramp_jump(time, tc, start, stop, low, high, rising))

    return RampLoss(
        charge_pct=100 * max(jumps[True]) / triangle,
        discharge_pct=100 * max(jumps[False]) / triangle,
        triangle=float(triangle),
    )
