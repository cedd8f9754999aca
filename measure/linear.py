from typing import NamedTuple

import numpy as np

from .wrdata import MeasureError


class Line(NamedTuple):
    slope: float
    intercept: float
    linearity_pct: float  # largest residual, share of the line's span


def line_fit(x, y):
    """Least-squares line through (x, y) and its linearity."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.shape != y.shape or x.ndim != 1:
        raise MeasureError("x and y differ in length")
    if x.size < 3:
        raise MeasureError(f"{x.size} points, a line fit needs at least 3")
    if np.unique(x).size != x.size:
        raise MeasureError("duplicate x values")

    offset = x - x.mean()
    slope = np.sum(offset * (y - y.mean())) / np.sum(offset**2)
    if slope <= 0:
        raise MeasureError(f"slope {slope:.6g} is not positive")
    intercept = y.mean() - slope * x.mean()

    residual = np.max(np.abs(y - (slope * x + intercept)))
    linearity = 100 * residual / (slope * (x.max() - x.min()))
    return Line(float(slope), float(intercept), float(linearity))
