"""Finger merge of the extracted core

Run as `python3 -m whippet_rx.extraction EXTRACTED --drawing GDS --schematic FILE ... --out MERGED`.
Magic gives every finger its own device. The fingers of each schematic instance go back into
one device, a finger repeated by m with the fingers' mean junction areas and perimeters, and
every other line of the netlist is kept as it is.
"""
import argparse
import math
import re
import sys
from collections import defaultdict
from dataclasses import dataclass, field
from pathlib import Path

from . import MeasurementError

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
# Widths and lengths agree where they differ by round-off of the written values only
TOLERANCE = 1e-6
UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


@dataclass
class Device:
    """One MOS line: its name, terminals, model and parameters."""
    name: str
    drain: str
    gate: str
    source: str
    bulk: str
    model: str
    params: dict = field(default_factory=dict)

    def key(self):
        """What parallel fingers of one instance share: model, gate, channel nets, bulk and length."""
        return (self.model, self.gate, frozenset((self.drain, self.source)), self.bulk,
                round(value(self.params, "l") / 1e-9, 3))


def number(text):
    """A SPICE number with an optional scale suffix and unit letters."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumkg])?[a-z]*", text.lower())
    if not match:
        raise MeasurementError(f"'{text}' is not a number")
    return float(match.group(1)) * UNITS.get(match.group(2), 1.0)


def value(params, name):
    if name not in params:
        raise MeasurementError(f"parameter {name} is missing")
    return number(params[name])


def logical_lines(text):
    """Lines with continuations joined and comments and blank lines dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise MeasurementError(f"continuation with nothing to continue: '{raw}'")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def split_instance(line):
    """Name, nodes, subcircuit or model, and parameters of an X line."""
    words = line.split()
    positional = [word for word in words[1:] if "=" not in word]
    params = {}
    for word in words[1:]:
        if "=" in word:
            name, _, text = word.partition("=")
            params[name.lower()] = text
    if len(positional) < 2:
        raise MeasurementError(f"unparsed instance line '{line}'")
    return words[0], [node.lower() for node in positional[:-1]], positional[-1].lower(), params


def mos_device(name, nodes, model, params, line):
    if len(nodes) != 4:
        raise MeasurementError(f"MOS line with {len(nodes)} terminals: '{line}'")
    for required in ("w", "l"):
        value(params, required)
    return Device(name, *nodes, model, params)


def read_subcircuits(texts):
    """Subcircuit definitions by name, as (ports, body lines)."""
    subcircuits = {}
    current = None
    for text in texts:
        for line in logical_lines(text):
            words = line.split()
            head = words[0].lower()
            if head == ".subckt":
                if current is not None:
                    raise MeasurementError(f"subcircuit {current[0]} has no .ends before '{line}'")
                current = (words[1].lower(), [port.lower() for port in words[2:]], [])
            elif head == ".ends":
                if current is None:
                    raise MeasurementError(f"'{line}' closes no subcircuit")
                subcircuits[current[0]] = (current[1], current[2])
                current = None
            elif current is not None:
                current[2].append(line)
    if current is not None:
        raise MeasurementError(f"subcircuit {current[0]} has no .ends")
    return subcircuits


def flatten(subcircuits, top):
    """Every kit MOS of the top cell with flat net names, as Magic names them (x1/n is x1_n)."""
    if top not in subcircuits:
        raise MeasurementError(f"no subcircuit {top} in the schematic")
    devices = []

    def walk(name, nets, prefix):
        ports, body = subcircuits[name]
        for line in body:
            if not line.lower().startswith("x"):
                continue
            instance, nodes, model, params = split_instance(line)
            mapped = [nets.get(node, node if node in ("0",) else prefix + node) for node in nodes]
            if model in subcircuits:
                child_ports = subcircuits[model][0]
                if len(child_ports) != len(mapped):
                    raise MeasurementError(f"{instance} gives {len(mapped)} nodes to {model}'s "
                                           f"{len(child_ports)} ports")
                walk(model, dict(zip(child_ports, mapped)), prefix + instance.lower() + "_")
            elif model in MOS_MODELS:
                devices.append(mos_device(prefix + instance.lower(), mapped, model, params, line))

    ports = subcircuits[top][0]
    walk(top, {port: port for port in ports}, "")
    return devices


def finger_count(device):
    return int(round(number(device.params.get("ng", "1"))))


def close(first, second):
    return math.isclose(first, second, rel_tol=TOLERANCE, abs_tol=1e-12)


