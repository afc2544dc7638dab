"""Datasheet tables

Prints the electrical characteristics and the Friis cascade of one whole sign-off run as
Markdown, each for the part of doc/datasheet.md between its pair of marker comments. With
--update both parts are replaced in place.
"""
import argparse
import csv
import math
import re
import sys
from collections import defaultdict
from pathlib import Path

CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold", "ff_hot")
PARTS = ("characteristics", "cascade")
MISSING = "not in this run"


class Row:
    """One row of values.csv as the datasheet shows it"""

    def __init__(self, name, label, unit, limit, bench, digits, source=None):
        self.name = name
        self.label = label
        self.unit = unit
        self.limit = limit
        self.bench = bench
        self.digits = digits
        self.source = source


# Datasheet rows by group
# The limits are the specification's, restated for the reader.
GROUPS = [
    ("Receive chain", [
        Row("function_typical", "Quadrature IF, Q leading I, tt", "deg", "60 to 120", "chain", 2),
        Row("function", "Quadrature IF, Q leading I", "deg", "60 to 120", "chain", 2),
        Row("conversion_gain", "Conversion gain, rf_in to differential I output, RF 2.46 GHz, LO 2.44 GHz",
            "dB", "at least 18", "chain", 2),
        Row("iq_phase_error", "I/Q phase error with mismatch, untrimmed", "deg", "-3 to 3", "chain", 2),
        Row("iq_gain_imbalance", "I/Q gain imbalance with mismatch, untrimmed", "dB", "-0.5 to 0.5",
            "chain", 2),
        Row("supply_current", "Supply current, reference current included, tt", "mA", "at most 16",
            "chain", 2),
        Row("iq_phase_3sigma", "I/Q phase error, mean - 3 sigma and mean + 3 sigma over 32 draws (project row)",
            "deg", "-3 to 3", "chain", 2),
        Row("iq_gain_3sigma", "I/Q gain imbalance, mean - 3 sigma and mean + 3 sigma over 32 draws "
            "(project row)", "dB", "-0.5 to 0.5", "chain", 2),
    ]),
    ("LNA", [
        Row("s11", "S11, worst from 2.40 to 2.48 GHz, mixers as load", "dB", "at most -10", "lna_ac", 1),
        Row("noise_figure", "LNA noise figure at 2.44 GHz, 290 K source", "dB", "at most 4.5", "lna_ac", 2),
        Row("lna_stability", "Stability factor K, least from 0.1 to 10 GHz", "", "above 1", "lna_ac", 1),
    ]),
    ("LO divider", [
        Row("divide_by_two", "Divide ratio, 4.8 to 4.96 GHz, 200 mV on each side", "", "1.99 to 2.01",
            "divider", 4),
        Row("i_leads_q", "LO I leading Q, 4.8 to 4.96 GHz", "deg", "60 to 120", "divider", 2),
        Row("core_divide_by_two", "Divide ratio of rx_core alone, 4.8 and 4.96 GHz", "", "1.99 to 2.01",
            "core", 4),
        Row("divide_half_drive", "Divide ratio at half drive, from a forced latch state (project row)",
            "", "1.99 to 2.01", "divider", 4),
        Row("divider_swing", "Latch swing, smaller of I and Q differential peaks, 4.8 and 4.96 GHz "
            "(project row)", "V", "at least 0.38", "divider", 3),
        Row("division_range", "Division 3.6 to 6.0 GHz, from a forced latch state (stretch)", "", "1.99 to 2.01",
            "divider", 4),
    ]),
    ("Start-up and common mode", [
        Row("cmfb_stability", "Output common-mode step overshoot", "%", "at most 10", "cmfb_step", 2),
        Row("divider_startup", "Divider settling after power-up, a forced state or a re-enable, worst state",
            "ns", "at most 100", "startup", 1),
        Row("cmfb_startup", "Output common-mode error at the end of start-up", "mV", "at most 50",
            "startup", 2),
    ]),
    ("Low-gain mode", [
        Row("low_gain_conversion_gain", "Conversion gain with gain_low high, rf_in to differential I output",
            "dB", "0 to 8", "chain", 2),
        Row("low_gain_function", "Quadrature IF with gain_low high, Q leading I", "deg", "60 to 120",
            "chain", 2),
        Row("low_gain_s11", "S11 with gain_low high, worst from 2.40 to 2.48 GHz, mixers as load", "dB",
            "at most -10", "lna_ac", 1),
        Row("gain_mode_settling", "LNA gain within 1 dB after a change of gain_low, the slower change",
            "ns", "at most 2000", "gain_mode", 0, source="schematic LNA and bias"),
        Row("low_gain_compression", "Low-gain conversion gain drop from -50 to -10 dBm available, tt", "dB",
            "-1 to 1", "compression", 2),
        Row("low_gain_p1db", "Input 1 dB compression point with gain_low high", "dBm", "at least -10", "model",
            1, source="model"),
    ]),
    ("Model", [
        Row("model_agreement", "Model against transistors, conversion gain error, larger of the two modes",
            "dB", "at most 1", "model", 2, source="model"),
        Row("input_p1db", "Input 1 dB compression point (stretch)", "dBm", "at least -25", "model", 1,
            source="model"),
    ]),
]

