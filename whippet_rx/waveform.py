"""Waveform files"""
from pathlib import Path

import numpy as np

from . import MeasurementError


def read_columns(path, names, scale="time"):
    """Read an ngspice wrdata file written with one scale column and vector names."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such waveform file")

    with path.open() as handle:
        header = handle.readline().split()
    if not header or header[0] != scale:
        raise MeasurementError(f"{path}: first line is not a header starting with {scale}")
    missing = [name for name in names if name not in header]
    if missing:
        raise MeasurementError(f"{path}: columns {', '.join(missing)} are missing")

    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as error:
        raise MeasurementError(f"{path}: unreadable line ({error})") from error
    if data.shape[0] < 2 or data.shape[1] != len(header):
        raise MeasurementError(f"{path}: {data.shape[0]} rows of {data.shape[1]} columns, "
                               f"expected {len(header)} columns")
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path}: NaN or infinite values")

    # Drop repeated time points, keeping the last
    # ngspice writes a breakpoint, and often the final point, twice.
    axis = data[:, 0]
    if np.any(np.diff(axis) < 0):
        raise MeasurementError(f"{path}: {scale} is not increasing")
    keep = np.append(np.diff(axis) > 0, True)
    data = data[keep]
    axis = data[:, 0]
    columns = {scale: axis}
    for name in names:
        columns[name] = data[:, header.index(name)]
    return columns


# Time points may differ from a stated start or stop by round-off
TOLERANCE = 1e-15


def covering(time, values, start, stop):
    """Time and values as arrays, checked to be finite and to cover [start, stop]."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.shape != values.shape or time.size < 2:
        raise MeasurementError("time and values differ in length or are empty")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise MeasurementError("waveform holds NaN or infinite values")
    if time[0] > start + TOLERANCE or time[-1] < stop - TOLERANCE:
        raise MeasurementError(f"waveform covers {time[0] * 1e9:.3f} to {time[-1] * 1e9:.3f} ns, "
                               f"the window is {start * 1e9:.3f} to {stop * 1e9:.3f} ns")
    return time, values


def window(time, values, start, stop, step):
    """Resample a waveform on a uniform grid over [start, stop]."""
    time, values = covering(time, values, start, stop)
    count = int(round((stop - start) / step))
    grid = start + step * np.arange(count)
    return grid, np.interp(grid, time, values)
