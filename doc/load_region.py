"""Divider load region

Reruns each divider deck of a signoff sim folder in a scratch copy with probes on the master
latch's PMOS loads, and prints their region at the clock peaks (loads' gates low, sensing)
and the clock troughs (gates high, latching) of the last four clock periods.
"""
import argparse
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from whippet_rx.waveform import read_columns  # noqa: E402

MASTER = "n.xdut.xcore.xdivider.xmaster"
LOADS = {"xm7": "div_ip", "xm8": "div_in"}
QUANTITIES = ("vds", "vgs", "vdss")
PERIODS = 4
BIAS = "xdut.xcore.xdivider.load_bias"


def probe_names():
    return [f"@{MASTER}.{load}.nsg13_lv_pmos[{quantity}]" for load in LOADS for quantity in QUANTITIES]


def add_probes(deck):
    """Save and write the load probes beside the bench's own record."""
    probes = " ".join(probe_names())
    text = deck.read_text()
    save = "save v(lo_p) v(lo_n) v(xdut.div_ip) v(xdut.div_in) v(xdut.div_qp) v(xdut.div_qn)"
    write = "wrdata divider.dat clock latch_i latch_q"
    if save not in text or write not in text:
        raise SystemExit(f"{deck}: the divider bench's save or wrdata line has changed")
    extra = f"v(xdut.div_ip) v(xdut.div_in) v({BIAS}) {probes}"
    text = text.replace(save, f"{save} {extra}")
    text = text.replace(write, f"{write} {extra}")
    deck.write_text(text)


def run_probed(run_folder, scratch, init_folder):
    scratch.mkdir(parents=True, exist_ok=True)
    for name in ("run.sp", "cells.spice"):
        shutil.copy(run_folder / name, scratch / name)
    add_probes(scratch / "run.sp")
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(init_folder), PDK="ihp-sg13g2")
    with open(scratch / "run.log", "w") as log:
        subprocess.run(["ngspice", "-b", "run.sp"], cwd=scratch, env=environment, stdout=log,
                       stderr=subprocess.STDOUT, check=True)


def regions(record):
    """Rows of (phase, side, Vsg, Vsd, Vdsat, region) at the clock extremes."""
    names = ["clock"] + [name.lower() for name in probe_names()]
    data = read_columns(record, names + ["v(xdut.div_ip)", "v(xdut.div_in)", f"v({BIAS})"])
    time, clock = data["time"], data["clock"]
    frequency_edges = np.nonzero((clock[:-1] < 0) & (clock[1:] >= 0))[0]
    period = float(np.mean(np.diff(time[frequency_edges])))
    rows = []
    for phase, pick in (("sensing", np.argmax), ("latching", np.argmin)):
        for cycle in range(PERIODS):
            stop = time[-1] - cycle * period
            inside = np.nonzero((time > stop - period) & (time <= stop))[0]
            index = inside[pick(clock[inside])]
            outputs = {load: data[f"v(xdut.{node})"][index] for load, node in LOADS.items()}
            low = min(outputs, key=outputs.get)
            for load in LOADS:
                side = "low output" if load == low else "high output"
                values = [abs(data[f"@{MASTER}.{load}.nsg13_lv_pmos[{quantity}]"][index])
                          for quantity in QUANTITIES]
                vsd, vsg, vdsat = values
                region = "triode" if vsd < vdsat else "saturation"
                rows.append((phase, side, vsg, vsd, vdsat, region))
    tail = time >= time[-1] - PERIODS * period
    return rows, float(np.mean(data[f"v({BIAS})"][tail]))


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("folder", type=Path, help="--out folder of a signoff sim divider run")
    options = parser.parse_args(arguments)

    runs = sorted((options.folder / "spec" / "divider").iterdir())
    if not runs:
        raise SystemExit(f"{options.folder}: no divider runs")
    print("Master latch PMOS loads over the last four clock periods, schematic.")
    print("Sensing is read at each clock peak (load gates low), latching at each trough.")
    print("A load is in triode when its Vsd is below the model's saturation voltage Vdsat.")
    print()
    biases = []
    print(f"{'run':<40}{'phase':<10}{'load on':<13}{'Vsg (V)':>16}{'Vsd (V)':>16}"
          f"{'Vdsat (V)':>16}  region")
    for run in runs:
        print(f"# probing {run.name}", file=sys.stderr)
        scratch = options.folder / "load_region" / run.name
        run_probed(run, scratch, (options.folder / "spice").resolve())
        rows, bias = regions(scratch / "divider.dat")
        biases.append((run.name, bias))
        for phase in ("sensing", "latching"):
            for side in ("low output", "high output"):
                chosen = [row for row in rows if row[0] == phase and row[1] == side]
                found = sorted({row[5] for row in chosen})
                span = [(min(row[column] for row in chosen), max(row[column] for row in chosen))
                        for column in (2, 3, 4)]
                cells = "".join(f"{f'{low:.3f} to {high:.3f}':>16}" for low, high in span)
                print(f"{run.name:<40}{phase:<10}{side:<13}{cells}  {' and '.join(found)}")
    print()
    print("Load-gate bias from the replica, mean over the same four periods:")
    for name, bias in biases:
        print(f"{name:<40}{bias:.3f} V")
    return 0


if __name__ == "__main__":
    sys.exit(main())
