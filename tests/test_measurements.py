"""Measurement tests"""
import math
from pathlib import Path

import numpy as np
import pytest

from whippet_rx import MeasurementError
from whippet_rx.crossings import divider_figures
from whippet_rx.noise import BOLTZMANN, noise_figure_db, s11_db
from whippet_rx.post import main, read_params
from whippet_rx.quadrature import chain_figures, window_mean
from whippet_rx.stability import k_factor, k_min
from whippet_rx.startup import check_initial_state, cm_error, enable_rise, envelope_settle, settle_time
from whippet_rx.step import overshoot_pct
from whippet_rx.swing import latch_swing
from whippet_rx.tone import fit_tone
from whippet_rx.waveform import read_columns
from whippet_rx.worst import largest, least

CASES = Path(__file__).parent / "cases"
F_RF, F_LO = 2.46e9, 2.44e9
F_IF = F_RF - F_LO


def quadrature_record(gain_db, q_lead_deg, imbalance_db, stop=60e-9, step=2e-12):
    """Pin tone and I and Q outputs with LO feedthrough, as a chain run gives them."""
    time = np.arange(0.0, stop + step / 2, step)
    pin = 1e-3 * np.cos(2 * np.pi * F_RF * time + 0.3)
    i_amplitude = 1e-3 * 10 ** (gain_db / 20)
    q_amplitude = i_amplitude / 10 ** (imbalance_db / 20)
    feedthrough = 0.05 * np.cos(2 * np.pi * F_LO * time) + 0.02 * np.cos(2 * np.pi * 2 * F_LO * time)
    i_out = i_amplitude * np.cos(2 * np.pi * F_IF * time + 1.0) + feedthrough
    q_out = q_amplitude * np.cos(2 * np.pi * F_IF * time + 1.0 + np.radians(q_lead_deg)) + feedthrough
    return time, pin, i_out, q_out


def test_tone_fit_amplitude_and_phase():
    time = np.arange(0, 50.0005e-9, 1e-12)
    tone = fit_tone(time, 0.2 + 0.5 * np.cos(2 * np.pi * 20e6 * time - np.radians(30)), 20e6, 0, 50e-9)
    assert tone.amplitude == pytest.approx(0.5, rel=1e-4)
    assert tone.phase_deg == pytest.approx(-30, abs=0.05)
    assert tone.offset == pytest.approx(0.2, abs=1e-4)


def test_known_gain_and_five_degree_error():
    print("fitting a 21 dB chain with Q leading by 95 degrees")
    figures = chain_figures(*quadrature_record(21.0, 95.0, 0.3), F_RF, F_LO, 10e-9, 60e-9)
    assert figures.conversion_gain_db == pytest.approx(21.0, abs=0.05)
    assert figures.q_lead_deg == pytest.approx(95.0, abs=0.2)
    assert figures.phase_error_deg == pytest.approx(5.0, abs=0.2)
    assert figures.gain_imbalance_db == pytest.approx(0.3, abs=0.02)


def test_swapped_i_and_q_flip_the_phase():
    time, pin, i_out, q_out = quadrature_record(21.0, 95.0, 0.3)
    figures = chain_figures(time, pin, q_out, i_out, F_RF, F_LO, 10e-9, 60e-9)
    assert figures.q_lead_deg == pytest.approx(-95.0, abs=0.2)
    assert figures.phase_error_deg == pytest.approx(-185.0, abs=0.2)
    assert figures.gain_imbalance_db == pytest.approx(-0.3, abs=0.02)


def test_fit_needs_one_whole_period():
    time, pin, i_out, q_out = quadrature_record(21.0, 90.0, 0.0, stop=40e-9)
    with pytest.raises(MeasurementError):
        chain_figures(time, pin, i_out, q_out, F_RF, F_LO, 10e-9, 60e-9)


def test_nan_waveform_fails():
    time, pin, i_out, q_out = quadrature_record(21.0, 90.0, 0.0)
    i_out[5000] = np.nan
    with pytest.raises(MeasurementError):
        chain_figures(time, pin, i_out, q_out, F_RF, F_LO, 10e-9, 60e-9)


@pytest.mark.parametrize("case", ["nan_waveform.dat", "garbled_row.dat", "no_time_header.dat",
                                  "missing_file.dat"])
def test_bad_waveform_files_fail(case):
    with pytest.raises(MeasurementError):
        read_columns(CASES / case, ["pin", "if_i"])


def test_bad_params_fail():
    with pytest.raises(MeasurementError):
        read_params(CASES, "broken", ["f_rf", "f_lo"])
    with pytest.raises(MeasurementError):
        read_params(CASES, "absent", ["f_rf"])


