"""Real-number model tests"""
import math
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
KNOWN = Path(__file__).parent / "cases" / "model_known.args"
SOURCES = [ROOT / "model" / "whippet_rx.sv", ROOT / "model" / "whippet_rx_tb.sv"]


def read_args(path):
    """Plusargs of a case file, by name, in file order."""
    args = {}
    for line in path.read_text().splitlines():
        line = line.strip()
        if line and not line.startswith("#"):
            name, value = line.lstrip("+").split("=", 1)
            args[name] = value
    return args


def run_model(vvp_file, args):
    """Run vvp with these plusargs and return the finished process."""
    command = ["vvp", "-n", str(vvp_file)] + [f"+{name}={value}" for name, value in args.items()]
    return subprocess.run(command, capture_output=True, text=True)


def points(process):
    """Rows of the point lines, as floats."""
    assert process.returncode == 0, process.stdout + process.stderr
    lines = process.stdout.splitlines()
    assert "done" in lines, process.stdout
    return [[float(word) for word in line.split()[1:]] for line in lines if line.startswith("point ")]


def first_harmonic_ratio(drive, limit):
    """First harmonic of limit * tanh(drive * cos / limit), over drive."""
    theta = np.linspace(0.0, 2.0 * np.pi, 8192, endpoint=False)
    output = limit * np.tanh(drive * np.cos(theta) / limit)
    return 2.0 * np.mean(output * np.cos(theta)) / drive


def source_amplitude(p_dbm):
    return math.sqrt(8.0 * 50.0 * 10 ** ((p_dbm - 30.0) / 10.0))


@pytest.fixture(scope="session")
def model_vvp(tmp_path_factory):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("iverilog and vvp must be on PATH to test the model")
    output = tmp_path_factory.mktemp("model") / "whippet_rx.vvp"
    print(f"compiling the model into {output}")
    subprocess.run(["iverilog", "-g2012", "-o", str(output)] + [str(source) for source in SOURCES], check=True)
    return output


@pytest.fixture
def known():
    return read_args(KNOWN)


# Parameters of the LNA in each gain mode
MODE_SUFFIX = {"0": "", "1": "_low"}


@pytest.mark.parametrize("mode", ["0", "1"])
def test_known_gain_imbalance_and_phase(model_vvp, known, mode):
    print(f"running the known case at one small input with gain_low={mode}")
    known["gain_low"] = mode
    assert float(known["noise_density"]) == 0.0
    assert float(known["phase_error_deg"]) != 0.0
    gain_i, gain_q, q_lead = points(run_model(model_vvp, known))[0][1:]
    f_if = float(known["f_rf"]) - float(known["f_lo"])
    lna_gain = float(known["lna_gain" + MODE_SUFFIX[mode]])
    expected = 20 * math.log10(
        lna_gain * float(known["mixer_gain"]) / math.sqrt(1 + (f_if / float(known["if_pole"])) ** 2)
    )
    print(f"gain_i {gain_i:.4f} dB against {expected:.4f} dB, q_lead {q_lead:.4f} deg")
    assert gain_i == pytest.approx(expected, abs=0.05)
    assert gain_q - gain_i == pytest.approx(-float(known["imbalance_db"]), abs=0.02)
    assert q_lead == pytest.approx(90.0 + float(known["phase_error_deg"]), abs=0.1)


def test_swapped_phase_error_sign(model_vvp, known):
    print("running the known case with the phase error negated")
    known["phase_error_deg"] = str(-float(known["phase_error_deg"]))
    q_lead = points(run_model(model_vvp, known))[0][3]
    assert q_lead == pytest.approx(90.0 + float(known["phase_error_deg"]), abs=0.1)


@pytest.mark.parametrize("stage, mode, large", [("lna", "0", -10.0), ("mixer", "0", -10.0),
                                                 ("lna", "1", 10.0), ("mixer", "1", 10.0)])
def test_compression_follows_tanh(model_vvp, known, stage, mode, large):
    small = -60.0
    suffix = MODE_SUFFIX[mode]
    known.update(p_start_dbm=small, p_stop_dbm=large, p_step_db=large - small, gain_low=mode)
    drive = {power: float(known["pin_ratio" + suffix]) * float(known["lna_gain" + suffix]) * source_amplitude(power)
             for power in (small, large)}
    if stage == "lna":
        known["mixer_limit"] = "1e6"
        limit = float(known["lna_limit" + suffix])
    else:
        known["lna_limit" + suffix] = "1e6"
        limit = float(known["mixer_limit"])
    print(f"running {small} and {large} dBm with gain_low={mode} and only the {stage} stage limiting at {limit} V")
    rows = points(run_model(model_vvp, known))
    measured = rows[1][1] - rows[0][1]
    expected = 20 * math.log10(first_harmonic_ratio(drive[large], limit) / first_harmonic_ratio(drive[small], limit))
    print(f"gain drop {measured:.4f} dB against {expected:.4f} dB")
    assert expected < -1.0
    assert measured == pytest.approx(expected, abs=0.05)


def test_noise_is_repeatable(model_vvp, known):
    known.update(noise_density="1e-9", p_start_dbm=-60, p_stop_dbm=-50, p_step_db=5)
    print("running the noisy case twice with one seed")
    first = run_model(model_vvp, known)
    second = run_model(model_vvp, known)
    assert points(first) == points(second)
    assert first.stdout == second.stdout

    print("running it without noise and with another seed")
    quiet = points(run_model(model_vvp, dict(known, noise_density="0")))
    other = points(run_model(model_vvp, dict(known, seed=str(int(known["seed"]) + 1))))
    assert points(first) != quiet
    assert points(first) != other


@pytest.mark.parametrize("name", ["if_pole", "seed", "f_rf", "step", "lna_gain_low", "gain_low"])
def test_missing_plusarg_fails(model_vvp, known, name):
    print(f"running without +{name}")
    del known[name]
    process = run_model(model_vvp, known)
    assert process.returncode != 0
    assert name in process.stdout + process.stderr
    assert not any(line.startswith("point ") for line in process.stdout.splitlines())


@pytest.mark.parametrize("name, value", [
    ("lna_gain", "abc"),
    ("lna_gain", "1.5x"),
    ("imbalance_db", "abc"),
    ("seed", "abc"),
    ("settle", ""),
    ("if_pole", "0"),
    ("step", "-2e-12"),
    ("lna_limit_low", "0"),
    ("noise_density_low", "-1e-9"),
    ("gain_low", "2"),
    ("gain_low", "1.5"),
])
def test_garbled_plusarg_fails(model_vvp, known, name, value):
    print(f"running with +{name}={value}")
    known[name] = value
    process = run_model(model_vvp, known)
    assert process.returncode != 0
    assert name in process.stdout + process.stderr
    assert not any(line.startswith("point ") for line in process.stdout.splitlines())
