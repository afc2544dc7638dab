"""I/Q phase attribution

Finds which devices set the spread and the mean of the chain's I/Q phase error. Run from the
project root after `make extraction`, as `make phase-attribution` does:
    python3 doc/phase_attribution.py --out build/phase_attribution --record doc/records/phase_attribution.txt
With --resume the runs already made under --out are kept and only the missing ones are made.

signoff sim makes the nominal runs and the fixed-seed draws with every device's mismatch on. Every
other run is a copy of one of those runs, its run.sp and cells.spice with an edit, run again by
ngspice and the chain post in the copy:
- leave-one-out: mm_ok=0 on the instances of one group. A device with its mismatch off draws no
  random number, so every later device takes another draw, and sets are compared by their spread.
- paired: the group's instances taken to quiet copies of the kit subcircuits, which draw their
  random numbers with no variance, so every other device keeps its draw and each draw is compared
  with the same draw with every device on.
- the redraw: the sizes of before the LO path was redrawn, paired in the same way.
- wiring: the extracted core's nominal run with part of its wiring capacitance removed or evened.
The clock amplitude runs are signoff's own, with the same devices' draws at each drive.

Every run must give a phase error and a gain imbalance. A run that gives none is listed in the record,
the statistics of its set are not computed, and the script exits with status 1.
"""
import argparse
import datetime
import math
import os
import re
import shutil
import subprocess
import sys
import threading
import time
from collections import defaultdict
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

CONFIG = "signoff/whippet_rx.toml"
MERGED = Path("build/merged/rx_core.spice")
CORNERS = ("ff_cold", "tt")
AMPLITUDES = (0.3, 0.4)
SPECIFIED_AMPLITUDE = 0.2
FIGURE = re.compile(r"^(?P<name>phase_error_deg|gain_imbalance_db) = (?P<value>\S+)$")
NGSPICE_FAILURE = re.compile(r"^\s*error|aborted|timestep too small", re.IGNORECASE | re.MULTILINE)
PASSIVES = ("rsil", "cap_cmim")
KIT_MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
QUIET_SOURCES = {"sg13_lv_nmos": "sg13g2_moslv_mod_mismatch.lib", "sg13_lv_pmos": "sg13g2_moslv_mod_mismatch.lib",
                 "rsil": "resistors_mod_mismatch.lib", "cap_cmim": "capacitors_mod_mismatch.lib"}
# The variance argument of a draw that mm_ok switches
QUIET_VARIANCE = re.compile(r"(a?gauss\(\s*[^,]+,\s*)[^,]+(,\s*\(mm_ok)")
MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")

# Groups on the schematic: subcircuit and instances, or every device of the subcircuit
SCHEMATIC_GROUPS = {
    "sense_pairs": ("Divider sense pairs (latch XM1, XM2)", {"latch": ["XM1", "XM2"]}),
    "cross_pairs": ("Divider cross-coupled pairs (latch XM3, XM4)", {"latch": ["XM3", "XM4"]}),
    "loads": ("Divider loads (latch XM7, XM8)", {"latch": ["XM7", "XM8"]}),
    "sense_tails": ("Divider sense tails (latch XM5)", {"latch": ["XM5"]}),
    "hold_tails": ("Divider hold tails (latch XM6)", {"latch": ["XM6"]}),
    "divider_bias": ("Divider clock coupling, bias, enable and preset (every device of divider)",
                     {"divider": "*"}),
    "buffers": ("LO buffers (every device of lo_buffer)", {"lo_buffer": "*"}),
    "switches": ("Mixer switches (mixer XMSW1 to XMSW4)", {"mixer": ["XMSW1", "XMSW2", "XMSW3", "XMSW4"]}),
    "rf_pairs": ("Mixer RF pairs (mixer XMRFP1 to XMRFN4)",
                 {"mixer": [f"XMRF{side}{index}" for side in "PN" for index in range(1, 5)]}),
}

# Paired sets at ff_cold: the groups taken quiet together, over the first draws
PAIRED_GROUPS = {
    "divider": ("Whole divider (the six divider groups)",
                ["sense_pairs", "cross_pairs", "loads", "sense_tails", "hold_tails", "divider_bias"]),
    "buffers": ("LO buffers", ["buffers"]),
    "mixers": ("Mixer switches and RF pairs", ["switches", "rf_pairs"]),
    "all": ("All three", ["sense_pairs", "cross_pairs", "loads", "sense_tails", "hold_tails", "divider_bias",
                          "buffers", "switches", "rf_pairs"]),
    "divider_bias": ("Divider clock coupling, bias, enable and preset", ["divider_bias"]),
    "loads": ("Divider loads", ["loads"]),
    "tails": ("Divider sense and hold tails", ["sense_tails", "hold_tails"]),
    "switches": ("Mixer switches", ["switches"]),
}
# Groups read as differences of the paired sets, the phase being linear in the draws
PAIRED_DERIVED = {
    "latch_pairs": ("Divider sense and cross-coupled pairs, the whole divider less the three groups above",
                    "divider", ["divider_bias", "loads", "tails"]),
    "rf_pairs": ("Mixer RF pairs, the mixers less their switches", "mixers", ["switches"]),
}
PAIRED_DRAWS = 8

# Sizes before the LO path was redrawn (commit b0afdd6), for a paired run of the redraw's circuit changes
BEFORE_REDRAW = {
    ("latch", "XM5"): "XM5 sense_source sense vss vss sg13_lv_nmos w=20u l=0.2u ng=8 as=4.55p ad=3.8p ps=28.64u pd=23.04u",
    ("lo_buffer", "XC1"): "XC1 in gate cap_cmim w=14u l=14u",
    ("lo_buffer", "XM3"): "XM3 out load_gate vss vss sg13_lv_nmos w=3.5u l=0.13u ng=2 as=1.19p ad=0.665p ps=8.36u "
                          "pd=4.26u",
}

# Groups on the merged extraction: MOS name prefix and the nets that claim a passive
# Passives keep Magic's names, so a resistor segment or capacitor belongs to a group when its
# chain of segments reaches one of the group's nets.
EXTRACTED_GROUPS = {
    "divider": ("Whole divider (latches, clock coupling, bias, enable and preset)", "Xxdivider_", "xdivider_"),
    "buffers": ("LO buffers", "Xxbuf_", "xbuf_"),
}
# What each extracted group must hold: MOS devices, rsil length (um) and capacitors
EXTRACTED_EXPECTED = {"divider": (43, 4 * 72.0, 6), "buffers": (56, 4 * (143.0 + 250.0), 8)}

# Sample sigma over 16 draws lies within these factors of the true one (90 %, chi-squared, 15 dof)
SIGMA_INTERVAL_16 = (0.696, 1.291)
# A ratio of variances of two 16-draw sets above this is resolved (F test, 15 and 15 dof, 5 %)
F_CRITICAL_16 = 2.403

PRINT_LOCK = threading.Lock()


def say(text):
    with PRINT_LOCK:
        print(f"phase_attribution: {text}", flush=True)


@dataclass
class Run:
    """One simulation and what it gave."""
    label: str
    folder: Path
    phase: float = None
    gain: float = None
    problem: str = None
    cpu_s: float = 0.0
    # A copy's signoff folder and its netlist edit
    source: Path = None
    edit: object = None

    def ok(self):
        return self.problem is None


