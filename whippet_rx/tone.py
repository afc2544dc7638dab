"""Sine fits"""
from dataclasses import dataclass

import numpy as np

from . import MeasurementError
from .waveform import window


@dataclass
class Tone:
    amplitude: float
    phase_deg: float
    offset: float


def wrap_deg(angle):
    """Wrap an angle into (-180, 180] degrees."""
    wrapped = (angle + 180.0) % 360.0 - 180.0
    return 180.0 if wrapped == -180.0 else wrapped


def fit_tone(time, values, frequency, start, stop, step=1e-12):
    """Least-squares fit of offset + amplitude * cos(2 pi f t + phase) over [start, stop].

    The waveform is resampled on a fine uniform grid so that tones far above the fitted
    one (LO feedthrough) average out instead of aliasing onto it.
    """
    if frequency <= 0:
        raise MeasurementError("tone frequency must be positive")
    cycles = (stop - start) * frequency
    if cycles < 0.999:
        raise MeasurementError(f"window holds {cycles:.3f} cycles, at least one is needed")
    step = min(step, 1.0 / (40.0 * frequency))
    grid, samples = window(time, values, start, stop, step)

    # Fit cosine, sine and offset
    omega = 2.0 * np.pi * frequency
    basis = np.column_stack([np.cos(omega * grid), np.sin(omega * grid), np.ones_like(grid)])
    (cosine, sine, offset), *_ = np.linalg.lstsq(basis, samples, rcond=None)
    amplitude = float(np.hypot(cosine, sine))
    if not np.isfinite(amplitude):
        raise MeasurementError("sine fit failed")
    phase = float(np.degrees(np.arctan2(-sine, cosine)))
    return Tone(amplitude, wrap_deg(phase), float(offset))
