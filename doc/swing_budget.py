"""Latch load budget table

Reads spec/values.csv of a divider run swept over latch_load at one corner and one LO
frequency, and prints the latch swing and the divide ratio against the load, then the largest
load that still gives the swing row's 0.38 V, interpolated between the two loads around it.
"""
import argparse
import csv
import math
import re
import sys
from pathlib import Path

SWING_ROW = "divider_swing"
RATIO_ROW = "divide_by_two"
SWING_LEAST_V = 0.38
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
NUMBER = re.compile(r"^(?P<number>[0-9.]+(e[+-]?[0-9]+)?)(?P<suffix>[fpnum]?)$", re.IGNORECASE)
# The kit's cparasitic scale at each capacitor corner
CAP_SCALE = {"bcs": 0.9, "typ": 1.0, "wcs": 1.1}


def spice_number(text):
    """A SPICE value such as 5f, 5e-15 or 0.0, in base units."""
    match = NUMBER.match(text.strip())
    if not match:
        raise SystemExit(f"unparsed value '{text}'")
    try:
        value = float(match["number"])
    except ValueError as error:
        raise SystemExit(f"unparsed value '{text}'") from error
    return value * SUFFIXES.get(match["suffix"].lower(), 1.0)


def parse_where(where):
    """Corner and parameters of a values.csv location such as 'ss_hot f_lo=4.96e9 latch_load=5f'."""
    words = where.split()
    if not words or "=" in words[0]:
        raise SystemExit(f"unparsed location '{where}'")
    parameters = {}
    for word in words[1:]:
        name, _, value = word.partition("=")
        if not value:
            raise SystemExit(f"unparsed location '{where}'")
        parameters[name] = value
    return words[0], parameters


def read_values(spec):
    """Value of each swept load for the swing and ratio rows, with the corner and frequency."""
    path = spec / "values.csv"
    if not path.is_file():
        raise SystemExit(f"{path}: no such file")
    values = {SWING_ROW: {}, RATIO_ROW: {}}
    places = set()
    with path.open(newline="") as handle:
        for record in csv.DictReader(handle):
            if record.get("row") not in values:
                continue
            corner, parameters = parse_where(record["where"])
            if "latch_load" not in parameters or "f_lo" not in parameters:
                raise SystemExit(f"{path}: {record['row']} at '{record['where']}' is not swept "
                                 f"over latch_load and f_lo")
            try:
                value = float(record["value"])
            except (TypeError, ValueError):
                value = math.nan
            if not math.isfinite(value):
                raise SystemExit(f"{path}: {record['row']} at '{record['where']}' has no value "
                                 f"('{record['value']}')")
            try:
                load = spice_number(parameters["latch_load"])
                f_lo = spice_number(parameters["f_lo"])
            except SystemExit as error:
                raise SystemExit(f"{path}: {error} at '{record['where']}'") from error
            values[record["row"]][load] = value
            places.add((corner, f_lo))
    if len(places) != 1:
        raise SystemExit(f"{path}: expected one corner and one f_lo, found {sorted(places)}")
    return values, places.pop()


def netlists(spec):
    """Netlist kind, capacitor corner and swing window of the divider runs, the same in each."""
    kinds, caps, windows = set(), set(), set()
    runs = sorted((spec / "divider").glob("*/run.sp"))
    if not runs:
        raise SystemExit(f"{spec / 'divider'}: no runs")
    for deck in runs:
        cells = deck.parent / "cells.spice"
        if not cells.is_file():
            raise SystemExit(f"{cells}: no such file")
        with cells.open() as handle:
            head = [handle.readline() for _ in range(5)]
        kinds.add("extracted core" if any("extracted" in line for line in head) else "schematic")
        with deck.open() as handle:
            title = handle.readline()
        match = re.search(r"\bcap (\w+)", title)
        if not match or match[1] not in CAP_SCALE:
            raise SystemExit(f"{deck}: no capacitor corner in the title line '{title.strip()}'")
        caps.add(match[1])
        params = deck.parent / "divider.params"
        windows.add(next((line.split()[1] for line in params.read_text().splitlines()
                          if line.startswith("swing_window ")), None) if params.is_file() else None)
    if None in windows:
        raise SystemExit(f"{spec}: a run has no swing_window in its divider.params")
    if len(kinds) != 1 or len(caps) != 1 or len(windows) != 1:
        raise SystemExit(f"{spec}: runs mix netlists {sorted(kinds)}, capacitor corners "
                         f"{sorted(caps)} or swing windows {sorted(windows)}")
    return kinds.pop(), caps.pop(), spice_number(windows.pop())


def largest_load(loads, swings, least):
    """Largest load up to which every swept load keeps the least swing, interpolated linearly.

    Returns (load, loads around it), with no loads around it when the whole sweep holds, and
    (None, None) when even the first load misses."""
    if swings[0] < least:
        return None, None
    for index in range(1, len(loads)):
        if swings[index] < least:
            low, high = loads[index - 1], loads[index]
            fraction = (swings[index - 1] - least) / (swings[index - 1] - swings[index])
            return low + fraction * (high - low), (low, high)
    return loads[-1], ()


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("spec", type=Path, help="spec folder of the swept divider run")
    parser.add_argument("--loads", required=True,
                        help="the swept latch_load values, with commas, each of which must have a value")
    options = parser.parse_args(arguments)

    print(f"# reading {options.spec}", file=sys.stderr)
    expected = sorted(spice_number(text) for text in options.loads.split(","))
    values, (corner, f_lo) = read_values(options.spec)
    for row, found in values.items():
        missing = [load for load in expected if load not in found]
        if missing:
            raise SystemExit(f"{options.spec}: {row} has no value at latch_load "
                             f"{', '.join(f'{load * 1e15:g} fF' for load in missing)}")
    kind, cap, window = netlists(options.spec)
    swings = [values[SWING_ROW][load] for load in expected]
    ratios = [values[RATIO_ROW][load] for load in expected]
    print(f"# {len(expected)} loads at {corner}, {f_lo / 1e9:g} GHz", file=sys.stderr)

    # Table
    print(f"Runs on the {kind}, at {corner} and f_lo = {f_lo / 1e9:g} GHz with the full LO drive.")
    print("Each of the four latch outputs carries the load to ground as the kit's cparasitic.")
    print(f"The kit scales cparasitic by {CAP_SCALE[cap]:g} with this corner's {cap} capacitors, so each "
          f"run holds {CAP_SCALE[cap]:g} times the load below.")
    print(f"swing_v is the smaller of the I and Q differential latch peaks over the last "
          f"{window * 1e9:g} ns, and the ratio")
    print("is the divide ratio of the same run.")
    print()
    print(f"{'Load (fF)':>10}{'swing_v (V)':>14}{'Ratio':>10}")
    for load, swing, ratio in zip(expected, swings, ratios):
        print(f"{load * 1e15:>10g}{swing:>14.4f}{ratio:>10.4f}")
    print()

    # Largest load that keeps the row's least swing
    load, around = largest_load(expected, swings, SWING_LEAST_V)
    if around is None:
        print(f"No load keeps {SWING_LEAST_V:g} V, not even the first of the sweep.")
    elif not around:
        print(f"Every load of the sweep keeps {SWING_LEAST_V:g} V, so the largest load is above "
              f"{load * 1e15:g} fF.")
    else:
        print(f"The largest load that still gives {SWING_LEAST_V:g} V is {load * 1e15:.1f} fF, "
              f"interpolated linearly between the runs at {around[0] * 1e15:g} and "
              f"{around[1] * 1e15:g} fF.")
    return 0


if __name__ == "__main__":
    sys.exit(main())
