"""Chain figures from the pin and the I and Q outputs"""
import math
from dataclasses import dataclass

import numpy as np

from . import MeasurementError
from .tone import fit_tone, wrap_deg


@dataclass
class ChainFigures:
    conversion_gain_db: float
    q_lead_deg: float
    phase_error_deg: float
    gain_imbalance_db: float


def chain_figures(time, pin, i_out, q_out, f_rf, f_lo, start, stop):
    """Gain from the pin to the differential I output, and Q against I at the IF."""
    f_if = abs(f_rf - f_lo)
    if f_if == 0:
        raise MeasurementError("RF and LO frequencies are equal, there is no IF")

    # Fit the pin and both outputs
    pin_tone = fit_tone(time, pin, f_rf, start, stop)
    i_tone = fit_tone(time, i_out, f_if, start, stop)
    q_tone = fit_tone(time, q_out, f_if, start, stop)
    for label, tone in (("pin", pin_tone), ("I", i_tone), ("Q", q_tone)):
        if tone.amplitude <= 0 or not math.isfinite(tone.amplitude):
            raise MeasurementError(f"{label} tone has no amplitude")

    # Compare Q with I
    q_lead = wrap_deg(q_tone.phase_deg - i_tone.phase_deg)
    return ChainFigures(
        conversion_gain_db=20.0 * np.log10(i_tone.amplitude / pin_tone.amplitude),
        q_lead_deg=q_lead,
        phase_error_deg=q_lead - 90.0,
        gain_imbalance_db=20.0 * np.log10(i_tone.amplitude / q_tone.amplitude),
    )


def window_mean(time, values, start, stop):
    """Time average of a waveform over [start, stop], by the trapezoid rule."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    inside = (time >= start) & (time <= stop)
    if time[0] > start or time[-1] < stop or np.count_nonzero(inside) < 2:
        raise MeasurementError("waveform does not cover the averaging window")
    grid = np.concatenate(([start], time[inside], [stop]))
    samples = np.interp(grid, time, values)
    return float(np.trapezoid(samples, grid) / (stop - start))


def window_min(time, values, start, stop):
    """Least value of a waveform over [start, stop]."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    inside = (time >= start) & (time <= stop)
    if time[0] > start or time[-1] < stop or not np.any(inside):
        raise MeasurementError("waveform does not cover the window")
    return float(np.min(values[inside]))
