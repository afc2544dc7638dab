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
LO_LANES = ("lo_in", "lo_ip")  # lane order, bottom up, where the two overlap in a channel
LO_TRUNK_OFFSET = 0.9         # lo_ip and lo_in trunks either side of the line between their amplifiers
GATE_TRUNK_OFFSET = 2.7       # buffer gate trunks, two empty places outside the output trunks
LOAD_GATE_TRUNK_OFFSET = 4.5  # buffer load gate trunks, two empty places outside the gate trunks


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


def ptap(name="ptap", height=0.78):
    """A substrate tie, 0.78 um wide, with its pin at the top."""
    item = Item(name)
    item.add_cell(pcell("ptap1", w="0.78u", l="%gu" % height))
    item.add_box("Via1", via_box(0.39, height - 0.39))
    item.pins.append(("vss", 0.39, height - 0.39, "up"))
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
    """The items in reverse order, each one flipped left to right.

    An item mirrored twice is upright again."""
    out = []
    for item in reversed(items):
        item.mirror = not getattr(item, "mirror", False)
        out.append(item)
    return out


# Blocks

def divider_items():
    """The divider's bias, enable and start-up devices, schematic circuits/divider.sp, as rows of items.

    The latches, clock capacitors, bias resistors and presets are in divider_block."""
    # Sizes, schematic circuits/divider.sp
    MIRROR_W, MIRROR_L = 0.5, 0.2               # XM1 w=0.5u l=0.2u
    INV_P_W, INV_N_W, INV_L = 0.3, 0.15, 0.13   # XM4 XM5, XM12 XM13
    DETECT_P_W, DETECT_P_L = 0.3, 0.5           # XM10 w=0.3u l=0.5u
    DETECT_N_W, DETECT_N_L = 0.5, 0.2           # XM11 w=0.5u l=0.2u
    DETECT_CAP = 8                              # XC5 w=l=8u
    KICK_W, KICK_L = 1, 0.13                    # XM14 XM15 w=1u l=0.13u
    REPLICA_P_W, REPLICA_P_L = 0.8, 0.26        # XM16 w=0.8u l=0.26u
    REPLICA_L = 0.13                            # XM19, XM21 to XM25 l=0.13u
    FOLLOWER_W = 0.5                            # XM19 w=0.5u l=0.13u
    SWITCH_W = 1                                # XM21 to XM24 w=1u l=0.13u
    RESET_P_W = 0.5                             # XM25 w=0.5u l=0.13u
    LOAD_BIAS_CAP = 10                          # XC6 w=l=10u
    p = "div_"
    en, ibias = "en", "ib_div"
    enable_bar, preset, ready_bar, kick = p + "enable_bar", p + "preset", p + "ready_bar", p + "kick"
    load_bias, replica, pull_down = p + "load_bias", p + "replica", p + "pull_down"
    small_nmos = [
        ptap(),
        mos(p + "M1", "nmos", MIRROR_W, MIRROR_L, 1, ibias, ibias, "vss"),
        mos(p + "M11", "nmos", DETECT_N_W, DETECT_N_L, 1, preset, ibias, "vss"),
        mos(p + "M5", "nmos", INV_N_W, INV_L, 1, enable_bar, en, "vss"),
        mos(p + "M13", "nmos", INV_N_W, INV_L, 1, ready_bar, preset, "vss"),
        mos(p + "M17", "nmos", MIRROR_W, MIRROR_L, 1, replica, ibias, "vss"),
        mos(p + "M18", "nmos", MIRROR_W, MIRROR_L, 1, replica, ibias, "vss"),
        mos(p + "M19", "nmos", FOLLOWER_W, REPLICA_L, 1, "vdd", replica, load_bias),
        mos(p + "M20", "nmos", MIRROR_W, MIRROR_L, 1, load_bias, ibias, "vss"),
        mos(p + "M22", "nmos", SWITCH_W, REPLICA_L, 1, load_bias, en, pull_down),
        mos(p + "M23", "nmos", SWITCH_W, REPLICA_L, 1, pull_down, preset, "vss"),
        mos(p + "M24", "nmos", SWITCH_W, REPLICA_L, 1, ibias, enable_bar, "vss"),
        ptap(),
    ]
    pmos_row = [
        ntap(),
        mos(p + "M4", "pmos", INV_P_W, INV_L, 1, enable_bar, en, "vdd"),
        mos(p + "M10", "pmos", DETECT_P_W, DETECT_P_L, 1, preset, ibias, "vdd"),
        mos(p + "M12", "pmos", INV_P_W, INV_L, 1, ready_bar, preset, "vdd"),
        mos(p + "M14", "pmos", KICK_W, KICK_L, 1, kick, enable_bar, "vdd"),
        mos(p + "M15", "pmos", KICK_W, KICK_L, 1, ibias, ready_bar, kick),
        mos(p + "M16", "pmos", REPLICA_P_W, REPLICA_P_L, 1, replica, load_bias, "vdd"),
        mos(p + "M21", "pmos", SWITCH_W, REPLICA_L, 1, load_bias, en, "vdd"),
        mos(p + "M25", "pmos", RESET_P_W, REPLICA_L, 1, preset, en, "vdd"),
        ntap(),
    ]
    detect_caps = [capacitor(p + "C5", DETECT_CAP, DETECT_CAP, preset, "vss"),
                   capacitor(p + "C6", LOAD_BIAS_CAP, LOAD_BIAS_CAP, load_bias, "vss")]
    return dict(small=small_nmos, pmos=pmos_row, detect_caps=detect_caps)


