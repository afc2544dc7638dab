"""Gain-mode settling tests"""
import math

import numpy as np
import pytest

from whippet_rx import MeasurementError
from whippet_rx.gain_mode import mode_settling

F_RF = 2.46e9
VDD = 1.2
TO_LOW = 50e-9
TO_HIGH = 650e-9


def mode_record(tau_low, tau_high, high=1e-2, low=1e-3, stop=2.45e-6, step=20e-12):
    """A tone whose amplitude falls from high to low at TO_LOW and rises back at TO_HIGH."""
    time = np.arange(0.0, stop, step)
    envelope = np.full(time.shape, high)
    falling = (time >= TO_LOW) & (time < TO_HIGH)
    envelope[falling] = low + (high - low) * np.exp(-(time[falling] - TO_LOW) / tau_low)
    rising = time >= TO_HIGH
    start = envelope[falling][-1]
    envelope[rising] = high + (start - high) * np.exp(-(time[rising] - TO_HIGH) / tau_high)
    select = np.where(falling, VDD, 0.0)
    return time, envelope * np.cos(2 * np.pi * F_RF * time), select


def expected(tau, start, final):
    """Time until |20 log10(a / final)| first stays within 1 dB, for an exponential approach."""
    # a(t) = final + (start - final) exp(-t / tau); the 1 dB band edge is final * 10**(+-1/20)
    edge = final * (10 ** (1 / 20) if start > final else 10 ** (-1 / 20))
    return tau * math.log((start - final) / (edge - final))


def test_both_changes_settle_as_their_time_constants():
    print("gain mode: 20 ns to low gain, 300 ns back, 20 dB apart")
    time, values, select = mode_record(20e-9, 300e-9)
    to_low, to_high = mode_settling(time, values, select, F_RF, 10e-9, VDD / 2)
    assert to_low == pytest.approx(expected(20e-9, 1e-2, 1e-3), abs=10e-9)
    assert to_high == pytest.approx(expected(300e-9, 1e-3, 1e-2), abs=10e-9)


def test_slower_change_is_the_later_figure_in_either_order():
    print("gain mode: the slower change sets the figure, whichever it is")
    time, values, select = mode_record(80e-9, 30e-9)
    to_low, to_high = mode_settling(time, values, select, F_RF, 10e-9, VDD / 2)
    assert to_low > to_high


def test_one_change_only_fails():
    print("gain mode: a record with gain_low that never falls fails")
    time, values, select = mode_record(20e-9, 300e-9)
    select[time >= TO_HIGH] = VDD
    with pytest.raises(MeasurementError):
        mode_settling(time, values, select, F_RF, 10e-9, VDD / 2)


def test_truncated_and_garbled_records_fail():
    print("gain mode: a record cut short after the change back, and one with a NaN, fail")
    time, values, select = mode_record(20e-9, 300e-9)
    keep = time < TO_HIGH + 50e-9
    with pytest.raises(MeasurementError):
        mode_settling(time[keep], values[keep], select[keep], F_RF, 10e-9, VDD / 2)
    values[20000] = math.nan
    with pytest.raises(MeasurementError):
        mode_settling(time, values, select, F_RF, 10e-9, VDD / 2)
