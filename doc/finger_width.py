# Finger width check
#
# Runs ngspice operating points of single devices with the kit's models and prints
#  1. the drain current of each mirrored device against its finger count, at the five corners,
#     with the gate at its reference's voltage (the RF replica or the divider's tail diode);
#  2. gate resistance, gate capacitance and what follows from them for each candidate finger
#     count, at tt.
# Run from the project's root: python3 doc/finger_width.py [--pdk PDK_ROOT] [--work DIR]

import argparse
import math
import os
import re
import subprocess
import sys

CORNERS = [("tt", "tt", 27), ("ss_hot", "ss", 85), ("ss_cold", "ss", -20),
           ("ff_cold", "ff", -20), ("ff_hot", "ff", 85)]

# GatPoly, from the kit's process specification SG13G2_os_process_spec.pdf, Rev. 1.2:
# salicided n+ GatPoly (section 2.7, Rsil) 7.0 ohm/sq typical, 7.8 maximum, and
# Metal1 to GatPoly contact (section 2.14) 15 ohm typical, 20 maximum. The maxima are used.
SHEET_OHM = 7.8
CONTACT_OHM = 20.0
# The drawn gate leaves each finger at one end, 0.30 um below the active area, onto a
# bar with one contact a finger (layout/rx_core.py, mos).
STUB_UM = 0.30

# Mirrored devices: name, model, W, L, finger counts, gate reference, drain voltage
MIRRORED = [
    ("RF pair instance", "n", 7, 0.26, (7, 4, 2, 1), "replica", 0.3),
    ("CMFB tail", "n", 9, 0.26, (5, 3, 1), "replica", 0.2),
    ("latch tail", "n", 20, 0.2, (8, 4, 2, 1), "tail_diode", 0.3),
]
# Current-driven devices: name, model, W, L, finger counts, drain current, drain voltage
DRIVEN = [
    ("mixer load", "p", 60, 0.3, (15, 10, 6, 5), 500e-6, 0.6),
    ("CMFB input", "n", 24, 1, (3, 1), 75e-6, 0.5),
    ("CMFB mirror", "p", 16, 0.5, (4, 2, 1), 75e-6, 0.6),
]
# Frequency at which each gate works, for the phase of its RC
FREQUENCY = {"RF pair instance": 2.46e9, "latch tail": 4.88e9}


def key(name, fingers):
    return "%s_%d" % (re.sub(r"\W", "", name.lower()), fingers)


def device_line(label, model, drain, gate, source, w, l, fingers):
    bulk = source if model == "p" else "0"
    return "X%s %s %s %s %s sg13_lv_%smos w=%gu l=%gu ng=%d" % (
        label, drain, gate, source, bulk, model, w, l, fingers)


def deck(pdk, process, temp, driven):
    lines = ["* finger width check, %s %d C" % (process, temp),
             ".lib %s/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_%s" % (pdk, process),
             ".temp %d" % temp,
             "* RF replica, two 1 um devices at 40 uA, and the divider's tail diode at 20 uA",
             "Ireplica 0 replica 40u",
             "Xreplica1 replica replica 0 0 sg13_lv_nmos w=1u l=0.26u ng=1",
             "Xreplica2 replica replica 0 0 sg13_lv_nmos w=1u l=0.26u ng=1",
             "Itail 0 tail_diode 20u",
             "Xtail_diode tail_diode tail_diode 0 0 sg13_lv_nmos w=0.5u l=0.2u ng=1"]
    names = []
    for name, model, w, l, counts, gate, drain_v in MIRRORED:
        for fingers in counts:
            label = key(name, fingers)
            lines.append("Vd_%s d_%s 0 %g" % (label, label, drain_v))
            lines.append(device_line(label, model, "d_" + label, gate, "0", w, l, fingers))
            names.append((label, model))
    # A servo on the gate holds the drain at its voltage while a source sets the current
    nodeset = []
    for name, model, w, l, counts, current, drain_v in (DRIVEN if driven else []):
        for fingers in counts:
            label = key(name, fingers)
            lines.append("Vt_%s t_%s 0 %g" % (label, label, drain_v))
            lines.append("E_%s g_%s 0 d_%s t_%s 100" % (label, label, label, label))
            if model == "n":
                lines.append("I_%s 0 d_%s %g" % (label, label, current))
                lines.append(device_line(label, model, "d_" + label, "g_" + label, "0", w, l, fingers))
                nodeset.append("v(g_%s)=0.35" % label)
            else:
                lines.append("Vs_%s s_%s 0 1.2" % (label, label))
                lines.append("I_%s d_%s 0 %g" % (label, label, current))
                lines.append(device_line(label, model, "d_" + label, "g_" + label, "s_" + label, w, l, fingers))
                nodeset.append("v(g_%s)=0.6" % label)
            names.append((label, model))
    if nodeset:
        lines.append(".nodeset " + " ".join(nodeset))
    lines.append(".control")
    lines.append("op")
    for label, model in names:
        lines.append("echo value %s" % label)
        lines.append("print @n.x%s.nsg13_lv_%smos[ids] @n.x%s.nsg13_lv_%smos[gm] @n.x%s.nsg13_lv_%smos[cgg]"
                     % (label, model, label, model, label, model))
    lines.append(".endc")
    lines.append(".end")
    return "\n".join(lines) + "\n"


