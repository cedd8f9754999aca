import math
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    """A record is unusable or a figure's events are missing from it."""


def read_text(path):
    path = Path(path)
    try:
        return path.read_text()
    except FileNotFoundError:
        raise MeasureError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"{path}: unreadable ({error})") from None


def read_columns(path, count):
    path = Path(path)
    text = read_text(path)

    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != count:
            raise MeasureError(f"{path}:{number}: {len(fields)} columns, expected {count}")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not numeric: {line.strip()[:60]}") from None
        if not all(math.isfinite(value) for value in row):
            raise MeasureError(f"{path}:{number}: NaN or infinite value")
        rows.append(row)

    if not rows:
        raise MeasureError(f"{path}: empty record")
    return np.array(rows).T


def read_transient(path, vectors):
    """Return time and one array per vector from a (scale, value) pair file."""
    data = read_columns(path, 2 * vectors)
    time = data[0]
    if time.size < 2:
        raise MeasureError(f"{path}: fewer than two time points")
    for scale in data[2::2]:
        if not np.array_equal(scale, time):
            raise MeasureError(f"{path}: scale columns disagree")

    # ngspice can repeat a time point at a breakpoint, so only a step back is rejected
    backward = np.flatnonzero(np.diff(time) < 0)
    if backward.size:
        raise MeasureError(f"{path}: time runs backwards after t = {time[backward[0]]:.6g} s")
    if time[-1] <= time[0]:
        raise MeasureError(f"{path}: record spans no time")
    return (time, *data[1::2])


def read_response(path):
    """Return frequency and the complex response from an (f, re, im) file."""
    frequency, real, imaginary = read_columns(path, 3)
    if frequency.size < 2:
        raise MeasureError(f"{path}: fewer than two frequency points")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise MeasureError(f"{path}: frequency is not positive and increasing")
    return frequency, real + 1j * imaginary