def test_post_fails_on_an_empty_run_folder(tmp_path):
    assert main(["chain", "--dir", str(tmp_path)]) == 1


def test_chain_post_fails_on_an_unknown_probes_setting(tmp_path, capsys):
    (tmp_path / "chain.params").write_text("f_rf 2.46e9\nf_lo 4.88e9\nstart 1e-8\nstop 6e-8\nstate 1\nprobes 2\n")
    assert main(["chain", "--dir", str(tmp_path)]) == 1
    assert "probes is 2" in capsys.readouterr().err


@pytest.mark.parametrize("values", [[0.2, -0.4, 0.1], [0.1, -0.4, 0.2]])
def test_worst_in_either_order(values):
    assert largest(values) == 0.2
    assert least(values) == -0.4
    assert largest(list(reversed(values))) == 0.2


def test_worst_refuses_nan():
    with pytest.raises(MeasurementError):
        largest([1.0, float("nan")])


def common_mode_record(error_i, error_q, reference=0.54):
    time = np.arange(0, 20e-9, 1e-12)
    ripple = 0.01 * np.sin(2 * np.pi * F_LO * time)
    pairs = []
    for error in (error_i, error_q):
        common = reference + error
        pairs.append((common + 0.1 + ripple, common - 0.1 + ripple))
    return time, pairs, np.full_like(time, reference)


@pytest.mark.parametrize("error_i,error_q,expected", [(-0.44, 0.002, 0.44), (0.002, -0.44, 0.44),
                                                      (0.03, -0.01, 0.03), (-0.01, 0.03, 0.03)])
def test_cm_error_is_the_larger_magnitude(error_i, error_q, expected):
    time, pairs, reference = common_mode_record(error_i, error_q)
    assert cm_error(time, pairs, reference, 2e-9) == pytest.approx(expected, abs=1e-3)


def test_cm_error_weights_time_not_samples():
    # A common mode 20 mV high for the first half of the span, sampled ten times as densely
    # there, averages to 10 mV over time, against about 18 mV as a plain mean of the samples.
    time = np.concatenate((np.linspace(0, 1e-9, 1001)[:-1], np.linspace(1e-9, 2e-9, 101)))
    common = np.where(time < 1e-9, 0.56, 0.54)
    reference = np.full_like(time, 0.54)
    assert cm_error(time, [(common, common)], reference, 2e-9) == pytest.approx(0.010, abs=3e-4)


def divider_record(lead_deg, ratio=2.0, f_clock=4.88e9, stop=12e-9, step=1e-12, start_late=0.0):
    time = np.arange(0, stop + step / 2, step)
    clock = 0.4 * np.sin(2 * np.pi * f_clock * time)
    f_out = f_clock / ratio
    phase = 2 * np.pi * f_out * time
    i_out = 0.3 * np.sin(phase)
    q_out = 0.3 * np.sin(phase - np.radians(lead_deg))
    if start_late:
        hold = time < start_late
        i_out[hold] = 0.2
        q_out[hold] = 0.2
    return time, clock, i_out, q_out


def test_divider_ratio_and_lead():
    ratio, lead = divider_figures(*divider_record(90.0), 4e-9, 12e-9)
    assert ratio == pytest.approx(2.0, abs=1e-3)
    assert lead == pytest.approx(90.0, abs=0.5)


def test_divider_swapped_phase_and_wrong_ratio():
    _, lead = divider_figures(*divider_record(-90.0), 4e-9, 12e-9)
    assert lead == pytest.approx(-90.0, abs=0.5)
    ratio, _ = divider_figures(*divider_record(90.0, ratio=4.0), 4e-9, 12e-9)
    assert ratio == pytest.approx(4.0, abs=5e-3)


def test_divider_without_output_fails():
    time, clock, i_out, q_out = divider_record(90.0)
    with pytest.raises(MeasurementError):
        divider_figures(time, clock, np.zeros_like(i_out), q_out, 4e-9, 12e-9)


def test_settle_time_of_a_late_start():
    settled = settle_time(*divider_record(90.0, stop=25e-9, start_late=6e-9))
    assert 6e-9 <= settled <= 6e-9 + 2 / 2.44e9
    assert settle_time(*divider_record(-90.0, stop=25e-9)) is None


