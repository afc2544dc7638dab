# Draw rx_core
#
# Run as
#   KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/rx_core.py
# from the project's root. Writes build/gds/rx_core.gds.
#
# The core is drawn in rows of kit PCells. Every pin of a row leaves on a
# short Metal2 stub, up from sources, drains and taps into the channel above
# the row, down from gates, resistor ends and bottom plates into the channel
# below. Each channel has Metal3 tracks, one for each net of the channel where
# their spans overlap, and vertical Metal4 trunks join a net's tracks across
# channels. Metal5 and TopMetal1 belong to the MIM capacitors only.

import os
import pya

GDS_OUT = os.path.join("build", "gds", "rx_core.gds")
LIBRARY = "SG13_dev"

layout = pya.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
top = layout.create_cell("rx_core")

LAYER = {name: layout.layer(number, datatype) for name, (number, datatype) in {
    "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Via1": (19, 0),
    "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0), "Metal3.text": (30, 25),
    "Metal3.pin": (30, 2), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0),
    "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0), "NWell": (31, 0),
}.items()}

# Rules used in the drawing, from the kit's DRC deck
VIA = 0.19            # Via1 to Via4 side
VIA_END = 0.05        # metal endcap over a via
WIRE = 0.2            # Metal2 to Metal4 wire width
TRACK_PITCH = 0.7     # Metal3 tracks, 0.2 wide with 0.5 space to cut the coupling of neighbours
TRUNK_PITCH = 0.45    # Metal4 trunks
TRACK_GAP = 0.4       # end-to-end space of two tracks on one line
ITEM_GAP = 0.8        # between items of a row
CAP_GAP = 1.0         # between Metal5 plates of neighbouring capacitors
CHANNEL_MARGIN = 0.5  # from a row's outline to its first track


def snap(value):
    return round(value / 0.005) * 0.005


# Cached PCell variants
_pcells = {}


def pcell(name, **params):
    key = (name, tuple(sorted(params.items())))
    if key not in _pcells:
        cell = layout.create_cell(name, LIBRARY, {k: v for k, v in params.items()})
        if cell is None:
            raise RuntimeError("PCell %s %s not made" % (name, params))
        _pcells[key] = cell
    return _pcells[key]


def cell_boxes(cell, layer_name):
    boxes = []
    iterator = cell.begin_shapes_rec(LAYER[layer_name])
    while not iterator.at_end():
        shape = iterator.shape()
        if not shape.is_text():
            boxes.append(shape.dbbox().transformed(iterator.dtrans()))
        iterator.next()
    return boxes


class Item:
    """One placed thing of a row: PCells and shapes in local coordinates, with pins."""

    def __init__(self, name):
        self.name = name
        self.instances = []   # (cell, DTrans)
        self.shapes = []      # (layer name, DBox)
        self.pins = []        # (net, x, y, side), side 'up' or 'down'
        self.box = pya.DBox()
        self.trunk_blocks = []  # DBox of Metal4 inside the item
        self.kind = "n"

    def add_cell(self, cell, trans=pya.DTrans()):
        self.instances.append((cell, trans))
        self.box += cell.dbbox().transformed(trans)

    def add_box(self, layer_name, box):
        self.shapes.append((layer_name, box))
        self.box += box
        if layer_name == "Metal4":
            self.trunk_blocks.append(box)


def via_box(x, y):
    return pya.DBox(x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)


def pad_box(x, y, half_x, half_y):
    return pya.DBox(x - half_x, y - half_y, x + half_x, y + half_y)


# Devices

def mos(name, model, w, l, ng, drain, gate, source):
    """A MOS PCell with a gate bar below and a Via1 on every source and drain strip.

    Strips count from the left; even strips are the source, odd ones the drain."""
    item = Item(name)
    item.kind = "p" if model == "pmos" else "n"
    cell = pcell(model, w="%gu" % w, l="%gu" % l, ng=str(ng))
    item.add_cell(cell)
    height = w / ng
    # Source and drain strips
    strips = sorted({(round(b.left, 3), round(b.right, 3), round(b.top, 3))
                     for b in cell_boxes(cell, "Metal1") if b.height() > 0.2})
    if len(strips) != ng + 1:
        raise RuntimeError("%s: %d strips for ng=%d" % (name, len(strips), ng))
    for index, (left, right, strip_top) in enumerate(strips):
        x = snap((left + right) / 2)
        y = snap(strip_top - 0.16)
        # 0.3 by 0.32 keeps the Metal1 area rule on the narrow strips
        item.add_box("Metal1", pad_box(x, y, 0.15, 0.16))
        item.add_box("Via1", via_box(x, y))
        item.pins.append((source if index % 2 == 0 else drain, x, y, "up"))
    # Gate bar below the active area, one contact per finger
    fingers = sorted(cell_boxes(cell, "GatPoly"), key=lambda b: b.left)
    fingers = [b for i, b in enumerate(fingers) if i == 0 or abs(b.left - fingers[i - 1].left) > 0.01]
    bar_top, bar_bottom = -0.30, -0.66
    left = min(b.left for b in fingers) - 0.1
    right = max(b.right for b in fingers) + 0.1
    middle = (left + right) / 2
    if right - left < 0.5:
        left, right = middle - 0.25, middle + 0.25
    for finger in fingers:
        item.add_box("GatPoly", pya.DBox(finger.left, bar_top - 0.01, finger.right, finger.bottom + 0.01))
        x = snap(finger.center().x)
        item.add_box("Cont", pya.DBox(x - 0.08, -0.56, x + 0.08, -0.40))
    item.add_box("GatPoly", pya.DBox(snap(left), bar_bottom, snap(right), bar_top))
    item.add_box("Metal1", pya.DBox(snap(left), -0.61, snap(right), -0.35))
    centres = [snap(f.center().x) for f in fingers]
    x = min(centres, key=lambda c: abs(c - middle))
    item.add_box("Via1", via_box(x, -0.48))
    item.pins.append((gate, x, -0.48, "down"))
    item.height = height
    return item


