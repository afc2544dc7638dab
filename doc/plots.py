"""Datasheet plots

Draws the PNG files in doc/ from the run folders that `signoff run` leaves in
build/signoff/whippet_rx/spec, or in the spec folder given. Run it from the project root
after a whole run:
    python3 doc/plots.py [SPEC]
A plot whose inputs are missing is skipped with a message, and the script then exits with 1.
"""
import argparse
import csv
import re
import sys
from collections import defaultdict
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from whippet_rx import MeasurementError  # noqa: E402
from whippet_rx.model_params import compression_point  # noqa: E402
from whippet_rx.noise import noise_figure_db, s11_db  # noqa: E402
from whippet_rx.waveform import read_columns  # noqa: E402

RUNS = Path("build/signoff/whippet_rx/spec")
OUT = Path("doc")
RECORDS = Path("doc/records")
CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold", "ff_hot")
MARKERS = {"tt": "o", "ss_hot": "v", "ss_cold": "^", "ff_cold": "s", "ff_hot": "D"}


class MissingInput(Exception):
    """A plot's input file is not there"""


def save(figure, axis, xlabel, ylabel, title, name):
    """Label a figure and write it to doc/"""
    axis.set_xlabel(xlabel)
    axis.set_ylabel(ylabel)
    axis.set_title(title, fontsize=9)
    axis.legend(fontsize=8, loc="upper right")
    figure.tight_layout()
    figure.savefig(OUT / name)
    print(f"plots: wrote {OUT / name}")


def pair_plot(record, traces, scale, width):
    """Two waveforms of one record against time in ns"""
    data = read_columns(RUNS / record, [name for name, _ in traces])
    figure, axis = plt.subplots(figsize=(6, 3), dpi=100)
    for name, label in traces:
        axis.plot(data["time"] * 1e9, data[name] * scale, label=label, linewidth=width)
    return figure, axis


def chain_plot():
    """IF outputs of the whole chain at tt"""
    figure, axis = pair_plot("chain/tt/chain.dat", [("if_i", "I (if_ip - if_in)"),
                                                    ("if_q", "Q (if_qp - if_qn)")], 1e3, 0.8)
    axis.axvspan(10, 60, color="0.92", zorder=0)
    save(figure, axis, "time (ns)", "differential IF (mV)",
         "Whole chain at tt, RF 2.46 GHz at 2 mV, LO 4.88 GHz (extracted core)", "chain_tt.png")


def startup_plot():
    """Divider power-up at tt"""
    figure, axis = pair_plot("startup/tt_state_0/startup.dat",
                             [("latch_i", "I latch (div_ip - div_in)"),
                              ("latch_q", "Q latch (div_qp - div_qn)")], 1.0, 0.6)
    axis.axvline(15, color="0.5", linestyle="--", linewidth=0.8)
    axis.text(15.5, -0.75, "en rises", fontsize=8)
    save(figure, axis, "time (ns)", "latch output (V)",
         "Divider power-up at tt, supply ramp 0 to 5 ns (extracted core)", "startup_tt.png")


def corner_s11(corner):
    """Frequency in GHz and S11 in dB of one corner's lna_ac run"""
    data = read_columns(RUNS / f"lna_ac/{corner}/s11.dat", ["pin_re", "pin_im", "source"],
                        scale="frequency")
    pin = data["pin_re"] + 1j * data["pin_im"]
    return data["frequency"] / 1e9, [s11_db(value, source) for value, source in zip(pin, data["source"])]


def match_plot():
    """Input match at the five corners"""
    figure, axis = plt.subplots(figsize=(6, 3), dpi=100)
    for corner in CORNERS:
        axis.plot(*corner_s11(corner), label=corner)
    axis.axhline(-10, color="0.5", linestyle="--", linewidth=0.8)
    save(figure, axis, "frequency (GHz)", "S11 (dB)",
         "LNA input match with the mixers as load (schematic)", "s11_corners.png")