CASCADE_LINES = [
    ("lna_gain_db", "LNA voltage gain, rf_in pin to lna_out", "dB"),
    ("lna_nf_db", "LNA noise figure", "dB"),
    ("mixer_gain_db", "Mixer voltage gain, lna_out to the I output at 20 MHz", "dB"),
    ("mixer_noise_nv", "Mixer noise at lna_out, estimate with the LO frozen", "nV/sqrt(Hz)"),
    ("mixer_nf_db", "Mixer noise figure from the lna_out impedance, estimate", "dB"),
    ("cascade_nf_db", "Cascade noise figure (Friis), estimate", "dB"),
    ("if_pole_mhz", "IF pole of the output load, LO frozen", "MHz"),
    ("conversion_gain_db", "Conversion gain of the transistors", "dB"),
    ("model_gain_db", "Conversion gain of the model", "dB"),
    ("low_gain_lna_gain_db", "Low gain: LNA voltage gain, rf_in pin to lna_out", "dB"),
    ("low_gain_lna_nf_db", "Low gain: LNA noise figure", "dB"),
    ("low_gain_cascade_nf_db", "Low gain: cascade noise figure (Friis), estimate", "dB"),
    ("low_gain_conversion_gain_db", "Low gain: conversion gain of the transistors", "dB"),
    ("low_gain_model_gain_db", "Low gain: conversion gain of the model", "dB"),
]


def place(where):
    """A values.csv location in the datasheet's words"""
    # A statistic row's location reads "CORNER, 3sigma of N samples"
    match = re.fullmatch(r"(\w+), 3sigma of (\d+) samples", where.strip())
    if match:
        return f"{match[1]}, {match[2]} draws"
    words = []
    for word in where.split():
        if word.startswith("f_lo="):
            words.append(f"{float(word[5:]) / 1e9:.2f} GHz")
        elif word.startswith("lo_amp="):
            words.append(f"{float(word[7:]):g} V")
        elif word.startswith("gain_low="):
            words.append("low gain" if float(word[9:]) else "high gain")
        elif word.startswith("state="):
            words.append(f"state {word[6:]}")
        elif words and words[-1] == "draw":
            words[-1] = f"draw {word}"
        elif word == "sample":
            words.append("draw")
        else:
            words.append(word)
    return ", ".join(words)


def corner_of(where):
    """Corner name at the start of a values.csv location"""
    return where.split()[0] if where.strip() else ""


def read_values(path, shown):
    """Values of each row that the tables show, as (where, value, netlist) lists"""
    rows = defaultdict(list)
    if not path.is_file():
        return rows
    with path.open(newline="") as handle:
        for record in csv.DictReader(handle):
            # Rows the tables do not show may still be unbuilt and hold no value
            if record["row"] not in shown:
                continue
            # A run that gave no value stops the tables, so that no min or max leaves it out
            try:
                value = float(record["value"])
            except (TypeError, ValueError):
                value = math.nan
            if not math.isfinite(value):
                raise SystemExit(f"{path}: row {record['row']} at {record['where']} has no value "
                                 f"('{record['value']}'), so the run is not whole")
            rows[record["row"]].append((record["where"], value, record.get("netlist", "")))
    return rows


