import argparse
import csv
import math
import sys
from collections import defaultdict
from pathlib import Path
from typing import NamedTuple

from .wrdata import MeasureError, read_text

LOW_CONTROL = 1.2  # V, where f_low is judged
HIGH_CONTROL = 2.4  # V, where f_high is judged
TESTER_HZ = 1e6
LONGEST_CODE = 4  # codes 5 to 7 read as 256 cycles
FULL_COUNT = 2**14 - 1
SYNC_COUNTS = 1  # the window's synchronizer can move the count by one edge either way


class Limits(NamedTuple):
    lo: int
    hi: int
    f_min_hz: float
    f_max_hz: float
    window_s: float


def window_cycles(code):
    if not 0 <= code <= 7:
        raise MeasureError(f"window code {code} is not 0 to 7")
    return 16 << min(code, LONGEST_CODE)


def read_values(path):
    """Rows of signoff's values.csv as {row: {where: value}}."""
    path = Path(path)
    text = read_text(path)
    reader = csv.DictReader(text.splitlines())
    if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
        raise MeasureError(f"{path}: no row, where and value columns")
    rows = defaultdict(dict)
    for number, record in enumerate(reader, 2):
        try:
            value = float(record["value"])
        except (TypeError, ValueError):
            raise MeasureError(f"{path}:{number}: value {record['value']!r} is not a number") from None
        if not math.isfinite(value):
            raise MeasureError(f"{path}:{number}: value is not finite")
        rows[record["row"]][record["where"]] = value
    return rows


def needed(rows, name):
    if not rows.get(name):
        raise MeasureError(f"no {name} row in the values")
    return rows[name]


def frequency_range(rows, vctl):
    """Lowest and highest frequency at vctl over every corner and supply end, in Hz."""
    if not LOW_CONTROL <= vctl <= HIGH_CONTROL:
        raise MeasureError(f"Vctl {vctl:g} V lies outside the judged line, {LOW_CONTROL} to {HIGH_CONTROL} V")
    low = needed(rows, "f_low")
    high = needed(rows, "f_high")
    linearity = needed(rows, "linearity")
    if set(low) != set(high) or set(low) != set(linearity):
        raise MeasureError("f_low, f_high and linearity are not given at the same corners")

    # Each corner's line runs through its two judged ends. The curve meets that chord at the
    # ends, and between them lies within twice the linearity figure (the largest deviation
    # from the best line, as a share of the span), because the chord's own ends lie within
    # one linearity of the best line.
    share = (vctl - LOW_CONTROL) / (HIGH_CONTROL - LOW_CONTROL)
    at_end = math.isclose(vctl, LOW_CONTROL, abs_tol=1e-9) or math.isclose(vctl, HIGH_CONTROL, abs_tol=1e-9)
    lowest, highest = math.inf, -math.inf
    for where in low:
        span = high[where] - low[where]
        if span <= 0:
            raise MeasureError(f"{where}: f_high {high[where]:g} is not above f_low {low[where]:g}")
        centre = low[where] + share * span
        spread = 0.0 if at_end else 2 * linearity[where] / 100 * span
        lowest = min(lowest, centre - spread)
        highest = max(highest, centre + spread)

    # Mismatch at the low end is mostly offset, so the seeds' largest distance from their
    # corner's median is added at every Vctl.
    offset = 0.0
    for name in ("f_low_mismatch", "f_low_mismatch_fast_low_supply"):
        by_corner = defaultdict(list)
        for where, value in needed(rows, name).items():
            by_corner[where.split()[0]].append(value)
        for samples in by_corner.values():
            samples.sort()
            median = samples[len(samples) // 2]
            offset = max(offset, max(abs(value - median) for value in samples))

    return (lowest - offset) * 1e6, (highest + offset) * 1e6


def count_limits(rows, vctl, code, guard_pct=0.0, tester_hz=TESTER_HZ):
    if guard_pct < 0:
        raise MeasureError(f"guard band {guard_pct:g} % is negative")
    if tester_hz <= 0:
        raise MeasureError(f"tester clock {tester_hz:g} Hz is not positive")
    f_min, f_max = frequency_range(rows, vctl)
    if f_min <= 0:
        raise MeasureError(f"the lowest frequency at {vctl:g} V is {f_min:g} Hz, no count limit follows")
    window = window_cycles(code) / tester_hz
    # the small tolerance keeps a whole count, such as 176.00000000000003, whole
    lo = math.floor(f_min * window * (1 - guard_pct / 100) + 1e-9) - SYNC_COUNTS
    hi = math.ceil(f_max * window * (1 + guard_pct / 100) - 1e-9) + SYNC_COUNTS
    if hi > FULL_COUNT:
        raise MeasureError(f"HI = {hi} does not fit the 14-bit count, take a shorter window")
    return Limits(lo=max(lo, 0), hi=hi, f_min_hz=f_min, f_max_hz=f_max, window_s=window)


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m measure.count_limits", description="LO and HI for chevco's test counter from corner results."
    )
    parser.add_argument("values", type=Path, help="signoff's values.csv of the chevco configuration")
    parser.add_argument("--vctl", type=float, required=True, help="control voltage of the test, V")
    parser.add_argument("--win", type=int, required=True, help="window code on WIN[2:0]")
    parser.add_argument("--guard-pct", type=float, default=0.0, help="further margin on both limits, %%")
    parser.add_argument("--tclk-hz", type=float, default=TESTER_HZ)
    args = parser.parse_args(argv)

    try:
        limits = count_limits(read_values(args.values), args.vctl, args.win, args.guard_pct, args.tclk_hz)
    except MeasureError as error:
        print(f"count_limits: {error}", file=sys.stderr)
        return 1
    print(f"LO = {limits.lo}")
    print(f"HI = {limits.hi}")
    print(f"# {limits.f_min_hz / 1e6:.4g} to {limits.f_max_hz / 1e6:.4g} MHz over a {limits.window_s * 1e6:g} us window")
    return 0


if __name__ == "__main__":
    sys.exit(main())