@dataclass
class Set:
    """Runs of one configuration: a nominal run or its draws."""
    key: tuple
    title: str
    runs: list = field(default_factory=list)

    def failed(self):
        return [run for run in self.runs if not run.ok()]

    def values(self, name):
        if self.failed() or not self.runs:
            return None
        return np.array([getattr(run, name) for run in self.runs])

    def stats(self, name):
        values = self.values(name)
        if values is None or len(values) < 2:
            return None
        return float(values.mean()), float(values.std(ddof=1))


# Reading runs

def read_post(run):
    """Phase error and gain imbalance from a run folder's post.log, or the reason there are none."""
    log = run.folder / "post.log"
    if not log.is_file():
        run.problem = "no post.log, the run did not finish"
        return run
    figures = {}
    for line in log.read_text().splitlines():
        match = FIGURE.match(line.strip())
        if match:
            try:
                figures[match["name"]] = float(match["value"])
            except ValueError:
                pass
    if "phase_error_deg" not in figures or "gain_imbalance_db" not in figures:
        run.problem = "post.log holds no phase error or gain imbalance"
        return run
    run.phase, run.gain = figures["phase_error_deg"], figures["gain_imbalance_db"]
    if not (math.isfinite(run.phase) and math.isfinite(run.gain)):
        run.phase = run.gain = None
        run.problem = "post.log gives a figure that is not finite"
    return run


def run_folder(root, corner, sample=None, lo_amp=None):
    """signoff's folder for a chain run with gain_low=0 and, where given, lo_amp."""
    name = f"{corner}_gain_low_0.0"
    if lo_amp is not None:
        name += f"_lo_amp_{lo_amp}"
    if sample is not None:
        name += f"_sample_{sample}"
    return root / "spec" / "chain" / name


# Netlist edits

def logical_lines(lines):
    """Index ranges of each logical line, continuations included."""
    ranges, start = [], None
    for index, line in enumerate(lines):
        if line.startswith("+") and start is not None:
            continue
        if start is not None:
            ranges.append((start, index))
        start = index
    if start is not None:
        ranges.append((start, len(lines)))
    return ranges


def instance_model(words):
    """Subcircuit or model name of an X line: the last word before the parameters."""
    positional = [word for word in words[1:] if "=" not in word]
    return positional[-1] if positional else ""


def mark_schematic(text, groups, quiet=False):
    """cells.spice with mm_ok=0 on the instances of the named schematic groups, or with those
    instances taken to the quiet copies of their kit subcircuits."""
    lines = text.split("\n")
    wanted = defaultdict(set)
    every = set()
    for group in groups:
        for subckt, names in SCHEMATIC_GROUPS[group][1].items():
            if names == "*":
                every.add(subckt.lower())
            else:
                wanted[subckt.lower()].update(name.lower() for name in names)
    found = defaultdict(int)
    marked = 0
    current = None
    for start, end in logical_lines(lines):
        words = " ".join(lines[start:end]).split()
        if not words:
            continue
        head = words[0].lower()
        if head == ".subckt":
            current = words[1].lower()
            continue
        if head == ".ends":
            current = None
            continue
        if current is None or not head.startswith("x"):
            continue
        model = instance_model(words).lower()
        take = False
        if current in every and (model in MOS_MODELS or model in PASSIVES):
            take = True
        elif head in wanted.get(current, ()):
            if model not in MOS_MODELS and model not in PASSIVES:
                raise SystemExit(f"{words[0]} in {current} is a {model}, not a device with mismatch")
            take = True
        if take:
            found[(current, head)] += 1
            if quiet:
                for index in range(start, end):
                    lines[index], count = re.subn(rf"(?<=\s){model}(?=\s|$)", f"{model}_quiet", lines[index],
                                                  count=1, flags=re.IGNORECASE)
                    if count:
                        break
            else:
                lines[end - 1] += " mm_ok=0"
            marked += 1
    for subckt, names in wanted.items():
        for name in names:
            if found[(subckt, name)] != 1:
                raise SystemExit(f"{name} in subcircuit {subckt}: found {found[(subckt, name)]} times, not once")
    for subckt in every:
        if not any(key[0] == subckt for key in found):
            raise SystemExit(f"subcircuit {subckt}: no device found")
    if quiet:
        lines.insert(0, quiet_library())
    return "\n".join(lines), marked


def quiet_library():
    """Copies of the kit's mismatch subcircuits that draw their random numbers with no variance.

    A device with mm_ok=0 draws no random number, so every later device takes another draw. A quiet
    device still draws its numbers, at a variance of 1e-20, so every other device keeps the draw it
    has with every device on, and a set with a group quiet is paired draw by draw with that one."""
    blocks = []
    for name, file in QUIET_SOURCES.items():
        lines = (KIT_MODELS / file).read_text().split("\n")
        start = next(i for i, line in enumerate(lines) if line.lower().split()[:2] == [".subckt", name])
        end = next(i for i in range(start, len(lines)) if lines[i].lower().startswith(".ends"))
        words = lines[start].split()
        lines[start] = " ".join([words[0], f"{name}_quiet", *words[2:]])
        block = "\n".join(lines[start:end + 1])
        block = re.sub(r"^(\s*\.include\s+)(\S+)", lambda match: match.group(1) + str(KIT_MODELS / match.group(2)),
                       block, flags=re.MULTILINE)
        calls = block.count("(mm_ok != 1 ? 0 : 1)")
        block, count = QUIET_VARIANCE.subn(r"\g<1>1e-20\g<2>", block)
        if count == 0 or count != calls:
            raise SystemExit(f"{file}: {count} of the {calls} mismatch draws of {name} made quiet")
        blocks.append(block)
    return "* Quiet copies of the kit's mismatch subcircuits\n" + "\n".join(blocks) + "\n"


def replace_instances(text, changes):
    """cells.spice with whole instance lines replaced, each found once in its subcircuit."""
    lines = text.split("\n")
    found = defaultdict(int)
    current = None
    for index, line in enumerate(lines):
        words = line.split()
        if not words:
            continue
        head = words[0].lower()
        if head == ".subckt":
            current = words[1].lower()
        elif head == ".ends":
            current = None
        else:
            for (subckt, name), new in changes.items():
                if current == subckt.lower() and head == name.lower():
                    if index + 1 < len(lines) and lines[index + 1].startswith("+"):
                        raise SystemExit(f"{name} in {subckt} runs over more than one line")
                    lines[index] = new
                    found[(subckt, name)] += 1
    for key in changes:
        if found[key] != 1:
            raise SystemExit(f"{key[1]} in subcircuit {key[0]}: found {found[key]} times, not once")
    return "\n".join(lines), len(changes)


def number(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text.lower())
    if not match:
        raise SystemExit(f"'{text}' is not a number")
    return float(match.group(1)) * scale.get(match.group(2), 1.0)


def rx_core_body(lines):
    """First and last line index of the rx_core subcircuit."""
    start = next((i for i, line in enumerate(lines) if line.lower().startswith(".subckt rx_core ")), None)
    if start is None:
        raise SystemExit("cells.spice holds no rx_core subcircuit")
    end = next(i for i in range(start, len(lines)) if lines[i].lower().startswith(".ends"))
    return start, end


