from typing import NamedTuple

import numpy as np

from .wrdata import MeasureError

MINIMUM_SWING = 0.2  # share of VDD below which mid-supply crossings are not logic edges

# Settled records of the extracted core spread by at most 0.05 % over the periods that are
# measured, in every run of a whole sign-off, once the first period after power-down release is
# left out. Records cut 10 to 14 us after release at Vctl = 1.2 V, while the V-to-I loop of the
# first circuit still crept, spread by 1.7 to 5.4 %. The limit is the 0.2 % by which a deck
# change may move a figure, four times the settled spread.
SETTLED_SPREAD = 0.002  # share of the mean period


class Oscillation(NamedTuple):
    frequency: float  # Hz
    duty_pct: float
    swing_pct: float
    start: float  # first rising edge of the window, s
    stop: float  # last rising edge of the window, s
    last_period: float  # s
    mean_period: float  # s
    spread: float  # longest less shortest period of the window, share of the mean


def crossings(time, values, level, direction):
    """Linearly interpolated times where values pass level in one direction."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    high = values >= level
    if direction == "rising":
        index = np.flatnonzero(~high[:-1] & high[1:])
    elif direction == "falling":
        index = np.flatnonzero(high[:-1] & ~high[1:])
    else:
        raise ValueError(f"direction must be 'rising' or 'falling', not {direction!r}")

    before = values[index]
    after = values[index + 1]
    share = (level - before) / (after - before)
    return time[index] + share * (time[index + 1] - time[index])


def oscillation(time, out, vdd, periods=3, settled=SETTLED_SPREAD):
    """Frequency, duty cycle and swing over the last whole periods of OUT.

    The periods must agree within settled (a share of their mean), or OUT is still moving
    and the record is refused.
    """
    if vdd <= 0:
        raise MeasureError(f"supply {vdd:.6g} V is not positive")
    time = np.asarray(time, dtype=float)
    out = np.asarray(out, dtype=float)
    level = vdd / 2

    rises = crossings(time, out, level, "rising")
    if rises.size < periods + 1:
        raise MeasureError(f"{rises.size} rising OUT edges through VDD/2, {periods + 1} needed")
    rises = rises[-(periods + 1):]
    falls = crossings(time, out, level, "falling")
    start, stop = rises[0], rises[-1]

    window = (time >= start) & (time <= stop)
    swing = out[window].max() - out[window].min()
    if swing < MINIMUM_SWING * vdd:
        raise MeasureError(f"OUT swing {swing:.3g} V is too small to define edges")

    # high time per period
    duty = []
    for begin, end in zip(rises[:-1], rises[1:]):
        following = falls[np.searchsorted(falls, begin):]
        if following.size == 0 or following[0] >= end:
            raise MeasureError(f"no falling OUT edge between {begin:.6g} s and {end:.6g} s")
        duty.append((following[0] - begin) / (end - begin))

    lengths = np.diff(rises)
    mean = float(np.mean(lengths))
    spread = float(np.ptp(lengths)) / mean
    if spread > settled:
        raise MeasureError(
            f"the last {periods} periods spread over {100 * spread:.3g} % of their mean "
            f"(last {lengths[-1] * 1e9:.6g} ns, mean {mean * 1e9:.6g} ns), more than the "
            f"{100 * settled:g} % of a settled record"
        )

    return Oscillation(
        frequency=periods / (stop - start),
        duty_pct=100 * float(np.mean(duty)),
        swing_pct=100 * swing / vdd,
        start=start,
        stop=stop,
        last_period=float(lengths[-1]),
        mean_period=mean,
        spread=spread,
    )


def window_mean(time, values, start, stop):
    """Trapezoidal mean of values between start and stop."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"window {start:.6g} s to {stop:.6g} s lies outside the record")

    inside = (time > start) & (time < stop)
    edges = np.interp([start, stop], time, values)
    span = np.concatenate(([start], time[inside], [stop]))
    level = np.concatenate((edges[:1], values[inside], edges[1:]))
    area = np.sum(np.diff(span) * (level[1:] + level[:-1]) / 2)
    return float(area / (stop - start))


def average_current(time, out, current, vdd, periods=5):
    """Mean current over the last whole OUT periods."""
    window = oscillation(time, out, vdd, periods)
    return window_mean(time, current, window.start, window.stop)


def release_time(time, pd, vdd):
    """Time of the last power-down release (PD falling through VDD/2)."""
    falls = crossings(time, pd, vdd / 2, "falling")
    if falls.size == 0:
        raise MeasureError("PD never falls through VDD/2")
    release = falls[-1]
    if np.any(crossings(time, pd, vdd / 2, "rising") > release):
        raise MeasureError("PD is asserted again after its last release")
    return float(release)


def first_edge(time, out, pd, vdd):
    """Seconds from PD release to the first OUT rise through 90 % of VDD."""
    release = release_time(time, pd, vdd)
    edges = crossings(time, out, 0.9 * vdd, "rising")
    edges = edges[edges > release]
    if edges.size == 0:
        raise MeasureError("OUT never rises through 90 % of VDD after release")
    return float(edges[0] - release)


def settling(time, out, vdd, release, delay=5e-6, final_periods=5):
    """Worst frequency error in percent of the final frequency, and that frequency.

    Every whole period that starts at or after release + delay is checked.
    """
    final = oscillation(time, out, vdd, final_periods)
    if final.start < release:
        raise MeasureError(f"fewer than {final_periods} whole OUT periods after release")

    rises = crossings(time, out, vdd / 2, "rising")
    rises = rises[rises >= release]
    starts = rises[:-1]
    frequency = 1 / np.diff(rises)
    checked = frequency[starts >= release + delay]
    if checked.size == 0:
        raise MeasureError(f"no whole OUT period starts {delay * 1e6:g} us after release")

    error = 100 * np.max(np.abs(checked - final.frequency)) / final.frequency
    return float(error), final.frequency
