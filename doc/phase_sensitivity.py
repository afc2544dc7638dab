"""I/Q phase sensitivity to each device

Runs the chain on the schematic once without mismatch at one corner (signoff sim), then once more for each
device role with that device's threshold raised by 5 mV and once with its length raised by 2 nm, the kit's one
sigma length error. The change of the I/Q phase error, scaled to the kit's threshold sigma for the device's
area, gives each role's share of the phase variance:

    share = count * ((dphase / 5 mV) * sigma_vth) ** 2 + count * dphase_2nm ** 2

with sigma_vth = 3.9 mV (NMOS) or 2.2 mV (PMOS) over sqrt(W L / um2), from the kit's mismatch file, and count
the number of such devices in rx_core that are drawn independently. The mobility term of the kit is left out.
Roles that are one of a symmetric pair (master and slave, I and Q) are perturbed on one side only.

The perturbation is an ngspice `alter` of the OSDI instance before the transient, in a copy of the run folder,
so the netlist is the one signoff wrote. A run whose ngspice fails or logs an error, as an alter on a missing
device does, or that gives no phase, stops the table, and the script exits 1.

    python3 doc/phase_sensitivity.py --corner ff_cold --out build/phase_sensitivity -j 3
"""

import argparse
import concurrent.futures
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

# ngspice's failure lines, shared with the attribution record
from phase_attribution import NGSPICE_FAILURE

THRESHOLD_STEP = 0.005
LENGTH_STEP = 2e-9
# Threshold sigma of one device at 1 um2, V (the kit's sg13g2_lv_*_delvto_mm)
THRESHOLD_SIGMA = {"n": 3.9e-3, "p": 2.2e-3}

# Role, instance under xdut.xcore, type, W and L in um, devices drawn independently in rx_core
ROLES = [
    ("Latch sense pair M1", "xdivider.xmaster.xm1", "n", 8, 0.2, 2),
    ("Latch sense pair M2", "xdivider.xmaster.xm2", "n", 8, 0.2, 2),
    ("Latch cross pair M3", "xdivider.xmaster.xm3", "n", 5, 0.2, 2),
    ("Latch cross pair M4", "xdivider.xmaster.xm4", "n", 5, 0.2, 2),
    ("Latch sense tail M5", "xdivider.xmaster.xm5", "n", 22, 0.4, 2),
    ("Latch hold tail M6", "xdivider.xmaster.xm6", "n", 20, 0.2, 2),
    ("Latch load M7", "xdivider.xmaster.xm7", "p", 14, 0.26, 2),
    ("Latch load M8", "xdivider.xmaster.xm8", "p", 14, 0.26, 2),
    ("Divider load replica M16", "xdivider.xm16", "p", 0.8, 0.26, 1),
    ("Divider tail mirror M1", "xdivider.xm1", "n", 0.5, 0.2, 1),
    ("Buffer diode M1", "xbuf_ip.xm1", "p", 1.2, 0.13, 4),
    ("Buffer load M3", "xbuf_ip.xm3", "n", 5.5, 0.13, 4),
    ("Buffer amplifier, one of twelve", "xbuf_ip.xmamp1", "p", 2.5, 0.13, 48),
    ("Mixer switch SW1", "xmix_i.xmsw1", "n", 48, 0.13, 4),
    ("Mixer switch SW2", "xmix_i.xmsw2", "n", 48, 0.13, 4),
    ("Mixer RF device, driven side", "xmix_i.xmrfp1", "n", 7, 0.26, 8),
    ("Mixer RF device, reference side", "xmix_i.xmrfn1", "n", 7, 0.26, 8),
    ("Mixer load", "xmix_i.xmldp", "p", 60, 0.3, 4),
]


def phase_of(folder, project):
    """The chain post's I/Q phase error of a run folder, or None."""
    result = subprocess.run([sys.executable, "-m", "whippet_rx.post", "chain"], cwd=project,
                            env=dict(os.environ, SIGNOFF_DIR=str(folder)), capture_output=True, text=True)
    (folder / "post.log").write_text(result.stdout + result.stderr)
    match = re.search(r"^phase_error_deg = (\S+)$", result.stdout, re.M)
    return float(match.group(1)) if match else None


