"""Noise figure"""
import math

from . import MeasurementError

BOLTZMANN = 1.380649e-23
REFERENCE_KELVIN = 290.0


def noise_figure_db(input_noise_v2_per_hz, source_ohm=50.0):
    """Noise figure from the input-referred noise of everything but the source resistor.

    The bench makes its source resistor noiseless, so the input-referred density is the
    added noise alone. It is compared with a 290 K source whatever the circuit's temperature.
    """
    if not math.isfinite(input_noise_v2_per_hz) or input_noise_v2_per_hz < 0:
        raise MeasurementError(f"input noise {input_noise_v2_per_hz} is not a density")
    source = 4.0 * BOLTZMANN * REFERENCE_KELVIN * source_ohm
    return 10.0 * math.log10(1.0 + input_noise_v2_per_hz / source)


def s11_db(pin_voltage, source_voltage):
    """Input reflection from the pin voltage of a source behind its reference impedance."""
    reflection = 2.0 * pin_voltage / source_voltage - 1.0
    if abs(reflection) == 0:
        return -math.inf
    return 20.0 * math.log10(abs(reflection))