@pytest.mark.parametrize("state,i_first,q_first,ok", [
    (1, 0.3, 0.3, True), (2, 0.3, -0.3, True), (3, -0.3, 0.3, True), (4, -0.3, -0.3, True),
    (1, -0.3, 0.3, False), (4, 0.0, 0.0, False), (5, 1e-3, 0.0, True), (6, -1e-3, 0.0, True),
    (5, -1e-3, 0.0, False), (6, 0.0, 0.0, False), (2, 0.3, 0.0, False),
    (0, 0.0, 0.0, True), (0, 0.3, 0.0, False), (0, 0.0, -0.3, False),
    (7, 0.3, 0.3, True), (7, -0.3, 0.3, False)])
def test_initial_state(state, i_first, q_first, ok):
    if ok:
        check_initial_state(state, i_first, q_first)
    else:
        with pytest.raises(MeasurementError):
            check_initial_state(state, i_first, q_first)


def enable_record(time, supply=1.2, fall=5e-9, rise=15e-9, edge=0.1e-9):
    """Enable high, low from fall to rise, with linear edges."""
    return np.interp(time, [0, fall, fall + edge, rise, rise + edge, 1],
                     [supply, supply, 0, 0, supply, supply])


def test_enable_rise_known_answer():
    time = np.arange(0, 40e-9, 4e-12)
    assert enable_rise(time, enable_record(time), 1.2) == pytest.approx(15.05e-9, abs=1e-12)
    late = enable_record(time, fall=8e-9, rise=10e-9)
    assert enable_rise(time, late, 1.2) == pytest.approx(10.05e-9, abs=1e-12)


@pytest.mark.parametrize("shape", ["never_falls", "never_rises", "starts_low", "half_dip"])
def test_enable_without_a_full_pulse_fails(shape):
    time = np.arange(0, 40e-9, 4e-12)
    enable = {"never_falls": np.full_like(time, 1.2),
              "never_rises": enable_record(time, rise=50e-9),
              "starts_low": 1.2 - enable_record(time),
              "half_dip": 0.6 + 0.5 * enable_record(time)}[shape]
    with pytest.raises(MeasurementError):
        enable_rise(time, enable, 1.2)


def write_startup_record(folder, enable, start_late, stop=40e-9):
    time, clock, i_out, q_out = divider_record(90.0, stop=stop, start_late=start_late)
    columns = [time, clock, i_out, q_out] + [np.full_like(time, 0.6)] * 5 + [enable(time)]
    names = "time clock latch_i latch_q if_ip if_in if_qp if_qn vcm enable"
    rows = "\n".join(" ".join(f"{value:.12g}" for value in row) for row in zip(*columns))
    (folder / "startup.dat").write_text(f" {names}\n{rows}\n")
    (folder / "startup.params").write_text(f"state 7\nspan {10 / 4.88e9}\n")


def test_reenable_settles_from_the_rising_edge(tmp_path, capsys):
    write_startup_record(tmp_path, enable_record, start_late=25e-9)
    assert main(["startup", "--dir", str(tmp_path)]) == 0
    settle = float(capsys.readouterr().out.split("settle_ns = ")[1].split()[0])
    # the first good I edge is within one output period after 25 ns, 15.05 ns after the rise
    assert 9.9 <= settle <= 9.95 + 1e9 / 2.44e9


def test_reenable_without_a_disable_fails(tmp_path):
    write_startup_record(tmp_path, lambda time: np.full_like(time, 1.2), start_late=25e-9)
    assert main(["startup", "--dir", str(tmp_path)]) == 1


def second_order_step(zeta, amplitude=0.01, step_time=5e-9, stop=40e-9):
    time = np.arange(0, stop, 1e-12)
    omega = 2 * np.pi * 0.15e9
    after = np.clip(time - step_time, 0, None)
    root = math.sqrt(1 - zeta ** 2)
    response = 1 - np.exp(-zeta * omega * after) * (np.cos(omega * root * after)
                                                   + zeta / root * np.sin(omega * root * after))
    ripple = 0.004 * np.sin(2 * np.pi * 2 * F_LO * time)
    return time, 0.6 + amplitude * response + ripple


@pytest.mark.parametrize("zeta", [0.3, 0.6])
@pytest.mark.parametrize("amplitude", [0.01, -0.01])
def test_known_overshoot(zeta, amplitude):
    expected = 100 * math.exp(-zeta * math.pi / math.sqrt(1 - zeta ** 2))
    time, values = second_order_step(zeta, amplitude)
    measured = overshoot_pct(time, values, 5e-9, 5e-9, 1 / F_LO, 2e-3)
    assert measured == pytest.approx(expected, abs=1.0)


def test_step_without_change_fails():
    time = np.arange(0, 40e-9, 1e-12)
    with pytest.raises(MeasurementError):
        overshoot_pct(time, np.full_like(time, 0.6), 5e-9, 5e-9, 1 / F_LO, 2e-3)


