"""Two-tone products and intercepts"""
import math
from dataclasses import dataclass

import numpy as np

from . import MeasurementError
from .waveform import window
from .worst import least

# A window may differ from a whole number of periods by round-off only
PERIOD_TOLERANCE = 1e-6

# Third-order product slope accepted as about 3 dB per dB
SLOPE_TOLERANCE = 0.5


def tone_amplitudes(time, values, frequencies, start, stop, step=1e-12):
    """Amplitudes of tones at the given frequencies over [start, stop], fitted together.

    The window must hold a whole number of periods of each tone, so that the tones, and any
    other tone on the same frequency grid, are orthogonal over it. As in fit_tone, the
    waveform is resampled on a fine uniform grid so that the LO feedthrough averages out.
    """
    try:
        frequencies = np.asarray(frequencies, dtype=float).reshape(-1)
        start, stop, step = float(start), float(stop), float(step)
        time = np.asarray(time, dtype=float)
        values = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise MeasurementError(f"waveform or frequencies are not numbers ({error})") from error
    if frequencies.size == 0:
        raise MeasurementError("no tone frequencies given")
    if not (np.all(np.isfinite(frequencies)) and np.all(frequencies > 0)):
        raise MeasurementError(f"tone frequencies {frequencies.tolist()} are not all positive")
    if np.unique(frequencies).size != frequencies.size:
        raise MeasurementError(f"tone frequencies {frequencies.tolist()} repeat")
    if not (math.isfinite(start) and math.isfinite(stop) and stop > start):
        raise MeasurementError(f"window {start:g} to {stop:g} s is empty")
    if time.ndim != 1 or values.ndim != 1:
        raise MeasurementError("time and values must be single columns")
    if np.any(np.diff(time) < 0):
        raise MeasurementError("time is not increasing")

    # Whole periods of each tone
    for frequency in frequencies:
        cycles = (stop - start) * frequency
        if round(cycles) < 1 or abs(cycles - round(cycles)) > PERIOD_TOLERANCE * max(cycles, 1.0):
            raise MeasurementError(f"window of {(stop - start) * 1e9:.4f} ns holds {cycles:.6f} "
                                   f"periods of {frequency / 1e6:g} MHz, not a whole number")

    # Fit cosine and sine of each tone, and an offset
    # The grid step divides the window exactly, so that the tones stay orthogonal on it.
    step = min(step, 1.0 / (40.0 * float(np.max(frequencies))))
    count = math.ceil((stop - start) / step - 1e-9)
    grid, samples = window(time, values, start, stop, (stop - start) / count)
    phases = 2.0 * np.pi * np.outer(grid, frequencies)
    basis = np.column_stack([np.cos(phases), np.sin(phases), np.ones_like(grid)])
    solution, *_ = np.linalg.lstsq(basis, samples, rcond=None)
    count = frequencies.size
    amplitudes = np.hypot(solution[:count], solution[count:2 * count])
    if not np.all(np.isfinite(amplitudes)):
        raise MeasurementError("tone fit failed")
    return amplitudes


@dataclass
class Products:
    """Output amplitudes at the IF, each pair in rising frequency"""
    fundamental: tuple
    third_order: tuple
    second_order: float
    frequencies: dict


def product_frequencies(f_one, f_two, f_lo):
    """IF frequencies of the two tones and of their products, each pair in rising frequency."""
    for name, value in (("f_one", f_one), ("f_two", f_two), ("f_lo", f_lo)):
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
            raise MeasurementError(f"{name} {value} is not a positive frequency")
    if f_one == f_two:
        raise MeasurementError("the two tones have one frequency")
    fundamental = sorted([abs(f_one - f_lo), abs(f_two - f_lo)])
    third_order = sorted([abs(2 * f_one - f_two - f_lo), abs(2 * f_two - f_one - f_lo)])
    second_order = abs(f_two - f_one)
    every = fundamental + third_order + [second_order]
    if min(every) <= 0 or len(set(every)) != len(every):
        raise MeasurementError(f"tones and products fall together at the IF: "
                               f"{', '.join(f'{value / 1e6:g} MHz' for value in every)}")
    return {"fundamental": fundamental, "third_order": third_order, "second_order": second_order}


def two_tone_products(time, values, f_one, f_two, f_lo, start, stop):
    """Fundamental, third-order and second-order output amplitudes of a downconverted pair.

    f_lo is the LO that the mixers see. The result does not depend on which tone is f_one.
    """
    frequencies = product_frequencies(f_one, f_two, f_lo)
    wanted = frequencies["fundamental"] + frequencies["third_order"] + [frequencies["second_order"]]
    amplitudes = tone_amplitudes(time, values, wanted, start, stop)
    return Products(fundamental=(float(amplitudes[0]), float(amplitudes[1])),
                    third_order=(float(amplitudes[2]), float(amplitudes[3])),
                    second_order=float(amplitudes[4]), frequencies=frequencies)


def level_db(amplitude):
    """Level of an amplitude in dB against 1 V."""
    if not (isinstance(amplitude, (int, float)) and math.isfinite(amplitude) and amplitude > 0):
        raise MeasurementError(f"amplitude {amplitude} is not a positive number")
    return 20.0 * math.log10(amplitude)


def fundamental_db(products):
    """Mean output level of the two fundamentals in dB."""
    return (level_db(products.fundamental[0]) + level_db(products.fundamental[1])) / 2.0


def iip3_dbm(input_dbm, fundamental_out_db, product_out_db):
    """Input third-order intercept from one level."""
    return _finite(input_dbm) + (_finite(fundamental_out_db) - _finite(product_out_db)) / 2.0


def iip2_dbm(input_dbm, fundamental_out_db, product_out_db):
    """Input second-order intercept from one level."""
    return _finite(input_dbm) + (_finite(fundamental_out_db) - _finite(product_out_db))


def worst_iip3_dbm(input_dbm, products):
    """The lower of the intercepts of the two third-order products."""
    fundamental = fundamental_db(products)
    return least([iip3_dbm(input_dbm, fundamental, level_db(product))
                  for product in products.third_order])


def products_iip2_dbm(input_dbm, products):
    """Input second-order intercept of the difference product."""
    return iip2_dbm(input_dbm, fundamental_db(products), level_db(products.second_order))


def slope(level_one_dbm, out_one_db, level_two_dbm, out_two_db):
    """Rise of an output level in dB for each dB of input between two input levels."""
    step = _finite(level_two_dbm) - _finite(level_one_dbm)
    if abs(step) < 0.1:
        raise MeasurementError(f"input levels {level_one_dbm} and {level_two_dbm} dBm are too close "
                               f"for a slope")
    return (_finite(out_two_db) - _finite(out_one_db)) / step


def slope_holds(value, order, tolerance=SLOPE_TOLERANCE):
    """True where a product rises by its order in dB per dB of input, within the tolerance."""
    return abs(_finite(value) - order) <= tolerance


def _finite(value):
    if not (isinstance(value, (int, float)) and math.isfinite(value)):
        raise MeasurementError(f"{value} is not a finite number")
    return float(value)
