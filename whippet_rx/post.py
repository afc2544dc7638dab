"""Bench post-processing

Run as `python3 -m whippet_rx.post BENCH` after a deck has written its files in
$SIGNOFF_DIR (or --dir). Prints each figure as `name = value`.
"""
import argparse
import os
import sys
from pathlib import Path

import numpy as np

from . import MeasurementError
from .crossings import divider_figures, rising_crossings
from .gain_mode import mode_settling
from .model_params import available_dbm
from .noise import noise_figure_db, s11_db
from .quadrature import chain_figures, window_mean, window_min
from .stability import k_min
from .startup import (REENABLE_STATES, check_initial_state, cm_error, enable_rise, envelope_settle,
                      settle_time)
from .step import overshoot_pct
from .swing import latch_swing
from .tone import fit_tone
from .two_tone import fundamental_db, level_db, products_iip2_dbm, two_tone_products, worst_iip3_dbm
from .waveform import read_columns
from .worst import largest, least


def read_params(folder, bench, names):
    """Read the name-value lines a deck wrote in BENCH.params."""
    path = Path(folder) / f"{bench}.params"
    if not path.is_file():
        raise MeasurementError(f"{path}: no such parameter file")
    params = {}
    for line in path.read_text().splitlines():
        fields = line.split()
        if len(fields) != 2:
            raise MeasurementError(f"{path}: unparsed line '{line}'")
        try:
            params[fields[0]] = float(fields[1])
        except ValueError as error:
            raise MeasurementError(f"{path}: unparsed line '{line}'") from error
    missing = [name for name in names if name not in params]
    if missing:
        raise MeasurementError(f"{path}: parameters {', '.join(missing)} are missing")
    return params


def report(name, value):
    if not np.isfinite(value):
        raise MeasurementError(f"{name} is not a finite number")
    print(f"{name} = {value:.6g}")


def first_state(folder, bench, data, state):
    check_initial_state(int(state), data["latch_i"][0], data["latch_q"][0])
    print(f"# {bench}: first point shows latch state {int(state)}")


def chain(folder):
    params = read_params(folder, "chain", ["f_rf", "f_lo", "start", "stop", "state", "probes"])
    if params["probes"] not in (0, 1):
        raise MeasurementError(f"probes is {params['probes']:g}, it must be 0 or 1")
    data = read_columns(Path(folder) / "chain.dat",
                        ["pin", "if_i", "if_q", "supply", "latch_i", "latch_q"])
    first_state(folder, "chain", data, params["state"])
    time, start, stop = data["time"], params["start"], params["stop"]

    print(f"# chain: fitting {start * 1e9:g} to {stop * 1e9:g} ns")
    # The mixers see the divided LO
    figures = chain_figures(time, data["pin"], data["if_i"], data["if_q"],
                            params["f_rf"], params["f_lo"] / 2, start, stop)
    report("conversion_gain_db", figures.conversion_gain_db)
    report("q_lead_deg", figures.q_lead_deg)
    report("phase_error_deg", figures.phase_error_deg)
    report("gain_imbalance_db", figures.gain_imbalance_db)

    # Currents are averaged over the fit window; the supply source reads negative
    report("supply_current_ma", -1e3 * window_mean(time, data["supply"], start, stop))

    # Inner probes exist only in a schematic run with probes=1
    if params["probes"] == 1:
        probes = read_columns(Path(folder) / "chain_probes.dat",
                              ["buffer", "rf_drain_i", "rf_drain_q"])
        probe_time = probes["time"]
        report("buffer_current_ma", 1e3 * window_mean(probe_time, probes["buffer"], start, stop))
        report("rf_drain_min_v", least([window_min(probe_time, probes[name], start, stop)
                                        for name in ("rf_drain_i", "rf_drain_q")]))


def divider(folder, bench="divider"):
    params = read_params(folder, bench, ["start", "stop", "state", "swing_window"])
    data = read_columns(Path(folder) / f"{bench}.dat", ["clock", "latch_i", "latch_q"])
    first_state(folder, bench, data, params["state"])

    # Swing first, so it is printed even if the divider does not divide
    print(f"# {bench}: latch peaks over the last {params['swing_window'] * 1e9:g} ns")
    report("swing_v", latch_swing(data["time"], data["latch_i"], data["latch_q"], params["stop"],
                                  params["swing_window"]))

    print(f"# {bench}: crossings from {params['start'] * 1e9:g} to {params['stop'] * 1e9:g} ns")
    ratio, i_lead = divider_figures(data["time"], data["clock"], data["latch_i"], data["latch_q"],
                                    params["start"], params["stop"])
    report("ratio", ratio)
    report("i_lead_deg", i_lead)


