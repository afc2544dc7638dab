"""Divider drive sensitivity table

Reads the run folders of a divider run swept over f_lo and lo_amp and prints, for each
corner and LO frequency, the least LO amplitude from which every larger amplitude of the
grid divides by two with I leading Q.
"""
import argparse
import re
import sys
from collections import defaultdict
from pathlib import Path

RATIO_LIMITS = (1.99, 2.01)
LEAD_LIMITS = (60.0, 120.0)
CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold", "ff_hot")
RUN_NAME = re.compile(r"^(?P<corner>\w+?)_f_lo_(?P<f_lo>[0-9.e+]+)_lo_amp_(?P<lo_amp>[0-9.e+-]+)$")
FIGURE = re.compile(r"^(?P<name>ratio|i_lead_deg) = (?P<value>\S+)$")


def read_run(folder):
    """Pass or fail of one run from its post log.

    A post that found too few crossings reports no ratio, and that run does not divide.
    A run with no post log at all did not finish, which is an error, not a miss."""
    log = folder / "post.log"
    if not log.is_file():
        raise SystemExit(f"{folder}: no post log, the run did not finish")
    figures = {}
    for line in log.read_text().splitlines():
        match = FIGURE.match(line.strip())
        if match:
            figures[match["name"]] = float(match["value"])
    if "ratio" not in figures or "i_lead_deg" not in figures:
        return False
    return (RATIO_LIMITS[0] <= figures["ratio"] <= RATIO_LIMITS[1]
            and LEAD_LIMITS[0] <= figures["i_lead_deg"] <= LEAD_LIMITS[1])


def read_runs(spec):
    """Pass or fail of each (corner, f_lo, lo_amp) run under spec/divider."""
    passed = {}
    for folder in sorted((spec / "divider").iterdir()):
        match = RUN_NAME.match(folder.name)
        if not match or not folder.is_dir():
            continue
        key = (match["corner"], float(match["f_lo"]), float(match["lo_amp"]))
        passed[key] = read_run(folder)
    if not passed:
        raise SystemExit(f"{spec}: no divider run swept over f_lo and lo_amp")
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
    parser.add_argument("spec", type=Path, help="spec folder of the swept divider run")
    options = parser.parse_args(arguments)

    print(f"# reading {options.spec}", file=sys.stderr)
    passed = read_runs(options.spec)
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
