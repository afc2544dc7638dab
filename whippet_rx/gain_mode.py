"""Gain-mode change settling"""
import numpy as np

from . import MeasurementError
from .crossings import rising_crossings
from .startup import envelope_settle

# The specification's settling band for a change of gain_low
TOLERANCE_DB = 1.0


def mode_changes(time, select, level):
    """Times at which gain_low rises and then falls, each exactly once."""
    select = np.asarray(select, dtype=float)
    rises = rising_crossings(time, select, level)
    falls = rising_crossings(time, -select, -level)
    if rises.size != 1 or falls.size != 1:
        raise MeasurementError(f"gain_low rose {rises.size} and fell {falls.size} times, "
                               f"not once each")
    if falls[0] <= rises[0]:
        raise MeasurementError("gain_low fell before it rose")
    return float(rises[0]), float(falls[0])


def mode_settling(time, lna_out, select, frequency, window, level):
    """Settling of the LNA's gain after the change to low gain and after the change back.

    Each settling counts from its change, within TOLERANCE_DB of the amplitude at the end of
    its own segment: the change to low gain up to the change back, and the change back up to
    the end of the record. Returns (to_low, to_high) in seconds.
    """
    time = np.asarray(time, dtype=float)
    lna_out = np.asarray(lna_out, dtype=float)
    to_low_at, to_high_at = mode_changes(time, select, level)
    # Split at the change back, the second segment keeping the sample before it
    split = int(np.searchsorted(time, to_high_at))
    segments = ((to_low_at, slice(0, split)), (to_high_at, slice(max(split - 1, 0), None)))
    results = []
    for origin, inside in segments:
        settled = envelope_settle(time[inside], lna_out[inside], frequency, origin, window,
                                  tolerance_db=TOLERANCE_DB)
        if settled is None:
            raise MeasurementError(f"the LNA gain did not settle after the change at "
                                   f"{origin * 1e9:.1f} ns")
        results.append(settled)
    return tuple(results)