def perturbed_run(base, folder, alter, init, project):
    """Copy of the nominal run with one alter line before the transient, or None if it failed."""
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    shutil.copy(base / "cells.spice", folder / "cells.spice")
    deck = (base / "run.sp").read_text().replace(str(base), str(folder))
    deck, count = re.subn(r"\ntran ", "\n" + alter + "\ntran ", deck, count=1)
    if count != 1:
        raise RuntimeError(f"no transient line in {base / 'run.sp'}")
    (folder / "run.sp").write_text(deck)
    with open(folder / "run.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                                env=dict(os.environ, SPICE_USERINIT_DIR=str(init)))
    # An alter on a device that does not exist logs an error and runs on unchanged, with exit 0
    if result.returncode != 0 or NGSPICE_FAILURE.search((folder / "run.log").read_text(errors="replace")):
        return None
    return phase_of(folder, project)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", required=True)
    parser.add_argument("--out", type=Path, required=True)
    parser.add_argument("-j", type=int, default=3)
    args = parser.parse_args()
    project = Path.cwd()
    out = (args.out / args.corner).resolve()

    # Nominal run from signoff
    command = ["signoff", "sim", "signoff/whippet_rx.toml", "chain", "--schematic", "--corner", args.corner,
               "--samples", "0", "--at", "gain_low=0", "--out", str(out / "nominal")]
    print("# phase_sensitivity: " + " ".join(command), flush=True)
    subprocess.run(command, check=False)
    base = out / "nominal" / "spec" / "chain" / f"{args.corner}_gain_low_0.0"
    init = out / "nominal" / "spice"
    if not (init / ".spiceinit").is_file() or not (base / "run.sp").is_file():
        print(f"error: the nominal run left no deck or start-up file under {out / 'nominal'}")
        return 1
    nominal = phase_of(base, project)
    if nominal is None:
        print(f"error: the nominal run gave no phase, see {base}/post.log")
        return 1
    print(f"# phase_sensitivity: nominal phase error {nominal:.4f} deg", flush=True)

    # One run a role and a parameter
    tasks = []
    for index, (role, path, kind, w, l, count) in enumerate(ROLES):
        device = f"@n.xdut.xcore.{path}.nsg13_lv_{kind}mos"
        tasks.append((index, "threshold", f"alter {device}[delvto] = {THRESHOLD_STEP}"))
        tasks.append((index, "length", f"alter {device}[l] = {l * 1e-6 + LENGTH_STEP:.6g}"))

    def work(task):
        index, parameter, alter = task
        folder = out / f"role_{index:02d}_{parameter}"
        phase = perturbed_run(base, folder, alter, init, project)
        shown = "no value" if phase is None else f"{phase:.4f} deg"
        print(f"# phase_sensitivity: {ROLES[index][0]}, {parameter}: {shown}", flush=True)
        return task, phase

    with concurrent.futures.ThreadPoolExecutor(args.j) as pool:
        results = list(pool.map(work, tasks))
    phases = {(index, parameter): phase for (index, parameter, _), phase in results}
    missing = [f"{ROLES[i][0]} {p}" for (i, p), phase in phases.items() if phase is None]
    if missing:
        print("error: no phase from " + ", ".join(missing))
        return 1

    # Table
    print(f"\nCorner {args.corner}, schematic, nominal I/Q phase error {nominal:.3f} deg.\n")
    print("| Device | Count | Threshold sigma (mV) | Phase per threshold sigma (deg) "
          "| Phase per 2 nm of length (deg) | Variance (deg2) |")
    print("|---|---|---|---|---|---|")
    total = 0.0
    for index, (role, path, kind, w, l, count) in enumerate(ROLES):
        sigma = THRESHOLD_SIGMA[kind] / (w * l) ** 0.5
        threshold = (phases[(index, "threshold")] - nominal) / THRESHOLD_STEP * sigma
        length = phases[(index, "length")] - nominal
        variance = count * (threshold ** 2 + length ** 2)
        total += variance
        print(f"| {role} | {count} | {sigma * 1e3:.2f} | {threshold:.3f} | {length:.3f} | {variance:.3f} |")
    print(f"\nSum {total:.3f} deg2, a phase sigma of {total ** 0.5:.3f} deg from these devices.")
    return 0


if __name__ == "__main__":
    sys.exit(main())