def buffer_items(name, in_, out, ibias):
    """One LO buffer, schematic circuits/lo_buffer.sp."""
    # Sizes, schematic circuits/lo_buffer.sp
    COUPLE_CAP = 14                             # XC1 w=l=14u
    BIAS_R_L, BIAS_R_SEGMENTS = 143, 4          # XR1 w=0.5u l=143u
    DIODE_W, DIODE_L = 1.2, 0.13                # XM1 w=1.2u l=0.13u
    AMP_W, AMP_L, AMP_COUNT = 2.5, 0.13, 12     # XMAMP1 to XMAMP12 w=2.5u l=0.13u
    LOAD_W, LOAD_L, LOAD_NG = 5.5, 0.13, 2      # XM3 w=5.5u l=0.13u ng=2
    LOAD_R_L, LOAD_R_SEGMENTS = 250, 8          # XR2 w=0.5u l=250u
    LOAD_CAP = 10                               # XC2 w=l=10u
    p = name + "_"
    gate, load_gate = p + "gate", p + "load_gate"
    return dict(
        pmos=[mos(p + "M1", "pmos", DIODE_W, DIODE_L, 1, ibias, ibias, "vdd")],
        # The twelve schematic devices drawn as the twelve fingers of one device. Magic extracts each
        # finger as a device of its own, so each still draws its own mismatch, and the shared
        # diffusion keeps the output and gate wiring short.
        amps=[mos(p + "MAMP", "pmos", AMP_W * AMP_COUNT, AMP_L, AMP_COUNT, out, gate, "vdd")],
        nmos=[mos(p + "M3", "nmos", LOAD_W, LOAD_L, LOAD_NG, out, load_gate, "vss")],
        res=[resistor(p + "R1", BIAS_R_L, BIAS_R_SEGMENTS, gate, ibias),
             resistor(p + "R2", LOAD_R_L, LOAD_R_SEGMENTS, out, load_gate)],
        # the input capacitor XC1 is drawn in the divider block, beside the latch outputs
        caps=[capacitor(p + "C2", LOAD_CAP, LOAD_CAP, load_gate, "vss")],
    )


