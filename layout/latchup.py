# Latch-up tie distance
#
# Run as
#   klayout -zz -rd gds=build/gds/rx_core.gds -r layout/latchup.py
# Checks the kit's rule LU.b on every part of a drawing: each point of N+ Activ outside
# NWell must lie within 20 um of a substrate tie (P+ Activ outside NWell). The kit's deck
# flags only N+ Activ shapes that no grown tie touches, so a long finger with a tie at one
# end passes there. Prints the farthest distance and each part out of reach, and exits 1
# when there is one, or 2 when the drawing can't be read.

import math
import os
import sys
import pya

LIMIT = 20.0        # LU.b, um
SIDES = 64          # of the polygon that stands in for a circle, drawn inside it
STEP = 0.05         # resolution of the farthest distance, um


def fail(message):
    print("latchup: " + message)
    sys.exit(2)


# Drawing
path = globals().get("gds", "build/gds/rx_core.gds")
if not os.path.isfile(path):
    fail("no drawing at %s" % path)
layout = pya.Layout()
layout.read(path)
tops = layout.top_cells()
if len(tops) != 1:
    fail("%s has %d top cells, not one" % (path, len(tops)))
top = tops[0]
dbu = layout.dbu
print("latchup: reading %s, cell %s" % (path, top.name))


def region(number, datatype=0):
    return pya.Region(top.begin_shapes_rec(layout.layer(number, datatype))).merged()


# Layers, as the kit's deck derives them
activ, psd, nsd_block = region(1), region(14), region(7, 21)
nwell, pwell_block = region(31), region(46, 21)
pwell = pya.Region(top.bbox()) - pwell_block - nwell
n_activ = (activ - psd - nsd_block) & pwell
ties = (activ & psd) & pwell
print("latchup: %d N+ Activ shapes and %d substrate ties outside NWell" % (n_activ.count(), ties.count()))
if n_activ.is_empty():
    fail("no N+ Activ outside NWell, so the layer map or the drawing is wrong")
if ties.is_empty():
    fail("no substrate tie at all")


def out_of_reach(radius):
    """The parts of N+ Activ farther than radius from every tie."""
    points = []
    for k in range(SIDES):
        angle = 2 * math.pi * k / SIDES
        points.append(pya.Point(round(radius / dbu * math.cos(angle)), round(radius / dbu * math.sin(angle))))
    disc = pya.Polygon(points)
    reach = pya.Region()
    for tie in ties.each():
        reach.insert(tie.minkowski_sum(disc, False))
    return n_activ - reach.merged()


# Parts out of reach at the limit
far = out_of_reach(LIMIT)

# Farthest distance, by halving
low, high = 0.0, LIMIT
if not far.is_empty():
    low, high = LIMIT, 2 * LIMIT
    while not out_of_reach(high).is_empty():
        low, high = high, 2 * high
while high - low > STEP:
    middle = (low + high) / 2
    if out_of_reach(middle).is_empty():
        high = middle
    else:
        low = middle
print("latchup: farthest N+ Activ lies %.2f um from a substrate tie, limit %.1f um" % (high, LIMIT))

if far.is_empty():
    print("latchup: PASS LU.b, every part of N+ Activ outside NWell within %.1f um of a tie" % LIMIT)
    sys.exit(0)
for polygon in far.each():
    box = polygon.bbox().to_dtype(dbu)
    print("latchup: out of reach at (%.2f, %.2f), %.2f x %.2f um" % (
        box.center().x, box.center().y, box.width(), box.height()))
print("latchup: FAIL LU.b, %d parts of N+ Activ outside NWell lie over %.1f um from a tie" % (far.count(), LIMIT))
sys.exit(1)
