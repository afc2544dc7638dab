"""Datasheet plots

Draws the PNG files in doc/ from the run folders that `signoff run` leaves in
build/signoff/whippet_rx/spec. Run it from the project root after a whole run:
    python3 doc/plots.py
"""
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from whippet_rx.noise import s11_db  # noqa: E402
from whippet_rx.waveform import read_columns  # noqa: E402

RUNS = Path("build/signoff/whippet_rx/spec")
OUT = Path("doc")


def save(figure, axis, xlabel, ylabel, title, name):
    """Label a figure and write it to doc/"""
    axis.set_xlabel(xlabel)
    axis.set_ylabel(ylabel)
    axis.set_title(title, fontsize=9)
    axis.legend(fontsize=8, loc="upper right")
    figure.tight_layout()
    figure.savefig(OUT / name)
    print(f"plots: wrote doc/{name}")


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


def match_plot():
    """Input match at the five corners"""
    figure, axis = plt.subplots(figsize=(6, 3), dpi=100)
    for corner in ("tt", "ss_hot", "ss_cold", "ff_cold", "ff_hot"):
        data = read_columns(RUNS / f"lna_ac/{corner}/s11.dat", ["pin_re", "pin_im", "source"],
                            scale="frequency")
        pin = data["pin_re"] + 1j * data["pin_im"]
        s11 = [s11_db(value, source) for value, source in zip(pin, data["source"])]
        axis.plot(data["frequency"] / 1e9, s11, label=corner)
    axis.axhline(-10, color="0.5", linestyle="--", linewidth=0.8)
    save(figure, axis, "frequency (GHz)", "S11 (dB)",
         "LNA input match with the mixers as load (schematic)", "s11_corners.png")


if __name__ == "__main__":
    chain_plot()
    startup_plot()
    match_plot()
