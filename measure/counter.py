from typing import NamedTuple

import numpy as np

from .waveform import crossings
from .wrdata import MeasureError

LOGIC_LEVEL = 0.5  # the d_cosim outputs are bridged to 0 and 1 V
COUNT_BITS = 14


class CounterResult(NamedTuple):
    count: int
    done: bool
    passed: bool
    done_time: float  # s, first rise of DONE
    window_start: float  # s
    window_stop: float  # s
    edges: int  # rising OUT edges inside the window


def final_bits(bits):
    """Integer from bit records given highest bit first, read at the end of the run."""
    value = 0
    for record in bits:
        record = np.asarray(record, dtype=float)
        value = 2 * value + int(record[-1] > LOGIC_LEVEL)
    return value


def single_pulse(time, values, what):
    """Rise and fall times of a logic record that must pulse high exactly once."""
    rises = crossings(time, values, LOGIC_LEVEL, "rising")
    falls = crossings(time, values, LOGIC_LEVEL, "falling")
    if rises.size != 1 or falls.size != 1:
        raise MeasureError(f"{what} rose {rises.size} and fell {falls.size} times, expected one pulse")
    if falls[0] <= rises[0]:
        raise MeasureError(f"{what} fell at {falls[0]:.6g} s before it rose at {rises[0]:.6g} s")
    return rises[0], falls[0]


def counter_result(time, out, vdd, window, passed, done, count_bits):
    """Read the counter's outputs and count the OUT edges inside its window by itself."""
    if len(count_bits) != COUNT_BITS:
        raise MeasureError(f"{len(count_bits)} count bits, expected {COUNT_BITS}")
    if vdd <= 0:
        raise MeasureError(f"supply {vdd:.6g} V is not positive")

    start, stop = single_pulse(time, window, "the window")
    done_rises = crossings(time, done, LOGIC_LEVEL, "rising")
    if done_rises.size == 0:
        raise MeasureError("DONE never rose")
    if done_rises[0] < stop:
        raise MeasureError(f"DONE rose at {done_rises[0]:.6g} s, before the window closed at {stop:.6g} s")

    edges = crossings(time, out, vdd / 2, "rising")
    inside = int(np.count_nonzero((edges >= start) & (edges < stop)))
    if inside == 0:
        raise MeasureError("OUT has no rising edge inside the window")

    return CounterResult(
        count=final_bits(count_bits),
        done=bool(np.asarray(done)[-1] > LOGIC_LEVEL),
        passed=bool(np.asarray(passed)[-1] > LOGIC_LEVEL),
        done_time=float(done_rises[0]),
        window_start=float(start),
        window_stop=float(stop),
        edges=inside,
    )