def lna_plot():
    """S11 and noise figure of the LNA at the five corners"""
    figure, (match_axis, noise_axis) = plt.subplots(1, 2, figsize=(6, 3), dpi=100)
    for corner in CORNERS:
        match_axis.plot(*corner_s11(corner), label=corner, linewidth=0.9)

        # Densities are in V per root hertz
        noise = read_columns(RUNS / f"lna_ac/{corner}/noise.dat", ["input_noise"], scale="frequency")
        figures = [noise_figure_db(density ** 2) for density in noise["input_noise"]]
        noise_axis.plot(noise["frequency"] / 1e9, figures, label=corner, linewidth=0.9,
                        marker=MARKERS[corner], markersize=3)
    match_axis.axhline(-10, color="0.5", linestyle="--", linewidth=0.8)
    noise_axis.axhline(4.5, color="0.5", linestyle="--", linewidth=0.8)
    match_axis.set_xlabel("frequency (GHz)")
    match_axis.set_ylabel("S11 (dB)")
    noise_axis.set_xlabel("frequency (GHz)")
    noise_axis.set_ylabel("noise figure (dB)")
    noise_axis.set_ylim(0, 5)
    match_axis.legend(fontsize=7, loc="lower right")
    figure.suptitle("LNA input match and noise figure, mixers as load (schematic LNA)", fontsize=9)
    figure.tight_layout()
    figure.savefig(OUT / "lna_corners.png")
    print(f"plots: wrote {OUT / 'lna_corners.png'}")


def read_compression_points(path):
    """Transistor points of the compression record as (input_dbm, gain_db) pairs"""
    if not path.is_file():
        raise MissingInput(f"{path}: no transistor points, the model bench has not been recorded")
    points = []
    for line in path.read_text().splitlines():
        fields = line.split()
        if len(fields) == 3 and fields[0] == "point":
            points.append((float(fields[1]), float(fields[2])))
    if not points:
        raise MissingInput(f"{path}: no line of the form 'point <input_dbm> <gain_db>'")
    return points


def read_compression_bench(path):
    """Low-gain transistor points of the compression bench's log as (input_dbm, gain_db) pairs"""
    if not path.is_file():
        raise MissingInput(f"{path}: no log of the compression bench")
    pattern = re.compile(r"^# compression: (\S+) dBm available, .* conversion gain (\S+) dB,")
    points = [(float(match.group(1)), float(match.group(2)))
              for match in map(pattern.match, path.read_text().splitlines()) if match]
    if len(points) != 2:
        raise MissingInput(f"{path}: {len(points)} level lines of the compression bench, two expected")
    return points


def compression_plot(points_path):
    """Gain compression of the model at tt in both modes, with the transistor points"""
    figure, axis = plt.subplots(figsize=(6, 3.4), dpi=100)
    modes = [("high gain", "sweep.dat", read_compression_points(points_path)),
             ("low gain", "sweep_low.dat", read_compression_bench(RUNS / "compression/tt/command.log"))]
    for (mode, name, points), color in zip(modes, ("C0", "C1")):
        sweep = RUNS / "model/tt" / name
        if not sweep.is_file():
            raise MissingInput(f"{sweep}: no model sweep, the model bench has not run")
        data = read_columns(sweep, ["gain_db"], scale="input_dbm")
        axis.plot(data["input_dbm"], data["gain_db"], color=color, label=f"model, {mode}", linewidth=1.0)
        axis.plot([point[0] for point in points], [point[1] for point in points], "o", color=color,
                  label=f"transistors, {mode}", markersize=5, fillstyle="none")

        # Mark the 1 dB point of the model
        compression = compression_point(data["input_dbm"], data["gain_db"])
        axis.axvline(compression, color=color, linestyle=":", linewidth=0.8)
        axis.text(compression + 0.5, data["gain_db"][0] + 2, f"P1dB {compression:.1f} dBm", fontsize=8,
                  color=color)
    axis.set_ylim(top=30)
    save(figure, axis, "input power available (dBm)", "conversion gain (dB)",
         "Gain compression at tt, model and transistors", "model_compression.png")


def read_sensitivity(path):
    """Least dividing amplitude by corner and frequency from the sensitivity record"""
    if not path.is_file():
        raise MissingInput(f"{path}: no sensitivity record, run make sensitivity")
    corners, table = None, {}
    for line in path.read_text().splitlines():
        fields = line.split()
        if line.startswith("f_lo (GHz)"):
            corners = fields[2:]
            continue
        if corners is None or len(fields) != len(corners) + 1 or line.startswith("#"):
            continue
        frequency = float(fields[0])
        for corner, cell in zip(corners, fields[1:]):
            table[(corner, frequency)] = None if cell == "-" else float(cell)
    if not table:
        raise MissingInput(f"{path}: no table of least amplitudes")
    return corners, table


