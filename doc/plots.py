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


def chain_plot():
    """IF outputs of the whole chain at tt"""
    data = read_columns(RUNS / "chain/tt/chain.dat", ["if_i", "if_q"])
    time = data["time"] * 1e9
    figure, axis = plt.subplots(figsize=(6, 3), dpi=100)
    axis.plot(time, data["if_i"] * 1e3, label="I (if_ip - if_in)", linewidth=0.8)
    axis.plot(time, data["if_q"] * 1e3, label="Q (if_qp - if_qn)", linewidth=0.8)
    axis.axvspan(10, 60, color="0.92", zorder=0)
    axis.set_xlabel("time (ns)")
    axis.set_ylabel("differential IF (mV)")
    axis.set_title("Whole chain at tt, RF 2.46 GHz at 2 mV, LO 4.88 GHz (schematic)", fontsize=9)
    axis.legend(fontsize=8, loc="upper right")
    figure.tight_layout()
    figure.savefig(OUT / "chain_tt.png")
    print("plots: wrote doc/chain_tt.png")


def startup_plot():
    """Divider power-up at tt"""
    data = read_columns(RUNS / "startup/tt_state_0/startup.dat", ["latch_i", "latch_q"])
    time = data["time"] * 1e9
    figure, axis = plt.subplots(figsize=(6, 3), dpi=100)
    axis.plot(time, data["latch_i"], label="I latch (div_ip - div_in)", linewidth=0.6)
    axis.plot(time, data["latch_q"], label="Q latch (div_qp - div_qn)", linewidth=0.6)
    axis.axvline(15, color="0.5", linestyle="--", linewidth=0.8)
    axis.text(15.5, -0.75, "en rises", fontsize=8)
    axis.set_xlabel("time (ns)")
    axis.set_ylabel("latch output (V)")
    axis.set_title("Divider power-up at tt, supply ramp 0 to 5 ns (schematic)", fontsize=9)
    axis.legend(fontsize=8, loc="upper right")
    figure.tight_layout()
    figure.savefig(OUT / "startup_tt.png")
    print("plots: wrote doc/startup_tt.png")


def match_plot():
    """Input match at the four corners"""
    figure, axis = plt.subplots(figsize=(6, 3), dpi=100)
    for corner in ("tt", "ss_hot", "ss_cold", "ff_cold"):
        data = read_columns(RUNS / f"lna_ac/{corner}/s11.dat", ["pin_re", "pin_im", "source"],
                            scale="frequency")
        pin = data["pin_re"] + 1j * data["pin_im"]
        s11 = [s11_db(value, source) for value, source in zip(pin, data["source"])]
        axis.plot(data["frequency"] / 1e9, s11, label=corner)
    axis.axhline(-10, color="0.5", linestyle="--", linewidth=0.8)
    axis.set_xlabel("frequency (GHz)")
    axis.set_ylabel("S11 (dB)")
    axis.set_title("LNA input match with the mixers as load (schematic)", fontsize=9)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(OUT / "s11_corners.png")
    print("plots: wrote doc/s11_corners.png")


if __name__ == "__main__":
    chain_plot()
    startup_plot()
    match_plot()
