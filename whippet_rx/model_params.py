"""Model parameters from block runs"""
import math

import numpy as np

from . import MeasurementError
from .noise import BOLTZMANN, REFERENCE_KELVIN

SOURCE_OHM = 50.0


def compression(gain_ratio, linear_amplitude):
    """Limit L of L * tanh(v / L) that drops the gain by gain_ratio at one input amplitude.

    linear_amplitude is the amplitude that v would have at that input without
    compression. A ratio of one or more shows no compression, and gives None.
    """
    if not (math.isfinite(gain_ratio) and gain_ratio > 0):
        raise MeasurementError(f"gain ratio {gain_ratio} is not a positive number")
    if not (math.isfinite(linear_amplitude) and linear_amplitude > 0):
        raise MeasurementError(f"amplitude {linear_amplitude} is not a positive number")
    if gain_ratio >= 1.0:
        return None

    # Bisect on the tanh drive, whose fundamental gain falls from 1 to 0
    low, high = 1e-6, 1e4
    for _ in range(200):
        middle = math.sqrt(low * high)
        if tanh_gain(middle) > gain_ratio:
            low = middle
        else:
            high = middle
    return linear_amplitude / math.sqrt(low * high)


def tanh_gain(drive):
    """Fundamental gain of tanh(drive * cos(theta)) against drive * cos(theta)."""
    theta = (np.arange(4096) + 0.5) * np.pi / 4096
    fundamental = 2.0 / np.pi * np.sum(np.tanh(drive * np.cos(theta)) * np.cos(theta)) * np.pi / 4096
    return float(fundamental / drive)


def pole_frequency(frequency, impedance):
    """Frequency where the magnitude of the load impedance falls 3 dB below its first point."""
    frequency = np.asarray(frequency, dtype=float)
    impedance = np.asarray(impedance, dtype=float)
    if frequency.size < 2 or frequency.shape != impedance.shape:
        raise MeasurementError("impedance sweep is empty or its columns differ")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(impedance))):
        raise MeasurementError("impedance sweep holds NaN or infinite values")
    if np.any(np.diff(frequency) <= 0) or np.any(impedance <= 0):
        raise MeasurementError("impedance sweep is not a rising frequency axis of magnitudes")
    level = impedance[0] / math.sqrt(2.0)
    below = np.nonzero(impedance < level)[0]
    if below.size == 0:
        raise MeasurementError("the load impedance never falls 3 dB in the sweep")
    index = below[0]
    if index == 0:
        raise MeasurementError("the load impedance is below its own low-frequency level")

    # Interpolate on log scales between the two points about the level
    span = np.log(frequency[index - 1:index + 1])
    magnitude = np.log(impedance[index - 1:index + 1])
    return float(np.exp(np.interp(math.log(level), magnitude[::-1], span[::-1])))


def gain_before_pole(gain, f_if, pole):
    """Conversion gain without the IF pole's loss at f_if."""
    if not (gain > 0 and f_if > 0 and pole > 0):
        raise MeasurementError("gain, IF and pole must be positive")
    return gain * math.hypot(1.0, f_if / pole)


def noise_figure_from_density(density, source_ohm=SOURCE_OHM):
    """Noise figure of an added noise density in V/sqrt(Hz) against a 290 K source."""
    if not (math.isfinite(density) and density >= 0):
        raise MeasurementError(f"noise density {density} is not a density")
    if not source_ohm > 0:
        raise MeasurementError(f"source resistance {source_ohm} is not positive")
    return 10.0 * math.log10(1.0 + density ** 2 / (4.0 * BOLTZMANN * REFERENCE_KELVIN * source_ohm))


def cascade_density(lna_density, mixer_density, lna_to_source):
    """Added noise of LNA and mixers at the source, the mixers' divided by the gain before them.

    This is Friis's formula written for voltage densities: each stage's input-referred noise
    is divided by the voltage gain from the source to that stage's input.
    """
    for value in (lna_density, mixer_density):
        if not (math.isfinite(value) and value >= 0):
            raise MeasurementError(f"noise density {value} is not a density")
    if not lna_to_source > 0:
        raise MeasurementError("the gain from the source to lna_out must be positive")
    return math.hypot(lna_density, mixer_density / lna_to_source)


def available_dbm(amplitude, source_ohm=SOURCE_OHM):
    """Available power of a source of this open-circuit amplitude, in dBm."""
    if not amplitude > 0:
        raise MeasurementError(f"source amplitude {amplitude} is not positive")
    return 10.0 * math.log10(amplitude ** 2 / (8.0 * source_ohm) / 1e-3)


def read_points(text):
    """Points of a model sweep: input power, I gain, Q gain and Q lead, from the model's lines."""
    points = []
    done = False
    for line in text.splitlines():
        fields = line.split()
        if not fields or fields[0] not in ("point", "done"):
            continue
        if fields[0] == "done":
            done = True
            continue
        if len(fields) != 5:
            raise MeasurementError(f"unparsed model line '{line}'")
        try:
            values = [float(field) for field in fields[1:]]
        except ValueError as error:
            raise MeasurementError(f"unparsed model line '{line}'") from error
        if not all(math.isfinite(value) for value in values):
            raise MeasurementError(f"model line '{line}' is not finite")
        points.append(values)
    if not done:
        raise MeasurementError("the model sweep did not finish")
    if len(points) < 2:
        raise MeasurementError("the model sweep gave fewer than two points")
    points = np.array(points)
    if np.any(np.diff(points[:, 0]) <= 0):
        raise MeasurementError("the model sweep's input power does not rise")
    return points


def compression_point(power_dbm, gain_db):
    """Input power where the gain has fallen 1 dB below the sweep's first, lowest-power point."""
    power_dbm = np.asarray(power_dbm, dtype=float)
    gain_db = np.asarray(gain_db, dtype=float)
    if power_dbm.size < 2 or power_dbm.shape != gain_db.shape:
        raise MeasurementError("compression sweep is empty or its columns differ")
    drop = gain_db[0] - gain_db
    beyond = np.nonzero(drop >= 1.0)[0]
    if beyond.size == 0:
        raise MeasurementError(f"the gain falls only {drop.max():.2f} dB up to "
                               f"{power_dbm[-1]:g} dBm, the sweep ends before compression")
    index = beyond[0]
    return float(np.interp(1.0, drop[index - 1:index + 1], power_dbm[index - 1:index + 1]))


def gain_error(model_db, transistor_db):
    """Magnitude of the model's conversion gain minus the transistors', so either sign counts."""
    if not (math.isfinite(model_db) and math.isfinite(transistor_db)):
        raise MeasurementError("a conversion gain is not a finite number")
    return abs(model_db - transistor_db)
