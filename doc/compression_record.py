"""Compression record

Prints the transistor chain's gain at the large inputs of `make model-compression`
beside the model sweep's gain at the same inputs. Run from the project root:
    python3 doc/compression_record.py RUN_SPEC_FOLDER MODEL_SWEEP
"""
import argparse
import csv
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from whippet_rx import MeasurementError  # noqa: E402
from whippet_rx.model_params import available_dbm  # noqa: E402
from whippet_rx.waveform import read_columns  # noqa: E402


def transistor_points(spec):
    """Input power and conversion gain of each chain run at tt, from the run's values.csv"""
    path = Path(spec) / "values.csv"
    if not path.is_file():
        raise MeasurementError(f"{path}: no values, the chain runs are missing")
    points = []
    with path.open() as handle:
        for row in csv.DictReader(handle):
            if row["row"] != "conversion_gain":
                continue
            match = re.fullmatch(r"tt rf_amp=(\S+)", row["where"])
            if not match:
                raise MeasurementError(f"{path}: unparsed place '{row['where']}'")
            points.append((available_dbm(float(match.group(1))), float(row["value"])))
    if len(points) < 2:
        raise MeasurementError(f"{path}: {len(points)} chain gains, two are needed")
    return sorted(points)


def main():
    parser = argparse.ArgumentParser(description="Transistor gain against the model at large inputs")
    parser.add_argument("spec", help="spec folder of the chain runs")
    parser.add_argument("sweep", help="sweep.dat of a model run at tt")
    options = parser.parse_args()
    try:
        points = transistor_points(options.spec)
        sweep = read_columns(options.sweep, ["gain_db"], scale="input_dbm")
    except MeasurementError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"# model sweep {options.sweep}, small-signal gain {sweep['gain_db'][0]:.3f} dB "
          f"at {sweep['input_dbm'][0]:.1f} dBm")
    print("# point <input_dbm> <transistor gain_db>, then the model's gain and the difference")
    for power, gain in points:
        model = float(np.interp(power, sweep["input_dbm"], sweep["gain_db"]))
        print(f"point {power:.2f} {gain:.3f}")
        print(f"# model {model:.3f} dB at {power:.2f} dBm, model minus transistors {model - gain:+.3f} dB")
    return 0


if __name__ == "__main__":
    sys.exit(main())
