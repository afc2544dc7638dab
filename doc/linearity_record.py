"""Linearity record

Prints the two-tone table of `make linearity` from its run folders: the third-order products
and IIP3 at two levels in each gain mode with their slope check, and the second-order product
and IIP2 over the fixed-seed draws. Run from the project root:
    python3 doc/linearity_record.py build/linearity --high-gain A1,A2 --low-gain A1,A2 --draws 8
where A1 and A2 are the source amplitudes of each tone, the draws being at A2.
"""
import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from whippet_rx import MeasurementError  # noqa: E402
from whippet_rx.model_params import available_dbm  # noqa: E402
from whippet_rx.post import read_params, two_tone_figures  # noqa: E402
from whippet_rx.two_tone import SLOPE_TOLERANCE, product_frequencies, slope, slope_holds  # noqa: E402
from whippet_rx.worst import least  # noqa: E402

# The deck's tones and LO input
F_ONE, F_TWO, F_LO = 2.46e9, 2.465e9, 4.88e9
MODES = {0: ("high_gain", "High gain"), 1: ("low_gain", "Low gain")}
SIDES = ("i", "q")
# A product closer than this to the one-tone floor is flagged
FLOOR_MARGIN_DB = 10.0
RUN_FIELD = {"gain_low": re.compile(r"(?:^|_)gain_low_([-+0-9.e]+)(?:_|$)"),
             "rf_amp": re.compile(r"(?:^|_)rf_amp_([-+0-9.e]+)(?:_|$)"),
             "tone_two": re.compile(r"(?:^|_)tone_two_([-+0-9.e]+)(?:_|$)"),
             "sample": re.compile(r"_sample_([0-9]+)$")}


class Record:
    """Problems met while reading the runs"""

    def __init__(self):
        self.problems = []

    def fail(self, text):
        self.problems.append(text)
        print(f"FAILED: {text}")


def folder_key(folder):
    """gain_low, rf_amp, tone_two and sample of a run folder, from its name."""
    key = {}
    for name, pattern in RUN_FIELD.items():
        match = pattern.search(folder.name)
        key[name] = float(match.group(1)) if match else None
    return key


def matches(key, gain_low, rf_amp, tone_two, sample):
    if key["gain_low"] is None or key["rf_amp"] is None:
        return False
    return (key["gain_low"] == gain_low and math.isclose(key["rf_amp"], rf_amp, rel_tol=1e-6)
            and (key["tone_two"] if key["tone_two"] is not None else 1.0) == tone_two
            and (int(key["sample"]) if key["sample"] is not None else None) == sample)


def read_run(record, spec, gain_low, rf_amp, tone_two=1.0, sample=None):
    """Figures of the one run that these parameters name, or None with the problem recorded."""
    label = (f"gain_low {gain_low:g}, {available_dbm(rf_amp):.2f} dBm, {2 if tone_two else 1} tones"
             + (f", draw {sample}" if sample is not None else ""))
    bench = spec / "two_tone"
    folders = ([folder for folder in sorted(bench.iterdir()) if folder.is_dir()]
               if bench.is_dir() else [])
    found = [folder for folder in folders
             if matches(folder_key(folder), gain_low, rf_amp, tone_two, sample)]
    if len(found) != 1:
        record.fail(f"{label}: {len(found)} run folders under {bench}, one expected")
        return None
    folder = found[0]
    if not (folder / "post.log").is_file():
        record.fail(f"{label}: {folder} has no post log, the run did not finish")
        return None
    try:
        params = read_params(folder, "two_tone", ["gain_low", "rf_amp", "tone_two", "f_one", "f_two",
                                                  "f_lo"])
        if (params["gain_low"] != gain_low or params["tone_two"] != tone_two
                or not math.isclose(params["rf_amp"], rf_amp, rel_tol=1e-5)
                or (params["f_one"], params["f_two"], params["f_lo"]) != (F_ONE, F_TWO, F_LO)):
            raise MeasurementError(f"two_tone.params holds gain_low {params['gain_low']:g}, rf_amp "
                                   f"{params['rf_amp']:g}, tone_two {params['tone_two']:g}, tones "
                                   f"{params['f_one']:g} and {params['f_two']:g} Hz, LO "
                                   f"{params['f_lo']:g} Hz")
        figures = two_tone_figures(folder)
    except MeasurementError as error:
        record.fail(f"{label}: {folder}: {error}")
        return None
    figures["run"] = folder.name
    return figures