def core(folder):
    divider(folder, "core")


def startup(folder):
    params = read_params(folder, "startup", ["state", "span"])
    data = read_columns(Path(folder) / "startup.dat",
                        ["clock", "latch_i", "latch_q", "if_ip", "if_in", "if_qp", "if_qn", "vcm",
                         "enable"])
    first_state(folder, "startup", data, params["state"])
    time = data["time"]

    # Common-mode error first, so it is printed even if the divider hangs
    error = cm_error(time, [(data["if_ip"], data["if_in"]), (data["if_qp"], data["if_qn"])],
                     data["vcm"], params["span"])
    report("cm_error_mv", 1e3 * error)

    # Count a re-enable from the rising edge of en
    origin = 0.0
    if int(params["state"]) in REENABLE_STATES:
        origin = enable_rise(time, data["enable"], float(np.max(data["enable"])))
        print(f"# startup: en rose again at {origin * 1e9:.2f} ns")
    after = time >= origin
    settled = settle_time(time[after], data["clock"][after], data["latch_i"][after],
                          data["latch_q"][after])
    if settled is None:
        raise MeasurementError(f"the divider did not settle to I leading Q within "
                               f"{(time[-1] - origin) * 1e9:.1f} ns")
    report("settle_ns", 1e9 * (settled - origin))


def lna_ac(folder):
    params = read_params(folder, "lna_ac", ["band_start", "band_stop", "f_noise", "k_start", "k_stop"])
    match = read_columns(Path(folder) / "s11.dat", ["pin_re", "pin_im", "source"], scale="frequency")
    band = (match["frequency"] >= params["band_start"]) & (match["frequency"] <= params["band_stop"])
    if np.count_nonzero(band) < 2:
        raise MeasurementError("the S11 sweep does not cover the band")
    pin = match["pin_re"][band] + 1j * match["pin_im"][band]
    report("s11_max_db", largest([s11_db(value, source)
                                  for value, source in zip(pin, match["source"][band])]))

    noise = read_columns(Path(folder) / "noise.dat", ["input_noise"], scale="frequency")
    spot = params["f_noise"]
    if not noise["frequency"][0] <= spot <= noise["frequency"][-1]:
        raise MeasurementError(f"the noise sweep does not reach {spot:g} Hz")
    density = float(np.interp(spot, noise["frequency"], noise["input_noise"]))
    report("nf_db", noise_figure_db(density ** 2))

    ports = read_columns(Path(folder) / "sparam.dat",
                         [f"s{row}{column}_{part}" for row in (1, 2) for column in (1, 2)
                          for part in ("re", "im")], scale="frequency")
    s_matrix = np.empty((ports["frequency"].size, 2, 2), dtype=complex)
    for row in (1, 2):
        for column in (1, 2):
            s_matrix[:, row - 1, column - 1] = (ports[f"s{row}{column}_re"]
                                                + 1j * ports[f"s{row}{column}_im"])
    report("k_min", k_min(ports["frequency"], s_matrix, params["k_start"], params["k_stop"]))


def cmfb_step(folder):
    params = read_params(folder, "cmfb_step", ["step_time", "settle_span", "average_span",
                                               "least_change"])
    data = read_columns(Path(folder) / "cmfb_step.dat", ["cm_i", "cm_q"])
    overshoots = [overshoot_pct(data["time"], data[name], params["step_time"],
                                params["settle_span"], params["average_span"],
                                params["least_change"]) for name in ("cm_i", "cm_q")]
    print(f"# cmfb_step: I {overshoots[0]:.2f} %, Q {overshoots[1]:.2f} %")
    report("overshoot_pct", largest(overshoots))