def merge_group(instances, fingers):
    """Merged devices for the schematic instances of one key from their extracted fingers."""
    remaining = list(fingers)
    merged = []
    for instance in sorted(instances, key=lambda device: device.name):
        count = finger_count(instance)
        width = value(instance.params, "w") / count
        mine = [finger for finger in remaining if close(value(finger.params, "w"), width)][:count]
        if len(mine) != count:
            raise MeasurementError(f"{instance.name}: {count} fingers of {width * 1e6:g} um asked, "
                                   f"{len(mine)} found in the extraction")
        for finger in mine:
            remaining.remove(finger)

        # Sum the junctions on each side, as the instance names its drain and source
        sums = {"ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0}
        for finger in mine:
            same = finger.drain == instance.drain
            for side, other in (("d", "s"), ("s", "d")):
                taken = side if same else other
                sums["a" + side] += value(finger.params, "a" + taken)
                sums["p" + side] += value(finger.params, "p" + taken)
        # Repeat one finger by m, so each copy keeps a finger's model and the instance one draw
        params = dict(mine[0].params)
        params.update({key: f"{total / count:.6g}" for key, total in sums.items()})
        params["m"] = str(count)
        merged.append(Device("X" + instance.name, instance.drain, instance.gate, instance.source,
                             instance.bulk, instance.model, params))
    if remaining:
        raise MeasurementError(f"{len(remaining)} extracted fingers such as {remaining[0].name} belong to no "
                               f"schematic instance")
    return merged


def device_line(device):
    words = [device.name, device.drain, device.gate, device.source, device.bulk, device.model]
    words += [f"{name}={text}" for name, text in device.params.items()]
    return " ".join(words)


def merge(extracted_text, schematic_texts, top):
    """The extracted netlist with the fingers of each schematic instance merged."""
    instances = flatten(read_subcircuits(schematic_texts), top)
    by_key = defaultdict(list)
    for instance in instances:
        by_key[instance.key()].append(instance)

    # Collect the extracted fingers and keep every other line
    kept, fingers = [], defaultdict(list)
    inside = False
    for line in logical_lines(extracted_text):
        head = line.split()[0].lower()
        if head == ".subckt":
            inside = line.split()[1].lower() == top
        if inside and head.startswith("x"):
            name, nodes, model, params = split_instance(line)
            if model in MOS_MODELS:
                finger = mos_device(name, nodes, model, params, line)
                if finger.key() not in by_key:
                    raise MeasurementError(f"extracted {name} ({model} with gate {finger.gate}) matches no "
                                           f"schematic instance")
                fingers[finger.key()].append(finger)
                continue
        if head == ".ends" and inside:
            kept.append(None)
        kept.append(line)
    missing = [key for key in by_key if key not in fingers]
    if missing:
        names = ", ".join(instance.name for instance in by_key[missing[0]])
        raise MeasurementError(f"no extracted fingers for {names}")

    merged = []
    for key, group in by_key.items():
        merged += merge_group(group, fingers[key])

    # Put the merged devices where the cell ends
    if kept.count(None) != 1:
        raise MeasurementError(f"the extraction holds no whole subcircuit {top}")
    lines = []
    for line in kept:
        lines += [device_line(device) for device in merged] if line is None else [line]
    return lines, sum(len(group) for group in fingers.values()), len(merged)


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Merge the extracted fingers of each schematic instance")
    parser.add_argument("extracted", type=Path, help="netlist that signoff extract wrote")
    parser.add_argument("--drawing", type=Path, required=True, help="the drawing it was extracted from")
    parser.add_argument("--schematic", type=Path, nargs="+", required=True, help="the cell's schematic files")
    parser.add_argument("--top", default="rx_core")
    parser.add_argument("--out", type=Path, required=True)
    options = parser.parse_args(arguments)
    try:
        for path in [options.extracted, options.drawing] + options.schematic:
            if not path.is_file():
                raise MeasurementError(f"{path}: no such file")

        # Refuse an extraction older than the drawing
        if options.extracted.stat().st_mtime < options.drawing.stat().st_mtime:
            raise MeasurementError(f"{options.extracted} is older than {options.drawing}, extract it again")
        print(f"extraction: merging the fingers of {options.extracted}")
        lines, fingers, devices = merge(options.extracted.read_text(),
                                        [path.read_text() for path in options.schematic], options.top.lower())
    except MeasurementError as failure:
        print(f"error: extraction: {failure}", file=sys.stderr)
        return 1
    header = (f"* {options.top}, extracted by Magic, with the fingers of each schematic instance merged "
              f"by whippet_rx.extraction ({fingers} fingers into {devices} devices)")
    options.out.parent.mkdir(parents=True, exist_ok=True)
    options.out.write_text("\n".join([header] + lines) + "\n")
    print(f"extraction: {fingers} fingers into {devices} devices, written to {options.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