def sensitivity_plot():
    """Least LO drive that divides, against frequency"""
    corners, table = read_sensitivity(RECORDS / "sensitivity.txt")
    figure, axis = plt.subplots(figsize=(6, 3), dpi=100)
    for corner in corners:
        frequencies = sorted(frequency for key_corner, frequency in table if key_corner == corner)
        amplitudes = [table[(corner, frequency)] for frequency in frequencies]
        shown = [(frequency, amplitude * 1e3) for frequency, amplitude in zip(frequencies, amplitudes)
                 if amplitude is not None]
        axis.plot([item[0] for item in shown], [item[1] for item in shown], label=corner,
                  marker=MARKERS.get(corner, "o"), markersize=4, linewidth=0.9)
    axis.axvspan(4.8, 4.96, color="0.92", zorder=0)
    axis.axhline(200, color="0.5", linestyle="--", linewidth=0.8)
    axis.text(3.62, 205, "specified drive", fontsize=8)
    axis.set_ylim(0, 230)
    save(figure, axis, "LO frequency (GHz)", "least amplitude (mV peak)",
         "Divider input sensitivity, each side through 50 ohm (schematic)", "divider_sensitivity.png")


def read_draws(path):
    """Phase error and gain imbalance of each corner and draw from values.csv"""
    if not path.is_file():
        raise MissingInput(f"{path}: no values of a whole run")
    draws = defaultdict(dict)
    with path.open(newline="") as handle:
        for record in csv.DictReader(handle):
            if record["row"] not in ("iq_phase_error", "iq_gain_imbalance"):
                continue
            words = record["where"].split()
            if len(words) != 3 or words[1] != "sample":
                continue
            draws[(words[0], int(words[2]))][record["row"]] = float(record["value"])
    pairs = {key: value for key, value in draws.items() if len(value) == 2}
    if not pairs:
        raise MissingInput(f"{path}: no I/Q rows with mismatch draws")
    return pairs


def iq_plot():
    """I/Q error of every draw at every corner"""
    pairs = read_draws(RUNS / "values.csv")
    figure, axis = plt.subplots(figsize=(6, 3), dpi=100)
    for corner in CORNERS:
        keys = sorted(key for key in pairs if key[0] == corner)
        if not keys:
            continue
        axis.plot([pairs[key]["iq_gain_imbalance"] for key in keys],
                  [pairs[key]["iq_phase_error"] for key in keys], MARKERS[corner], label=corner,
                  markersize=4, fillstyle="none")
    axis.add_patch(plt.Rectangle((-0.5, -3), 1.0, 6, fill=False, edgecolor="0.5", linestyle="--",
                                 linewidth=0.8))
    axis.set_xlim(-0.6, 0.6)
    axis.set_ylim(-3.5, 3.5)
    save(figure, axis, "gain imbalance, I minus Q (dB)", "phase error (deg)",
         f"I/Q error of {len(pairs)} draws over the corners, untrimmed (extracted core)",
         "iq_draws.png")


def main(arguments=None):
    global RUNS, OUT
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("spec", type=Path, nargs="?", default=RUNS,
                        help="spec folder of a whole run of signoff/whippet_rx.toml")
    parser.add_argument("--out", type=Path, default=OUT, help="folder for the PNG files")
    parser.add_argument("--points", type=Path, default=RECORDS / "model_compression.txt",
                        help="transistor points of the compression plot")
    options = parser.parse_args(arguments)
    RUNS, OUT = options.spec, options.out
    OUT.mkdir(parents=True, exist_ok=True)
    print(f"plots: reading {RUNS}")

    plots = [chain_plot, startup_plot, match_plot, lna_plot,
             lambda: compression_plot(options.points), sensitivity_plot, iq_plot]
    skipped = 0
    for plot in plots:
        try:
            plot()
        except (MissingInput, MeasurementError) as error:
            print(f"plots: skipped, {error}")
            skipped += 1
        finally:
            plt.close("all")
    if skipped:
        print(f"plots: {skipped} of {len(plots)} plots skipped")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
