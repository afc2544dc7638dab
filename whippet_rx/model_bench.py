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

F_RF = 2.46e9
F_LO = 4.88e9
# The chain comparison runs at the chain bench's own drive, -50 dBm available
CHAIN_AMPLITUDE = 2e-3
# Compression is read at -22 dBm available, just above the stretch row's -25 dBm
LARGE_AMPLITUDE = 50e-3
MODEL_SWEEP = {"p_stop_dbm": 5.0, "p_step_db": 0.5, "settle": 20e-9, "step": 2.5e-12}
MODEL_SEED = 1
ERROR_PATTERN = re.compile(r"^\s*(error|fatal)\b|timestep too small|doAnalyses: iteration limit|"
                           r"simulation\(s\) aborted", re.IGNORECASE | re.MULTILINE)


class Bench:
    """Decks run in sub-folders of the run folder, each with the corner's header and cells."""

    def __init__(self, root, folder, header, netlist, vdd):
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

        print(f"# model: running {name} ({deck})", flush=True)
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


def lna_small_signal(bench):
    """Pin ratio, LNA gain, added noise and lna_out impedance at the RF frequency."""
    folder = bench.simulate("lna", "benches/model_lna.sp", f_rf=F_RF)
    gain = read_columns(folder / "model_lna_gain.dat", ["pin_re", "pin_im", "out_re", "out_im"],
                        scale="frequency")
    pin = complex(at_frequency(gain, "pin_re", F_RF), at_frequency(gain, "pin_im", F_RF))
    out = complex(at_frequency(gain, "out_re", F_RF), at_frequency(gain, "out_im", F_RF))
    noise = read_columns(folder / "model_lna_noise.dat", ["input_noise"], scale="frequency")
    impedance = read_columns(folder / "model_lna_zout.dat", ["zout_re", "zout_im"], scale="frequency")
    if abs(pin) == 0:
        raise MeasurementError("lna: the pin carries no signal")
    return {"pin_ratio": abs(pin), "lna_gain": abs(out / pin),
            "lna_noise": at_frequency(noise, "input_noise", F_RF),
            "zout": complex(at_frequency(impedance, "zout_re", F_RF), at_frequency(impedance, "zout_im", F_RF))}


def lna_tone_gain(bench, name, amplitude):
    """Gain from the pin to lna_out in a transient at one source amplitude."""
    folder = bench.simulate(name, "benches/model_lna_tran.sp", f_rf=F_RF, rf_amp=amplitude)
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


def chain_gain(bench):
    """Conversion gain of the whole chain on transistors, at the chain bench's drive."""
    folder = bench.simulate("chain", "benches/chain.sp", rf_amp=CHAIN_AMPLITUDE)
    params = read_params(folder, "chain", ["f_rf", "f_lo", "start", "stop"])
    data = read_columns(folder / "chain.dat", ["pin", "if_i", "if_q"])
    return chain_figures(data["time"], data["pin"], data["if_i"], data["if_q"], params["f_rf"],
                         params["f_lo"] / 2, params["start"], params["stop"])


def run_model(root, folder, arguments):
    """Compile and run the SystemVerilog model, and return its sweep."""
    build = folder / "model"
    build.mkdir(parents=True, exist_ok=True)
    compiled = build / "whippet_rx.vvp"
    sources = [str(root / "model/whippet_rx.sv"), str(root / "model/whippet_rx_tb.sv")]
    compile_run = subprocess.run(["iverilog", "-g2012", "-o", str(compiled)] + sources,
                                 capture_output=True, text=True)
    if compile_run.returncode != 0:
        raise MeasurementError(f"iverilog failed: {compile_run.stderr.strip()}")
    plusargs = [f"+{key}={value:.12g}" if isinstance(value, float) else f"+{key}={value}"
                for key, value in arguments.items()]
    (build / "plusargs.txt").write_text("\n".join(plusargs) + "\n")
    print("# model: running the SystemVerilog model under Icarus", flush=True)
    model_run = subprocess.run(["vvp", "-n", str(compiled)] + plusargs, cwd=build,
                               capture_output=True, text=True)
    (build / "vvp.log").write_text(model_run.stdout + model_run.stderr)
    if model_run.returncode != 0:
        raise MeasurementError(f"the model run failed with {model_run.returncode}, see {build}/vvp.log")
    return read_points(model_run.stdout)


