"""Model bench

Run as `python3 -m whippet_rx.model_bench`, the command of the `model` bench, which
signoff starts in the project root with the SIGNOFF_ variables set.
"""
import argparse
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import MeasurementError
from .model_params import (available_dbm, cascade_density, compression, compression_point,
                           gain_before_pole, gain_error, noise_figure_from_density, pole_frequency,
                           read_points)
from .noise import noise_figure_db
from .post import read_params
from .quadrature import chain_figures
from .tone import fit_tone
from .waveform import read_columns
from .worst import largest

F_RF = 2.46e9
F_LO = 4.88e9
# The chain comparison runs at the chain bench's own drive, -50 dBm available
CHAIN_AMPLITUDE = 2e-3
# Compression is read at -22 dBm available, just above the stretch row's -25 dBm
LARGE_AMPLITUDE = 50e-3
# In low gain the LNA's limit is read at -6 dBm available, near that mode's compression point
LOW_GAIN_LARGE_AMPLITUDE = 0.317
MODEL_SWEEP = {"p_step_db": 0.5, "settle": 20e-9, "step": 2.5e-12}
# The low-gain sweep reaches further, since that mode compresses near -6 dBm
SWEEP_STOP_DBM = {0: 5.0, 1: 15.0}
MODEL_SEED = 1
ERROR_PATTERN = re.compile(r"^\s*(error|fatal)\b|timestep too small|doAnalyses: iteration limit|"
                           r"simulation\(s\) aborted", re.IGNORECASE | re.MULTILINE)


class Bench:
    """Decks run in sub-folders of the run folder, each with the corner's header and cells."""

    def __init__(self, root, folder, header, netlist, vdd, label="model"):
        self.label = label
        self.root = Path(root).resolve()
        self.folder = Path(folder).resolve()
        self.header = Path(header).resolve()
        self.netlist = Path(netlist).resolve()
        self.vdd = vdd

    def simulate(self, name, deck, **params):
        """Run one deck with its parameters overridden, and return its folder."""
        folder = self.folder / name
        folder.mkdir(parents=True, exist_ok=True)
        source = (self.root / deck).read_text().splitlines()
        lines = [source[0], f".include {self.header}", f".include {self.netlist}"]
        for line in source[1:]:
            match = re.match(r"^\.include\s+(\S+)", line, re.IGNORECASE)
            if match:
                line = f".include {self.root / match.group(1)}"
            if line.strip().lower() == ".end":
                continue
            lines.append(line)

        # The corner's supply and the overrides come last, so they win over the deck's own
        params = dict(params, vdd=self.vdd)
        lines.append(".param " + " ".join(f"{key}={value:.12g}" for key, value in params.items()))
        lines.append(".end")
        (folder / "run.sp").write_text("\n".join(lines) + "\n")

        # Write the line whole, since runs started side by side print at once
        print(f"# {self.label}: running {name} ({deck})\n", end="", flush=True)
        with (folder / "run.log").open("w") as log:
            result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log,
                                    stderr=subprocess.STDOUT)
        text = (folder / "run.log").read_text(errors="replace")
        if result.returncode != 0:
            raise MeasurementError(f"{name}: ngspice exited with {result.returncode}, see {folder}/run.log")
        found = ERROR_PATTERN.search(text)
        if found:
            raise MeasurementError(f"{name}: ngspice reported '{found.group(0).strip()}', "
                                   f"see {folder}/run.log")
        return folder


def at_frequency(columns, name, frequency):
    """One column of a frequency sweep, interpolated at a frequency inside it."""
    axis = columns["frequency"]
    if not axis[0] <= frequency <= axis[-1]:
        raise MeasurementError(f"the sweep from {axis[0]:g} to {axis[-1]:g} Hz does not reach {frequency:g} Hz")
    return float(np.interp(frequency, axis, columns[name]))


