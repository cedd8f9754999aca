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


class Floor(NamedTuple):
    current: float  # A, mean charge current with the pass device off
    worst_pct: float  # largest deviation of a point from the mean, share of the mean


class SupplyLine(NamedTuple):
    value: float  # at the reference supply
    slope: float  # 1/V, change per volt as a share of value
    reference: float  # V

    def at(self, vdd):
        return self.value * (1 + self.slope * (vdd - self.reference))


class SupplyVtoI(NamedTuple):
    gain: SupplyLine
    offset: SupplyLine
    worst_pct: float  # worst line fit of all supplies


class SupplyRamp(NamedTuple):
    ct_dv: SupplyLine
    td: SupplyLine
    worst_pct: float  # worst period fit of all supplies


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


def floor_fit(control, current, top):
    """Charge current with the pass device off, the mean of the points at or below top."""
    control, current = points(control, current, 1, ("control", "current"))
    positive(current, "charge current")
    below = current[control <= top]
    if below.size < 3:
        raise MeasureError(f"{below.size} points at or below {top:g} V, the floor needs at least 3")
    mean = float(np.mean(below))
    return Floor(mean, float(100 * np.max(np.abs(below - mean)) / mean))


def first_ramp_fit(current, first_edge, ct_dv, td):
    """Length of the first ramp after power-down release, in regular ramps.

    The first OUT edge comes first_ramp * ct_dv / I + td after release. ct_dv and td are one value
    or one for each point, so that runs at several supplies can be fitted together.
    """
    current = positive(current, "ramp current")
    first_edge = np.asarray(first_edge, dtype=float)
    if current.ndim != 1 or first_edge.shape != current.shape:
        raise MeasureError("current and first edge differ in shape")
    if not np.all(np.isfinite(first_edge)):
        raise MeasureError("first edge holds NaN or infinite values")
    try:
        ct_dv, td = (np.broadcast_to(np.asarray(value, dtype=float), current.shape) for value in (ct_dv, td))
    except ValueError:
        raise MeasureError("ct_dv and td must be one value or one for each point") from None
    regular = positive(ct_dv, "ct_dv") / current
    first = first_edge - td
    ratio = float(np.sum(first * regular) / np.sum(regular**2))
    if ratio <= 0:
        raise MeasureError(f"first OUT edge comes before a ramp could end (first ramp {ratio:.4g})")
    return ratio


def supply_line(supply, value, reference):
    """value against VDD as value(reference) * (1 + slope * (VDD - reference)), least squares."""
    supply, value = points(supply, value, 2, ("supply", "value"))
    rise, intercept = np.polyfit(supply, value, 1)
    at_reference = rise * reference + intercept
    if not np.all(np.sign(value) == np.sign(at_reference)) or at_reference == 0:
        raise MeasureError(f"the line through {np.array2string(value, precision=4)} changes sign by {reference:g} V, "
                           "so it takes no slope relative to its value there")
    return SupplyLine(float(at_reference), float(rise / at_reference), float(reference))


def supply_vtoi_fit(supply, drive, current, reference):
    """Gain and offset as straight lines in VDD, from a V-to-I sweep at each supply."""
    if not len(supply) == len(drive) == len(current):
        raise MeasureError(f"{len(supply)} supplies against {len(drive)} drive and {len(current)} current sweeps")
    lines = [vtoi_fit(x, y) for x, y in zip(drive, current)]
    return SupplyVtoI(
        supply_line(supply, [line.gain for line in lines], reference),
        supply_line(supply, [line.offset for line in lines], reference),
        max(line.worst_pct for line in lines),
    )


def supply_ramp_fit(supply, current, period, reference):
    """ct_dv and td as straight lines in VDD, from the periods against ramp current at each supply."""
    if not len(supply) == len(current) == len(period):
        raise MeasureError(f"{len(supply)} supplies against {len(current)} current and {len(period)} period sets")
    ramps = [ramp_fit(x, y) for x, y in zip(current, period)]
    return SupplyRamp(
        supply_line(supply, [ramp.ct_dv for ramp in ramps], reference),
        supply_line(supply, [ramp.td for ramp in ramps], reference),
        max(ramp.worst_pct for ramp in ramps),
    )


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