def extracted_members(lines, group):
    """Line indices of the merged extraction's devices in one group, and what they add up to."""
    _, mos_prefix, net_prefix = EXTRACTED_GROUPS[group]
    start, end = rx_core_body(lines)
    devices = []
    for index in range(start + 1, end):
        words = lines[index].split()
        if words and words[0].startswith("X"):
            devices.append((index, words))
    # Chains of resistor segments through Magic's unlabelled nets
    parent = {}

    def root(net):
        while parent.setdefault(net, net) != net:
            parent[net] = parent[parent[net]]
            net = parent[net]
        return net

    for _, words in devices:
        if instance_model(words) == "rsil":
            inner = [net for net in words[1:3] if net.startswith("net_")]
            for net in inner[1:]:
                parent[root(net)] = root(inner[0])
    claimed = set()
    for _, words in devices:
        if instance_model(words) == "rsil":
            for net in words[1:3]:
                if net.startswith(net_prefix):
                    claimed.update(root(other) for other in words[1:3] if other.startswith("net_"))
    members, mos, length, caps = [], 0, 0.0, 0
    for index, words in devices:
        model = instance_model(words)
        if model in MOS_MODELS and words[0].startswith(mos_prefix):
            members.append(index)
            mos += 1
        elif model in PASSIVES:
            terminals = words[1:3]
            reaches = any(net.startswith(net_prefix) for net in terminals) or any(
                net.startswith("net_") and root(net) in claimed for net in terminals)
            if reaches:
                members.append(index)
                if model == "rsil":
                    params = dict(word.split("=", 1) for word in words if "=" in word)
                    length += number(params["l"]) * 1e6
                else:
                    caps += 1
    return members, (mos, round(length, 3), caps)


def mark_extracted(text, groups):
    """cells.spice with mm_ok=0 on the merged extraction's devices of the named groups."""
    lines = text.split("\n")
    marked = 0
    for group in groups:
        members, counts = extracted_members(lines, group)
        expected = EXTRACTED_EXPECTED[group]
        if counts != expected:
            raise SystemExit(f"extracted group {group}: {counts[0]} MOS, {counts[1]} um of rsil and {counts[2]} "
                             f"capacitors, against {expected[0]}, {expected[1]} and {expected[2]} in the schematic")
        for index in members:
            lines[index] += " mm_ok=0"
        marked += len(members)
    return "\n".join(lines), marked


def drop_wiring(text, net_prefixes):
    """cells.spice without rx_core's wiring capacitors, all of them or those on the nets named."""
    lines = text.split("\n")
    start, end = rx_core_body(lines)
    kept, dropped = [], 0
    for index, line in enumerate(lines):
        words = line.split()
        if start < index < end and words and words[0].startswith("Cw"):
            if not net_prefixes or any(net.startswith(net_prefixes) for net in words[1:3]):
                dropped += 1
                continue
        kept.append(line)
    if dropped == 0:
        raise SystemExit("no wiring capacitor found in rx_core")
    return "\n".join(kept), dropped


def balance_coupling(text):
    """cells.spice with the wiring between the I and Q latch outputs made even: every Cw line
    between div_ip or div_in and div_qp or div_qn takes the mean of the four sums, so the I output
    couples as much into qp as into qn."""
    lines = text.split("\n")
    start, end = rx_core_body(lines)
    pairs = defaultdict(list)
    for index in range(start + 1, end):
        words = lines[index].split()
        if words and words[0].startswith("Cw"):
            nets = frozenset(words[1:3])
            if len(nets & {"div_ip", "div_in"}) == 1 and len(nets & {"div_qp", "div_qn"}) == 1:
                pairs[nets].append(index)
    if len(pairs) != 4:
        raise SystemExit(f"{len(pairs)} pairs of I and Q latch outputs carry wiring, not 4")
    sums = {nets: sum(float(lines[i].split()[3]) for i in indices) for nets, indices in pairs.items()}
    mean = sum(sums.values()) / 4
    changed = 0
    for nets, indices in pairs.items():
        for number, index in enumerate(indices):
            words = lines[index].split()
            words[3] = f"{mean:.6e}" if number == 0 else "0"
            lines[index] = " ".join(words)
            changed += 1
    return "\n".join(lines), changed


# Running

class Runner:
    """Runs copies of signoff run folders, a few at a time, and keeps the CPU count."""

    def __init__(self, total):
        self.total = total
        self.done = 0
        self.cpu_s = 0.0
        self.lock = threading.Lock()

    def copy_and_run(self, run):
        try:
            self._copy_and_run(run)
        except Exception as error:  # a run that cannot be made is a failed run, never a lost one
            run.problem = f"{type(error).__name__}: {error}"
        if run.problem:
            (run.folder / "problem.txt").write_text(run.problem + "\n")
        with self.lock:
            self.done += 1
            self.cpu_s += run.cpu_s
            figure = f"phase {run.phase:.3f} deg" if run.ok() else f"FAILED, {run.problem}"
            say(f"[{self.done}/{self.total}] {run.label}: {figure}, {run.cpu_s:.0f} s CPU, "
                f"{self.cpu_s / 60:.1f} CPU minutes of copies so far")

    def _copy_and_run(self, run):
        source = run.source
        if run.folder.exists():
            shutil.rmtree(run.folder)
        run.folder.mkdir(parents=True)
        for name in ("run.sp", "cells.spice"):
            if not (source / name).is_file():
                run.problem = f"{source / name} is missing"
                return
            shutil.copy(source / name, run.folder / name)
        shutil.copy(source.parents[2] / "spice" / ".spiceinit", run.folder / ".spiceinit")
        cells = run.folder / "cells.spice"
        text, count = run.edit(cells.read_text())
        cells.write_text(text)
        (run.folder / "edit.txt").write_text(f"{count} lines of cells.spice changed, copied from {source}\n")
        with open(run.folder / "run.log", "w") as log:
            process = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=run.folder, stdout=log,
                                       stderr=subprocess.STDOUT)
            _, status, usage = os.wait4(process.pid, 0)
            process.returncode = os.waitstatus_to_exitcode(status)
        run.cpu_s = usage.ru_utime + usage.ru_stime
        (run.folder / "cpu.txt").write_text(f"{run.cpu_s:.2f}\n")
        log_text = (run.folder / "run.log").read_text(errors="replace")
        if process.returncode != 0:
            run.problem = f"ngspice exited {process.returncode}"
            return
        failure = NGSPICE_FAILURE.search(log_text)
        if failure:
            run.problem = f"ngspice log reads '{failure.group(0).strip()}'"
            return
        post = subprocess.run([sys.executable, "-m", "whippet_rx.post", "chain", "--dir", str(run.folder)],
                              capture_output=True, text=True)
        (run.folder / "post.log").write_text(post.stdout + post.stderr)
        if post.returncode != 0:
            run.problem = f"post exited {post.returncode}"
            return
        read_post(run)


def read_copy(run):
    """A copy's figures from an earlier run of this script."""
    problem = run.folder / "problem.txt"
    cpu = run.folder / "cpu.txt"
    if cpu.is_file():
        run.cpu_s = float(cpu.read_text())
    if problem.is_file():
        run.problem = problem.read_text().strip()
        return run
    return read_post(run)