def lna_small_signal(bench, name, gain_low):
    """Pin ratio, LNA gain, added noise and lna_out impedance at the RF frequency."""
    folder = bench.simulate(name, "benches/model_lna.sp", f_rf=F_RF, gain_low=gain_low)
    gain = read_columns(folder / "model_lna_gain.dat", ["pin_re", "pin_im", "out_re", "out_im"],
                        scale="frequency")
    pin = complex(at_frequency(gain, "pin_re", F_RF), at_frequency(gain, "pin_im", F_RF))
    out = complex(at_frequency(gain, "out_re", F_RF), at_frequency(gain, "out_im", F_RF))
    noise = read_columns(folder / "model_lna_noise.dat", ["input_noise"], scale="frequency")
    impedance = read_columns(folder / "model_lna_zout.dat", ["zout_re", "zout_im"], scale="frequency")
    if abs(pin) == 0:
        raise MeasurementError(f"{name}: the pin carries no signal")
    return {"pin_ratio": abs(pin), "lna_gain": abs(out / pin),
            "lna_noise": at_frequency(noise, "input_noise", F_RF),
            "zout": complex(at_frequency(impedance, "zout_re", F_RF), at_frequency(impedance, "zout_im", F_RF))}


def lna_tone_gain(bench, name, amplitude, gain_low):
    """Gain from the pin to lna_out in a transient at one source amplitude."""
    folder = bench.simulate(name, "benches/model_lna_tran.sp", f_rf=F_RF, rf_amp=amplitude, gain_low=gain_low)
    params = read_params(folder, "model_lna_tran", ["f_rf", "start", "stop"])
    data = read_columns(folder / "model_lna_tran.dat", ["pin", "lna_out"])
    pin = fit_tone(data["time"], data["pin"], params["f_rf"], params["start"], params["stop"])
    out = fit_tone(data["time"], data["lna_out"], params["f_rf"], params["start"], params["stop"])
    return pin.amplitude, out.amplitude / pin.amplitude


def mixer_tones(bench, name, drive):
    """Mixer gain from lna_out to each IF output, and Q against I, at one drive current."""
    folder = bench.simulate(name, "benches/model_mixer.sp", f_rf=F_RF, f_lo=F_LO, drive=drive)
    params = read_params(folder, "model_mixer", ["f_rf", "f_lo", "start", "stop"])
    data = read_columns(folder / "model_mixer.dat", ["lna_out", "if_i", "if_q"])
    figures = chain_figures(data["time"], data["lna_out"], data["if_i"], data["if_q"],
                            params["f_rf"], params["f_lo"] / 2, params["start"], params["stop"])
    lna_out = fit_tone(data["time"], data["lna_out"], params["f_rf"], params["start"], params["stop"])
    return lna_out.amplitude, figures


def mixer_noise(bench, f_if):
    """Output noise of each mixer at the IF, averaged over the two frozen LO states, and the IF pole."""
    folder = bench.simulate("mixer_noise", "benches/model_mixer_noise.sp", f_if=f_if)
    states = (folder / "model_mixer_noise.states")
    if not states.is_file():
        raise MeasurementError("mixer_noise: the latch states were not written")
    lines = states.read_text().splitlines()
    if [line.split()[0] for line in lines if line.split()] != ["state_1", "state_4"]:
        raise MeasurementError("mixer_noise: the latch states file does not hold states 1 and 4")
    for line in lines:
        fields = line.split()
        sign = -1.0 if fields[0] == "state_4" else 1.0
        try:
            latch_i, latch_q = float(fields[1]), float(fields[2])
        except (IndexError, ValueError) as error:
            raise MeasurementError(f"mixer_noise: unparsed latch state line '{line}'") from error
        if sign * latch_i < 0.1 or sign * latch_q < 0.1:
            raise MeasurementError(f"mixer_noise: {fields[0]} did not hold its latch state "
                                   f"(I {latch_i:.3f} V, Q {latch_q:.3f} V)")
    densities = {}
    for side in ("i", "q"):
        power = [at_frequency(read_columns(folder / f"model_mixer_noise_{side}_{state}.dat", [f"noise_{side}"],
                                           scale="frequency"), f"noise_{side}", f_if) ** 2 for state in (1, 4)]
        densities[side] = math.sqrt(sum(power) / len(power))
    load = read_columns(folder / "model_mixer_pole.dat", ["zload"], scale="frequency")
    return densities, pole_frequency(load["frequency"], load["zload"])


