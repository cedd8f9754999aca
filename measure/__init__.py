from .linear import Line, line_fit
from .loop import UnityGain, phase_margin
from .ramp import RampLoss, ramp_loss
from .waveform import (
    Oscillation,
    average_current,
    crossings,
    first_edge,
    oscillation,
    release_time,
    settling,
    window_mean,
)
from .wrdata import MeasureError, read_columns, read_response, read_transient
