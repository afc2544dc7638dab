"""Worst of several results"""
import math

from . import MeasurementError


def largest(values):
    return _pick(values, max)


def least(values):
    return _pick(values, min)


def _pick(values, choose):
    values = list(values)
    if not values:
        raise MeasurementError("no results to pick from")
    if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in values):
        raise MeasurementError(f"results hold a value that is not a finite number: {values}")
    return choose(values)
