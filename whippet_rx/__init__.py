"""Measurements for the whippet-rx benches."""


class MeasurementError(Exception):
    """A waveform or data file that cannot give a figure."""