def floor_note(product_db, floor_db):
    margin = product_db - floor_db
    return f"{margin:.1f}" + (" (near floor)" if margin < FLOOR_MARGIN_DB else "")


def third_order(record, root, gain_low, amplitudes):
    """Table of the third-order products at both levels, their slope and the accepted IIP3."""
    folder, title = MODES[gain_low]
    spec = root / f"{folder}_levels" / "spec"
    levels = [available_dbm(amplitude) for amplitude in amplitudes]
    print(f"{title} (gain_low = {gain_low}), nominal, runs in {spec}")
    print()
    runs = {}
    for amplitude in amplitudes:
        runs[amplitude] = (read_run(record, spec, gain_low, amplitude, 1.0),
                           read_run(record, spec, gain_low, amplitude, 0.0))

    # Products and intercept at each level
    print("| Input (dBm) | Output | Gain (dB) | Fundamental (dBV) | IM3 low (dBV) | IM3 high (dBV) "
          "| Above floor low, high (dB) | IIP3 (dBm) | Run |")
    print("|---|---|---|---|---|---|---|---|---|")
    for amplitude, level in zip(amplitudes, levels):
        two, one = runs[amplitude]
        if two is None:
            continue
        for side in SIDES:
            low, high = two[f"third_low_{side}_db"], two[f"third_high_{side}_db"]
            floors = (f"{floor_note(low, one[f'third_low_{side}_db'])}, "
                      f"{floor_note(high, one[f'third_high_{side}_db'])}" if one else "no floor run")
            print(f"| {level:.2f} | {side.upper()} | {two[f'gain_{side}_db']:.2f} "
                  f"| {two[f'fundamental_{side}_db']:.2f} | {low:.2f} | {high:.2f} | {floors} "
                  f"| {two[f'iip3_{side}_dbm']:.2f} | {two['run']} |")
    print()

    # Slope between the two levels
    lower, upper = (runs[amplitude][0] for amplitude in amplitudes)
    if lower is None or upper is None:
        record.fail(f"{title}: a level is missing, so there is no slope and no IIP3")
        print()
        return
    print(f"Slope from {levels[0]:.2f} to {levels[1]:.2f} dBm a tone, in dB per dB. The IIP3 check asks "
          f"{3 - SLOPE_TOLERANCE:g} to {3 + SLOPE_TOLERANCE:g} of both third-order products. The IM2 slope "
          f"is shown beside it, as the draws are at the upper level only.")
    print()
    print("| Output | Fundamental | IM3 low | IM3 high | IM2 | IIP3 check | IIP3 at the lower level (dBm) |")
    print("|---|---|---|---|---|---|---|")
    for side in SIDES:
        slopes = [slope(levels[0], lower[f"{name}_{side}_db"], levels[1], upper[f"{name}_{side}_db"])
                  for name in ("fundamental", "third_low", "third_high", "second")]
        holds = slope_holds(slopes[1], 3) and slope_holds(slopes[2], 3)
        intercept = lower[f"iip3_{side}_dbm"]
        if not holds:
            record.fail(f"{title}: the third-order slope at {side.upper()} is not about 3, IIP3 not accepted")
        print(f"| {side.upper()} | {slopes[0]:.3f} | {slopes[1]:.3f} | {slopes[2]:.3f} | {slopes[3]:.3f} "
              f"| {'holds' if holds else 'fails'} "
              f"| {f'{intercept:.2f}' if holds else f'{intercept:.2f}, not accepted'} |")
    print()