def chain_gain(bench, name, amplitude, gain_low):
    """Conversion gain of the whole chain on transistors at one source amplitude."""
    folder = bench.simulate(name, "benches/chain.sp", rf_amp=amplitude, gain_low=gain_low)
    params = read_params(folder, "chain", ["f_rf", "f_lo", "start", "stop"])
    data = read_columns(folder / "chain.dat", ["pin", "if_i", "if_q"])
    return chain_figures(data["time"], data["pin"], data["if_i"], data["if_q"], params["f_rf"],
                         params["f_lo"] / 2, params["start"], params["stop"])


def chain_pin_amplitude(bench, name):
    """Amplitude of the RF tone on the pin in a chain run that has finished."""
    folder = bench.folder / name
    params = read_params(folder, "chain", ["f_rf", "start", "stop"])
    data = read_columns(folder / "chain.dat", ["pin"])
    return fit_tone(data["time"], data["pin"], params["f_rf"], params["start"], params["stop"]).amplitude


def compile_model(root, folder):
    """Compile the SystemVerilog model and its sweep testbench."""
    build = folder / "model"
    build.mkdir(parents=True, exist_ok=True)
    compiled = build / "whippet_rx.vvp"
    sources = [str(root / "model/whippet_rx.sv"), str(root / "model/whippet_rx_tb.sv")]
    compile_run = subprocess.run(["iverilog", "-g2012", "-o", str(compiled)] + sources,
                                 capture_output=True, text=True)
    if compile_run.returncode != 0:
        raise MeasurementError(f"iverilog failed: {compile_run.stderr.strip()}")
    return compiled


def plusarg_list(arguments):
    """Plusargs for vvp, reals written in full."""
    return [f"+{key}={value:.12g}" if isinstance(value, float) else f"+{key}={value}"
            for key, value in arguments.items()]


def run_model(compiled, name, arguments):
    """Run the compiled model's sweep with these plusargs, and return its points."""
    build = compiled.parent
    plusargs = plusarg_list(arguments)
    (build / f"{name}.plusargs").write_text("\n".join(plusargs) + "\n")
    print(f"# model: running the SystemVerilog model under Icarus ({name})\n", end="", flush=True)
    model_run = subprocess.run(["vvp", "-n", str(compiled)] + plusargs, cwd=build,
                               capture_output=True, text=True)
    (build / f"{name}.log").write_text(model_run.stdout + model_run.stderr)
    if model_run.returncode != 0:
        raise MeasurementError(f"the model run {name} failed with {model_run.returncode}, see {build}/{name}.log")
    return read_points(model_run.stdout)


def lna_limit(lna, small, large, name):
    """Output limit of the LNA's tanh, from its gain at two source amplitudes."""
    _, small_gain = small
    large_pin, large_gain = large
    limit = compression(large_gain / small_gain, small_gain * large_pin)
    print(f"# model: {name} gain {20 * math.log10(lna['lna_gain']):.3f} dB (AC), "
          f"{20 * math.log10(large_gain / small_gain):.3f} dB at {large_pin * 1e3:.2f} mV on the pin")
    return limit