def signoff_sim(arguments, out, log):
    """One signoff sim call, its output kept in a log; gives its command, exit status and CPU time."""
    command = ["signoff", "sim", CONFIG, "chain", *arguments, "--out", str(out)]
    text = " ".join(command)
    say(f"running {text}")
    before = os.times()
    started = time.monotonic()
    with open(log, "w") as handle:
        result = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT)
    after = os.times()
    cpu = (after.children_user - before.children_user) + (after.children_system - before.children_system)
    say(f"signoff sim exited {result.returncode} after {time.monotonic() - started:.0f} s, "
        f"{cpu / 60:.1f} CPU minutes")
    return text, result.returncode, cpu


def check_mm_ok(folder, spiceinit, schematic_cells, merged_text):
    """Show that mm_ok=0 and the quiet copies reach each instance form: the schematic's latch tail,
    the merged extraction's tail written with m, a merged rsil segment and a cap_cmim. A later plain
    device shows whether the others keep their draws."""
    schematic_tail = next(line for line in schematic_cells.split("\n") if line.startswith("XM5 sense_source"))
    merged_lines = merged_text.split("\n")
    merged_tail = next(line for line in merged_lines if line.startswith("Xxdivider_xmaster_xm5 "))
    merged_rsil = next(line for line in merged_lines if line.startswith("X") and " rsil " in line)
    merged_cap = next(line for line in merged_lines if line.startswith("X") and " cap_cmim " in line)

    def with_nodes(line, name, nodes):
        words = line.split()
        return [name, *nodes, *words[1 + len(nodes):]]

    devices = [with_nodes(schematic_tail, "Xschematic", ["ds", "g", "0", "0"]),
               with_nodes(merged_tail, "Xmerged", ["dm", "g", "0", "0"]),
               with_nodes(merged_rsil, "Xrsil", ["r", "0", "0"]),
               with_nodes(merged_cap, "Xcap", ["c", "0"])]
    later = " ".join(with_nodes(merged_tail, "Xlater", ["dl", "g", "0", "0"]))
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    shutil.copy(spiceinit, folder / ".spiceinit")
    (folder / "quiet.lib").write_text(quiet_library())
    results = {}
    for mode in ("on", "off", "quiet"):
        for seed in (1, 2, 3):
            lines = []
            for words in devices:
                words = list(words)
                if mode == "off":
                    words.append("mm_ok=0")
                if mode == "quiet":
                    model = [word for word in words[1:] if "=" not in word][-1]
                    words[words.index(model)] = f"{model}_quiet"
                lines.append(" ".join(words))
            deck = "\n".join([
                "* mm_ok check",
                f".lib {KIT_MODELS}/cornerMOSlv.lib mos_tt_mismatch",
                f".lib {KIT_MODELS}/cornerRES.lib res_typ_mismatch",
                f".lib {KIT_MODELS}/cornerCAP.lib cap_typ_mismatch",
                ".include quiet.lib",
                f".option seed={seed}",
                "vds d 0 0.6", "vgs g 0 0.6", "vschematic d ds 0", "vmerged d dm 0", "vlater d dl 0",
                "vr r 0 1", "vc c 0 dc 0 ac 1", *lines, later,
                ".control", "op", "print i(vschematic) i(vmerged) i(vr) i(vlater)",
                "ac lin 1 1e9 1e9", "print imag(i(vc))", ".endc", ".end", ""])
            name = f"{mode}_{seed}"
            (folder / f"{name}.sp").write_text(deck)
            result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
            values = re.findall(r"^(i\(\w+\)|imag\(i\(vc\)\))\s*=\s*(\S+)", result.stdout, re.MULTILINE)
            if result.returncode != 0 or len(values) != 5:
                raise SystemExit(f"mm_ok check: {folder / name}.sp gave no currents")
            numbers = [abs(float(value)) for _, value in values]
            # later device last, after the capacitor's AC current
            results[(mode, seed)] = numbers[:3] + [numbers[4], numbers[3]]
    names = ["schematic tail (ng=8)", "merged tail (m=8)", "merged rsil segment", "cap_cmim"]

    def spread(mode, column):
        values = [results[(mode, seed)][column] for seed in (1, 2, 3)]
        return (max(values) - min(values)) / np.mean(values)

    rows, reaches = [], {}
    for column, name in enumerate(names):
        reaches[name] = spread("on", column) > 1e-6 and spread("off", column) < 1e-9
        reaches[name + " quiet"] = spread("quiet", column) < 1e-9
        rows.append(f"| {name} | {spread('on', column) * 100:.3f} | {spread('off', column) * 100:.3g} | "
                    f"{spread('quiet', column) * 100:.3g} | {'yes' if reaches[name] else 'no'} |")
    kept = {mode: all(results[(mode, seed)][4] == results[("on", seed)][4] for seed in (1, 2, 3))
            for mode in ("off", "quiet")}
    reaches["paired"] = kept["quiet"]
    rows.append(f"| later plain device, same draw as with every device on | | "
                f"{'yes' if kept['off'] else 'no'} | {'yes' if kept['quiet'] else 'no'} | |")
    return rows, reaches


# Tables

def fmt(value, digits=3):
    return "" if value is None else f"{value:.{digits}f}"