def resistor(name, l, segments, end_a, end_b, w=0.5, pitch=1.2):
    """An rsil in an even number of series segments, both ends at the bottom."""
    if segments % 2:
        raise RuntimeError("%s: segments must be even" % name)
    item = Item(name)
    segment = snap(l / segments)
    if abs(segment * segments - l) > 1e-6:
        raise RuntimeError("%s: %g um does not split into %d segments on grid" % (name, l, segments))
    cell = pcell("rsil", w="%gu" % w, l="%gu" % segment, NumberOfSegments=segments,
                 SegmentSpacing="%gu" % pitch, SegmentConnection="Serial")
    item.add_cell(cell)
    for net, x in ((end_a, w / 2), (end_b, (segments - 1) * pitch + w / 2)):
        x = snap(x)
        item.add_box("Via1", via_box(x, -0.2))
        item.pins.append((net, x, -0.2, "down"))
    return item


def via_stack(item, x, y, from_metal5):
    """Via4, Via3 and Via2 stacked at one point, with Metal4 and Metal3 pads."""
    if from_metal5:
        item.add_box("Via4", via_box(x, y))
        item.add_box("Metal4", pad_box(x, y, 0.2, 0.2))
    item.add_box("Via3", via_box(x, y))
    item.add_box("Metal3", pad_box(x, y, 0.2, 0.2))
    item.add_box("Via2", via_box(x, y))


def capacitor(name, w, l, top_plate, bottom_plate):
    """A cmim with its bottom plate led down and its top plate led up to Metal2."""
    item = Item(name)
    item.kind = "c"
    cell = pcell("cmim", w="%gu" % w, l="%gu" % l)
    item.add_cell(cell)
    x = snap(w / 2)
    # Bottom plate on a Metal5 tab below
    y = -1.45
    item.add_box("Metal5", pya.DBox(x - 0.4, -1.9, x + 0.4, -0.5))
    via_stack(item, x, y, True)
    item.pins.append((bottom_plate, x, y, "down"))
    # Top plate on a TopMetal1 tab above, down through TopVia1
    y = snap(l + 1.41)
    item.add_box("TopMetal1", pya.DBox(x - 0.82, snap(l / 2), x + 0.82, l + 2.05))
    item.add_box("TopVia1", pya.DBox(x - 0.21, y - 0.21, x + 0.21, y + 0.21))
    item.add_box("Metal5", pya.DBox(x - 0.31, y - 0.31, x + 0.31, y + 0.31))
    via_stack(item, x, y, True)
    item.pins.append((top_plate, x, y, "up"))
    return item


def ptap(name="ptap"):
    item = Item(name)
    item.add_cell(pcell("ptap1", w="0.78u", l="0.78u"))
    item.add_box("Via1", via_box(0.39, 0.39))
    item.pins.append(("vss", 0.39, 0.39, "up"))
    return item


def ntap(name="ntap"):
    item = Item(name)
    item.kind = "p"
    item.add_cell(pcell("ntap1", w="1u", l="1u"))
    # NWell 1.3 um around the tap keeps its nBuLay inside the one the deck derives from the well
    item.add_box("NWell", pya.DBox(-1.3, -1.3, 2.3, 2.3))
    item.add_box("Via1", via_box(0.5, 0.5))
    item.pins.append(("vdd", 0.5, 0.5, "up"))
    return item


