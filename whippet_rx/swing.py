"""Divider latch swing"""
import numpy as np

from . import MeasurementError
from .worst import least

# Time points may differ from the stated stop by round-off
TOLERANCE = 1e-15


def peak(time, values, start, stop):
    """Largest magnitude of a differential waveform over [start, stop]."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.shape != values.shape or time.size < 2:
        raise MeasurementError("time and values differ in length or are empty")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise MeasurementError("waveform holds NaN or infinite values")
    if time[0] > start + TOLERANCE or time[-1] < stop - TOLERANCE:
        raise MeasurementError(f"waveform covers {time[0] * 1e9:.3f} to {time[-1] * 1e9:.3f} ns, "
                               f"the window is {start * 1e9:.3f} to {stop * 1e9:.3f} ns")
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