def lna_enable(folder):
    params = read_params(folder, "lna_enable", ["f_rf", "window"])
    data = read_columns(Path(folder) / "lna_enable.dat", ["lna_out", "enable"])
    time = data["time"]
    rises = rising_crossings(time, data["enable"], 0.5 * float(np.max(data["enable"])))
    if rises.size == 0:
        raise MeasurementError("enable never rose")
    print(f"# lna_enable: en rose at {rises[0] * 1e9:.2f} ns")
    settled = envelope_settle(time, data["lna_out"], params["f_rf"], rises[0], params["window"])
    if settled is None:
        raise MeasurementError(f"the LNA gain did not settle within {(time[-1] - rises[0]) * 1e9:.0f} ns")
    report("gain_settle_ns", 1e9 * settled)


def gain_mode(folder):
    params = read_params(folder, "gain_mode", ["f_rf", "window", "vdd"])
    data = read_columns(Path(folder) / "gain_mode.dat", ["lna_out", "gain_low"])
    to_low, to_high = mode_settling(data["time"], data["lna_out"], data["gain_low"], params["f_rf"],
                                    params["window"], 0.5 * params["vdd"])
    report("to_low_ns", 1e9 * to_low)
    report("to_high_ns", 1e9 * to_high)
    report("settle_ns", 1e9 * max(to_low, to_high))


def two_tone_figures(folder):
    """Figures of one two-tone run, by name, in the order they are printed."""
    figures = {}
    params = read_params(folder, "two_tone", ["f_one", "f_two", "f_lo", "rf_amp", "gain_low", "tone_two",
                                              "start", "stop", "state"])
    data = read_columns(Path(folder) / "two_tone.dat", ["pin", "if_i", "if_q", "latch_i", "latch_q"])
    check_initial_state(int(params["state"]), data["latch_i"][0], data["latch_q"][0])
    time, start, stop = data["time"], params["start"], params["stop"]

    # Input as the available power of each tone
    input_dbm = available_dbm(params["rf_amp"])
    figures["input_dbm"] = input_dbm

    # Gain from the pin at the first tone, as the chain bench defines it
    # The mixers see the divided LO.
    f_lo = params["f_lo"] / 2
    pin = fit_tone(time, data["pin"], params["f_one"], start, stop).amplitude
    for side in ("i", "q"):
        products = two_tone_products(time, data[f"if_{side}"], params["f_one"], params["f_two"], f_lo,
                                     start, stop)
        first_if = abs(params["f_one"] - f_lo)
        output = products.fundamental[products.frequencies["fundamental"].index(first_if)]
        figures[f"gain_{side}_db"] = level_db(output) - level_db(pin)
        if params["tone_two"] == 0:
            figures[f"fundamental_{side}_db"] = level_db(output)
        else:
            figures[f"fundamental_{side}_db"] = fundamental_db(products)
        figures[f"third_low_{side}_db"] = level_db(products.third_order[0])
        figures[f"third_high_{side}_db"] = level_db(products.third_order[1])
        figures[f"second_{side}_db"] = level_db(products.second_order)
        # One tone leaves no products to refer, only the floor
        if params["tone_two"] != 0:
            figures[f"iip3_{side}_dbm"] = worst_iip3_dbm(input_dbm, products)
            figures[f"iip2_{side}_dbm"] = products_iip2_dbm(input_dbm, products)
    return figures


def two_tone(folder):
    params = read_params(folder, "two_tone", ["gain_low", "tone_two", "start", "stop", "state"])
    tones = 2 if params["tone_two"] != 0 else 1
    print(f"# two_tone: gain_low {params['gain_low']:g}, {tones} tones, latch state "
          f"{int(params['state'])}, fitting {params['start'] * 1e9:g} to {params['stop'] * 1e9:g} ns")
    for name, value in two_tone_figures(folder).items():
        report(name, value)


BENCHES = {"chain": chain, "divider": divider, "core": core, "startup": startup, "lna_ac": lna_ac,
           "cmfb_step": cmfb_step, "lna_enable": lna_enable, "gain_mode": gain_mode,
           "two_tone": two_tone}


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Figures from a whippet-rx bench run")
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"),
                        help="run folder (default: $SIGNOFF_DIR)")
    options = parser.parse_args(arguments)
    if not options.dir:
        print(f"error: no run folder, set SIGNOFF_DIR or give --dir", file=sys.stderr)
        return 2
    print(f"# {options.bench}: reading {options.dir}")
    try:
        BENCHES[options.bench](options.dir)
    except MeasurementError as error:
        print(f"error: {options.bench}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
