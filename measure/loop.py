from typing import NamedTuple

import numpy as np

from .wrdata import MeasureError


class UnityGain(NamedTuple):
    frequency: float  # Hz
    margin_deg: float


def phase_margin(frequency, ratio):
    """Worst phase margin of a return ratio over its unity-gain crossings.

    Returns None when |T| stays below one at every frequency.
    """
    frequency = np.asarray(frequency, dtype=float)
    ratio = np.asarray(ratio, dtype=complex)
    if frequency.shape != ratio.shape or frequency.ndim != 1 or frequency.size < 2:
        raise MeasureError("return ratio needs matching frequency and value arrays of two or more points")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise MeasureError("frequency is not positive and increasing")
    magnitude = np.abs(ratio)
    if np.any(magnitude == 0):
        raise MeasureError("return ratio is zero at some frequency")

    if np.all(magnitude < 1):
        return None
    if magnitude[-1] >= 1:
        raise MeasureError(
            f"|T| = {magnitude[-1]:.3g} at the highest frequency {frequency[-1]:.3g} Hz, "
            "no unity-gain crossing in range"
        )

    # The phase is unwrapped from the lowest frequency, so T must start near 0 deg there.
    # A negative T means a flipped loop break or a sweep that starts above two poles.
    if ratio[0].real <= 0:
        raise MeasureError(
            f"T is not positive at {frequency[0]:.3g} Hz (phase {np.degrees(np.angle(ratio[0])):.1f} deg), "
            "check the loop sign or start the sweep lower"
        )
    phase = np.degrees(np.unwrap(np.angle(ratio)))

    # falling crossings, log-interpolated
    index = np.flatnonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1))
    log_magnitude = np.log(magnitude)
    log_frequency = np.log(frequency)
    share = log_magnitude[index] / (log_magnitude[index] - log_magnitude[index + 1])
    unity = np.exp(log_frequency[index] + share * (log_frequency[index + 1] - log_frequency[index]))
    margin = 180 + phase[index] + share * (phase[index + 1] - phase[index])

    worst = int(np.argmin(margin))
    return UnityGain(float(unity[worst]), float(margin[worst]))
