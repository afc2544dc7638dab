"""I/Q spread record

Tabulates the chain's mismatch draws of `make chain-mismatch` at each corner: mean, sample sigma, worst draw and
mean plus and minus 3 sigma of the I/Q phase error and gain imbalance, then each draw's figures. A draw whose post
gave no figure is listed as failed, and the script exits 1 after the tables, so the record is never short of a
draw without saying so.

    python3 doc/mismatch_record.py build/chain_mismatch/spec --corners tt,ss_hot --draws 32
"""

import argparse
import math
import re
import sys
from pathlib import Path

FIGURES = ("phase_error_deg", "gain_imbalance_db")
LIMITS = {"phase_error_deg": 3.0, "gain_imbalance_db": 0.5}
LINE = re.compile(r"^(\w+) = (\S+)$")


def read_post(folder):
    """Figures a run's post printed, or None where the log is missing."""
    log = folder / "post.log"
    if not log.is_file():
        return None
    figures = {}
    for line in log.read_text().splitlines():
        match = LINE.match(line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def statistics(values):
    mean = sum(values) / len(values)
    sigma = math.sqrt(sum((v - mean) ** 2 for v in values) / (len(values) - 1))
    worst = max(values, key=abs)
    return mean, sigma, worst


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("spec", type=Path, help="the spec folder of the signoff sim run")
    parser.add_argument("--corners", required=True)
    parser.add_argument("--draws", type=int, required=True)
    args = parser.parse_args()

    corners = args.corners.split(",")
    failed = []
    draws = {}
    nominal = {}
    for corner in corners:
        print(f"# mismatch_record: reading {corner}", file=sys.stderr)
        nominal[corner] = read_post(args.spec / "chain" / corner)
        if not nominal[corner] or "supply_current_ma" not in nominal[corner]:
            failed.append(f"{corner} nominal")
        for draw in range(1, args.draws + 1):
            figures = read_post(args.spec / "chain" / f"{corner}_sample_{draw}")
            if not figures or any(name not in figures for name in FIGURES):
                failed.append(f"{corner} draw {draw}")
                continue
            draws[(corner, draw)] = figures

    # Statistics a corner
    print("| Corner | Figure | Draws | Mean | Sigma | Worst | Mean - 3 sigma | Mean + 3 sigma | Inside the limit |")
    print("|---|---|---|---|---|---|---|---|---|")
    for corner in corners:
        for name in FIGURES:
            values = [draws[(corner, d)][name] for d in range(1, args.draws + 1) if (corner, d) in draws]
            if len(values) < 2:
                print(f"| {corner} | {name} | {len(values)} | | | | | | no value |")
                continue
            mean, sigma, worst = statistics(values)
            low, high = mean - 3 * sigma, mean + 3 * sigma
            inside = "yes" if -LIMITS[name] <= low and high <= LIMITS[name] else "no"
            print(f"| {corner} | {name} | {len(values)} | {mean:.3f} | {sigma:.3f} | {worst:.3f} | {low:.3f} | "
                  f"{high:.3f} | {inside} |")

    # Supply current without mismatch
    print()
    print("| Corner | Supply current without mismatch (mA) |")
    print("|---|---|")
    for corner in corners:
        value = (nominal[corner] or {}).get("supply_current_ma")
        print(f"| {corner} | {'no value' if value is None else f'{value:.2f}'} |")

    # Every draw
    print()
    print("# corner, draw, phase_error_deg, gain_imbalance_db")
    for corner in corners:
        for draw in range(1, args.draws + 1):
            figures = draws.get((corner, draw))
            if figures:
                print(f"{corner} {draw} {figures['phase_error_deg']:.4f} {figures['gain_imbalance_db']:.4f}")
            else:
                print(f"{corner} {draw} failed")

    if failed:
        print(f"# mismatch_record: {len(failed)} runs gave no figure: {', '.join(failed)}")
        return 1
    print("# mismatch_record: every run gave its figures")
    return 0


if __name__ == "__main__":
    sys.exit(main())
