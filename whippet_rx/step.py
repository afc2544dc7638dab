"""Step overshoot"""
import numpy as np

from . import MeasurementError
from .waveform import window


def overshoot_pct(time, values, step_time, settle_span, average_span, least_change):
    """Overshoot of a step response against its own final change, in percent.

    The waveform is first averaged over average_span (one LO period) so that ripple at the
    LO and its harmonics does not read as overshoot.
    """
    step = average_span / 50.0
    grid, samples = window(time, values, float(np.asarray(time)[0]), float(np.asarray(time)[-1]), step)
    width = int(round(average_span / step))
    if width < 1 or samples.size <= 2 * width:
        raise MeasurementError("record too short for the averaging span")
    smooth = np.convolve(samples, np.ones(width) / width, mode="valid")
    smooth_time = grid[width - 1:]

    # Levels before and after the step
    before = smooth[(smooth_time > step_time - 2 * average_span) & (smooth_time <= step_time)]
    after = smooth[smooth_time >= smooth_time[-1] - settle_span]
    if before.size == 0 or after.size == 0:
        raise MeasurementError("no samples before the step or in the final span")
    initial = float(np.mean(before))
    change = float(np.mean(after)) - initial
    if abs(change) < least_change:
        raise MeasurementError(f"final change {change * 1e3:.3f} mV is below {least_change * 1e3:.3f} mV")

    # Peak excursion in the direction of the change
    excursion = (smooth[smooth_time > step_time] - initial) * np.sign(change)
    peak = float(np.max(excursion))
    return max(0.0, 100.0 * (peak - abs(change)) / abs(change))