def netlist_of(spec, bench):
    """Extracted core or schematic, from the cells of one run of a bench"""
    for cells in sorted((spec / bench).glob("*/cells.spice")):
        with cells.open() as handle:
            head = [handle.readline() for _ in range(5)]
        return "extracted" if any("extracted" in line for line in head) else "schematic"
    return None


def source_label(row, values, spec):
    """Where a row's figure comes from, in the datasheet's words"""
    if row.source:
        return row.source
    if row.bench == "core":
        return "extracted core alone" if values and values[0][2] == "layout" else "schematic core alone"
    netlist = netlist_of(spec, row.bench)
    if row.bench == "lna_ac":
        if netlist == "extracted":
            return "schematic LNA, extracted core as load"
        return "schematic"
    if netlist == "extracted":
        return "extracted core"
    return netlist or "unknown"


def number(value, digits):
    """A figure with a fixed number of decimals"""
    return f"{value:.{digits}f}"


def span(values, digits):
    """One figure, or the range of several, as printed"""
    least, greatest = number(min(values), digits), number(max(values), digits)
    return least if least == greatest else f"{least} to {greatest}"


def characteristics(spec, rows, core_rows):
    """Markdown tables of min, tt and max for every row"""
    lines = []
    for title, group in GROUPS:
        lines += [f"### {title}", "",
                  "| Parameter | Limit | Min | Typical (tt) | Max | Unit | Source | Bench |",
                  "|---|---|---|---|---|---|---|---|"]
        for row in group:
            values = core_rows.get(row.name, []) if row.bench == "core" else rows.get(row.name, [])
            if not values:
                lines.append(f"| {row.label} | {row.limit} | {MISSING} | | | {row.unit} | | `{row.bench}` |")
                continue
            least = min(values, key=lambda item: item[1])
            greatest = max(values, key=lambda item: item[1])
            typical = [value for where, value, _ in values if corner_of(where) == "tt"]
            typical_text = span(typical, row.digits) if typical else "not run at tt"
            source = source_label(row, values, spec)
            lines.append(f"| {row.label} | {row.limit} "
                         f"| {number(least[1], row.digits)} ({place(least[0])}) "
                         f"| {typical_text} "
                         f"| {number(greatest[1], row.digits)} ({place(greatest[0])}) "
                         f"| {row.unit} | {source} | `{row.bench}` |")
        lines.append("")
    draws = {where.split()[-1] for where, _, _ in rows.get("iq_phase_error", []) if "sample" in where}
    if draws:
        lines.append(f"The I/Q rows hold {len(draws)} fixed-seed mismatch draws at each corner. "
                     "Min and max are taken over every corner and draw, and the location of each is "
                     "given in parentheses.")
    else:
        lines.append("Min and max are taken over every corner, and the location of each is given in "
                     "parentheses.")
    lines.append("")
    return lines


def read_cascade(path):
    """Figures of one cascade.txt as a dictionary"""
    figures = {}
    for line in path.read_text().splitlines():
        line = line.split("#")[0].strip()
        if not line:
            continue
        match = re.fullmatch(r"(\w+)\s+(\S+)", line)
        try:
            figures[match[1]] = float(match[2])
        except (TypeError, ValueError) as error:
            raise ValueError(f"{path}: unparsed line '{line}'") from error
    return figures