def measure(root, folder, header, netlist, vdd):
    bench = Bench(root, folder, header, netlist, vdd)
    f_if = F_RF - F_LO / 2
    first_runs = {
        "lna": (lna_small_signal, ("lna", 0)),
        "lna_small": (lna_tone_gain, ("lna_small", CHAIN_AMPLITUDE, 0)),
        "lna_large": (lna_tone_gain, ("lna_large", LARGE_AMPLITUDE, 0)),
        "lna_low": (lna_small_signal, ("lna_low", 1)),
        "lna_small_low": (lna_tone_gain, ("lna_small_low", CHAIN_AMPLITUDE, 1)),
        "lna_large_low": (lna_tone_gain, ("lna_large_low", LOW_GAIN_LARGE_AMPLITUDE, 1)),
        "mixer_noise": (mixer_noise, (f_if,)),
        "chain": (chain_gain, ("chain", CHAIN_AMPLITUDE, 0)),
        "chain_low": (chain_gain, ("chain_low", CHAIN_AMPLITUDE, 1)),
    }

    # Start the block runs that need nothing from the others side by side
    # Each is one single-threaded ngspice. For a few minutes they take more cores than signoff
    # counts for the bench, which cuts the bench's wall time at the end of a whole run.
    with ThreadPoolExecutor(len(first_runs)) as pool:
        started = {name: pool.submit(function, bench, *arguments)
                   for name, (function, arguments) in first_runs.items()}
        first = {name: future.result() for name, future in started.items()}

    # LNA in each mode, with the mixers as load
    lna, lna_low = first["lna"], first["lna_low"]
    limit = {0: lna_limit(lna, first["lna_small"], first["lna_large"], "LNA"),
             1: lna_limit(lna_low, first["lna_small_low"], first["lna_large_low"], "low-gain LNA")}

    # Mixers from lna_out, the coupling capacitor included
    # They are the same block in both modes, so the high-gain runs serve both.
    to_lna_out = lna["pin_ratio"] * lna["lna_gain"]
    with ThreadPoolExecutor(2) as pool:
        small_run = pool.submit(mixer_tones, bench, "mixer_small", CHAIN_AMPLITUDE * to_lna_out / abs(lna["zout"]))
        large_run = pool.submit(mixer_tones, bench, "mixer_large", LARGE_AMPLITUDE * to_lna_out / abs(lna["zout"]))
        (small_out, small), (large_out, large) = small_run.result(), large_run.result()
    small_mixer = 10 ** (small.conversion_gain_db / 20)
    large_mixer = 10 ** (large.conversion_gain_db / 20)
    mixer_limit = compression(large_mixer / small_mixer, large_out)
    print(f"# model: mixer gain {small.conversion_gain_db:.3f} dB at {small_out * 1e3:.2f} mV on lna_out, "
          f"{large.conversion_gain_db:.3f} dB at {large_out * 1e3:.2f} mV")

    # Noise and the IF pole, with the LO frozen
    densities, pole = first["mixer_noise"]
    mixer_density = densities["i"] / small_mixer
    to_lna_out_low = lna_low["pin_ratio"] * lna_low["lna_gain"]
    total = cascade_density(lna["lna_noise"], mixer_density, to_lna_out)
    total_low = cascade_density(lna_low["lna_noise"], mixer_density, to_lna_out_low)

    # Model sweeps in both modes from the chain's drive upwards
    start_dbm = available_dbm(CHAIN_AMPLITUDE)
    unlimited = 1e3
    arguments = {
        "f_rf": F_RF, "f_lo": F_LO / 2,
        "pin_ratio": lna["pin_ratio"], "lna_gain": lna["lna_gain"], "lna_limit": limit[0] or unlimited,
        "pin_ratio_low": lna_low["pin_ratio"], "lna_gain_low": lna_low["lna_gain"],
        "lna_limit_low": limit[1] or unlimited,
        "mixer_gain": gain_before_pole(small_mixer, f_if, pole),
        "mixer_limit": mixer_limit or unlimited,
        "imbalance_db": small.gain_imbalance_db, "phase_error_deg": small.phase_error_deg,
        "if_pole": pole, "seed": MODEL_SEED, "p_start_dbm": start_dbm,
        # Sweep without noise, as the transistors are silent in transient
        # With the low-gain density the one-period fit at -50 dBm read 0.2 dB low, which also
        # moved the reference of the compression point. The densities go to cascade.txt.
        "noise_density": 0.0, "noise_density_low": 0.0,
    }
    arguments.update(MODEL_SWEEP)
    compiled = compile_model(Path(root), Path(folder))

    # Keep the corner's parameters with their noise, for a user's own runs of the model
    noisy = dict(arguments, noise_density=total, noise_density_low=total_low)
    (compiled.parent / "parameters.plusargs").write_text("\n".join(plusarg_list(noisy)) + "\n")
    with ThreadPoolExecutor(2) as pool:
        runs = {mode: pool.submit(run_model, compiled, f"sweep_gain_low_{mode}",
                                  dict(arguments, gain_low=mode, p_stop_dbm=SWEEP_STOP_DBM[mode]))
                for mode in (0, 1)}
        points = {mode: run.result() for mode, run in runs.items()}
    for mode, name in ((0, "sweep.dat"), (1, "sweep_low.dat")):
        sweep = "input_dbm gain_db\n" + "".join(f"{power:.4f} {gain:.6f}\n" for power, gain in points[mode][:, :2])
        (Path(folder) / name).write_text(sweep)

    # Compare with the transistors in both modes
    chain = {0: first["chain"], 1: first["chain_low"]}
    errors = {}
    for mode, label in ((0, "high"), (1, "low")):
        model_gain = points[mode][0, 1]
        errors[mode] = gain_error(model_gain, chain[mode].conversion_gain_db)
        print(f"# model: {label} gain {model_gain:.3f} dB from the model, {chain[mode].conversion_gain_db:.3f} dB "
              f"from the transistors at {start_dbm:.1f} dBm, error {errors[mode]:.4f} dB")
    p1db = {mode: compression_point(points[mode][:, 0], points[mode][:, 1]) for mode in (0, 1)}

    # Cascade summary for the datasheet
    summary = {
        "lna_gain_db": 20 * math.log10(lna["lna_gain"]),
        "lna_nf_db": noise_figure_db(lna["lna_noise"] ** 2),
        "mixer_gain_db": small.conversion_gain_db,
        "mixer_noise_nv": mixer_density * 1e9,
        "mixer_nf_db": noise_figure_from_density(mixer_density, lna["zout"].real),
        "cascade_nf_db": noise_figure_from_density(total),
        "noise_density_nv": total * 1e9,
        "if_pole_mhz": pole / 1e6,
        "conversion_gain_db": chain[0].conversion_gain_db,
        "model_gain_db": points[0][0, 1],
        "gain_error_db": errors[0],
        "p1db_dbm": p1db[0],
        "low_gain_lna_gain_db": 20 * math.log10(lna_low["lna_gain"]),
        "low_gain_lna_nf_db": noise_figure_db(lna_low["lna_noise"] ** 2),
        "low_gain_cascade_nf_db": noise_figure_from_density(total_low),
        "low_gain_noise_density_nv": total_low * 1e9,
        "low_gain_conversion_gain_db": chain[1].conversion_gain_db,
        "low_gain_model_gain_db": points[1][0, 1],
        "low_gain_gain_error_db": errors[1],
        "low_gain_p1db_dbm": p1db[1],
    }
    (Path(folder) / "cascade.txt").write_text("".join(f"{key} {value:.6g}\n" for key, value in summary.items()))
    for key, value in summary.items():
        print(f"# model: {key} {value:.4f}")
    return largest(errors.values()), p1db[0], p1db[1]


def signoff_options(name, description, arguments):
    """The run folder, header, netlist and supply that signoff sets, or None where one is missing."""
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--vdd", type=float, default=os.environ.get("SIGNOFF_VDD"))
    options = parser.parse_args(arguments)
    missing = [key for key in ("dir", "header", "netlist", "vdd") if getattr(options, key) is None]
    if missing:
        print(f"error: {name}: {', '.join(missing)} not given (the SIGNOFF_ variables are unset)",
              file=sys.stderr)
        return None
    return options


def main(arguments=None):
    options = signoff_options("model", "The whippet-rx model bench", arguments)
    if options is None:
        return 2
    try:
        error, p1db, low_gain_p1db = measure(Path.cwd(), options.dir, options.header, options.netlist,
                                             float(options.vdd))
    except MeasurementError as failure:
        print(f"error: model: {failure}", file=sys.stderr)
        return 1
    print(f"gain_error_db = {error:.6g}")
    print(f"p1db_dbm = {p1db:.6g}")
    print(f"low_gain_p1db_dbm = {low_gain_p1db:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