def mixer_items(name, lo_p, lo_n, out_p, out_n):
    """One Gilbert mixer with its CMFB amplifier, schematic circuits/mixer.sp and cmfb_amp.sp."""
    # Sizes, schematic circuits/mixer.sp
    RREF_L, RREF_SEGMENTS = 20, 2               # XRREF w=0.5u l=20u
    RRF_L, RRF_SEGMENTS = 200, 8                # XRRF w=0.5u l=200u
    AC_CAP = 20                                 # XCAC XCIN w=l=20u
    RF_W, RF_L, RF_NG = 7, 0.26, 7              # XMRFP1-4 XMRFN1-4 w=7u l=0.26u ng=7
    SWITCH_W, SWITCH_L, SWITCH_NG = 48, 0.13, 24  # XMSW1-4 w=48u l=0.13u ng=24
    LOAD_W, LOAD_L, LOAD_NG = 60, 0.3, 6        # XMLDP XMLDN w=60u l=0.3u ng=6
    SENSE_R_L, SENSE_R_SEGMENTS = 115, 4        # XRSP XRSN w=0.5u l=115u
    SENSE_CAP = 12                              # XCFP XCFN w=l=12u
    MILLER_CAP = 20                             # XCCP XCCN w=l=20u
    # Sizes, schematic circuits/cmfb_amp.sp
    INPUT_W, INPUT_L, INPUT_NG = 24, 1, 1       # XMINS XMINR w=24u l=1u ng=1
    MIRROR_W, MIRROR_L, MIRROR_NG = 16, 0.5, 2  # XMMD XMMO w=16u l=0.5u ng=2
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
    # Ties as tall as the input pair's 24 um finger. With 0.78 um ties the finger's far
    # end lay 23.8 um from the nearest tie, over the 20 um of the kit's latch-up rule LU.b.
    res_row = [
        ptap(height=INPUT_W / INPUT_NG),
        mos(p + "MINS", "nmos", INPUT_W, INPUT_L, INPUT_NG, mirror, cm_sense, tail),
        mos(p + "MINR", "nmos", INPUT_W, INPUT_L, INPUT_NG, load_gate, vcm, tail),
        mos(p + "MTAIL", "nmos", TAIL_W, TAIL_L, TAIL_NG, tail, rf_bias, "vss"),
        ptap(height=INPUT_W / INPUT_NG),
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


# Divider block, wired by hand
#
# The two latches sit side by side in one NMOS row with their PMOS loads
# flipped above, so the latch outputs, tails and loads stay inside a few
# short channels of the block. From the bottom up:
#
#   clock_low      Metal3 lo_p and lo_n under the tail capacitors
#   caps_low       tail capacitors, tail resistors, buffer input capacitors
#   caps_side      tracks of the capacitor and resistor pins below the latches
#   gate_side      tracks of the latch gates
#   nmos           tail devices of both latches at the ends, pairs in the middle
#   drains         tracks of the NMOS and PMOS drains and sources
#   pmos           latch loads and preset devices, flipped
#   load_gates     tracks of the PMOS gates
#   load_caps      tracks of the load capacitor and resistor pins
#   caps_high      load resistors and load capacitors
#   clock_high     Metal3 lo_p and lo_n over the load capacitors
#
# Each channel lists its nets in track order. A net in two channels is joined
# by a Metal4 riser at the x given for it below. Nets leaving the block go down
# on a Metal4 riser to a Metal2 pad at the bottom edge, where the core's
# channel scheme picks them up.
#
# The divider's own symmetry is not the mirror. A quarter LO period later the
# master is the slave with its clock inverted: div_ip becomes div_qp, div_qp
# becomes div_in, div_in div_qn and div_qn div_ip. The mirror already maps
# each I net to its Q partner, so the wiring keeps the divider's symmetry when
# each latch's P and N outputs also see the same neighbours over the same
# lengths.

BLOCK_PITCH = 0.6     # tracks in the block, 0.2 wide with 0.4 space
BLOCK_RISER = 0.6     # risers in the block


class Block(Item):
    def __init__(self, name):
        Item.__init__(self, name)
        self.labels = []  # (net, x, y)


class Shield:
    """A track of a quiet net with no pins, as wide as the outputs' tracks of its channel."""

    def __init__(self, net):
        self.net = net


class Twist:
    """Two nets on neighbouring tracks that swap tracks in the middle of the block.

    first runs on the lower track at the left, climbs on a Metal4 jog at x = jog
    and runs on the upper track at the right. second runs on the upper track at
    the left, goes down to Metal2 at x = cross[0], runs between the tracks and
    comes up to the lower track at x = cross[1]. Each net then runs half its
    length on either track, as the mirror image of the other."""

    def __init__(self, first, second, jog, cross):
        self.first, self.second = first, second
        self.jog, self.cross = jog, cross


def put(block, item, x, y, flip=False, mirror=False):
    """Places item with its left edge at x and its origin at height y; returns its pins."""
    if flip and mirror:
        base = pya.DTrans(pya.DTrans.R180)
    elif flip:
        base = pya.DTrans(pya.DTrans.M0)
    elif mirror:
        base = pya.DTrans(pya.DTrans.M90)
    else:
        base = pya.DTrans()
    b = item.box.transformed(base)
    trans = pya.DTrans(snap(x - b.left), snap(y)) * base
    for cell, local in item.instances:
        block.add_cell(cell, trans * local)
    for layer, shape in item.shapes:
        block.add_box(layer, shape.transformed(trans))
    pins = []
    for net, px, py, side in item.pins:
        point = trans * pya.DPoint(px, py)
        if flip:
            side = "up" if side == "down" else "down"
        pins.append((net, snap(point.x), snap(point.y), side))
    return pins, item.box.transformed(trans)


def put_row(block, items, x, y, gap, flips=None):
    """Places items left to right from x at origin height y; returns pins and the outline."""
    pins, outline = [], pya.DBox()
    for index, item in enumerate(items):
        flip = flips[index] if flips else False
        mirror = getattr(item, "mirror", False)
        placed_pins, box = put(block, item, x, y, flip, mirror)
        pins += placed_pins
        outline += box
        x = box.right + gap
    return pins, outline


def row_width(items, gap):
    return sum(item.box.width() for item in items) + gap * (len(items) - 1)


def divider_block():
    """The divider's latches, clock capacitors, bias resistors and presets, schematic circuits/divider.sp."""
    # Sizes, schematic circuits/divider.sp and circuits/latch.sp
    CLOCK_CAP = 16                              # XC1 to XC4 w=l=16u
    BUFFER_CAP = 8                              # lo_buffer XC1 w=l=8u
    BIAS_R_L, BIAS_R_SEGMENTS = 72, 6           # XR1 to XR4 w=0.5u l=72u
    PRESET_W, PRESET_L = 0.5, 0.13              # XM6 to XM9 and dummies XM26 to XM29 w=0.5u l=0.13u
    SENSE_W, SENSE_L, SENSE_NG = 8, 0.2, 4      # latch XM1 XM2 w=8u l=0.2u ng=4
    HOLD_W, HOLD_L, HOLD_NG = 5, 0.2, 2         # latch XM3 XM4 w=5u l=0.2u ng=2
    SENSE_TAIL_W, SENSE_TAIL_L = 22, 0.4        # latch XM5 w=22u l=0.4u ng=8
    TAIL_W, TAIL_L, TAIL_NG = 20, 0.2, 8        # latch XM6 w=20u l=0.2u ng=8
    LOAD_W, LOAD_L, LOAD_NG = 14, 0.26, 4       # latch XM7 XM8 w=14u l=0.26u ng=4
    p = "div_"
    ip, in_, qp, qn = "div_ip", "div_in", "div_qp", "div_qn"
    outputs = (ip, in_, qp, qn)
    tail_p, tail_n, load_p, load_n = p + "tail_p", p + "tail_n", p + "load_p", p + "load_n"
    load_bias, preset, ibias = p + "load_bias", p + "preset", "ib_div"
    block = Block("divider")

    def latch(prefix, in_p, in_n, out_p, out_n):
        sense_source, hold_source = prefix + "sense_source", prefix + "hold_source"
        m1a, m1b = halves(prefix + "M1", "nmos", SENSE_W, SENSE_L, SENSE_NG, out_n, in_p, sense_source)
        m2a, m2b = halves(prefix + "M2", "nmos", SENSE_W, SENSE_L, SENSE_NG, out_p, in_n, sense_source)
        m3a, m3b = halves(prefix + "M3", "nmos", HOLD_W, HOLD_L, HOLD_NG, out_n, out_p, hold_source)
        m4a, m4b = halves(prefix + "M4", "nmos", HOLD_W, HOLD_L, HOLD_NG, out_p, out_n, hold_source)
        m7a, m7b = halves(prefix + "M7", "pmos", LOAD_W, LOAD_L, LOAD_NG, out_p, None, "vdd")
        m8a, m8b = halves(prefix + "M8", "pmos", LOAD_W, LOAD_L, LOAD_NG, out_n, None, "vdd")
        return [m3a, m4a, m4b, m3b, m1a, m2a, m2b, m1b], [m7a, m8a, m8b, m7b]

    def tail(prefix, which, gate):
        source = prefix + ("sense_source" if which == "M5" else "hold_source")
        w, l = (SENSE_TAIL_W, SENSE_TAIL_L) if which == "M5" else (TAIL_W, TAIL_L)
        return mos(prefix + which, "nmos", w, l, TAIL_NG, source, gate, "vss")

    def with_gate(items, gate):
        for item in items:
            item.pins = [(gate if net is None else net, x, y, side) for net, x, y, side in item.pins]
        return items

    master, slave = p + "master_", p + "slave_"
    master_pairs, master_loads = latch(master, qn, qp, ip, in_)
    slave_pairs, slave_loads = latch(slave, ip, in_, qp, qn)
    with_gate(master_loads, load_n)
    with_gate(slave_loads, load_p)

    # NMOS row: each tail line's two devices together at one end, pairs in the middle
    # The slave half is the mirror image of the master half, its dummies XM26 and XM27
    # in the places of the presets XM7 and XM6.
    presets = [mos(p + "M7", "nmos", PRESET_W, PRESET_L, 1, ip, "vss", "vss"),
               mos(p + "M6", "nmos", PRESET_W, PRESET_L, 1, in_, preset, "vss")]
    dummies = [mos(p + "M26", "nmos", PRESET_W, PRESET_L, 1, qp, "vss", "vss"),
               mos(p + "M27", "nmos", PRESET_W, PRESET_L, 1, qn, "vss", "vss")]
    left_nmos = [ptap(), tail(master, "M5", tail_p), tail(slave, "M6", tail_p)] + master_pairs + presets + [ptap()]
    right_nmos = [ptap()] + mirrored([tail(slave, "M5", tail_n), tail(master, "M6", tail_n)]
                                     + slave_pairs + dummies) + [ptap()]
    # PMOS row, flipped so the drains face the NMOS row, dummies XM29 and XM28 in the places of XM9 and XM8
    left_pmos = [ntap(), mos(p + "M9", "pmos", PRESET_W, PRESET_L, 1, in_, "vdd", "vdd"),
                 mos(p + "M8", "pmos", PRESET_W, PRESET_L, 1, ip, "en", "vdd")] + master_loads + [ntap()]
    right_pmos = [ntap()] + mirrored([mos(p + "M29", "pmos", PRESET_W, PRESET_L, 1, qn, "vdd", "vdd"),
                                      mos(p + "M28", "pmos", PRESET_W, PRESET_L, 1, qp, "vdd", "vdd")]
                                     + slave_loads) + [ntap()]
    # Capacitors and resistors
    r1 = resistor(p + "R1", BIAS_R_L, BIAS_R_SEGMENTS, tail_p, ibias)
    r2 = resistor(p + "R2", BIAS_R_L, BIAS_R_SEGMENTS, tail_n, ibias)
    r3 = resistor(p + "R3", BIAS_R_L, BIAS_R_SEGMENTS, load_p, load_bias)
    r4 = resistor(p + "R4", BIAS_R_L, BIAS_R_SEGMENTS, load_n, load_bias)
    c1 = capacitor(p + "C1", CLOCK_CAP, CLOCK_CAP, "lo_p", tail_p)
    c2 = capacitor(p + "C2", CLOCK_CAP, CLOCK_CAP, "lo_n", tail_n)
    c3 = capacitor(p + "C3", CLOCK_CAP, CLOCK_CAP, "lo_p", load_p)
    c4 = capacitor(p + "C4", CLOCK_CAP, CLOCK_CAP, "lo_n", load_n)
    buffer_caps = [capacitor("buf_%s_C1" % name, BUFFER_CAP, BUFFER_CAP, net, "buf_%s_gate" % name)
                   for name, net in (("ip", in_), ("in", ip), ("qn", qp), ("qp", qn))]

    # X plan, about the block's middle line x = 0
    MIDDLE_GAP = 4.2     # room for the six exit risers
    # The PMOS halves stand 0.85 um further out than the NMOS halves. Both outputs of a latch share
    # the drains channel, and there no PMOS drain of one output may sit over an NMOS drain of the other.
    PMOS_SHIFT = 0.85
    left_width = row_width(left_nmos, ITEM_GAP)
    nmos_left_x = -MIDDLE_GAP / 2 - left_width
    nmos_right_x = MIDDLE_GAP / 2
    # The tail resistors stand between the tail and buffer capacitors, so neither buffer capacitor
    # of a side has a clocked plate beside it. div_ip's and div_qp's capacitors face each other
    # across the middle, and 1.2 um more gap on either side took 0.2 fF off the coupling between
    # them, an I to Q coupling that div_in and div_qn do not have.
    CAPS_SPREAD = 1.2
    low_left = [c1, r1, buffer_caps[0], buffer_caps[1]]
    low_right = mirrored([c2, r2, buffer_caps[3], buffer_caps[2]])
    low_left_x = -MIDDLE_GAP / 2 - CAPS_SPREAD - row_width(low_left, CAP_GAP)
    high_left = [r4, c4]
    high_right = mirrored([r3, c3])
    high_left_x = -MIDDLE_GAP / 2 - row_width(high_left, CAP_GAP)
    pmos_left_x = -MIDDLE_GAP / 2 - PMOS_SHIFT - row_width(left_pmos, ITEM_GAP)

    # Y plan, bottom up
    EXIT_Y = 0.0
    clock_low_y = 0.8
    caps_low_y = 2.6   # the flipped tail capacitors' clock pins sit 0.64 above the row's bottom
    # caps_low: resistors and tail capacitors flipped so their bias ends face up
    flips_left = [True, True, False, False]
    flips_right = [False, False, True, True]

    # origin heights so that every item's outline starts at caps_low_y
    def place_caps(items, x, flips, bottom):
        out, outline = [], pya.DBox()
        for item, flip in zip(items, flips):
            mirror = getattr(item, "mirror", False)
            b = item.box.transformed(pya.DTrans(pya.DTrans.M0) if flip else pya.DTrans())
            placed_pins, box = put(block, item, x, bottom - b.bottom, flip, mirror)
            out += placed_pins
            outline += box
            x = box.right + CAP_GAP
        return out, outline
    low_pins, low_box = place_caps(low_left, low_left_x, flips_left, caps_low_y)
    more, box = place_caps(low_right, MIDDLE_GAP / 2 + CAPS_SPREAD, flips_right, caps_low_y)
    low_pins += more
    low_box += box
    # The outputs' risers stand in pairs about the middle of their side's two buffer capacitors, so
    # each output runs the same length to its capacitor.
    RISER_SPREAD = 1.54
    cap_x = {net: x for net, x, y, side in low_pins if side == "up" and net in outputs}
    cap_middle = (cap_x[ip] + cap_x[in_]) / 2
    output_riser_x = {}
    for net, partner_net in ((ip, qp), (in_, qn)):
        x = snap(cap_middle + RISER_SPREAD if cap_x[net] > cap_middle else cap_middle - RISER_SPREAD)
        output_riser_x[net], output_riser_x[partner_net] = x, -x
    # All four outputs share one track, each from its riser to its capacitor.
    caps_side_nets = [ibias, (in_, ip, qp, qn), (tail_p, tail_n)]
    caps_side_y = snap(low_box.top + 0.6)
    # The outputs cross the middle to the other latch's gates on full-width tracks. Each output
    # has, one track away, a vss track on one side and the opposite output of its own latch on the
    # other, and two vss tracks keep the I pair from the Q pair.
    gate_side_nets = [(tail_p, preset, tail_n), Shield("vss"), None, ip, None, in_, None, Shield("vss"),
                      Shield("vss"), None, qp, None, qn, None, "vss"]
    gate_side_y = snap(caps_side_y + len(caps_side_nets) * BLOCK_PITCH + 0.2)
    nmos_y = snap(gate_side_y + (len(gate_side_nets) - 1) * BLOCK_PITCH + 0.6 + 0.66)
    nmos_pins, nmos_box = put_row(block, left_nmos, nmos_left_x, nmos_y, ITEM_GAP)
    more, box = put_row(block, right_nmos, nmos_right_x, nmos_y, ITEM_GAP)
    nmos_pins += more
    nmos_box += box
    # Drains of both rows meet in one channel. The P output runs one track from vss and the N
    # output one track from vdd, an empty track between them, and the sources run below.
    # Each hold source runs from its tail at one end of the row to its pair at the other, so they cannot share.
    drains_nets = [master + "hold_source", slave + "hold_source",
                   (master + "sense_source", slave + "sense_source"), "vss", None, (ip, qp), None, (in_, qn),
                   None, "vdd"]
    drains_y = snap(nmos_box.top + 0.5)
    pmos_y = snap(drains_y + (len(drains_nets) - 1) * BLOCK_PITCH + 0.5 + 3.81)
    pmos_pins, left_pbox = put_row(block, left_pmos, pmos_left_x, pmos_y, ITEM_GAP, [True] * len(left_pmos))
    more, right_pbox = put_row(block, right_pmos, MIDDLE_GAP / 2 + PMOS_SHIFT, pmos_y, ITEM_GAP,
                               [True] * len(right_pmos))
    pmos_pins += more
    block.add_box("NWell", left_pbox)
    block.add_box("NWell", right_pbox)
    load_gates_nets = ["en", "vdd", (load_n, load_p)]
    load_gates_y = snap(max(left_pbox.top, right_pbox.top) + 0.5)
    load_caps_nets = [(load_n, load_p), load_bias]
    load_caps_y = snap(load_gates_y + len(load_gates_nets) * BLOCK_PITCH + 0.2)
    caps_high_y = snap(load_caps_y + (len(load_caps_nets) - 1) * BLOCK_PITCH + 0.6)
    high_pins, high_box = place_caps(high_left, high_left_x, [False, False], caps_high_y)
    more, box = place_caps(high_right, MIDDLE_GAP / 2, [False, False], caps_high_y)
    high_pins += more
    high_box += box
    clock_high = [snap(high_box.top + 0.5), snap(high_box.top + 0.5 + BLOCK_PITCH)]

    # Channels: name, pins facing it, nets in track order, first track height
    def facing(pin_list, side):
        return [pin for pin in pin_list if pin[3] == side]
    channels = {
        "clock_low": ([pin for pin in facing(low_pins, "down") if not pin[0].startswith("buf_")],
                      [("lo_p", "lo_n")], clock_low_y),
        "caps_side": (facing(low_pins, "up"), caps_side_nets, caps_side_y),
        "gate_side": (facing(nmos_pins, "down"), gate_side_nets, gate_side_y),
        "drains": (facing(nmos_pins, "up") + facing(pmos_pins, "down"), drains_nets, drains_y),
        "load_gates": (facing(pmos_pins, "up"), load_gates_nets, load_gates_y),
        "load_caps": (facing(high_pins, "down"), load_caps_nets, load_caps_y),
        "clock_high": (facing(high_pins, "up"), ["lo_p", "lo_n"], clock_high[0]),
    }
    # Twisted pairs: the hold sources in drains and the clock over the load capacitors, where each
    # runs from one end of the block past the middle. The Metal4 jogs and Metal2 crossings sit in
    # the middle, clear of the exit risers.
    twists = {"drains": [Twist(master + "hold_source", slave + "hold_source", -0.3, (-1.0, 0.7))],
              "clock_high": [Twist("lo_p", "lo_n", 0.0, (-0.7, 0.7))]}
    # The outputs and the vss tracks of gate_side all run the full width of the outputs' gates
    gate_pins = [abs(x) for net, x, y, side in channels["gate_side"][0] if net in outputs]
    output_width = {"gate_side": snap(max(gate_pins) + 0.2)}
    wide_nets = {"gate_side": ("vss",) + outputs}
    # en has pins at the left only, so its track runs as far right, where load_p crosses it as load_n does
    even_nets = {"load_gates": ("en",)}

    # Risers: net, x, channels joined, and whether it leaves at the bottom edge
    left_end = min(low_box.left, nmos_box.left, high_box.left) - 1.0
    right_end = max(low_box.right, nmos_box.right, high_box.right) + 1.0
    risers = [
        ("lo_p", left_end, ["clock_low", "clock_high"], False),
        ("lo_n", right_end, ["clock_low", "clock_high"], False),
        (ip, output_riser_x[ip], ["caps_side", "gate_side", "drains"], False),
        (in_, output_riser_x[in_], ["caps_side", "gate_side", "drains"], False),
        (qp, output_riser_x[qp], ["caps_side", "gate_side", "drains"], False),
        (qn, output_riser_x[qn], ["caps_side", "gate_side", "drains"], False),
        (tail_p, nmos_left_x + 6.0, ["caps_side", "gate_side"], False),
        (tail_n, -(nmos_left_x + 6.0), ["caps_side", "gate_side"], False),
        (load_n, high_left_x + 4.0, ["load_gates", "load_caps"], False),
        (load_p, -(high_left_x + 4.0), ["load_gates", "load_caps"], False),
        # The exit risers sit in mirrored pairs, load_bias with en and vss with vdd
        (load_bias, -1.5, ["load_caps"], True),
        ("vss", -0.9, ["gate_side", "drains"], True),
        (ibias, -0.3, ["caps_side"], True),
        (preset, 0.3, ["gate_side"], True),
        ("vdd", 0.9, ["drains", "load_gates"], True),
        ("en", 1.5, ["load_gates"], True),
    ]
    riser_x = {}
    for net, x, names, leaves in risers:
        for name in names:
            riser_x.setdefault((name, net), []).append(snap(x))

    # Track heights
    track_y = {}    # (channel, net): height of the net's track
    shield_y = {}   # (channel, net): heights of the net's shield tracks
    twist_y = {}    # (channel, net, right half): height of a twisted net's track
    for name, (channel_pins, nets, y0) in channels.items():
        for index, entry in enumerate(nets):
            yt = snap(y0 + index * BLOCK_PITCH)
            if entry is None:
                # an empty track, so that two nets do not run side by side
                continue
            if isinstance(entry, Shield):
                shield_y.setdefault((name, entry.net), []).append(yt)
                continue
            for net in (entry if isinstance(entry, tuple) else (entry,)):
                track_y[(name, net)] = yt
        for twist in twists.get(name, []):
            low, high = sorted((track_y[(name, twist.first)], track_y[(name, twist.second)]))
            twist_y.update({(name, twist.first, False): low, (name, twist.first, True): high,
                            (name, twist.second, False): high, (name, twist.second, True): low})

    def track_at(name, net, x):
        return twist_y.get((name, net, x > 0), track_y[(name, net)])

    def span(name, net, xs):
        if not xs:
            raise RuntimeError("divider block: %s has nothing on %s" % (name, net))
        x_low, x_high = min(xs) - 0.2, max(xs) + 0.2
        if x_high - x_low < 0.8:
            middle = (x_low + x_high) / 2
            x_low, x_high = middle - 0.4, middle + 0.4
        return x_low, x_high

    def draw_twist(name, twist):
        channel_pins = channels[name][0]
        low = twist_y[(name, twist.first, False)]
        high = twist_y[(name, twist.first, True)]
        middle = snap((low + high) / 2)

        def track(net, right, x_from):
            xs = [x for n, x, y, side in channel_pins if n == net and (x > 0) == right]
            xs += [x for x in riser_x.get((name, net), []) if (x > 0) == right]
            if not xs:
                raise RuntimeError("divider block: %s has nothing on one side of %s" % (name, net))
            x_low, x_high = span(name, net, xs + [x_from])
            yt = twist_y[(name, net, right)]
            block.add_box("Metal3", pya.DBox(snap(x_low), yt - WIRE / 2, snap(x_high), yt + WIRE / 2))
        # first: low track at the left, Metal4 jog, high track at the right
        jog = twist.jog
        track(twist.first, False, jog)
        track(twist.first, True, jog)
        block.add_box("Metal4", pya.DBox(jog - WIRE / 2, low - 0.145, jog + WIRE / 2, high + 0.145))
        block.add_box("Via3", via_box(jog, low))
        block.add_box("Via3", via_box(jog, high))
        # second: high track at the left, down to Metal2 between the tracks, low track at the right
        left, right = twist.cross
        track(twist.second, False, left)
        track(twist.second, True, right)
        block.add_box("Metal2", pya.DBox(left - WIRE / 2, middle - WIRE / 2, left + WIRE / 2, high + 0.145))
        block.add_box("Metal2", pya.DBox(left - WIRE / 2, middle - WIRE / 2, right + WIRE / 2, middle + WIRE / 2))
        block.add_box("Metal2", pya.DBox(right - WIRE / 2, low - 0.145, right + WIRE / 2, middle + WIRE / 2))
        block.add_box("Via2", via_box(left, high))
        block.add_box("Via2", via_box(right, low))

    # Tracks and the stubs to them
    for name, (channel_pins, nets, y0) in channels.items():
        twisted = [net for twist in twists.get(name, []) for net in (twist.first, twist.second)]
        width = output_width.get(name)
        spans = {}
        for entry in nets:
            if entry is None or isinstance(entry, Shield):
                continue
            for net in (entry if isinstance(entry, tuple) else (entry,)):
                if net in twisted:
                    continue
                xs = [x for n, x, y, side in channel_pins if n == net] + riser_x.get((name, net), [])
                spans[net] = span(name, net, xs)
                if width and net in wide_nets.get(name, ()):
                    spans[net] = (min(spans[net][0], -width), max(spans[net][1], width))
                if net in even_nets.get(name, ()):
                    reach = max(-spans[net][0], spans[net][1])
                    spans[net] = (-reach, reach)
        for entry in nets:
            if entry is None or isinstance(entry, Shield):
                continue
            shared = [spans[net] for net in (entry if isinstance(entry, tuple) else (entry,)) if net in spans]
            for (a_low, a_high), (b_low, b_high) in zip(sorted(shared), sorted(shared)[1:]):
                if a_high + TRACK_GAP > b_low:
                    raise RuntimeError("divider block: %s shares a track with overlapping spans %s" % (name, entry))
        for net, (x_low, x_high) in spans.items():
            yt = track_y[(name, net)]
            block.add_box("Metal3", pya.DBox(snap(x_low), yt - WIRE / 2, snap(x_high), yt + WIRE / 2))
        for (channel, net), ys in shield_y.items():
            if channel == name:
                for yt in ys:
                    block.add_box("Metal3", pya.DBox(-width, yt - WIRE / 2, width, yt + WIRE / 2))
        for twist in twists.get(name, []):
            draw_twist(name, twist)
        # In gate_side the outputs cross each other on separate tracks. Every output's gate stub
        # runs down to the lowest output track, so each crosses the same tracks over the same length.
        floor = None
        if name == "gate_side":
            floor = min(track_y[(name, net)] for net in outputs)
        stubs = []   # (net, x, y_low, y_high, track height)
        for net, x, y, side in channel_pins:
            if (name, net) not in track_y:
                raise RuntimeError("divider block: %s has no track for %s" % (name, net))
            yt = track_at(name, net, x)
            y_low, y_high = sorted((y, yt))
            if floor is not None and net in outputs:
                y_low = min(y_low, floor)
            block.add_box("Metal2", pya.DBox(x - WIRE / 2, y_low - 0.145, x + WIRE / 2, y_high + 0.145))
            # In drains an NMOS and a PMOS drain of one output can stand closer than the Via2
            # space. Their stubs then share one via and are joined where both run.
            near = [s for s in stubs if s[0] == net and s[4] == yt and abs(s[1] - x) < VIA + 0.22]
            if near:
                other = near[0]
                low, high = max(y_low, other[2]), min(y_high, other[3])
                x_low, x_high = sorted((x, other[1]))
                block.add_box("Metal2", pya.DBox(x_low, low - 0.145, x_high, high + 0.145))
            else:
                block.add_box("Via2", via_box(x, yt))
            stubs.append((net, x, y_low, y_high, yt))
    # Risers and exits
    for net, x, names, leaves in risers:
        x = snap(x)
        ys = []
        for name in names:
            ys.append(track_at(name, net, x))
            ys += shield_y.get((name, net), [])
        if leaves:
            ys.append(EXIT_Y)
            block.add_box("Metal3", pad_box(x, EXIT_Y, 0.15, 0.3))
            block.add_box("Via2", via_box(x, EXIT_Y))
            block.add_box("Metal2", pad_box(x, EXIT_Y, 0.145, 0.2))
            block.pins.append((net, x, EXIT_Y, "down"))
        block.add_box("Metal4", pya.DBox(x - WIRE / 2, min(ys) - 0.145, x + WIRE / 2, max(ys) + 0.145))
        for y in ys:
            block.add_box("Via3", via_box(x, y))
    # Buffer gates leave from their capacitors' pins
    for net, x, y, side in facing(low_pins, "down"):
        if net.startswith("buf_"):
            block.pins.append((net, x, y, "down"))
    # Port labels
    for net in outputs:
        x = output_riser_x[net]
        block.labels.append((net, x, track_at("caps_side", net, x)))
    block.labels.append(("lo_p", snap(left_end), track_y[("clock_low", "lo_p")]))
    block.labels.append(("lo_n", snap(right_end), track_y[("clock_low", "lo_n")]))
    return block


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
    return net in ("lo_ip", "lo_in", "lo_qp", "lo_qn", "div_ip", "div_in", "div_qp", "div_qn", "lo_p", "lo_n",
                   "buf_ip_gate", "buf_in_gate", "buf_qp_gate", "buf_qn_gate")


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


def amplifier_row(buffers, diodes, middle):
    """The LO buffers' amplifiers and bias diodes, with the divider's PMOS between the I and Q sides.

    Each amplifier stands under its input capacitor at the bottom of the divider
    block, ip and in at the left of the middle and qn and qp mirrored at the right,
    so the buffer gates reach their amplifiers over a few microns. The in
    amplifier is the mirror image of the ip one, and the Q side of the I side."""
    buf_ip, buf_in, buf_qp, buf_qn = buffers
    left = [ntap()] + diodes[:2] + [ntap()] + buf_ip["amps"] + [ntap()] + mirrored(buf_in["amps"]) + [ntap()]
    right = [ntap()] + diodes[2:] + [ntap()] + buf_qp["amps"] + [ntap()] + mirrored(buf_qn["amps"]) + [ntap()]
    return left + middle + mirrored(right)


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

    # Load resistors back to back, so lo_ip and lo_in end beside each other
    def resistors(first, second):
        bias_first, load_first = first["res"]
        bias_second, load_second = second["res"]
        return [bias_first] + mirrored([load_first]) + [load_second, bias_second]

    # The LO path runs down the middle from the top: the divider block, the buffer
    # amplifiers under its input capacitors, the switch quads and the buffer loads
    # in the row under them, so the buffer gates and the LO phases stay short. The
    # mixers below the quads are upside down against the current path, RF pairs
    # and their capacitors first, then the loads, the CMFB and their capacitors,
    # which only lengthens the IF outputs. The buffer resistors flank the divider.
    diodes = [b["pmos"][0] for b in buffers]
    rows = [
        Row("caps_b", "c", mixer_i["caps_b"], [], mirrored(mixer_q["caps_b"])),
        Row("caps_c", "c", mixer_i["caps_c"], [], mirrored(mixer_q["caps_c"])),
        Row("res", "n", mixer_i["res"], [], mirrored(mixer_q["res"])),
        Row("pmos", "p", mixer_i["pmos"], [], mirrored(mixer_q["pmos"])),
        Row("caps_low", "c", mixer_i["caps_a"],
            [buf_ip["caps"][0], buf_in["caps"][0]] + divider["detect_caps"] + mirrored([buf_qp["caps"][0], buf_qn["caps"][0]]),
            mirrored(mixer_q["caps_a"])),
        Row("rf", "n", mixer_i["rf"], [], mirrored(mixer_q["rf"])),
        Row("quad", "n", mixer_i["quad"], centre("nmos", divider["small"] + replicas, ptap),
            mirrored(mixer_q["quad"])),
        Row("amp", "p", [], amplifier_row(buffers, diodes, divider["pmos"]), []),
        Row("divider", "n", resistors(buf_ip, buf_in), [divider_block()], mirrored(resistors(buf_qp, buf_qn))),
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
        # An LO trunk keeps an empty place either side, so no other trunk runs beside it
        keep = (2 if is_lo_net(net) else 1) * TRUNK_PITCH - 0.01
        occupied.append((x - keep, x + keep, low, high))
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
    # The I buffers' trunks stand either side of the line between the ip and in amplifiers,
    # outputs innermost, then gates, then load gates, so lo_ip and lo_in reach the
    # amplifiers, loads and quad over equal lengths. The Q trunks are their mirror images.
    amp_row = [r for r, row in enumerate(rows) if row.name == "amp"][0]
    amp_x = {net: [x for n, x, y, side in rows[amp_row].pins if n == net] for net in ("lo_ip", "lo_in")}
    split = (max(amp_x["lo_ip"]) + min(amp_x["lo_in"])) / 2
    trunk_target = {"lo_ip": snap(split - LO_TRUNK_OFFSET), "lo_in": snap(split + LO_TRUNK_OFFSET),
                    "buf_ip_gate": snap(split - GATE_TRUNK_OFFSET), "buf_in_gate": snap(split + GATE_TRUNK_OFFSET),
                    "buf_ip_load_gate": snap(split - LOAD_GATE_TRUNK_OFFSET),
                    "buf_in_load_gate": snap(split + LOAD_GATE_TRUNK_OFFSET)}
    for net, other in pairs:
        low, high, centre = trunk_span(net)
        low2, high2, _ = trunk_span(other)
        if net in trunk_target:
            x = trunk_target[net]
            x2 = snap(width - x)
            if not (free(x, low, high) and free(x2, low2, high2)):
                raise RuntimeError("trunk place for %s taken" % net)
            reserve(net, x, low, high)
            reserve(other, x2, low2, high2)
            continue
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
        # Mirror partners take one track together, so the Q side's track order is the I side's
        span_of = {net: (x_low, x_high) for x_low, x_high, net in spans}
        groups, seen = [], set()
        for x_low, x_high, net in sorted(spans):
            if net in seen:
                continue
            group = [net]
            other = partner(net)
            if other != net and other in span_of:
                a, b = sorted((span_of[net], span_of[other]))
                if a[1] + TRACK_GAP <= b[0]:
                    group.append(other)
            seen.update(group)
            groups.append(group)
        # Where lo_ip and lo_in run side by side they take lanes of their own above the rest,
        # each with an empty track on either side, so neither couples to the other or to a mixer net.
        lanes = []
        if "lo_ip" in span_of and "lo_in" in span_of:
            a, b = sorted((span_of["lo_ip"], span_of["lo_in"]))
            if a[1] + TRACK_GAP > b[0]:
                lanes = [group for net in LO_LANES for group in groups if net in group]
                groups = [group for group in groups if group not in lanes]
        used = []   # for each track, the spans on it
        placed = []

        def fits(index, x_low, x_high):
            return all(x_high + TRACK_GAP <= a or b + TRACK_GAP <= x_low for a, b in used[index])
        for group in groups:
            index = 0
            while index < len(used) and not all(fits(index, *span_of[net]) for net in group):
                index += 1
            if index == len(used):
                used.append([])
            for net in group:
                used[index].append(span_of[net])
                placed.append((net, span_of[net][0], span_of[net][1], index))
        for group in lanes:
            used += [[], [span_of[net] for net in group]]
            for net in group:
                placed.append((net, span_of[net][0], span_of[net][1], len(used) - 1))
        if lanes:
            used.append([])
        tracks[channel] = (placed, len(used))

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
    block_labels = {}
    for r, row in enumerate(rows):
        for item, trans in row.placed:
            for net, x, y in getattr(item, "labels", []):
                point = pya.DTrans(0.0, row.base) * trans * pya.DPoint(x, y)
                block_labels[net] = (snap(point.x), snap(point.y))
    for port in ports:
        if port in block_labels:
            xm, yt = block_labels[port]
            box("Metal3.pin", pya.DBox(xm - 0.1, yt - 0.1, xm + 0.1, yt + 0.1))
            top.shapes(LAYER["Metal3.text"]).insert(pya.DText(port, xm, yt))
            top.shapes(LAYER["Metal3.pin"]).insert(pya.DText(port, xm, yt))
            continue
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
