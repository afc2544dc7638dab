"""Divider latch swing"""
import numpy as np

from . import MeasurementError
from .waveform import TOLERANCE, covering
from .worst import least


def peak(time, values, start, stop):
    """Largest magnitude of a differential waveform over [start, stop]."""
    time, values = covering(time, values, start, stop)
    inside = (time >= start - TOLERANCE) & (time <= stop + TOLERANCE)
    if np.count_nonzero(inside) < 2:
        raise MeasurementError("fewer than two points in the swing window")
    return float(np.max(np.abs(values[inside])))


def latch_swing(time, latch_i, latch_q, stop, window):
    """Smaller of the I and Q differential latch peaks over the last `window` before `stop`."""
    if not (np.isfinite(window) and window > 0):
        raise MeasurementError(f"swing window of {window} s is not a positive time")
    start = stop - window
    return least([peak(time, latch_i, start, stop), peak(time, latch_q, start, stop)])
