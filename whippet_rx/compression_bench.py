"""Low-gain compression bench

Run as `python3 -m whippet_rx.compression_bench`, the command of the `compression` bench,
which signoff starts in the project root with the SIGNOFF_ variables set.
"""
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import MeasurementError
from .model_bench import Bench, chain_gain, chain_pin_amplitude, signoff_options
from .model_params import available_dbm

# -50 dBm available, the chain bench's own drive
SMALL_AMPLITUDE = 2e-3
# -10 dBm available from the 50 ohm source
LARGE_AMPLITUDE = 0.2


def gain_drop(small_db, large_db):
    """Conversion gain at the small input minus that at the large one, in dB."""
    if not (math.isfinite(small_db) and math.isfinite(large_db)):
        raise MeasurementError("a conversion gain is not a finite number")
    return small_db - large_db


def measure(root, folder, header, netlist, vdd):
    bench = Bench(root, folder, header, netlist, vdd, label="compression")
    runs = {"small": SMALL_AMPLITUDE, "large": LARGE_AMPLITUDE}

    # Run the low-gain chain at both inputs side by side
    with ThreadPoolExecutor(len(runs)) as pool:
        started = {name: pool.submit(chain_gain, bench, name, amplitude, 1) for name, amplitude in runs.items()}
        figures = {name: future.result() for name, future in started.items()}

    # Report both levels, with the gain from the source voltage beside the gain from the pin
    for name, amplitude in runs.items():
        gain = figures[name].conversion_gain_db
        pin = chain_pin_amplitude(bench, name)
        print(f"# compression: {available_dbm(amplitude):.1f} dBm available, pin {pin * 1e3:.2f} mV, "
              f"conversion gain {gain:.3f} dB, from the source {gain + 20 * math.log10(pin / amplitude):.3f} dB")
    return gain_drop(figures["small"].conversion_gain_db, figures["large"].conversion_gain_db)


def main(arguments=None):
    options = signoff_options("compression", "The whippet-rx low-gain compression bench", arguments)
    if options is None:
        return 2
    try:
        drop = measure(Path.cwd(), options.dir, options.header, options.netlist, float(options.vdd))
    except MeasurementError as failure:
        print(f"error: compression: {failure}", file=sys.stderr)
        return 1
    print(f"gain_drop_db = {drop:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
