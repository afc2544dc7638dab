"""Two-tone measurement tests"""
import math

import numpy as np
import pytest

from whippet_rx import MeasurementError
from whippet_rx.post import main
from whippet_rx.two_tone import (iip2_dbm, iip3_dbm, level_db, products_iip2_dbm, slope, slope_holds,
                                 tone_amplitudes, two_tone_products, worst_iip3_dbm)

# The bench's tones, with the mixers on the divided LO
F_ONE, F_TWO, F_LO = 2.46e9, 2.465e9, 2.44e9
START, STOP = 50e-9, 250e-9
STEP = 10e-12


def output_record(fundamental, third_low, third_high, second, step=STEP):
    """IF output of a two-tone run with LO feedthrough.

    The tones are at 20 and 25 MHz, the third-order products at 15 and 30 MHz and the
    second-order product at 5 MHz.
    """
    time = np.arange(0.0, STOP + step / 2, step)
    values = (fundamental * np.cos(2 * np.pi * 20e6 * time + 0.4)
              + fundamental * np.cos(2 * np.pi * 25e6 * time - 1.1)
              + third_low * np.cos(2 * np.pi * 15e6 * time + 2.0)
              + third_high * np.cos(2 * np.pi * 30e6 * time - 0.3)
              + second * np.cos(2 * np.pi * 5e6 * time + 0.9)
              + 0.05 * np.cos(2 * np.pi * F_LO * time) + 0.02 * np.cos(2 * np.pi * 2 * F_LO * time)
              + 0.3)
    return time, values


def test_known_amplitudes_recovered():
    print("fitting 0.1 V at 20 and 25 MHz, 1 mV and 0.3 mV at 15 and 30 MHz, 20 uV at 5 MHz")
    time, values = output_record(0.1, 1e-3, 0.3e-3, 20e-6)
    amplitudes = tone_amplitudes(time, values, [20e6, 25e6, 15e6, 30e6, 5e6], START, STOP)
    expected = [0.1, 0.1, 1e-3, 0.3e-3, 20e-6]
    for amplitude, known in zip(amplitudes, expected):
        assert amplitude == pytest.approx(known, rel=1e-4)


def test_product_and_intercepts_either_order():
    print("third-order products at -60 and -56 dBc, second-order at -70 dBc, -40 dBm a tone")
    fundamental = 0.1
    time, values = output_record(fundamental, fundamental * 10 ** (-60 / 20), fundamental * 10 ** (-56 / 20),
                                 fundamental * 10 ** (-70 / 20))
    forward = two_tone_products(time, values, F_ONE, F_TWO, F_LO, START, STOP)
    swapped = two_tone_products(time, values, F_TWO, F_ONE, F_LO, START, STOP)
    assert level_db(forward.third_order[0]) - level_db(fundamental) == pytest.approx(-60, abs=0.02)
    assert level_db(forward.third_order[1]) - level_db(fundamental) == pytest.approx(-56, abs=0.02)

    # The worse product sets IIP3: -40 + 56 / 2
    for products in (forward, swapped):
        assert worst_iip3_dbm(-40.0, products) == pytest.approx(-12.0, abs=0.02)
        assert products_iip2_dbm(-40.0, products) == pytest.approx(30.0, abs=0.05)
    assert worst_iip3_dbm(-40.0, forward) == worst_iip3_dbm(-40.0, swapped)


def test_worst_product_either_way_round():
    print("the larger product, at 15 MHz this time, still sets IIP3")
    time, values = output_record(0.1, 0.1 * 10 ** (-50 / 20), 0.1 * 10 ** (-62 / 20), 1e-6)
    products = two_tone_products(time, values, F_TWO, F_ONE, F_LO, START, STOP)
    assert worst_iip3_dbm(-40.0, products) == pytest.approx(-15.0, abs=0.02)