def test_known_stability_factor():
    frequency = np.array([1e9, 2e9])
    s_matrix = np.array([[[0.5, 0.1], [2.0, 0.5]]] * 2, dtype=complex)
    assert k_factor(frequency, s_matrix) == pytest.approx([1.25625, 1.25625], rel=1e-6)
    unstable = s_matrix.copy()
    unstable[1] = [[0.5, 0.3], [3.0, 0.5]]
    assert k_min(frequency, unstable, 1e9, 2e9) < 1.0
    assert k_min(frequency[::-1], unstable[::-1], 1e9, 2e9) == k_min(frequency, unstable, 1e9, 2e9)


def test_noise_figure_uses_a_290_kelvin_source():
    source = 4 * BOLTZMANN * 290 * 50
    assert noise_figure_db(source) == pytest.approx(10 * math.log10(2), abs=1e-6)

    # An LNA at 85 C whose added noise reads F = 2.82 against a 358 K source
    added = 1.82 * 4 * BOLTZMANN * 358.15 * 50
    assert noise_figure_db(added) == pytest.approx(10 * math.log10(1 + 1.82 * 358.15 / 290), abs=1e-3)
    assert noise_figure_db(added) > 5.0


def test_reflection_of_a_matched_and_an_open_input():
    assert s11_db(0.5, 1.0) == -math.inf
    assert s11_db(0.55 + 0.0j, 1.0) == pytest.approx(20 * math.log10(0.1), abs=1e-9)
    assert s11_db(1.0, 1.0) == pytest.approx(0.0, abs=1e-9)


def test_window_mean_of_a_ramp():
    time = np.linspace(0, 10e-9, 101)
    assert window_mean(time, time * 1e9, 2e-9, 6e-9) == pytest.approx(4.0, abs=1e-9)


def test_noise_figure_of_a_shunt_resistor_at_85_c(tmp_path):
    """The lna_ac method, noiseless source and input-referred density, run by ngspice at 85 C."""
    import shutil
    import subprocess
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is missing")
    deck = CASES / "noise_85c.sp"
    run = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    noise = read_columns(tmp_path / "noise.dat", ["input_noise"], scale="frequency")
    figure = noise_figure_db(float(noise["input_noise"][1]) ** 2)
    assert figure == pytest.approx(10 * math.log10(1 + 358.15 / 290), abs=0.02)


def test_repeated_time_point_keeps_the_last(tmp_path):
    record = tmp_path / "repeat.dat"
    record.write_text(" time value\n 0 1\n 1e-9 2\n 2e-9 3\n 2e-9 4\n")
    columns = read_columns(record, ["value"])
    assert list(columns["time"]) == [0, 1e-9, 2e-9]
    assert list(columns["value"]) == [1, 2, 4]


def test_falling_time_fails(tmp_path):
    record = tmp_path / "falling.dat"
    record.write_text(" time value\n 0 1\n 2e-9 2\n 1e-9 3\n")
    with pytest.raises(MeasurementError):
        read_columns(record, ["value"])


def rising_tone(tau, stop=2e-6, step=10e-12, origin=100e-9):
    time = np.arange(0.0, stop, step)
    envelope = np.where(time > origin, 1.0 - np.exp(-(time - origin) / tau), 0.0)
    return time, 1e-3 * envelope * np.cos(2 * np.pi * F_RF * time)


def test_envelope_settle_of_a_known_time_constant():
    print("envelope: 100 ns time constant, 0.1 dB is 4.47 time constants")
    time, values = rising_tone(100e-9)
    settled = envelope_settle(time, values, F_RF, 100e-9, 10e-9)
    # The window ending past 4.47 tau is the first good one, so allow one window
    assert 447e-9 - 10e-9 <= settled <= 447e-9 + 10e-9
    time, values = rising_tone(50e-9)
    assert envelope_settle(time, values, F_RF, 100e-9, 10e-9) == pytest.approx(224e-9, abs=10e-9)


def test_envelope_that_never_settles_gives_none():
    time = np.arange(0.0, 1e-6, 10e-12)
    values = time * np.cos(2 * np.pi * F_RF * time)
    assert envelope_settle(time, values, F_RF, 0.0, 10e-9) is None


def test_envelope_settle_rejects_short_and_nan_records():
    time, values = rising_tone(100e-9, stop=200e-9)
    with pytest.raises(MeasurementError):
        envelope_settle(time, values, F_RF, 100e-9, 10e-9)
    time, values = rising_tone(100e-9)
    values[5000] = math.nan
    with pytest.raises(MeasurementError):
        envelope_settle(time, values, F_RF, 100e-9, 10e-9)