def halves(name, model, w, l, ng, drain, gate, source):
    """A device split in two equal instances, for a common-centroid order."""
    if ng % 2:
        raise RuntimeError("%s: ng=%d does not split in two" % (name, ng))
    return (mos(name + "a", model, w / 2, l, ng // 2, drain, gate, source),
            mos(name + "b", model, w / 2, l, ng // 2, drain, gate, source))


def mirrored(items):
    """The items in reverse order, each one flipped left to right."""
    out = []
    for item in reversed(items):
        item.mirror = True
        out.append(item)
    return out


# Blocks

def latch_items(prefix, in_p, in_n, out_p, out_n, sense, hold, load):
    """A dynamic-load latch: NMOS items and PMOS items."""
    # Sizes, schematic circuits/latch.sp
    SENSE_W, SENSE_L, SENSE_NG = 8, 0.2, 4      # XM1 XM2 w=8u l=0.2u ng=4
    HOLD_W, HOLD_L, HOLD_NG = 5, 0.2, 2         # XM3 XM4 w=5u l=0.2u ng=2
    TAIL_W, TAIL_L, TAIL_NG = 20, 0.2, 8        # XM5 XM6 w=20u l=0.2u ng=8
    LOAD_W, LOAD_L, LOAD_NG = 7, 0.13, 2        # XM7 XM8 w=7u l=0.13u ng=2
    sense_source = prefix + "sense_source"
    hold_source = prefix + "hold_source"
    # Sense and cross-coupled pairs as halves in A B B A order
    m1a, m1b = halves(prefix + "M1", "nmos", SENSE_W, SENSE_L, SENSE_NG, out_n, in_p, sense_source)
    m2a, m2b = halves(prefix + "M2", "nmos", SENSE_W, SENSE_L, SENSE_NG, out_p, in_n, sense_source)
    m3a, m3b = halves(prefix + "M3", "nmos", HOLD_W, HOLD_L, HOLD_NG, out_n, out_p, hold_source)
    m4a, m4b = halves(prefix + "M4", "nmos", HOLD_W, HOLD_L, HOLD_NG, out_p, out_n, hold_source)
    m7a, m7b = halves(prefix + "M7", "pmos", LOAD_W, LOAD_L, LOAD_NG, out_p, load, "vdd")
    m8a, m8b = halves(prefix + "M8", "pmos", LOAD_W, LOAD_L, LOAD_NG, out_n, load, "vdd")
    nmos_items = [
        ptap(),
        mos(prefix + "M5", "nmos", TAIL_W, TAIL_L, TAIL_NG, sense_source, sense, "vss"),
        m1a, m2a, m2b, m1b,
        m3a, m4a, m4b, m3b,
        mos(prefix + "M6", "nmos", TAIL_W, TAIL_L, TAIL_NG, hold_source, hold, "vss"),
    ]
    pmos_items = [m7a, m8a, m8b, m7b]
    return nmos_items, pmos_items


def divider_items():
    """Divide-by-two, schematic circuits/divider.sp, as rows of items."""
    # Sizes, schematic circuits/divider.sp
    MIRROR_W, MIRROR_L = 0.5, 0.2               # XM1 w=0.5u l=0.2u
    CLOCK_CAP = 16                              # XC1 to XC4 w=l=16u
    BIAS_R_L, BIAS_R_SEGMENTS = 72, 2           # XR1 to XR4 w=0.5u l=72u
    INV_P_W, INV_N_W, INV_L = 0.3, 0.15, 0.13   # XM4 XM5, XM12 XM13
    DETECT_P_W, DETECT_P_L = 0.3, 0.5           # XM10 w=0.3u l=0.5u
    DETECT_N_W, DETECT_N_L = 0.5, 0.2           # XM11 w=0.5u l=0.2u
    DETECT_CAP = 8                              # XC5 w=l=8u
    KICK_W, KICK_L = 1, 0.13                    # XM14 XM15 w=1u l=0.13u
    REPLICA_P_W, REPLICA_L = 0.4, 0.13          # XM16 w=0.4u l=0.13u
    FOLLOWER_W = 0.5                            # XM19 w=0.5u l=0.13u
    SWITCH_W = 1                                # XM21 to XM24 w=1u l=0.13u
    RESET_P_W = 0.5                             # XM25 w=0.5u l=0.13u
    LOAD_BIAS_CAP = 10                          # XC6 w=l=10u
    PRESET_W, PRESET_L = 0.5, 0.13              # XM6 to XM9 w=0.5u l=0.13u
    p = "div_"
    clk_p, clk_n, ip, in_, qp, qn, en, ibias = "lo_p", "lo_n", "div_ip", "div_in", "div_qp", "div_qn", "en", "ib_div"
    tail_p, tail_n, load_p, load_n = p + "tail_p", p + "tail_n", p + "load_p", p + "load_n"
    enable_bar, preset, ready_bar, kick = p + "enable_bar", p + "preset", p + "ready_bar", p + "kick"
    load_bias, replica, pull_down = p + "load_bias", p + "replica", p + "pull_down"
    master_n, master_p = latch_items(p + "master_", qn, qp, ip, in_, tail_p, tail_n, load_n)
    slave_n, slave_p = latch_items(p + "slave_", ip, in_, qp, qn, tail_n, tail_p, load_p)
    # Master at the left by the I side, slave mirrored at the right by the Q side
    latch_row = master_n + [ptap()] + mirrored(slave_n + [ptap()])
    small_nmos = [
        ptap(),
        mos(p + "M1", "nmos", MIRROR_W, MIRROR_L, 1, ibias, ibias, "vss"),
        mos(p + "M11", "nmos", DETECT_N_W, DETECT_N_L, 1, preset, ibias, "vss"),
        mos(p + "M5", "nmos", INV_N_W, INV_L, 1, enable_bar, en, "vss"),
        mos(p + "M13", "nmos", INV_N_W, INV_L, 1, ready_bar, preset, "vss"),
        mos(p + "M6", "nmos", PRESET_W, PRESET_L, 1, in_, preset, "vss"),
        mos(p + "M7", "nmos", PRESET_W, PRESET_L, 1, ip, "vss", "vss"),
        mos(p + "M17", "nmos", MIRROR_W, MIRROR_L, 1, replica, ibias, "vss"),
        mos(p + "M18", "nmos", MIRROR_W, MIRROR_L, 1, replica, ibias, "vss"),
        mos(p + "M19", "nmos", FOLLOWER_W, REPLICA_L, 1, "vdd", replica, load_bias),
        mos(p + "M20", "nmos", MIRROR_W, MIRROR_L, 1, load_bias, ibias, "vss"),
        mos(p + "M22", "nmos", SWITCH_W, REPLICA_L, 1, load_bias, en, pull_down),
        mos(p + "M23", "nmos", SWITCH_W, REPLICA_L, 1, pull_down, preset, "vss"),
        mos(p + "M24", "nmos", SWITCH_W, REPLICA_L, 1, ibias, enable_bar, "vss"),
        ptap(),
    ]
    pmos_row = [ntap()] + master_p + [
        mos(p + "M4", "pmos", INV_P_W, INV_L, 1, enable_bar, en, "vdd"),
        mos(p + "M10", "pmos", DETECT_P_W, DETECT_P_L, 1, preset, ibias, "vdd"),
        mos(p + "M12", "pmos", INV_P_W, INV_L, 1, ready_bar, preset, "vdd"),
        ntap(),
        mos(p + "M14", "pmos", KICK_W, KICK_L, 1, kick, enable_bar, "vdd"),
        mos(p + "M15", "pmos", KICK_W, KICK_L, 1, ibias, ready_bar, kick),
        mos(p + "M8", "pmos", PRESET_W, PRESET_L, 1, ip, en, "vdd"),
        mos(p + "M9", "pmos", PRESET_W, PRESET_L, 1, in_, "vdd", "vdd"),
        mos(p + "M16", "pmos", REPLICA_P_W, REPLICA_L, 1, replica, load_bias, "vdd"),
        mos(p + "M21", "pmos", SWITCH_W, REPLICA_L, 1, load_bias, en, "vdd"),
        mos(p + "M25", "pmos", RESET_P_W, REPLICA_L, 1, preset, en, "vdd"),
    ] + mirrored([ntap()] + slave_p)
    resistors = [
        ptap(),
        resistor(p + "R1", BIAS_R_L, BIAS_R_SEGMENTS, tail_p, ibias),
        resistor(p + "R2", BIAS_R_L, BIAS_R_SEGMENTS, tail_n, ibias),
        resistor(p + "R3", BIAS_R_L, BIAS_R_SEGMENTS, load_p, load_bias),
        resistor(p + "R4", BIAS_R_L, BIAS_R_SEGMENTS, load_n, load_bias),
    ]
    caps = [
        capacitor(p + "C1", CLOCK_CAP, CLOCK_CAP, clk_p, tail_p),
        capacitor(p + "C3", CLOCK_CAP, CLOCK_CAP, clk_p, load_p),
        capacitor(p + "C4", CLOCK_CAP, CLOCK_CAP, clk_n, load_n),
        capacitor(p + "C2", CLOCK_CAP, CLOCK_CAP, clk_n, tail_n),
    ]
    detect_caps = [capacitor(p + "C5", DETECT_CAP, DETECT_CAP, preset, "vss"),
                   capacitor(p + "C6", LOAD_BIAS_CAP, LOAD_BIAS_CAP, load_bias, "vss")]
    return dict(latch=latch_row, small=small_nmos, pmos=pmos_row, res=resistors,
                caps=caps, detect_caps=detect_caps)


def buffer_items(name, in_, out, ibias):
    """One LO buffer, schematic circuits/lo_buffer.sp."""
    # Sizes, schematic circuits/lo_buffer.sp
    COUPLE_CAP = 14                             # XC1 w=l=14u
    BIAS_R_L, BIAS_R_SEGMENTS = 143, 4          # XR1 w=0.5u l=143u
    DIODE_W, DIODE_L = 1.2, 0.13                # XM1 w=1.2u l=0.13u
    AMP_W, AMP_L, AMP_COUNT = 2.5, 0.13, 12     # XMAMP1 to XMAMP12 w=2.5u l=0.13u
    LOAD_W, LOAD_L, LOAD_NG = 3.5, 0.13, 2      # XM3 w=3.5u l=0.13u ng=2
    LOAD_R_L, LOAD_R_SEGMENTS = 250, 8          # XR2 w=0.5u l=250u
    LOAD_CAP = 10                               # XC2 w=l=10u
    p = name + "_"
    gate, load_gate = p + "gate", p + "load_gate"
    return dict(
        pmos=[mos(p + "M1", "pmos", DIODE_W, DIODE_L, 1, ibias, ibias, "vdd")],
        amps=[mos(p + "MAMP%d" % (i + 1), "pmos", AMP_W, AMP_L, 1, out, gate, "vdd") for i in range(AMP_COUNT)],
        nmos=[mos(p + "M3", "nmos", LOAD_W, LOAD_L, LOAD_NG, out, load_gate, "vss")],
        res=[resistor(p + "R1", BIAS_R_L, BIAS_R_SEGMENTS, gate, ibias),
             resistor(p + "R2", LOAD_R_L, LOAD_R_SEGMENTS, out, load_gate)],
        caps=[capacitor(p + "C1", COUPLE_CAP, COUPLE_CAP, in_, gate),
              capacitor(p + "C2", LOAD_CAP, LOAD_CAP, load_gate, "vss")],
    )


def mixer_items(name, lo_p, lo_n, out_p, out_n):
    """One Gilbert mixer with its CMFB amplifier, schematic circuits/mixer.sp and cmfb_amp.sp."""
    # Sizes, schematic circuits/mixer.sp
    RREF_L, RREF_SEGMENTS = 20, 2               # XRREF w=0.5u l=20u
    RRF_L, RRF_SEGMENTS = 200, 8                # XRRF w=0.5u l=200u
    AC_CAP = 20                                 # XCAC XCIN w=l=20u
    RF_W, RF_L, RF_NG = 7, 0.26, 7              # XMRFP1-4 XMRFN1-4 w=7u l=0.26u ng=7
    SWITCH_W, SWITCH_L, SWITCH_NG = 48, 0.13, 24  # XMSW1-4 w=48u l=0.13u ng=24
    LOAD_W, LOAD_L, LOAD_NG = 60, 0.3, 15       # XMLDP XMLDN w=60u l=0.3u ng=15
    SENSE_R_L, SENSE_R_SEGMENTS = 115, 4        # XRSP XRSN w=0.5u l=115u
    SENSE_CAP = 12                              # XCFP XCFN w=l=12u
    MILLER_CAP = 20                             # XCCP XCCN w=l=20u
    # Sizes, schematic circuits/cmfb_amp.sp
    INPUT_W, INPUT_L, INPUT_NG = 24, 1, 3       # XMINS XMINR w=24u l=1u ng=3
    MIRROR_W, MIRROR_L, MIRROR_NG = 16, 0.5, 4  # XMMD XMMO w=16u l=0.5u ng=4
    TAIL_W, TAIL_L, TAIL_NG = 9, 0.26, 5        # XMTAIL w=9u l=0.26u ng=5
    p = name + "_"
    rf, vcm, rf_bias = "lna_out", "vcm", "ib_mix"
    gate_ref, gate_rf, drain_p, drain_n = p + "gate_ref", p + "gate_rf", p + "drain_p", p + "drain_n"
    load_gate, cm_sense, mirror, tail = p + "load_gate", p + "cm_sense", p + "cmfb_mirror", p + "cmfb_tail"

    def rf_device(side, index):
        drain, gate = (drain_p, gate_rf) if side == "P" else (drain_n, gate_ref)
        return mos(p + "MRF%s%d" % (side, index), "nmos", RF_W, RF_L, RF_NG, drain, gate, "vss")

    # RF pair interleaved P N N P P N N P
    rf_row = [ptap(), rf_device("P", 1), rf_device("N", 1), rf_device("N", 2), rf_device("P", 2),
              ptap(), rf_device("P", 3), rf_device("N", 3), rf_device("N", 4), rf_device("P", 4), ptap()]
    # Quad as halves in A B C D D C B A order
    sw1a, sw1b = halves(p + "MSW1", "nmos", SWITCH_W, SWITCH_L, SWITCH_NG, out_n, lo_p, drain_p)
    sw2a, sw2b = halves(p + "MSW2", "nmos", SWITCH_W, SWITCH_L, SWITCH_NG, out_p, lo_n, drain_p)
    sw3a, sw3b = halves(p + "MSW3", "nmos", SWITCH_W, SWITCH_L, SWITCH_NG, out_p, lo_p, drain_n)
    sw4a, sw4b = halves(p + "MSW4", "nmos", SWITCH_W, SWITCH_L, SWITCH_NG, out_n, lo_n, drain_n)
    quad_row = [ptap(), sw1a, sw2a, sw3a, sw4a, ptap(), sw4b, sw3b, sw2b, sw1b, ptap()]
    pmos_row = [
        ntap(),
        mos(p + "MLDP", "pmos", LOAD_W, LOAD_L, LOAD_NG, out_p, load_gate, "vdd"),
        mos(p + "MLDN", "pmos", LOAD_W, LOAD_L, LOAD_NG, out_n, load_gate, "vdd"),
        ntap(),
        mos(p + "MMD", "pmos", MIRROR_W, MIRROR_L, MIRROR_NG, mirror, mirror, "vdd"),
        mos(p + "MMO", "pmos", MIRROR_W, MIRROR_L, MIRROR_NG, load_gate, mirror, "vdd"),
        ntap(),
    ]
    res_row = [
        ptap(),
        mos(p + "MINS", "nmos", INPUT_W, INPUT_L, INPUT_NG, mirror, cm_sense, tail),
        mos(p + "MINR", "nmos", INPUT_W, INPUT_L, INPUT_NG, load_gate, vcm, tail),
        mos(p + "MTAIL", "nmos", TAIL_W, TAIL_L, TAIL_NG, tail, rf_bias, "vss"),
        ptap(),
        resistor(p + "RSP", SENSE_R_L, SENSE_R_SEGMENTS, out_p, cm_sense),
        resistor(p + "RSN", SENSE_R_L, SENSE_R_SEGMENTS, cm_sense, out_n),
        resistor(p + "RREF", RREF_L, RREF_SEGMENTS, rf_bias, gate_ref),
        resistor(p + "RRF", RRF_L, RRF_SEGMENTS, gate_ref, gate_rf),
        ptap(),
    ]
    caps_a = [capacitor(p + "CAC", AC_CAP, AC_CAP, gate_ref, "vss"),
              capacitor(p + "CIN", AC_CAP, AC_CAP, rf, gate_rf)]
    caps_b = [capacitor(p + "CCP", MILLER_CAP, MILLER_CAP, load_gate, out_p),
              capacitor(p + "CCN", MILLER_CAP, MILLER_CAP, load_gate, out_n)]
    caps_c = [capacitor(p + "CFP", SENSE_CAP, SENSE_CAP, out_p, cm_sense),
              capacitor(p + "CFN", SENSE_CAP, SENSE_CAP, out_n, cm_sense)]
    return dict(rf=rf_row, quad=quad_row, pmos=pmos_row, res=res_row,
                caps_a=caps_a, caps_b=caps_b, caps_c=caps_c)


# Mirror partners: the I side at the left, the Q side mirrored at the right

PARTNER_NETS = {"lo_ip": "lo_qp", "lo_in": "lo_qn", "if_ip": "if_qp", "if_in": "if_qn",
                "div_ip": "div_qp", "div_in": "div_qn",
                "lo_p": "lo_n", "div_tail_p": "div_tail_n", "div_load_n": "div_load_p"}
PARTNER_PREFIXES = {"mix_i_": "mix_q_", "buf_ip_": "buf_qp_", "buf_in_": "buf_qn_",
                    "div_master_": "div_slave_"}


def partner(net):
    for a, b in list(PARTNER_NETS.items()):
        if net == a:
            return b
        if net == b:
            return a
    for a, b in PARTNER_PREFIXES.items():
        if net.startswith(a):
            return b + net[len(a):]
        if net.startswith(b):
            return a + net[len(b):]
    return net


def is_lo_net(net):
    return net in ("lo_ip", "lo_in", "lo_qp", "lo_qn", "div_ip", "div_in", "div_qp", "div_qn", "lo_p", "lo_n")


# Placement

class Row:
    def __init__(self, name, kind, left, centre, right):
        self.name = name
        self.kind = kind
        self.parts = (left, centre, right)


def part_width(items, gap):
    width = 0.0
    for i, item in enumerate(items):
        width += item.box.width() + (gap if i else 0.0)
    return width


def place_part(items, x0, gap):
    """Gives each item its x offset; returns placed (item, DTrans)."""
    placed = []
    x = x0
    for item in items:
        if getattr(item, "mirror", False):
            trans = pya.DTrans(snap(x + item.box.right), 0.0) * pya.DTrans(pya.DTrans.M90)
        else:
            trans = pya.DTrans(snap(x - item.box.left), 0.0)
        placed.append((item, trans))
        x += item.box.width() + gap
    return placed


def amplifier_array(buffers):
    """The 48 buffer amplifier devices in one row, I and Q interleaved.

    The left half runs ip qp in qn and the right half is its mirror image, so each
    device of an I buffer has its Q partner at the mirrored place."""
    buf_ip, buf_in, buf_qp, buf_qn = buffers
    half = []
    for k in range(0, len(buf_ip["amps"]), 2):
        for b in (buf_ip, buf_qp, buf_in, buf_qn):
            half.append(b["amps"][k])
    right = []
    for k in range(1, len(buf_ip["amps"]), 2):
        for b in (buf_qp, buf_ip, buf_qn, buf_in):
            right.append(b["amps"][k])
    # A well tap after every eight devices keeps each within the latch-up distance of a tap
    def tapped(items):
        out = []
        for i, item in enumerate(items):
            if i and i % 8 == 0:
                out.append(ntap())
            out.append(item)
        return out
    return [ntap()] + tapped(half) + [ntap()] + mirrored(tapped(right) + [ntap()])


def build():
    # Blocks
    divider = divider_items()
    buffers = [buffer_items("buf_ip", "div_in", "lo_ip", "ib_buf"),
               buffer_items("buf_in", "div_ip", "lo_in", "ib_buf"),
               buffer_items("buf_qp", "div_qn", "lo_qp", "ib_buf"),
               buffer_items("buf_qn", "div_qp", "lo_qn", "ib_buf")]
    mixer_i = mixer_items("mix_i", "lo_ip", "lo_in", "if_ip", "if_in")
    mixer_q = mixer_items("mix_q", "lo_qp", "lo_qn", "if_qp", "if_qn")
    # Replica for both RF pairs, schematic circuits/rx_core.sp
    REPLICA_W, REPLICA_L = 1, 0.26              # XMrf_replica1 and 2, w=1u l=0.26u
    replicas = [mos("rf_replica1", "nmos", REPLICA_W, REPLICA_L, 1, "ib_mix", "ib_mix", "vss"),
                mos("rf_replica2", "nmos", REPLICA_W, REPLICA_L, 1, "ib_mix", "ib_mix", "vss")]

    # Centre: I buffers at the left, Q buffers mirrored at the right, so that
    # each LO path is the mirror image of its partner
    buf_ip, buf_in, buf_qp, buf_qn = buffers

    def centre(key, middle, tap):
        left = [i for b in (buf_ip, buf_in) for i in b[key]]
        right = [i for b in (buf_qp, buf_qn) for i in b[key]]
        return [tap()] + left + middle + mirrored(right + [tap()])

    # The buffer input capacitors sit in the row under the latches and the
    # RF coupling capacitors under the RF pairs, which keeps the latch outputs
    # and the RF gates short.
    rows = [
        Row("caps_low", "c", mixer_i["caps_a"],
            [buf_ip["caps"][0], buf_in["caps"][0]] + mirrored([buf_qp["caps"][0], buf_qn["caps"][0]]),
            mirrored(mixer_q["caps_a"])),
        Row("rf", "n", mixer_i["rf"], divider["latch"], mirrored(mixer_q["rf"])),
        Row("quad", "n", mixer_i["quad"], centre("nmos", divider["small"] + replicas, ptap),
            mirrored(mixer_q["quad"])),
        Row("pmos", "p", mixer_i["pmos"], centre("pmos", divider["pmos"], ntap), mirrored(mixer_q["pmos"])),
        Row("amp", "p", [], amplifier_array(buffers), []),
        Row("res", "n", mixer_i["res"], centre("res", divider["res"], ptap), mirrored(mixer_q["res"])),
        Row("caps_b", "c", mixer_i["caps_b"], divider["caps"], mirrored(mixer_q["caps_b"])),
        Row("caps_c", "c", mixer_i["caps_c"],
            [buf_ip["caps"][1], buf_in["caps"][1]] + divider["detect_caps"] + mirrored([buf_qp["caps"][1], buf_qn["caps"][1]]),
            mirrored(mixer_q["caps_c"])),
    ]
    return rows


def draw(rows):
    # Widths
    gaps = {"n": ITEM_GAP, "p": ITEM_GAP, "c": CAP_GAP}
    side_gap = 3.0
    width = 0.0
    for row in rows:
        gap = gaps[row.kind]
        left, centre, right = (part_width(p, gap) for p in row.parts)
        width = max(width, 2 * max(left, right) + centre + 2 * side_gap)
    width = snap(width)

    # X placement: mixer I at the left edge, mixer Q mirrored at the right edge
    for row in rows:
        gap = gaps[row.kind]
        left, centre, right = row.parts
        row.placed = place_part(left, 0.0, gap)
        row.placed += place_part(centre, snap((width - part_width(centre, gap)) / 2), gap)
        row.placed += place_part(right, width - part_width(right, gap), gap)
        row.pins = []
        for item, trans in row.placed:
            for net, x, y, side in item.pins:
                point = trans * pya.DPoint(x, y)
                row.pins.append((net, snap(point.x), point.y, side))
        row.bottom = min(item.box.transformed(trans).bottom for item, trans in row.placed)
        row.top = max(item.box.transformed(trans).top for item, trans in row.placed)

    # Channels: two a row, below (index 2r) and above (2r+1)
    channel_pins = {}
    for r, row in enumerate(rows):
        for net, x, y, side in row.pins:
            channel = 2 * r + (1 if side == "up" else 0)
            channel_pins.setdefault(channel, {}).setdefault(net, []).append(x)
    nets_channels = {}
    for channel, nets in channel_pins.items():
        for net in nets:
            nets_channels.setdefault(net, set()).add(channel)

    # Trunks on Metal4, on levels: channel c is level 2c, rows between
    def channel_level(channel):
        r, up = divmod(channel, 2)
        return 3 * r + 2 * up

    occupied = []  # (x, level_low, level_high)
    for r, row in enumerate(rows):
        for item, trans in row.placed:
            for box in item.trunk_blocks:
                b = box.transformed(trans)
                occupied.append((b.left - 0.35, b.right + 0.35, 3 * r + 1, 3 * r + 1))
    trunks = {}
    axis = width / 2

    def trunk_span(net):
        channels = sorted(nets_channels[net])
        xs = sorted(x for c in channels for x in channel_pins[c][net])
        return channel_level(channels[0]), channel_level(channels[-1]), xs[len(xs) // 2]

    def free(x, low, high):
        if x < 0.5 or x > width - 0.5:
            return False
        return not any(l0 <= high and low <= l1 and x0 <= x <= x1 for x0, x1, l0, l1 in occupied)

    def reserve(net, x, low, high):
        occupied.append((x - TRUNK_PITCH + 0.01, x + TRUNK_PITCH - 0.01, low, high))
        trunks[net] = x

    # Mirror pairs first, LO paths before the rest, then the nets with no partner
    needing = [n for n in nets_channels if len(nets_channels[n]) > 1]
    pairs, singles = [], []
    for net in sorted(needing):
        other = partner(net)
        if other != net and other in needing:
            if net < other:
                pairs.append((net, other))
        else:
            singles.append(net)
    pairs.sort(key=lambda pair: (0 if is_lo_net(pair[0]) else 1, pair[0]))
    for net, other in pairs:
        low, high, centre = trunk_span(net)
        low2, high2, _ = trunk_span(other)
        start = round((centre - axis) / TRUNK_PITCH)
        for step in range(0, 4000):
            k = start + (step + 1) // 2 * (1 if step % 2 else -1)
            if k == 0:
                continue
            x, x2 = snap(axis + k * TRUNK_PITCH), snap(axis - k * TRUNK_PITCH)
            if free(x, low, high) and free(x2, low2, high2):
                reserve(net, x, low, high)
                reserve(other, x2, low2, high2)
                break
        else:
            raise RuntimeError("no trunk pair for " + net)
    singles.sort(key=lambda n: -len(nets_channels[n]))
    for net in singles:
        low, high, centre = trunk_span(net)
        start = round((centre - axis) / TRUNK_PITCH)
        for step in range(0, 4000):
            k = start + (step + 1) // 2 * (1 if step % 2 else -1)
            x = snap(axis + k * TRUNK_PITCH)
            if free(x, low, high):
                reserve(net, x, low, high)
                break
        else:
            raise RuntimeError("no trunk for " + net)

    # Tracks: interval packing in each channel
    tracks = {}   # channel -> list of (net, x_low, x_high, index)
    for channel, nets in channel_pins.items():
        spans = []
        for net, xs in nets.items():
            xs = list(xs)
            if net in trunks:
                xs.append(trunks[net])
            x_low, x_high = min(xs) - 0.2, max(xs) + 0.2
            if x_high - x_low < 0.8:
                # Metal3 area rule
                middle = (x_low + x_high) / 2
                x_low, x_high = middle - 0.4, middle + 0.4
            spans.append((snap(x_low), snap(x_high), net))
        spans.sort()
        ends = []
        placed = []
        for x_low, x_high, net in spans:
            for index, end in enumerate(ends):
                if end + TRACK_GAP <= x_low:
                    ends[index] = x_high
                    break
            else:
                index = len(ends)
                ends.append(x_high)
            placed.append((net, x_low, x_high, index))
        tracks[channel] = (placed, len(ends))

    # Y placement, bottom up
    y = 0.0
    channel_y = {}
    for r, row in enumerate(rows):
        count = tracks.get(2 * r, ([], 0))[1]
        channel_y[2 * r] = y + CHANNEL_MARGIN
        y += 2 * CHANNEL_MARGIN + max(count - 1, 0) * TRACK_PITCH
        row.base = snap(y - row.bottom)
        y = row.base + row.top
        count = tracks.get(2 * r + 1, ([], 0))[1]
        channel_y[2 * r + 1] = snap(y + CHANNEL_MARGIN)
        y += 2 * CHANNEL_MARGIN + max(count - 1, 0) * TRACK_PITCH
    height = snap(y)

    shapes = top.shapes

    def box(layer, b):
        shapes(LAYER[layer]).insert(b)

    # Items
    for r, row in enumerate(rows):
        lift = pya.DTrans(0.0, row.base)
        for item, trans in row.placed:
            t = lift * trans
            for cell, local in item.instances:
                top.insert(pya.DCellInstArray(cell.cell_index(), t * local))
            for layer, b in item.shapes:
                box(layer, b.transformed(t))
        if row.kind == "p":
            outline = pya.DBox()
            for item, trans in row.placed:
                if item.kind == "p":
                    outline += item.box.transformed(trans)
            box("NWell", pya.DBox(outline.left, row.base + outline.bottom, outline.right, row.base + outline.top))

    # Tracks and stubs
    track_y = {}
    for channel, (placed, count) in tracks.items():
        for net, x_low, x_high, index in placed:
            yt = snap(channel_y[channel] + index * TRACK_PITCH)
            track_y[(channel, net)] = yt
            box("Metal3", pya.DBox(x_low, yt - WIRE / 2, x_high, yt + WIRE / 2))
    for r, row in enumerate(rows):
        for net, x, y, side in row.pins:
            channel = 2 * r + (1 if side == "up" else 0)
            yt = track_y[(channel, net)]
            yp = snap(row.base + y)
            y0, y1 = sorted((yp, yt))
            box("Metal2", pya.DBox(x - WIRE / 2, y0 - 0.145, x + WIRE / 2, y1 + 0.145))
            box("Via2", via_box(x, yt))
    for net, x in trunks.items():
        ys = [track_y[(c, net)] for c in nets_channels[net]]
        box("Metal4", pya.DBox(x - WIRE / 2, min(ys) - 0.145, x + WIRE / 2, max(ys) + 0.145))
        for yt in ys:
            box("Via3", via_box(x, yt))

    # Port labels on a Metal3 track of each port
    ports = ("lo_p lo_n lna_out if_ip if_in if_qp if_qn div_ip div_in div_qp div_qn lo_ip lo_in lo_qp lo_qn "
             "en vcm ib_mix ib_div ib_buf vdd vss").split()
    for port in ports:
        found = None
        for channel in sorted(tracks):
            for net, x_low, x_high, index in tracks[channel][0]:
                if net == port:
                    found = (x_low, x_high, track_y[(channel, net)])
                    break
            if found:
                break
        if not found:
            raise RuntimeError("port %s has no track" % port)
        x_low, x_high, yt = found
        xm = snap(x_low + 0.3)
        box("Metal3.pin", pya.DBox(xm - 0.1, yt - 0.1, xm + 0.1, yt + 0.1))
        top.shapes(LAYER["Metal3.text"]).insert(pya.DText(port, xm, yt))
        top.shapes(LAYER["Metal3.pin"]).insert(pya.DText(port, xm, yt))
    return width, height


rows = build()
core_width, core_height = draw(rows)
os.makedirs(os.path.dirname(GDS_OUT), exist_ok=True)
layout.write(GDS_OUT)
print("rx_core: %.1f x %.1f um, written to %s" % (core_width, core_height, GDS_OUT))