def contribution(all_on, off):
    """Sigma a group alone gives: root of the drop in variance when it is switched off."""
    if all_on is None or off is None:
        return None, None
    drop = all_on[1] ** 2 - off[1] ** 2
    ratio = all_on[1] ** 2 / off[1] ** 2 if off[1] > 0 else math.inf
    return (math.sqrt(drop) if drop > 0 else None), ratio


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--out", type=Path, default=Path("build/phase_attribution"))
    parser.add_argument("--record", type=Path, default=Path("doc/records/phase_attribution.txt"))
    parser.add_argument("--samples", type=int, default=16, help="fixed-seed draws in each set")
    parser.add_argument("-j", "--jobs", type=int, default=3, help="ngspice runs at once, at most 3")
    parser.add_argument("--resume", action="store_true",
                        help="keep the runs already made under --out, failed ones included, and make the rest")
    args = parser.parse_args()
    if not 1 <= args.jobs <= 3:
        raise SystemExit("at most 3 runs at once")
    if args.samples < 2:
        raise SystemExit("at least 2 draws")
    if not MERGED.is_file():
        raise SystemExit(f"{MERGED} is missing, run make extraction first")
    samples = list(range(1, args.samples + 1))
    out = args.out.resolve()
    started = time.monotonic()
    jobs = ["-j", str(args.jobs)]
    count = str(args.samples)
    schematic_root, extracted_root = out / "schematic", out / "extracted"
    amplitude_root, nominal_root = out / "amplitude", out / "extracted_ff_cold"
    sims = [
        (schematic_root, ["--corner", ",".join(CORNERS), "--schematic", "--samples", count, "--at", "gain_low=0"],
         len(CORNERS) * (1 + args.samples)),
        (extracted_root, ["--corner", "tt", "--samples", count, "--at", "gain_low=0"], 1 + args.samples),
        (nominal_root, ["--corner", "ff_cold", "--samples", "0", "--at", "gain_low=0"], 1),
        (amplitude_root, ["--corner", "ff_cold", "--schematic", "--samples", count, "--at", "gain_low=0",
                          "--at", "lo_amp=" + ",".join(str(a) for a in AMPLITUDES)],
         len(AMPLITUDES) * (1 + args.samples)),
    ]
    copies = ((len(CORNERS) * len(SCHEMATIC_GROUPS) + len(EXTRACTED_GROUPS)) * args.samples + 5
              + (len(PAIRED_GROUPS) + 1) * min(PAIRED_DRAWS, args.samples))
    planned = sum(runs for _, _, runs in sims) + copies
    say(f"{len(SCHEMATIC_GROUPS)} schematic groups at {len(CORNERS)} corners, {len(EXTRACTED_GROUPS)} extracted "
        f"groups at tt, {len(AMPLITUDES)} more clock amplitudes, {args.samples} draws each: {planned} runs")

    # Runs with every device's mismatch on
    commands_file = out / "commands.txt"
    commands = []
    if args.resume and commands_file.is_file():
        for line in commands_file.read_text().splitlines():
            status, cpu, text = line.split("\t")
            commands.append((text, int(status), float(cpu)))
    if args.resume and len(commands) == len(sims):
        say(f"resuming: the {len(sims)} signoff sim calls are kept from {commands_file}")
    else:
        commands = []
        if out.exists():
            shutil.rmtree(out)
        out.mkdir(parents=True)
        for index, (root, arguments, runs) in enumerate(sims):
            text, status, cpu = signoff_sim(arguments + jobs, root, out / f"{root.name}.log")
            commands.append((text, status, cpu))
            commands_file.write_text("".join(f"{s}\t{c:.1f}\t{t}\n" for t, s, c in commands))
            if index == 0:
                each = cpu / runs
                say(f"first signoff sim: {each:.0f} s CPU a run, so about {planned * each / 60:.0f} CPU minutes "
                    f"and {planned * each / 60 / args.jobs:.0f} minutes on {args.jobs} cores for all {planned} runs")

    # Sets read from signoff's folders
    sets = {}

    def signoff_set(key, title, root, corner, lo_amp=None, draws=True):
        entry = Set(key, title)
        for sample in (samples if draws else [None]):
            label = f"{title}, draw {sample}" if sample else f"{title}, nominal"
            entry.runs.append(read_post(Run(label, run_folder(root, corner, sample, lo_amp))))
        sets[key] = entry

    for corner in CORNERS:
        signoff_set(("schematic", corner, "nominal"), f"schematic {corner}", schematic_root, corner, draws=False)
        signoff_set(("schematic", corner, "all"), f"schematic {corner} all on", schematic_root, corner)
    signoff_set(("extracted", "tt", "nominal"), "extracted tt", extracted_root, "tt", draws=False)
    signoff_set(("extracted", "tt", "all"), "extracted tt all on", extracted_root, "tt")
    signoff_set(("extracted", "ff_cold", "nominal"), "extracted ff_cold", nominal_root, "ff_cold", draws=False)
    for amplitude in AMPLITUDES:
        signoff_set(("amplitude", amplitude, "nominal"), f"schematic ff_cold lo_amp {amplitude}",
                    amplitude_root, "ff_cold", amplitude, draws=False)
        signoff_set(("amplitude", amplitude, "all"), f"schematic ff_cold lo_amp {amplitude} all on",
                    amplitude_root, "ff_cold", amplitude)
    for entry in sets.values():
        for run in entry.failed():
            say(f"FAILED: {run.label}: {run.problem} ({run.folder})")

    # Check that mm_ok=0 reaches the devices
    spiceinit = schematic_root / "spice" / ".spiceinit"
    first = run_folder(schematic_root, "tt", 1)
    if not (first / "cells.spice").is_file() or not spiceinit.is_file():
        raise SystemExit(f"{first}: no cells.spice or .spiceinit, signoff sim made no runs")
    check_rows, reaches = check_mm_ok(out / "mm_ok_check", spiceinit, (first / "cells.spice").read_text(),
                                      MERGED.read_text())
    for row in check_rows:
        say(f"mm_ok check {row}")
    if not all(reaches[name] for name in ("schematic tail (ng=8)", "merged tail (m=8)", "merged rsil segment")):
        raise SystemExit("mm_ok=0 does not reach every MOS and rsil form, so no group can be switched off")
    if not reaches["paired"] or not all(reaches[name + " quiet"] for name in
                                        ("schematic tail (ng=8)", "merged rsil segment", "cap_cmim")):
        raise SystemExit("the quiet copies do not keep the other devices' draws, so no set can be paired")

    # Leave-one-out copies and the wiring runs
    copy_runs = []

    def copy_set(key, title, root, corner, edit):
        entry = Set(key, title)
        for sample in samples:
            folder = out / "copies" / "_".join(str(part) for part in key) / f"sample_{sample}"
            run = Run(f"{title}, draw {sample}", folder, source=run_folder(root, corner, sample), edit=edit)
            entry.runs.append(run)
            copy_runs.append(run)
        sets[key] = entry

    for corner in CORNERS:
        for group in SCHEMATIC_GROUPS:
            copy_set(("schematic", corner, group), f"schematic {corner} {group} off", schematic_root, corner,
                     lambda text, group=group: mark_schematic(text, [group]))
    for group in EXTRACTED_GROUPS:
        copy_set(("extracted", "tt", group), f"extracted tt {group} off", extracted_root, "tt",
                 lambda text, group=group: mark_extracted(text, [group]))
    for group, (title, members) in PAIRED_GROUPS.items():
        key = ("paired", "ff_cold", group)
        entry = Set(key, f"schematic ff_cold {group} quiet")
        for sample in samples[:PAIRED_DRAWS]:
            run = Run(f"schematic ff_cold {group} quiet, draw {sample}",
                      out / "copies" / f"paired_ff_cold_{group}" / f"sample_{sample}",
                      source=run_folder(schematic_root, "ff_cold", sample),
                      edit=lambda text, members=members: mark_schematic(text, members, quiet=True))
            entry.runs.append(run)
            copy_runs.append(run)
        sets[key] = entry
    key = ("redraw", "tt", "before")
    entry = Set(key, "schematic tt with the sizes of before the redraw")
    for sample in samples[:PAIRED_DRAWS]:
        run = Run(f"schematic tt before the redraw, draw {sample}", out / "copies" / "before_redraw_tt" / f"sample_{sample}",
                  source=run_folder(schematic_root, "tt", sample),
                  edit=lambda text: replace_instances(text, BEFORE_REDRAW))
        entry.runs.append(run)
        copy_runs.append(run)
    sets[key] = entry
    wiring = {"no_wiring": ("extracted ff_cold without rx_core's wiring capacitance", ()),
              "no_divider_wiring": ("extracted ff_cold without the wiring on the divider's nets",
                                    ("xdivider_", "div_")),
              "no_inner_wiring": ("extracted ff_cold without the wiring on the divider's inner nets",
                                  ("xdivider_",)),
              "no_output_wiring": ("extracted ff_cold without the wiring on the latch outputs", ("div_",))}
    wiring_edits = {name: (lambda text, prefixes=prefixes: drop_wiring(text, prefixes))
                    for name, (_, prefixes) in wiring.items()}
    wiring["even_iq_coupling"] = ("extracted ff_cold with even wiring between the I and Q latch outputs", None)
    wiring_edits["even_iq_coupling"] = balance_coupling
    for name, (title, prefixes) in wiring.items():
        run = Run(f"{title}, nominal", out / "copies" / name, source=run_folder(nominal_root, "ff_cold"),
                  edit=wiring_edits[name])
        sets[("extracted", "ff_cold", name)] = Set(("extracted", "ff_cold", name), title, [run])
        copy_runs.append(run)
    made = [run for run in copy_runs
            if args.resume and ((run.folder / "post.log").is_file() or (run.folder / "problem.txt").is_file())]
    for run in made:
        read_copy(run)
    missing = [run for run in copy_runs if run not in made]
    if made:
        say(f"resuming: {len(made)} copies kept from an earlier run")
    runner = Runner(len(missing))
    say(f"{len(missing)} copies to run, {args.jobs} at a time")
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        for future in [pool.submit(runner.copy_and_run, run) for run in missing]:
            future.result()
    total_cpu = sum(cpu for _, _, cpu in commands) + sum(run.cpu_s for run in copy_runs)
    elapsed = None if made else time.monotonic() - started

    # Record
    failed = [run for entry in sets.values() for run in entry.failed()]
    runs_made = sum(len(entry.runs) for entry in sets.values())
    lines = write_record(args, sets, commands, check_rows, reaches, failed, runs_made, total_cpu, elapsed, len(made))
    args.record.parent.mkdir(parents=True, exist_ok=True)
    args.record.write_text("\n".join(lines) + "\n")
    say(f"{runs_made} runs, {total_cpu / 60:.1f} CPU minutes, record in {args.record}")
    if failed:
        say(f"{len(failed)} runs gave no value, listed in the record")
        sys.exit(1)


