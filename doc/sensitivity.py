"""Divider drive sensitivity table

Reads the spec/values.csv of a divider run swept over f_lo and lo_amp and prints, for each
corner and LO frequency, the least LO amplitude from which every larger amplitude of the
grid divides by two with I leading Q.
"""
import argparse
import csv
import sys
from collections import defaultdict
from pathlib import Path

RATIO_ROWS = ("divide_by_two", "division_range", "divide_half_drive")
LEAD_ROWS = ("i_leads_q",)
RATIO_LIMITS = (1.99, 2.01)
LEAD_LIMITS = (60.0, 120.0)
CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold", "ff_hot")


def parse_where(where):
    """Corner name and parameters from a 'corner name=value ...' field."""
    fields = where.split()
    params = {}
    for field in fields[1:]:
        name, _, value = field.partition("=")
        params[name] = float(value)
    return fields[0], params


def read_runs(path):
    """Pass or fail of each (corner, f_lo, lo_amp) run, from ratio and lead rows."""
    ratios, leads = {}, {}
    with open(path, newline="") as handle:
        for line in csv.DictReader(handle):
            corner, params = parse_where(line["where"])
            if "f_lo" not in params or "lo_amp" not in params:
                continue
            key = (corner, params["f_lo"], params["lo_amp"])
            value = float(line["value"]) if line["value"] else float("nan")
            if line["row"] in RATIO_ROWS:
                ratios[key] = value
            elif line["row"] in LEAD_ROWS:
                leads[key] = value
    if not ratios:
        raise SystemExit(f"{path}: no divider ratio swept over f_lo and lo_amp")
    passed = {}
    for key, ratio in ratios.items():
        ok = RATIO_LIMITS[0] <= ratio <= RATIO_LIMITS[1]
        if key in leads:
            ok = ok and LEAD_LIMITS[0] <= leads[key] <= LEAD_LIMITS[1]
        passed[key] = ok
    return passed


def least_amplitudes(passed, amplitudes):
    """Least amplitude with every larger grid amplitude passing, or None."""
    table = {}
    grouped = defaultdict(dict)
    for (corner, frequency, amplitude), ok in passed.items():
        grouped[(corner, frequency)][amplitude] = ok
    for key, runs in grouped.items():
        least = None
        for amplitude in sorted(amplitudes, reverse=True):
            if not runs.get(amplitude, False):
                break
            least = amplitude
        table[key] = least
    return table


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("values", type=Path, help="spec/values.csv of the swept divider run")
    options = parser.parse_args(arguments)

    print(f"# reading {options.values}", file=sys.stderr)
    passed = read_runs(options.values)
    amplitudes = sorted({amplitude for _, _, amplitude in passed})
    frequencies = sorted({frequency for _, frequency, _ in passed})
    corners = [corner for corner in CORNERS if any(key[0] == corner for key in passed)]
    table = least_amplitudes(passed, amplitudes)
    print(f"# {len(passed)} runs, amplitudes {', '.join(f'{a:g}' for a in amplitudes)} V",
          file=sys.stderr)

    print("Least LO amplitude on each side (V peak, through 50 ohm) that divides by two with I "
          "leading Q,")
    print(f"with every larger amplitude of the grid ({', '.join(f'{a:g}' for a in amplitudes)} V) "
          "also dividing. '-' means none of the grid divides.")
    print()
    print(f"{'f_lo (GHz)':>10}" + "".join(f"{corner:>10}" for corner in corners))
    for frequency in frequencies:
        cells = []
        for corner in corners:
            least = table.get((corner, frequency))
            cells.append(f"{'-' if least is None else f'{least:g}':>10}")
        print(f"{frequency / 1e9:>10.2f}" + "".join(cells))
    return 0


if __name__ == "__main__":
    sys.exit(main())
