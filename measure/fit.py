from typing import NamedTuple

import numpy as np

from .wrdata import MeasureError


class VtoI(NamedTuple):
    gain: float  # A/V
    offset: float  # A, charge current at zero drive
    worst_pct: float  # largest deviation of the line from the data, share of the current


class Ramp(NamedTuple):
    ct_dv: float  # C, timing capacitance times hysteresis
    td: float  # s, delay of each half period
    worst_pct: float  # largest deviation of the fitted period, share of the period


# CHECKS

def points(x, y, least, names):
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.ndim != 1 or x.shape != y.shape:
        raise MeasureError(f"{names[0]} and {names[1]} differ in shape")
    if x.size < least:
        raise MeasureError(f"{x.size} points, the fit needs at least {least}")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise MeasureError(f"{names[0]} or {names[1]} holds NaN or infinite values")
    if np.unique(x).size != x.size:
        raise MeasureError(f"duplicate {names[0]} values")
    return x, y


def positive(values, what):
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise MeasureError(f"{what} must be positive and finite")
    return values


# FITS

def weighted_line(x, y):
    """Slope and intercept of y against x, least squares on the error relative to y."""
    weight = 1 / y
    design = np.column_stack([x, np.ones_like(x)]) * weight[:, None]
    (slope, intercept), *_ = np.linalg.lstsq(design, y * weight, rcond=None)
    return float(slope), float(intercept)


def vtoi_fit(drive, current):
    """Charge current against Vctl - Vref as Ic = gain * drive + offset."""
    drive, current = points(drive, current, 3, ("drive", "current"))
    positive(current, "charge current")
    gain, offset = weighted_line(drive, current)
    if gain <= 0:
        raise MeasureError(f"charge current falls with Vctl (gain {gain:.4g} A/V)")
    worst = np.max(np.abs(gain * drive + offset - current) / current)
    return VtoI(gain, offset, float(100 * worst))


def ramp_fit(current, period):
    """Period against ramp current as T = 2 ct_dv / I + 2 td."""
    current, period = points(current, period, 2, ("current", "period"))
    positive(current, "ramp current")
    positive(period, "period")
    slope, intercept = weighted_line(1 / current, period)
    ct_dv, td = slope / 2, intercept / 2
    if ct_dv <= 0:
        raise MeasureError(f"period does not fall as the current rises (Ct dV {ct_dv:.4g} C)")
    if td < 0:
        raise MeasureError(f"negative loop delay {td:.4g} s, the periods are not 2 Ct dV / I + 2 td")
    worst = np.max(np.abs(2 * ct_dv / current + 2 * td - period) / period)
    return Ramp(ct_dv, td, float(100 * worst))


def first_ramp_fit(current, first_edge, ramp):
    """Length of the first ramp after power-down release, in regular ramps.

    The first OUT edge comes first_ramp * Ct dV / I + td after release.
    """
    current, first_edge = points(current, first_edge, 1, ("current", "first edge"))
    positive(current, "ramp current")
    regular = ramp.ct_dv / current
    first = np.asarray(first_edge - ramp.td)
    ratio = float(np.sum(first * regular) / np.sum(regular**2))
    if ratio <= 0:
        raise MeasureError(f"first OUT edge comes before a ramp could end (first ramp {ratio:.4g})")
    return ratio


def harmonic(charge, discharge):
    """Current that gives the same period as separate charge and discharge currents."""
    charge = positive(charge, "charge current")
    discharge = positive(discharge, "discharge current")
    if charge.shape != discharge.shape:
        raise MeasureError("charge and discharge currents differ in shape")
    return 2 / (1 / charge + 1 / discharge)


def worst_error_pct(model, reference):
    """Largest |model - reference| / reference in percent."""
    model = np.asarray(model, dtype=float)
    reference = positive(reference, "reference")
    if model.shape != reference.shape:
        raise MeasureError("model and reference differ in length")
    if not np.all(np.isfinite(model)):
        raise MeasureError("model holds NaN or infinite values")
    return float(100 * np.max(np.abs(model - reference) / reference))

