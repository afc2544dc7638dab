"""Two-port stability"""
import numpy as np
import skrf

from . import MeasurementError


def k_factor(frequency, s_parameters):
    """Rollett stability factor K for each frequency of an N x 2 x 2 S matrix."""
    s_parameters = np.asarray(s_parameters, dtype=complex)
    frequency = np.asarray(frequency, dtype=float)
    if s_parameters.ndim != 3 or s_parameters.shape[1:] != (2, 2):
        raise MeasurementError("S-parameters must be a two-port, N x 2 x 2")
    if s_parameters.shape[0] != frequency.size or frequency.size == 0:
        raise MeasurementError("frequency and S-parameters differ in length")
    if not np.all(np.isfinite(s_parameters)):
        raise MeasurementError("S-parameters hold NaN or infinite values")
    # Build the network in frequency order
    order = np.argsort(frequency)
    network = skrf.Network(frequency=skrf.Frequency.from_f(frequency[order], unit="hz"),
                           s=s_parameters[order], z0=50)
    k = np.empty(frequency.size)
    k[order] = np.asarray(network.stability, dtype=float).reshape(-1)
    return k


def k_min(frequency, s_parameters, start, stop):
    """Least K over [start, stop]."""
    frequency = np.asarray(frequency, dtype=float)
    inside = (frequency >= start * (1 - 1e-9)) & (frequency <= stop * (1 + 1e-9))
    if not np.any(inside) or frequency.min() > start * (1 + 1e-6) or frequency.max() < stop * (1 - 1e-6):
        raise MeasurementError("S-parameters do not cover the stability band")
    return float(np.min(k_factor(frequency, s_parameters)[inside]))