def second_order(record, root, gain_low, amplitude, draws):
    """Table of the second-order product and IIP2 over the draws, with the worst and the median."""
    folder, title = MODES[gain_low]
    level = available_dbm(amplitude)
    spec = root / f"{folder}_draws" / "spec"
    floor = read_run(record, root / f"{folder}_levels" / "spec", gain_low, amplitude, 0.0)
    nominal = read_run(record, root / f"{folder}_levels" / "spec", gain_low, amplitude, 1.0)
    print(f"{title} (gain_low = {gain_low}), IIP2 at {level:.2f} dBm a tone, draws in {spec}")
    print()
    print("| Draw | IM2 I (dBV) | Above floor I (dB) | IIP2 I (dBm) | IM2 Q (dBV) | Above floor Q (dB) "
          "| IIP2 Q (dBm) | Run |")
    print("|---|---|---|---|---|---|---|---|")
    results = {side: [] for side in SIDES}
    for draw in [None] + list(range(1, draws + 1)):
        figures = nominal if draw is None else read_run(record, spec, gain_low, amplitude, 1.0, draw)
        if figures is None:
            continue
        cells = []
        for side in SIDES:
            product = figures[f"second_{side}_db"]
            margin = floor_note(product, floor[f"second_{side}_db"]) if floor else "no floor run"
            cells += [f"{product:.2f}", margin, f"{figures[f'iip2_{side}_dbm']:.2f}"]
            if draw is not None:
                results[side].append((figures[f"iip2_{side}_dbm"], draw))
        print(f"| {'nominal' if draw is None else draw} | {' | '.join(cells)} | {figures['run']} |")
    print()

    # Worst and median of the draws
    for side in SIDES:
        values = [value for value, _ in results[side]]
        if not values:
            record.fail(f"{title}: no draw gave an IIP2 at {side.upper()}")
            continue
        worst = least(values)
        worst_draw = [draw for value, draw in results[side] if value == worst][0]
        counted = f"{len(values)} draws" + ("" if len(values) == draws else f" of {draws}")
        print(f"IIP2 {side.upper()}: worst {worst:.2f} dBm (draw {worst_draw}), "
              f"median {float(np.median(values)):.2f} dBm, over {counted}")
    print()


def amplitude_pair(text):
    values = [float(field) for field in text.split(",")]
    if len(values) != 2 or not values[0] < values[1]:
        raise argparse.ArgumentTypeError(f"'{text}' is not two rising amplitudes")
    return values


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("root", type=Path, help="folder holding the --out folders of make linearity")
    parser.add_argument("--high-gain", type=amplitude_pair, required=True,
                        help="source amplitudes of each tone in high gain, V")
    parser.add_argument("--low-gain", type=amplitude_pair, required=True,
                        help="source amplitudes of each tone in low gain, V")
    parser.add_argument("--draws", type=int, required=True, help="mismatch draws at the higher level")
    options = parser.parse_args(arguments)
    record = Record()

    # Each run's params are checked against these frequencies
    frequencies = product_frequencies(F_ONE, F_TWO, F_LO / 2)
    print(f"Two tones at 2.460 and 2.465 GHz, LO input 4.88 GHz, typical corner, extracted core. "
          f"The IF tones are at {', '.join(f'{f / 1e6:g}' for f in frequencies['fundamental'])} MHz, "
          f"the third-order products (IM3 low and high) at "
          f"{', '.join(f'{f / 1e6:g}' for f in frequencies['third_order'])} MHz and the second-order "
          f"product (IM2) at {frequencies['second_order'] / 1e6:g} MHz.")
    print("Input levels and intercepts are the power available from the 50 ohm source for each tone. "
          "Gain is from the LNA input pin to the differential output, at the first tone.")
    print("Output levels are differential amplitudes in dB against 1 V. Each product is referred to the "
          "input by the mean gain of the two tones, and IIP3 is the lower of the two products' intercepts.")
    print(f"The floor is the same level from the one-tone run, which has no products there. "
          f"A product less than {FLOOR_MARGIN_DB:g} dB above it is marked near floor.")
    print()
    for gain_low, amplitudes in ((0, options.high_gain), (1, options.low_gain)):
        third_order(record, options.root, gain_low, amplitudes)
        second_order(record, options.root, gain_low, amplitudes[1], options.draws)

    if record.problems:
        print(f"{len(record.problems)} problems, the record is not whole:")
        for problem in record.problems:
            print(f"  {problem}")
        return 1
    print("Every run was read.")
    return 0


if __name__ == "__main__":
    sys.exit(main())