def cascade(spec):
    """Markdown table of the Friis cascade at tt and at the worst corner"""
    lines = []
    corners = {}
    for corner in CORNERS:
        path = spec / "model" / corner / "cascade.txt"
        if path.is_file():
            corners[corner] = read_cascade(path)
    ranked = [corner for corner in corners if "cascade_nf_db" in corners[corner]]
    if "tt" not in corners or not ranked:
        lines += [f"The cascade figures are {MISSING}. The run holds no `model/CORNER/cascade.txt` "
                  "from the model bench.", ""]
        return lines

    worst = max(ranked, key=lambda corner: corners[corner]["cascade_nf_db"])
    shown = ["tt"] if worst == "tt" else ["tt", worst]
    header = " | ".join(f"{corner}" + (" (worst cascade NF)" if corner == worst else "")
                        for corner in shown)
    lines += [f"| Figure | {header} | Unit |", "|---|" + "---|" * len(shown) + "---|"]
    for key, label, unit in CASCADE_LINES:
        cells = []
        for corner in shown:
            value = corners[corner].get(key)
            cells.append(MISSING if value is None else number(value, 2))
        lines.append(f"| {label} | {' | '.join(cells)} | {unit} |")
    lines += ["", f"Every figure comes from the model bench's block runs at the corner named. Cascade "
              f"files were found at {len(corners)} of the {len(CORNERS)} corners.", ""]
    return lines


def markers(part):
    """Begin and end comments of one generated part"""
    return (f"<!-- BEGIN {part}, generated by doc/datasheet_tables.py -->",
            f"<!-- END {part}, generated by doc/datasheet_tables.py -->")


def generate(spec, core_spec, run_name):
    """Both generated parts, markers included, by name"""
    print(f"# datasheet_tables: reading {spec / 'values.csv'}", file=sys.stderr)
    shown = {row.name for _, group in GROUPS for row in group}
    rows = read_values(spec / "values.csv", shown)
    if not rows:
        raise SystemExit(f"{spec / 'values.csv'}: no values, not a whole run")
    print(f"# datasheet_tables: reading {core_spec / 'values.csv'}", file=sys.stderr)
    core_rows = read_values(core_spec / "values.csv", shown)
    count = sum(len(values) for values in rows.values())
    print(f"# datasheet_tables: {len(rows)} rows, {count} values", file=sys.stderr)

    notice = f"generated by `doc/datasheet_tables.py` from the run {run_name}."
    tables = ("The tables below were " + notice + " Run the generator again rather than editing them. "
              "In a row marked extracted core, the LNA and the bias network are on schematic.")
    table = "The table below was " + notice + " Run the generator again rather than editing it."
    bodies = {
        "characteristics": [tables, ""] + characteristics(spec, rows, core_rows),
        "cascade": [table, ""] + cascade(spec),
    }
    texts = {}
    for part in PARTS:
        begin, end = markers(part)
        texts[part] = "\n".join([begin] + bodies[part] + [end]) + "\n"
    return texts


def update(document, texts):
    """Replace each generated part of a document between its markers"""
    content = document.read_text()
    for part, text in texts.items():
        begin, end = markers(part)
        start, stop = content.find(begin), content.find(end)
        if start < 0 or stop < start:
            raise SystemExit(f"{document}: no pair of markers for the {part} part")
        content = content[:start] + text.rstrip("\n") + content[stop + len(end):]
    document.write_text(content)
    print(f"# datasheet_tables: updated {document}", file=sys.stderr)


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("spec", type=Path, nargs="?", default=Path("build/signoff/whippet_rx/spec"),
                        help="spec folder of a whole run of signoff/whippet_rx.toml")
    parser.add_argument("--core", type=Path, help="spec folder of the run of signoff/rx_core.toml "
                        "(default: rx_core/spec beside the whole run)")
    parser.add_argument("--run", default=None, help="name of the run, as the datasheet cites it")
    parser.add_argument("--update", type=Path, help="datasheet to rewrite between its markers")
    options = parser.parse_args(arguments)

    core_spec = options.core or options.spec.parent.parent / "rx_core" / "spec"
    run_name = options.run or f"whose run folder was `{options.spec}`"
    texts = generate(options.spec, core_spec, run_name)
    if options.update:
        update(options.update, texts)
    else:
        sys.stdout.write("\n".join(texts[part] for part in PARTS))
    return 0


if __name__ == "__main__":
    sys.exit(main())
