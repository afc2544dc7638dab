# Drawn core

`layout/rx_core.py` draws the cell `rx_core` from the kit's PCells (library SG13_dev) and writes
`build/gds/rx_core.gds`. You build it with `make layout`, and `make layout-png` renders
`doc/rx_core_layout.png` with `layout/render_png.py`. The GDS is a build product and is never committed.

![rx_core](rx_core_layout.png)

## Floorplan

The core is drawn in seven rows, mixer I at the left edge, mixer Q as its mirror image at the right edge,
and the divider and the four LO buffers in the middle, with the I buffers on the left and the Q buffers
mirrored on the right.

| Row, bottom up | Left and right | Middle |
|---|---|---|
| caps_low | RF coupling and AC-ground capacitors | buffer input capacitors |
| rf | RF pairs, P N N P P N N P | master latch NMOS, slave latch NMOS mirrored |
| quad | switch quads in halves, A B C D D C B A | divider preset and bias NMOS, buffer loads, RF replicas |
| pmos | mixer loads and CMFB mirror | latch loads, divider PMOS, buffer PMOS |
| res | CMFB input pair and tail, mixer rsil | divider and buffer rsil |
| caps_b | Miller capacitors | clock coupling capacitors |
| caps_c | sense capacitors | buffer load capacitors, start-up detector capacitor |

Every pin leaves its device on a short Metal2 stub into the channel above or below its row. A channel
holds Metal3 tracks, one for each net where their spans overlap, and vertical Metal4 trunks join a net's
tracks across channels. Metal5 and TopMetal1 carry only the MIM capacitors. Every trunk of the I side has
its partner of the Q side at the mirrored position, LO nets first.

## Matching

| Structure | How it is drawn |
|---|---|
| Latch sense pairs, cross-coupled pairs, PMOS loads | each device in two halves, A B B A |
| Switch quads | each switch in two halves of 12 fingers, A B C D D C B A |
| RF pairs | the four instances of each side interleaved, P N N P P N N P |
| I against Q | mixer Q, the Q buffers and the slave latch are mirror images of mixer I, the I buffers and the master latch, with mirrored trunks |

Not done yet: dummies at the ends of the matched rows (they would need shorted devices in the
schematic), common-centroid mixer loads (15 fingers do not split in two) and CMFB input pairs, and
mirrored track order inside a channel, so partner nets can sit on different tracks of one channel.

## Resistors

Each rsil is drawn as an even number of equal series segments of the PCell, both ends at the bottom.
The schematic values and `b=0` are unchanged, and LVS merges the segments.

| Resistor | Length | Segments |
|---|---|---|
| divider XR1 to XR4 | 72 um | 2 of 36 um |
| buffer XR1 | 143 um | 4 of 35.75 um |
| buffer XR2 | 250 um | 8 of 31.25 um |
| mixer XRREF | 20 um | 2 of 10 um |
| mixer XRRF | 200 um | 8 of 25 um |
| mixer XRSP, XRSN | 115 um | 4 of 28.75 um |

## Changing a size

Each block's drawing function (`latch_items`, `divider_items`, `buffer_items`, `mixer_items`) starts with
its device sizes as named constants beside the schematic's value. Change the constant and the
schematic together, then run `make layout` and `signoff run signoff/rx_core.toml --only drc,lvs,pex`.

## Results

From `signoff run signoff/rx_core.toml` on the extracted layout, all five corners:

| Check or figure | Result |
|---|---|
| DRC, LVS, extraction | pass |
| rx_core.area_um2 | 27004 (178.1 by 152.3 um in the script's outline) |
| rx_core.wiring_fF | 1474 |
| core_divide_by_two at tt, ff_cold, ff_hot | 2.000, met at 4.8 and 4.96 GHz |
| core_divide_by_two at ss_hot, ss_cold | 3.34 to 3.56, missed at 4.8 and 4.96 GHz |

The schematic divides by 2 at ss_hot. The extra wiring capacitance on the latch outputs and clock lines
is the cause, recorded in `doc/design_notes.md`. Extracted wiring on the LO nets (from
`signoff extract signoff/rx_core.toml rx_core`, coupling counted on both nets) is 26.7, 27.5, 27.1 and
28.5 fF on lo_ip, lo_in, lo_qp and lo_qn, and 34.0, 32.6, 27.5 and 26.2 fF on div_ip, div_in, div_qp
and div_qn. The mixer RF drains carry about 60 to 70 fF each, which the chain gain has not yet been run
against.