def latch_record(i_amplitude, q_amplitude, stop=12e-9, step=1.7e-12, f_out=2.48e9):
    """Latch outputs at the divided LO, I leading Q, starting in state 2 (I high, Q low)."""
    time = np.arange(0.0, stop + step / 2, step)
    phase = 2 * np.pi * f_out * time + np.pi / 4
    clock = 0.4 * np.sin(4 * np.pi * f_out * time)
    return time, clock, i_amplitude * np.sin(phase), q_amplitude * np.sin(phase - np.pi / 2)


def test_swing_reads_a_sine_amplitude():
    print("swing: 0.45 V peak on I and Q")
    time, _, i_out, q_out = latch_record(0.45, 0.45)
    assert latch_swing(time, i_out, q_out, 12e-9, 4e-9) == pytest.approx(0.45, rel=2e-3)


@pytest.mark.parametrize("i_amplitude,q_amplitude", [(0.6, 0.37), (0.37, 0.6)])
def test_swing_is_the_smaller_of_i_and_q(i_amplitude, q_amplitude):
    time, _, i_out, q_out = latch_record(i_amplitude, q_amplitude)
    assert latch_swing(time, i_out, q_out, 12e-9, 4e-9) == pytest.approx(0.37, rel=2e-3)


def test_swing_reads_only_the_last_window():
    time, _, i_out, q_out = latch_record(0.5, 0.5)
    late = time >= 8e-9
    i_out = np.where(late, 0.4 * i_out, i_out)
    assert latch_swing(time, i_out, q_out, 12e-9, 4e-9) == pytest.approx(0.2, rel=2e-3)


def test_swing_of_a_record_shorter_than_the_window_fails():
    time, _, i_out, q_out = latch_record(0.5, 0.5, stop=3e-9)
    with pytest.raises(MeasurementError):
        latch_swing(time, i_out, q_out, 3e-9, 4e-9)


def test_swing_of_a_record_cut_before_its_stop_fails():
    time, _, i_out, q_out = latch_record(0.5, 0.5, stop=10e-9)
    with pytest.raises(MeasurementError):
        latch_swing(time, i_out, q_out, 12e-9, 4e-9)


def test_swing_of_a_nan_record_fails():
    time, _, i_out, q_out = latch_record(0.5, 0.5)
    q_out[-100] = np.nan
    with pytest.raises(MeasurementError):
        latch_swing(time, i_out, q_out, 12e-9, 4e-9)


def write_divider_record(folder, columns=("clock", "latch_i", "latch_q"), params=None, spoil=None):
    time, clock, i_out, q_out = latch_record(0.45, 0.3)
    values = {"clock": clock, "latch_i": i_out, "latch_q": q_out}
    rows = [" ".join(f"{value:.12g}" for value in row)
            for row in zip(time, *(values[name] for name in columns))]
    if spoil is not None:
        rows[spoil[0]] = spoil[1]
    (folder / "divider.dat").write_text(" time " + " ".join(columns) + "\n" + "\n".join(rows) + "\n")
    if params is None:
        params = "start 4e-09\nstop 1.2e-08\nstate 2\nswing_window 4e-09\n"
    (folder / "divider.params").write_text(params)


def test_divider_post_prints_the_swing(tmp_path, capsys):
    write_divider_record(tmp_path)
    assert main(["divider", "--dir", str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert float(out.split("swing_v = ")[1].split()[0]) == pytest.approx(0.3, rel=2e-3)
    assert float(out.split("ratio = ")[1].split()[0]) == pytest.approx(2.0, abs=1e-3)


@pytest.mark.parametrize("garbling", ["nan", "missing_column", "garbled_row", "no_window"])
def test_divider_post_fails_on_a_garbled_record(tmp_path, capsys, garbling):
    print(f"divider post on a record with {garbling.replace('_', ' ')}")
    if garbling == "nan":
        write_divider_record(tmp_path, spoil=(-50, "1.19e-08 0.1 nan 0.2"))
    elif garbling == "missing_column":
        write_divider_record(tmp_path, columns=("clock", "latch_i"))
    elif garbling == "garbled_row":
        write_divider_record(tmp_path, spoil=(-50, "1.19e-08 0.1 0.2"))
    else:
        write_divider_record(tmp_path, params="start 4e-09\nstop 1.2e-08\nstate 2\n")
    assert main(["divider", "--dir", str(tmp_path)]) == 1
    assert "swing_v" not in capsys.readouterr().out