def measure(root, folder, header, netlist, vdd):
    bench = Bench(root, folder, header, netlist, vdd)
    f_if = F_RF - F_LO / 2
    first_runs = {"lna": (lna_small_signal, ()), "lna_small": (lna_tone_gain, ("lna_small", CHAIN_AMPLITUDE)),
                  "lna_large": (lna_tone_gain, ("lna_large", LARGE_AMPLITUDE)),
                  "mixer_noise": (mixer_noise, (f_if,)), "chain": (chain_gain, ())}

    # Start the block runs that need nothing from the others side by side
    # Each is one single-threaded ngspice. For about two minutes they take more cores than signoff
    # counts for the bench, which cuts the bench from about 9 to 3 minutes at the end of a whole run.
    with ThreadPoolExecutor(len(first_runs)) as pool:
        started = {name: pool.submit(function, bench, *arguments)
                   for name, (function, arguments) in first_runs.items()}
        first = {name: future.result() for name, future in started.items()}

    # LNA, with the mixers as load
    lna = first["lna"]
    _, small_gain = first["lna_small"]
    large_pin, large_gain = first["lna_large"]
    lna_limit = compression(large_gain / small_gain, small_gain * large_pin)
    print(f"# model: LNA gain {20 * math.log10(lna['lna_gain']):.3f} dB (AC), "
          f"{20 * math.log10(large_gain / small_gain):.3f} dB at {large_pin * 1e3:.2f} mV on the pin")

    # Mixers from lna_out, the coupling capacitor included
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
    total = cascade_density(lna["lna_noise"], mixer_density, to_lna_out)

    # Transistor chain for the comparison
    chain = first["chain"]

    # Model sweep from the chain's drive upwards
    start_dbm = available_dbm(CHAIN_AMPLITUDE)
    unlimited = 1e3
    arguments = {
        "f_rf": F_RF, "f_lo": F_LO / 2, "pin_ratio": lna["pin_ratio"], "lna_gain": lna["lna_gain"],
        "lna_limit": lna_limit or unlimited,
        "mixer_gain": gain_before_pole(small_mixer, f_if, pole),
        "mixer_limit": mixer_limit or unlimited,
        "imbalance_db": small.gain_imbalance_db, "phase_error_deg": small.phase_error_deg,
        "if_pole": pole, "noise_density": total, "seed": MODEL_SEED, "p_start_dbm": start_dbm,
    }
    arguments.update(MODEL_SWEEP)
    points = run_model(Path(root), Path(folder), arguments)
    model_gain = points[0, 1]
    sweep = "input_dbm gain_db\n" + "".join(f"{power:.4f} {gain:.6f}\n" for power, gain in points[:, :2])
    (Path(folder) / "sweep.dat").write_text(sweep)

    # Cascade summary for the datasheet
    lna_nf = noise_figure_db(lna["lna_noise"] ** 2)
    summary = {
        "lna_gain_db": 20 * math.log10(lna["lna_gain"]),
        "lna_nf_db": lna_nf,
        "mixer_gain_db": small.conversion_gain_db,
        "mixer_noise_nv": mixer_density * 1e9,
        "mixer_nf_db": noise_figure_from_density(mixer_density, lna["zout"].real),
        "cascade_nf_db": noise_figure_from_density(total),
        "if_pole_mhz": pole / 1e6,
        "conversion_gain_db": chain.conversion_gain_db,
        "model_gain_db": model_gain,
    }
    (Path(folder) / "cascade.txt").write_text("".join(f"{key} {value:.6g}\n" for key, value in summary.items()))
    for key, value in summary.items():
        print(f"# model: {key} {value:.4f}")
    print(f"# model: gain {model_gain:.3f} dB from the model, {chain.conversion_gain_db:.3f} dB "
          f"from the transistors at {start_dbm:.1f} dBm")
    return (gain_error(model_gain, chain.conversion_gain_db),
            compression_point(points[:, 0], points[:, 1]))


def main(arguments=None):
    parser = argparse.ArgumentParser(description="The whippet-rx model bench")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--vdd", type=float, default=os.environ.get("SIGNOFF_VDD"))
    options = parser.parse_args(arguments)
    missing = [name for name in ("dir", "header", "netlist", "vdd") if getattr(options, name) is None]
    if missing:
        print(f"error: model: {', '.join(missing)} not given (the SIGNOFF_ variables are unset)",
              file=sys.stderr)
        return 2
    try:
        error, p1db = measure(Path.cwd(), options.dir, options.header, options.netlist, float(options.vdd))
    except MeasurementError as failure:
        print(f"error: model: {failure}", file=sys.stderr)
        return 1
    print(f"gain_error_db = {error:.6g}")
    print(f"p1db_dbm = {p1db:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