def write_record(args, sets, commands, check_rows, reaches, failed, runs_made, total_cpu, elapsed, resumed):
    today = datetime.date.today().isoformat()
    sixteen = args.samples == 16
    lines = [
        f"# make phase-attribution, {today}, LNA and bias network on schematic in every run",
        f"# python3 doc/phase_attribution.py --out {args.out} --record {args.record} --samples {args.samples} "
        f"-j {args.jobs}{' --resume' if args.resume else ''}, which ran:",
        *[f"#   {text.replace(str(Path.cwd()) + '/', '')}   (exit {status})" for text, status, _ in commands],
        "# and then, for each leave-one-out set, copies of that set's signoff draws (run.sp, cells.spice) with",
        "# mm_ok=0 added to the instances of the group switched off, each run by 'ngspice -b run.sp' in the copy",
        "# and 'python3 -m whippet_rx.post chain --dir COPY'. The wiring runs are copies of the extracted ff_cold",
        "# nominal run with rx_core's Cw lines removed, all of them or those on the nets named. The paired",
        "# sets are copies of the first draws with a group taken to quiet copies of the kit subcircuits.",
        *([f"# This record was finished with --resume, which kept {resumed} copies made by an earlier run of the",
           "# same command and made the rest."] if resumed else []),
        f"# {runs_made} runs, {total_cpu / 60:.1f} CPU minutes"
        + (f", {elapsed / 60:.1f} minutes of wall time." if elapsed else "."),
        "# Sigmas are sample sigmas over the draws. Draws with a device's mismatch off draw other numbers for",
        "# the remaining devices, so sets are compared by their spread, not draw by draw.",
    ]
    if sixteen:
        lines += [
            f"# Over 16 draws a sample sigma lies within {SIGMA_INTERVAL_16[0]} to {SIGMA_INTERVAL_16[1]} times the"
            f" true one (90 %). A group is resolved when",
            f"# the variance with every device on is more than {F_CRITICAL_16} times the variance with the group off"
            f" (F test, 5 %).",
        ]
    lines += ["", "## signoff's summary lines", "",
              "The lines of each signoff sim call that give the figures over the draws or a missed row, unedited. "
              "The low-gain rows are judged on these gain_low=0 runs as well, so they print as missed and signoff "
              "sim exits 1.", ""]
    for text, _, _ in commands:
        log = args.out / f"{Path(text.split(' --out ')[1].split()[0]).name}.log"
        summary = [line for line in (log.read_text().splitlines() if log.is_file() else [])
                   if line.startswith("chain ") or " missed " in line]
        lines += [f"{log.name}: {line}" for line in summary] or [f"{log.name}: no summary line"]
    lines += ["", "## Check that mm_ok=0 and the quiet copies reach each instance form", "",
              "Three seeds of a DC run (MOS, rsil) and an AC run (cap_cmim) at tt with the kit's mismatch "
              "libraries, each instance line taken from the schematic or the merged extraction, with a plain "
              "device after them that shows whether they leave its draw as it is with every device on.", "",
              "| Instance form | Spread over seeds, mismatch on (%) | Spread, mm_ok=0 (%) | Spread, quiet copy (%) | "
              "mm_ok=0 reaches it |", "|---|---|---|---|---|", *check_rows, ""]
    if not reaches["cap_cmim"]:
        lines.append("cap_cmim keeps its area mismatch with mm_ok=0, so the groups' capacitors stay drawn.")
    else:
        lines.append("mm_ok=0 also switches off a cap_cmim instance's area mismatch with this ngspice and kit, "
                     "so each group's capacitors are switched off with it.")

    def stat_cells(key, name, digits=3):
        stats = sets[key].stats(name) if key in sets else None
        if stats is None:
            return ["not computed"] * 2 if key in sets and sets[key].failed() else ["", ""]
        return [fmt(stats[1], digits), fmt(stats[0], digits)]

    def nominal(key, name="phase"):
        entry = sets.get(key)
        if entry is None or entry.failed():
            return "not computed"
        return fmt(getattr(entry.runs[0], name), 3)

    # Schematic leave-one-out
    lines += ["", "## Schematic, one group's mismatch off at a time", ""]
    for corner in CORNERS:
        all_on = sets[("schematic", corner, "all")].stats("phase")
        all_gain = sets[("schematic", corner, "all")].stats("gain")
        lines += [f"### {corner}", "",
                  f"Nominal run without mismatch: phase error {nominal(('schematic', corner, 'nominal'))} deg, "
                  f"gain imbalance {nominal(('schematic', corner, 'nominal'), 'gain')} dB.", "",
                  "| Group switched off | Phase sigma (deg) | Phase mean (deg) | Sigma of the group alone (deg) | "
                  "Variance ratio, all on over off | Gain imbalance sigma (dB) | Gain imbalance mean (dB) | "
                  "Gain sigma of the group alone (dB) |",
                  "|---|---|---|---|---|---|---|---|",
                  "| none, every device on | " + " | ".join(stat_cells(("schematic", corner, "all"), "phase"))
                  + " | | | " + " | ".join(stat_cells(("schematic", corner, "all"), "gain", 4)) + " | |"]
        for group, (title, _) in SCHEMATIC_GROUPS.items():
            key = ("schematic", corner, group)
            off = sets[key].stats("phase")
            alone, ratio = contribution(all_on, off)
            gain_alone, _ = contribution(all_gain, sets[key].stats("gain"))
            resolved = ""
            if ratio is not None and sixteen:
                resolved = " (resolved)" if ratio > F_CRITICAL_16 else ""
            lines.append(f"| {title} | " + " | ".join(stat_cells(key, "phase")) + f" | "
                         f"{fmt(alone) if alone else ('none' if off else '')} | "
                         f"{fmt(ratio, 2) + resolved if ratio is not None else ''} | "
                         + " | ".join(stat_cells(key, "gain", 4)) + f" | "
                         f"{fmt(gain_alone, 4) if gain_alone else ('none' if off else '')} |")
        lines.append("")
    lines += ["Every set keeps the mismatch of the LNA, the bias network, the RF replica, the mixers' loads, "
              "sense resistors, CMFB amplifiers and their capacitors.", ""]
    cold, typical = sets[("schematic", "ff_cold", "all")].values("phase"), sets[("schematic", "tt", "all")].values("phase")
    if cold is not None and typical is not None:
        centred = typical - typical.mean()
        slope = float(np.dot(centred, cold - cold.mean()) / np.dot(centred, centred))
        correlation = float(np.corrcoef(cold, typical)[0, 1])
        lines += [f"The schematic's draws at ff_cold and tt are the same devices' draws. Each draw's phase error at "
                  f"ff_cold is {slope:.3f} times its value at tt (least squares, correlation {correlation:.3f}).", ""]

    # Paired split at ff_cold
    reference = sets[("schematic", "ff_cold", "all")]
    lines += ["## Paired split at ff_cold, schematic", "",
              f"Draws 1 to {PAIRED_DRAWS} with a group taken to the quiet copies of the kit subcircuits, which draw "
              "their random numbers with no variance, so every other device keeps its draw and each draw is "
              "paired with the same draw with every device on. A group's own sigma is the sample sigma of the "
              "draw-by-draw difference, every device on less the group quiet. Its share of the variance is the "
              "covariance of that difference with the difference of all three groups, over the variance of the "
              "latter, so the shares of groups that make up the three add to one.", ""]
    differences, gains = {}, {}
    base = Set(("reference",), "", reference.runs[:PAIRED_DRAWS])
    base_phase, base_gain = base.values("phase"), base.values("gain")
    for group in PAIRED_GROUPS:
        entry = sets[("paired", "ff_cold", group)]
        phase = entry.values("phase")
        if phase is not None and base_phase is not None and len(phase) == len(base_phase):
            differences[group] = base_phase - phase
            gains[group] = base_gain - entry.values("gain")
    for group, (_, whole, parts) in PAIRED_DERIVED.items():
        if whole in differences and all(part in differences for part in parts):
            differences[group] = differences[whole] - sum(differences[part] for part in parts)
            gains[group] = gains[whole] - sum(gains[part] for part in parts)
    lines += ["| Group quiet | Phase sigma, group quiet (deg) | Group's own sigma (deg) | Mean of the difference (deg) | "
              "Share of the variance | Gain imbalance, group's own sigma (dB) |", "|---|---|---|---|---|---|",
              f"| none, every device on | {fmt(base_phase.std(ddof=1)) if base_phase is not None else 'not computed'} "
              "| | | | |"]
    total = differences.get("all")
    titles = {group: title for group, (title, _) in PAIRED_GROUPS.items()}
    titles.update({group: title for group, (title, _, _) in PAIRED_DERIVED.items()})
    for group, title in titles.items():
        if group not in differences:
            lines.append(f"| {title} | not computed | | | | |")
            continue
        difference = differences[group]
        quiet = sets[("paired", "ff_cold", group)].values("phase").std(ddof=1) if group in PAIRED_GROUPS else None
        share = (float(np.cov(difference, total)[0, 1] / total.var(ddof=1)) if total is not None else None)
        lines.append(f"| {title} | {fmt(quiet) if quiet is not None else 'derived'} | "
                     f"{difference.std(ddof=1):.3f} | {difference.mean():.3f} | {fmt(share, 2)} | "
                     f"{gains[group].std(ddof=1):.4f} |")
    if all(group in differences for group in ("divider", "buffers", "mixers", "all")):
        rest = sets[("paired", "ff_cold", "all")].values("phase")
        misfit = differences["all"] - differences["divider"] - differences["buffers"] - differences["mixers"]
        lines += ["", f"With all three groups quiet the draws keep a sigma of {rest.std(ddof=1):.3f} deg about a "
                  f"mean of {rest.mean():.3f} deg. The three groups' differences add up to the difference of all "
                  f"three within {np.sqrt(np.mean(misfit ** 2)):.3f} deg RMS over the draws, which is how far the "
                  "derived rows can be trusted."]
    lines.append("")

    # Extracted core at tt
    held = ", and ".join(f"{mos} MOS devices, {length:g} um of rsil in Magic's segments and {caps} capacitors for the "
                         f"{ {'divider': 'divider', 'buffers': 'LO buffers'}[group]}"
                         for group, (mos, length, caps) in EXTRACTED_EXPECTED.items())
    lines += ["## Extracted core at tt", "",
              f"mm_ok=0 goes on {held}, the schematic's devices, which the script checks in every copy. The MOS "
              "devices of the merged netlist are written as one finger repeated by m, the form the check above "
              "covers.", "",
              f"Nominal run without mismatch: phase error {nominal(('extracted', 'tt', 'nominal'))} deg, "
              f"gain imbalance {nominal(('extracted', 'tt', 'nominal'), 'gain')} dB.", "",
              "| Group switched off | Phase sigma (deg) | Phase mean (deg) | Sigma of the group alone (deg) | "
              "Variance ratio, all on over off | Gain imbalance sigma (dB) | Gain imbalance mean (dB) |",
              "|---|---|---|---|---|---|---|",
              "| none, every device on | " + " | ".join(stat_cells(("extracted", "tt", "all"), "phase")) + " | | | "
              + " | ".join(stat_cells(("extracted", "tt", "all"), "gain", 4)) + " |"]
    all_on = sets[("extracted", "tt", "all")].stats("phase")
    for group, (title, _, _) in EXTRACTED_GROUPS.items():
        key = ("extracted", "tt", group)
        alone, ratio = contribution(all_on, sets[key].stats("phase"))
        resolved = " (resolved)" if ratio is not None and sixteen and ratio > F_CRITICAL_16 else ""
        lines.append(f"| {title} | " + " | ".join(stat_cells(key, "phase")) + f" | "
                     f"{fmt(alone) if alone else ('none' if sets[key].stats('phase') else '')} | "
                     f"{fmt(ratio, 2) + resolved if ratio is not None else ''} | "
                     + " | ".join(stat_cells(key, "gain", 4)) + " |")
    lines.append("")

    # The redraw's circuit changes
    before = sets[("redraw", "tt", "before")].values("phase")
    after = Set(("reference",), "", sets[("schematic", "tt", "all")].runs[:PAIRED_DRAWS]).values("phase")
    lines += ["## The redraw's circuit changes at tt, schematic, paired", "",
              f"Draws 1 to {PAIRED_DRAWS} at tt with the sizes of before the redraw in place of today's: sense tails "
              "20/0.2 um for 22/0.4 um, buffer coupling capacitor 14 um for 8 um, buffer load 3.5 um for 5.5 um. "
              "The instances are the same, so each draw is paired with today's.", ""]
    if before is not None and after is not None and len(before) == len(after):
        lines += ["| Sizes | Phase sigma (deg) | Phase mean (deg) |", "|---|---|---|",
                  f"| Before the redraw | {before.std(ddof=1):.3f} | {before.mean():.3f} |",
                  f"| Today's | {after.std(ddof=1):.3f} | {after.mean():.3f} |", "",
                  f"Today's phase error less the earlier sizes' has a sigma of {(after - before).std(ddof=1):.3f} deg "
                  f"over the draws, and today's is {np.dot(before - before.mean(), after - after.mean()) / np.dot(before - before.mean(), before - before.mean()):.3f} "
                  "times the earlier sizes' (least squares).", ""]
    else:
        lines += ["Not computed, a run is missing.", ""]

    # Systematic part
    pooled = {}
    for corner in CORNERS:
        values = [sets[key].values("phase") for key in sets
                  if key[0] == "schematic" and key[1] == corner and key[2] != "nominal"]
        if all(value is not None for value in values):
            pooled[corner] = np.concatenate(values)
    lines += ["## Systematic part at ff_cold", "",
              "| Netlist | Nominal phase error at ff_cold (deg) | Nominal at tt (deg) |", "|---|---|---|",
              f"| Schematic | {nominal(('schematic', 'ff_cold', 'nominal'))} | "
              f"{nominal(('schematic', 'tt', 'nominal'))} |",
              f"| Merged extraction | {nominal(('extracted', 'ff_cold', 'nominal'))} | "
              f"{nominal(('extracted', 'tt', 'nominal'))} |",
              f"| Merged extraction without rx_core's wiring capacitance | "
              f"{nominal(('extracted', 'ff_cold', 'no_wiring'))} | |",
              f"| Merged extraction without the wiring on the divider's nets (xdivider_*, div_*) | "
              f"{nominal(('extracted', 'ff_cold', 'no_divider_wiring'))} | |",
              f"| Merged extraction without the wiring on the divider's inner nets (xdivider_*) | "
              f"{nominal(('extracted', 'ff_cold', 'no_inner_wiring'))} | |",
              f"| Merged extraction without the wiring on the latch outputs (div_*) | "
              f"{nominal(('extracted', 'ff_cold', 'no_output_wiring'))} | |",
              f"| Merged extraction with even wiring between the I and Q latch outputs | "
              f"{nominal(('extracted', 'ff_cold', 'even_iq_coupling'))} | |", ""]
    for corner, values in pooled.items():
        lines.append(f"On the schematic at {corner}, the {len(values)} draws of all the sets above, every device on "
                     f"or one group off, have a mean of {values.mean():.3f} deg, {values.std(ddof=1) / math.sqrt(len(values)):.3f}"
                     f" deg of standard error, against the nominal {nominal(('schematic', corner, 'nominal'))} deg.")
    lines.append("")

    # Clock amplitude
    base = sets[("schematic", "ff_cold", "all")]
    lines += ["## Clock amplitude at ff_cold, schematic, every device on", "",
              "A sensitivity probe of the phase spread against the LO drive. The specification's drive is 0.2 V on "
              "each side behind 50 ohm, and 0.3 and 0.4 V are not permitted drives.", "",
              "| LO amplitude on each side (V) | Nominal phase error (deg) | Phase sigma (deg) | Phase mean (deg) | "
              "Sigma times amplitude (deg V) | Slope against 0.2 V, draw by draw | Gain imbalance sigma (dB) |",
              "|---|---|---|---|---|---|---|"]
    rows = [(SPECIFIED_AMPLITUDE, ("schematic", "ff_cold", "nominal"), ("schematic", "ff_cold", "all"))]
    rows += [(a, ("amplitude", a, "nominal"), ("amplitude", a, "all")) for a in AMPLITUDES]
    reference = base.values("phase")
    for amplitude, nominal_key, key in rows:
        stats = sets[key].stats("phase")
        values = sets[key].values("phase")
        slope = ""
        if values is not None and reference is not None:
            centred = reference - reference.mean()
            slope = fmt(float(np.dot(centred, values - values.mean()) / np.dot(centred, centred)), 3)
        lines.append(f"| {amplitude} | {nominal(nominal_key)} | " + " | ".join(stat_cells(key, "phase"))
                     + f" | {fmt(stats[1] * amplitude, 3) if stats else ''} | {slope} | "
                     + stat_cells(key, "gain", 4)[0] + " |")
    lines += ["", "The draws at each amplitude are the same devices' draws, so the slope is a least-squares fit of "
              "each draw's phase error on its value at 0.2 V.", ""]

    # Wiring of paired nets
    lines += wiring_table()

    # Every run
    lines += ["## Every run", "", "Phase error in degrees, then gain imbalance in dB, draw by draw.", ""]
    for entry in sets.values():
        cells = [f"{run.phase:.3f}/{run.gain:.4f}" if run.ok() else "FAILED" for run in entry.runs]
        lines.append(f"{entry.title}: " + " ".join(cells))
    lines += ["", "## Failed runs", ""]
    if failed:
        lines += [f"- {run.label}: {run.problem} ({run.folder})" for run in failed]
    else:
        lines.append("None. Every run gave a phase error and a gain imbalance.")
    return lines


