"""Model parameter tests"""
import math

import numpy as np
import pytest

from whippet_rx import MeasurementError
from whippet_rx.compression_bench import gain_drop
from whippet_rx.compression_bench import main as compression_main
from whippet_rx.model_bench import main
from whippet_rx.model_params import (available_dbm, cascade_density, compression, compression_point,
                                     gain_before_pole, gain_error, noise_figure_from_density, pole_frequency,
                                     read_points, tanh_gain)


def test_tanh_gain_is_one_for_a_small_drive_and_falls():
    assert tanh_gain(1e-4) == pytest.approx(1.0, abs=1e-6)
    assert tanh_gain(1.0) < tanh_gain(0.5) < 1.0


def test_compression_recovers_a_known_limit():
    print("compression: limit 0.3 V at 0.2 V linear amplitude")
    ratio = tanh_gain(0.2 / 0.3)
    assert compression(ratio, 0.2) == pytest.approx(0.3, rel=1e-4)
    assert compression(tanh_gain(0.2 / 0.15), 0.2) == pytest.approx(0.15, rel=1e-4)


def test_compression_none_without_a_gain_drop():
    assert compression(1.0, 0.2) is None
    assert compression(1.01, 0.2) is None


@pytest.mark.parametrize("ratio, amplitude", [(0.0, 0.1), (-0.5, 0.1), (math.nan, 0.1), (0.9, 0.0),
                                              (0.9, math.inf)])
def test_compression_rejects_garbled_input(ratio, amplitude):
    with pytest.raises(MeasurementError):
        compression(ratio, amplitude)


def single_pole(frequency, pole, resistance=10e3):
    return resistance / np.sqrt(1.0 + (frequency / pole) ** 2)


def test_pole_of_a_single_pole_load():
    print("pole: 60 MHz single pole on a 20-point decade grid")
    frequency = np.logspace(6, 10, 81)
    assert pole_frequency(frequency, single_pole(frequency, 60e6)) == pytest.approx(60e6, rel=0.01)
    assert pole_frequency(frequency, single_pole(frequency, 30e6)) == pytest.approx(30e6, rel=0.01)


def test_pole_fails_when_the_load_never_falls():
    frequency = np.logspace(6, 7, 21)
    with pytest.raises(MeasurementError):
        pole_frequency(frequency, single_pole(frequency, 1e9))


@pytest.mark.parametrize("garble", ["nan", "falling", "short", "negative"])
def test_pole_rejects_garbled_sweeps(garble):
    frequency = np.logspace(6, 10, 81)
    impedance = single_pole(frequency, 60e6)
    if garble == "nan":
        impedance[10] = math.nan
    elif garble == "falling":
        frequency = frequency[::-1]
    elif garble == "short":
        frequency, impedance = frequency[:1], impedance[:1]
    else:
        impedance[5] = -1.0
    with pytest.raises(MeasurementError):
        pole_frequency(frequency, impedance)


def test_gain_before_pole_undoes_the_loss():
    # A 20 MHz IF on a 20 MHz pole loses 3 dB
    assert gain_before_pole(1.0, 20e6, 20e6) == pytest.approx(math.sqrt(2.0))
    with pytest.raises(MeasurementError):
        gain_before_pole(1.0, 20e6, 0.0)


def test_cascade_divides_the_mixer_noise_by_the_gain_before_it():
    assert cascade_density(1.0, 4.0, 2.0) == pytest.approx(math.sqrt(5.0))
    assert cascade_density(1.0, 0.0, 2.0) == pytest.approx(1.0)
    with pytest.raises(MeasurementError):
        cascade_density(1.0, math.nan, 2.0)
    with pytest.raises(MeasurementError):
        cascade_density(1.0, 1.0, 0.0)


def test_noise_figure_of_a_source_sized_density_is_3_db():
    density = math.sqrt(4 * 1.380649e-23 * 290 * 50)
    assert noise_figure_from_density(density) == pytest.approx(10 * math.log10(2.0))
    assert noise_figure_from_density(density, 200.0) == pytest.approx(10 * math.log10(1.25))
    with pytest.raises(MeasurementError):
        noise_figure_from_density(-1.0)


def test_available_power_of_the_chain_drive():
    assert available_dbm(2e-3) == pytest.approx(-50.0)
    assert available_dbm(20e-3) == pytest.approx(-30.0)
    with pytest.raises(MeasurementError):
        available_dbm(0.0)


SWEEP = """sweep step 2.5e-12
point -50.0 22.70 22.70 89.6
point -30.0 22.60 22.60 89.6
point -20.0 21.20 21.20 89.6
point -10.0 15.00 15.00 89.6
done
"""


def test_points_are_read_and_compression_interpolated():
    points = read_points(SWEEP)
    assert points.shape == (4, 4)
    # The drop is 0.1 dB at -30 dBm and 1.5 dB at -20 dBm, so 1 dB lies 0.9/1.4 of the way
    assert compression_point(points[:, 0], points[:, 1]) == pytest.approx(-30 + 10 * 0.9 / 1.4)


def test_compression_point_takes_the_first_crossing():
    power = np.array([-50.0, -40.0, -30.0, -20.0])
    assert compression_point(power, [10.0, 8.0, 10.0, 5.0]) == pytest.approx(-45.0)
    assert compression_point(power, [10.0, 10.0, 8.0, 5.0]) == pytest.approx(-35.0)


def test_compression_point_fails_without_compression():
    with pytest.raises(MeasurementError):
        compression_point([-50.0, -40.0], [10.0, 9.5])


@pytest.mark.parametrize("text", [
    SWEEP.replace("done\n", ""),
    SWEEP.replace("point -30.0 22.60", "point -30.0 abc"),
    SWEEP.replace("point -30.0 22.60 22.60 89.6", "point -30.0 22.60 22.60"),
    SWEEP.replace("point -30.0", "point -60.0"),
    SWEEP.replace("22.60 22.60", "nan 22.60"),
    "done\n",
])
def test_garbled_model_output_fails(text):
    with pytest.raises(MeasurementError):
        read_points(text)


@pytest.mark.parametrize("bench_main", [main, compression_main], ids=["model", "compression"])
def test_bench_without_its_run_folder_fails(monkeypatch, capsys, bench_main):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    assert bench_main([]) == 2
    assert "not given" in capsys.readouterr().err


def test_gain_error_is_a_magnitude_in_either_order():
    # A model 4 dB under the transistors must read as 4 dB, not -4 dB
    assert gain_error(18.7, 22.7) == pytest.approx(4.0)
    assert gain_error(22.7, 18.7) == pytest.approx(4.0)
    with pytest.raises(MeasurementError):
        gain_error(math.nan, 22.7)


def test_gain_drop_keeps_its_sign():
    # A drop is the small-input gain minus the large-input gain, so an expansion reads negative
    assert gain_drop(5.63, 5.25) == pytest.approx(0.38)
    assert gain_drop(5.25, 5.63) == pytest.approx(-0.38)
    with pytest.raises(MeasurementError):
        gain_drop(5.63, math.nan)
    with pytest.raises(MeasurementError):
        gain_drop(math.inf, 5.25)
