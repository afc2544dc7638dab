"""Start-up and initial state"""
import numpy as np

from . import MeasurementError
from .crossings import mean_period, rising_crossings
from .quadrature import window_mean
from .tone import fit_tone, wrap_deg

# Latch states: sign of the I (master) and Q (slave) differential outputs
FORCED_STATES = {1: (1, 1), 2: (1, -1), 3: (-1, 1), 4: (-1, -1)}
# Re-enable starts from latch state 1
REENABLE_STATES = {7: (1, 1)}
# Near-balanced states: I differential in volts, Q balanced
BALANCED_STATES = {5: 1e-3, 6: -1e-3}
FORCED_LEAST_V = 0.05
BALANCED_TOLERANCE_V = 0.5e-3
# Power-up starts with every node at 0 V
POWER_UP_MOST_V = 1e-3


def check_initial_state(state, i_first, q_first):
    """Fail unless the first time point shows the requested latch state."""
    if state == 0:
        if abs(i_first) > POWER_UP_MOST_V or abs(q_first) > POWER_UP_MOST_V:
            raise MeasurementError(
                f"state 0 is a power-up from 0 V, the first point shows "
                f"I {i_first * 1e3:+.1f} mV and Q {q_first * 1e3:+.1f} mV")
        return
    if state in FORCED_STATES or state in REENABLE_STATES:
        i_sign, q_sign = {**FORCED_STATES, **REENABLE_STATES}[state]
        if i_first * i_sign < FORCED_LEAST_V or q_first * q_sign < FORCED_LEAST_V:
            raise MeasurementError(
                f"state {state} asks for I {i_sign:+d} and Q {q_sign:+d}, the first point shows "
                f"I {i_first * 1e3:+.1f} mV and Q {q_first * 1e3:+.1f} mV")
        return
    if state in BALANCED_STATES:
        target = BALANCED_STATES[state]
        if abs(i_first - target) > BALANCED_TOLERANCE_V or abs(q_first) > BALANCED_TOLERANCE_V:
            raise MeasurementError(
                f"state {state} asks for I {target * 1e3:+.1f} mV and Q balanced, the first point "
                f"shows I {i_first * 1e3:+.3f} mV and Q {q_first * 1e3:+.3f} mV")
        return
    raise MeasurementError(f"unknown start-up state {state}")


def enable_rise(time, enable, supply):
    """Time at which enable rises again after falling low from high.

    Enable must start above 0.9 of the supply, fall below 0.1 of it, then rise through
    half of it; the rise is the crossing of half the supply.
    """
    time = np.asarray(time, dtype=float)
    enable = np.asarray(enable, dtype=float)
    if enable.size < 2 or not np.all(np.isfinite(enable)):
        raise MeasurementError("the enable record is empty or not finite")
    if enable[0] < 0.9 * supply:
        raise MeasurementError(f"enable starts at {enable[0]:.3f} V, not high")
    low = np.nonzero(enable < 0.1 * supply)[0]
    if low.size == 0:
        raise MeasurementError("enable never went low")
    rises = rising_crossings(time[low[0]:], enable[low[0]:], 0.5 * supply)
    if rises.size == 0:
        raise MeasurementError("enable went low and never rose again")
    return float(rises[0])


def first_of_good_tail(good, least):
    """Index after the last bad entry, or None when fewer than least good entries follow it."""
    good = np.asarray(good, dtype=bool)
    bad = np.nonzero(~good)[0]
    first_good = 0 if bad.size == 0 else bad[-1] + 1
    if good.size - first_good < least:
        return None
    return int(first_good)


def settle_time(time, clock, i_out, q_out, least_periods=4, period_tolerance=0.02,
                lead_tolerance_deg=30.0):
    """First I edge from which every output period divides by two with I leading Q.

    Returns None if the outputs never settle with at least least_periods good periods
    before the end of the record.
    """
    clock_period = mean_period(rising_crossings(time, clock), "clock")
    target = 2.0 * clock_period
    i_edges = rising_crossings(time, i_out)
    q_edges = rising_crossings(time, q_out)

    # Judge each I period
    good = []
    for start, stop in zip(i_edges[:-1], i_edges[1:]):
        period = stop - start
        inside = q_edges[(q_edges >= start) & (q_edges < stop)]
        ok = abs(period - target) <= period_tolerance * target and inside.size == 1
        if ok:
            lead = wrap_deg(360.0 * (inside[0] - start) / period)
            ok = abs(lead - 90.0) <= lead_tolerance_deg
        good.append(ok)

    first_good = first_of_good_tail(good, least_periods)
    return None if first_good is None else float(i_edges[first_good])


def cm_error(time, outputs, reference, span):
    """Largest magnitude of the output common mode minus the reference over the last span."""
    time = np.asarray(time, dtype=float)
    if time[-1] - time[0] < span:
        raise MeasurementError("record is shorter than the averaging span")
    # Time averages, so that the solver's uneven steps carry no weight
    start, stop = time[-1] - span, time[-1]
    reference_mean = window_mean(time, reference, start, stop)
    errors = []
    for positive, negative in outputs:
        common = 0.5 * (np.asarray(positive, dtype=float) + np.asarray(negative, dtype=float))
        errors.append(abs(window_mean(time, common, start, stop) - reference_mean))
    return max(errors)


def envelope_settle(time, values, frequency, origin, window, tolerance_db=0.1, least_windows=10):
    """Time after origin from which the tone's amplitude stays within tolerance of its last value.

    The tone is fitted in consecutive windows from origin to the end of the record, and the
    last window is the settled amplitude. Returns None when fewer than least_windows windows
    at the end are within tolerance.
    """
    time = np.asarray(time, dtype=float)
    if window <= 0 or origin < time[0] or origin + (least_windows + 1) * window > time[-1]:
        raise MeasurementError(f"the record from {origin * 1e9:.1f} ns holds fewer than "
                               f"{least_windows + 1} windows of {window * 1e9:.1f} ns")
    count = int((time[-1] - origin) // window)
    starts = origin + window * np.arange(count)
    amplitudes = np.array([fit_tone(time, values, frequency, start, start + window).amplitude
                           for start in starts])
    if amplitudes[-1] <= 0:
        raise MeasurementError("the tone has no amplitude at the end of the record")

    error_db = np.abs(20.0 * np.log10(np.maximum(amplitudes, 1e-300) / amplitudes[-1]))
    first_good = first_of_good_tail(error_db <= tolerance_db, least_windows)
    return None if first_good is None else float(starts[first_good] - origin)