def test_intercept_formulas_and_slope():
    assert iip3_dbm(-40.0, -20.0, -80.0) == pytest.approx(-10.0)
    assert iip2_dbm(-40.0, -20.0, -80.0) == pytest.approx(20.0)
    assert slope(-45.0, -90.0, -40.0, -75.0) == pytest.approx(3.0)
    assert slope(-40.0, -75.0, -45.0, -90.0) == pytest.approx(3.0)
    assert slope_holds(3.2, 3) and not slope_holds(2.0, 3)
    with pytest.raises(MeasurementError):
        slope(-40.0, -75.0, -40.0, -90.0)


def test_truncated_record_fails():
    print("a window of 199 ns holds 0.995 periods of 5 MHz")
    time, values = output_record(0.1, 1e-3, 1e-3, 1e-4)
    with pytest.raises(MeasurementError, match="whole number"):
        tone_amplitudes(time, values, [20e6, 5e6], START, STOP - 1e-9)
    with pytest.raises(MeasurementError, match="whole number"):
        two_tone_products(time, values, F_ONE, F_TWO, F_LO, START, STOP - 1e-9)


def test_short_record_fails():
    print("a record ending at 150 ns cannot cover 50 to 250 ns")
    time, values = output_record(0.1, 1e-3, 1e-3, 1e-4)
    keep = time <= 150e-9
    with pytest.raises(MeasurementError):
        two_tone_products(time[keep], values[keep], F_ONE, F_TWO, F_LO, START, STOP)


def test_nan_waveform_fails():
    time, values = output_record(0.1, 1e-3, 1e-3, 1e-4)
    values[12345] = math.nan
    with pytest.raises(MeasurementError):
        two_tone_products(time, values, F_ONE, F_TWO, F_LO, START, STOP)


@pytest.mark.parametrize("case", ["text", "lengths", "backwards", "repeated", "no tones"])
def test_garbled_input_fails(case):
    time, values = output_record(0.1, 1e-3, 1e-3, 1e-4)
    frequencies = [20e6, 25e6]
    if case == "text":
        values = ["0.1"] * (time.size - 1) + ["garbled"]
    elif case == "lengths":
        values = values[:-10]
    elif case == "backwards":
        time = time[::-1]
    elif case == "repeated":
        frequencies = [20e6, 20e6]
    else:
        frequencies = []
    with pytest.raises(MeasurementError):
        tone_amplitudes(time, values, frequencies, START, STOP)


def test_products_that_fall_together_fail():
    with pytest.raises(MeasurementError):
        two_tone_products(*output_record(0.1, 1e-3, 1e-3, 1e-4), F_ONE, F_ONE, F_LO, START, STOP)


def write_run(folder, stop):
    """A two-tone run folder as the bench writes it, with products at -50 and -60 dBc."""
    time, if_i = output_record(0.1, 0.1 * 10 ** (-50 / 20), 0.1 * 10 ** (-50 / 20), 0.1 * 10 ** (-60 / 20))
    pin = 1e-3 * (np.cos(2 * np.pi * F_ONE * time) + np.cos(2 * np.pi * F_TWO * time))
    latch = np.full_like(time, 0.2)
    columns = np.column_stack([time, pin, if_i, if_i, latch, latch])
    np.savetxt(folder / "two_tone.dat", columns, header="time pin if_i if_q latch_i latch_q", comments="")
    (folder / "two_tone.params").write_text(
        f"f_one {F_ONE}\nf_two {F_TWO}\nf_lo {2 * F_LO}\nrf_amp 0.00632456\ngain_low 0\ntone_two 1\n"
        f"start {START}\nstop {stop}\nstate 1\n")


def test_post_prints_the_intercepts(tmp_path, capsys):
    print("post on a written run folder, -40 dBm a tone")
    write_run(tmp_path, STOP)
    assert main(["two_tone", "--dir", str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(printed["iip3_i_dbm"]) == pytest.approx(-15.0, abs=0.02)
    assert float(printed["iip2_q_dbm"]) == pytest.approx(20.0, abs=0.05)
    assert float(printed["gain_i_db"]) == pytest.approx(40.0, abs=0.02)


def test_post_fails_on_a_window_past_the_record(tmp_path):
    write_run(tmp_path, STOP + 200e-9)
    assert main(["two_tone", "--dir", str(tmp_path)]) == 1