def run(pdk, work, corner, process, temp):
    path = os.path.join(work, "finger_width_%s.sp" % corner)
    with open(path, "w") as handle:
        # the current-driven devices are read at tt only
        handle.write(deck(pdk, process, temp, corner == "tt"))
    with open(os.path.join(work, ".spiceinit"), "w") as handle:
        handle.write("set num_threads=1\nset ng_nomodcheck\n")
        handle.write("osdi %s/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi\n" % pdk)
    result = subprocess.run(["ngspice", "-b", os.path.basename(path)], cwd=work,
                            capture_output=True, text=True)
    values = {}
    for label, body in re.findall(r"^value (\w+)\n((?:@.*\n)+)", result.stdout, re.M):
        values[label] = {name: float(number) for name, number in re.findall(r"\[(\w+)\] = (\S+)", body)}
    if not values:
        raise RuntimeError("%s: ngspice gave no values\n%s" % (corner, result.stdout[-2000:] + result.stderr[-2000:]))
    return values


def gate_resistance(w, l, fingers):
    finger_width = w / fingers
    one = SHEET_OHM * finger_width / (3 * l) + SHEET_OHM * STUB_UM / l + CONTACT_OHM
    return one, one / fingers


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--pdk", default=os.environ.get("PDK_ROOT", "/opt/pdk"))
    parser.add_argument("--work", default=os.path.join("build", "finger_width"))
    args = parser.parse_args()
    os.makedirs(args.work, exist_ok=True)

    results = {}
    for corner, process, temp in CORNERS:
        print("# running %s" % corner, file=sys.stderr)
        results[corner] = run(args.pdk, args.work, corner, process, temp)

    # Mirrored currents
    print("Drain current of the mirrored devices against the drawn finger count, gate at the reference's")
    print("voltage, drain held (RF pair 0.3 V, CMFB tail 0.2 V, latch tail 0.3 V). In percent of the")
    print("present finger count's current, the first column.")
    print()
    print("| Device | Fingers | Finger width (um) | " + " | ".join(c for c, _, _ in CORNERS) + " |")
    print("|---|---|---|" + "---|" * len(CORNERS))
    for name, model, w, l, counts, gate, drain_v in MIRRORED:
        for fingers in counts:
            cells = []
            for corner, _, _ in CORNERS:
                base = results[corner][key(name, counts[0])]["ids"]
                now = results[corner][key(name, fingers)]["ids"]
                cells.append("%.1f uA" % (now * 1e6) if fingers == counts[0] else "%+.1f %%" % (100 * (now / base - 1)))
            print("| %s %gu/%gu | %d | %g | %s |" % (name, w, l, fingers, w / fingers, " | ".join(cells)))
    print()

    # Gate resistance at tt
    tt = results["tt"]
    print("Gate resistance (GatPoly %.1f ohm/sq, one contact of %.0f ohm a finger, gate fed at one end)," % (SHEET_OHM, CONTACT_OHM))
    print("gate capacitance and transconductance at tt. The RC is the device's resistance times its")
    print("whole gate capacitance; the noise term gm^2 Rg is the gate resistance's thermal noise current")
    print("at the drain, in the units of 4kT.")
    print()
    print("| Device | Fingers | Finger width (um) | One finger (ohm) | Device Rg (ohm) | Cgg (fF) | RC (ps) | Pole (GHz) | Phase at its frequency (deg) | gm (mS) | gm^2 Rg (mS) |")
    print("|---|---|---|---|---|---|---|---|---|---|---|")
    for name, model, w, l, counts, _, _ in MIRRORED + DRIVEN:
        for fingers in counts:
            one, device = gate_resistance(w, l, fingers)
            value = tt[key(name, fingers)]
            cgg, gm = value["cgg"], abs(value["gm"])
            tau = device * cgg
            frequency = FREQUENCY.get(name)
            phase = "%.2f" % math.degrees(math.atan(2 * math.pi * frequency * tau)) if frequency else "near DC"
            print("| %s %gu/%gu | %d | %g | %.1f | %.1f | %.1f | %.2f | %.0f | %s | %.2f | %.3f |" % (
                name, w, l, fingers, w / fingers, one, device, cgg * 1e15, tau * 1e12,
                1 / (2 * math.pi * tau) / 1e9, phase, gm * 1e3, gm * gm * device * 1e3))


if __name__ == "__main__":
    main()