def wiring_table():
    """Wiring capacitance of the divider's paired nets in the merged extraction."""
    totals, between = defaultdict(float), defaultdict(float)
    for line in MERGED.read_text().splitlines():
        words = line.split()
        if words and words[0].startswith("Cw"):
            value = float(words[3])
            between[frozenset(words[1:3])] += value
            for net in words[1:3]:
                totals[net] += value
    pairs = [("Latch outputs, I against Q", "div_ip div_in", "div_qp div_qn"),
             ("Tail clock lines, master sense against slave sense", "xdivider_tail_p", "xdivider_tail_n"),
             ("Load clock lines, master against slave", "xdivider_load_n", "xdivider_load_p"),
             ("Sense sources, master against slave", "xdivider_xmaster_sense_source", "xdivider_xslave_sense_source"),
             ("Hold sources, master against slave", "xdivider_xmaster_hold_source", "xdivider_xslave_hold_source"),
             ("Buffer gates, I against Q", "xbuf_ip_gate xbuf_in_gate", "xbuf_qp_gate xbuf_qn_gate"),
             ("Buffered LO, I against Q", "lo_ip lo_in", "lo_qp lo_qn")]
    lines = ["## Wiring of paired nets in the merged extraction", "",
             "Sums of the Cw capacitors on each net of build/merged/rx_core.spice, coupling counted on both nets.", "",
             "| Nets | First (fF) | Second (fF) | Difference (fF) |", "|---|---|---|---|"]
    for title, first, second in pairs:
        a = [totals[net] * 1e15 for net in first.split()]
        b = [totals[net] * 1e15 for net in second.split()]
        lines.append(f"| {title}: {first} against {second} | {', '.join(f'{v:.2f}' for v in a)} | "
                     f"{', '.join(f'{v:.2f}' for v in b)} | {sum(a) - sum(b):.2f} |")
    coupling = {(i, q): between[frozenset((i, q))] * 1e15 for i in ("div_ip", "div_in") for q in ("div_qp", "div_qn")}
    odd = (coupling[("div_ip", "div_qp")] - coupling[("div_ip", "div_qn")] - coupling[("div_in", "div_qp")]
           + coupling[("div_in", "div_qn")])
    lines += ["", "| Wiring between the I and Q latch outputs | qp (fF) | qn (fF) |", "|---|---|---|",
              *[f"| {i} | {coupling[(i, 'div_qp')]:.3f} | {coupling[(i, 'div_qn')]:.3f} |" for i in ("div_ip", "div_in")],
              "", f"Of this wiring, {odd:.3f} fF couples the I output's difference into the Q output's difference "
              "(ip to qp, less ip to qn and in to qp, plus in to qn)."]
    return lines + [""]


if __name__ == "__main__":
    main()
