"""Zero crossings, division ratio and phase order"""
import numpy as np

from . import MeasurementError
from .tone import wrap_deg


def rising_crossings(time, values, level=0.0):
    """Times where a waveform rises through a level, by linear interpolation."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float) - level
    below = values[:-1] < 0
    above = values[1:] >= 0
    index = np.nonzero(below & above)[0]
    fraction = -values[index] / (values[index + 1] - values[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def mean_period(crossings, label):
    if len(crossings) < 3:
        raise MeasurementError(f"{label} has {len(crossings)} rising crossings, at least 3 are needed")
    return (crossings[-1] - crossings[0]) / (len(crossings) - 1)


def lead_deg(leading, lagging, period):
    """Mean phase by which one crossing train leads another, in degrees."""
    leads = []
    for edge in leading:
        later = lagging[lagging >= edge]
        if later.size:
            leads.append(wrap_deg(360.0 * (later[0] - edge) / period))
    if not leads:
        raise MeasurementError("no crossing of the lagging signal follows the leading one")
    return float(np.mean(leads))


def divider_figures(time, clock, i_out, q_out, start, stop):
    """Division ratio and I lead over [start, stop] from differential waveforms."""
    time = np.asarray(time, dtype=float)
    inside = (time >= start) & (time <= stop)
    if time[0] > start or time[-1] < stop:
        raise MeasurementError("waveform does not cover the measurement window")
    t = time[inside]

    # Periods from rising crossings
    clock_edges = rising_crossings(t, np.asarray(clock)[inside])
    i_edges = rising_crossings(t, np.asarray(i_out)[inside])
    q_edges = rising_crossings(t, np.asarray(q_out)[inside])
    clock_period = mean_period(clock_edges, "clock")
    i_period = mean_period(i_edges, "I output")
    mean_period(q_edges, "Q output")

    # Q follows I by a quarter period
    ratio = i_period / clock_period
    return ratio, lead_deg(i_edges, q_edges, i_period)
