# Drawn core

`layout/rx_core.py` draws the cell `rx_core` from the kit's PCells (library SG13_dev) and writes
`build/gds/rx_core.gds`. You build it with `make layout`, and `make layout-png` renders
`doc/rx_core_layout.png` with `layout/render_png.py`. The GDS is a build product and is never committed.

![rx_core](rx_core_layout.png)

## Floorplan

The LO path runs down the middle of the core from the top. The divider block is the top row. Under its four
buffer input capacitors stand the four buffer amplifiers, and under them the row of switch quads, with the
buffer loads in its middle. Mixer I is at the left edge and mixer Q, its mirror image, at the right edge. Below
the quads each mixer is drawn upside down against its current path: the RF pairs and their capacitors first,
then the PMOS loads, the CMFB amplifier and its resistors, and the Miller and sense capacitors at the bottom.
That order only lengthens the IF outputs, which run at 20 MHz into a 0.25 pF load.

| Row, bottom up | Left and right | Middle |
|---|---|---|
| caps_b | Miller capacitors | |
| caps_c | sense capacitors | |
| res | CMFB input pair and tail, mixer rsil | |
| pmos | mixer loads and CMFB mirror | |
| caps_low | RF coupling and AC-ground capacitors | buffer load capacitors, start-up detector and load bias capacitors |
| rf | RF pairs, P N N P P N N P | |
| quad | switch quads in halves, A B C D D C B A | buffer loads, divider bias and start-up NMOS, RF replicas |
| amp | | buffer bias diodes and amplifiers, ip and in at the left of the middle, qn and qp mirrored at the right, the divider's bias and start-up PMOS between them |
| divider | the I buffers' rsil at the left edge, the Q buffers' mirrored at the right | the divider block |

Each buffer amplifier is drawn as one PMOS of twelve 2.5 um fingers. The schematic keeps twelve separate
devices so that each draws its own length mismatch, and Magic extracts each finger as a device of its own, so
the extracted core keeps that. The shared diffusion and the short row keep the buffer outputs and gates short.

## Divider block

`divider_block` draws the two latches, the four clock coupling capacitors, the four bias resistors, the presets,
their dummies and the four buffer input capacitors as one block, wired by hand net by net. Both latches share one
NMOS row, master at the left and slave at the right. The two tail devices of each clocked line sit together at one
end (XM5 of the master with XM6 of the slave on tail_p at the left, their partners on tail_n at the right), and
the sense and cross-coupled pairs sit in the middle, so each latch output reaches the other latch's sense gates
within a few microns. The PMOS loads are flipped above the NMOS row with their drains facing it.

The slave half is the exact mirror image of the master half about the block's middle line, with div_qp in the
place of div_ip and div_qn in the place of div_in. The dummies XM26 to XM29 stand where the presets XM6 to XM9
stand in the master half, and the right-hand resistors and capacitors are mirrored too. Where an I output and
its Q partner never overlap, they share one track, div_ip at the left and div_qp at the right, so they see the
same neighbours. Three places need more than that.

| Where | What is drawn |
|---|---|
| gate_side | the outputs cross the middle to the other latch's gates, so they need four tracks. Every output's gate stub runs down to the lowest of the four, and each output crosses the other three and vss over the same length. |
| drain_side | the two hold sources run from their tails at one end of the row to their pairs at the other. They swap tracks in the middle of the block, the master's on a Metal4 jog and the slave's under it on Metal2. |
| exit risers | the risers that pass the outputs' track ends stand in pairs about the middle line, load_bias opposite en and vss opposite vdd. |

| Level, bottom up | What it holds |
|---|---|
| clock_low | lo_p and lo_n on Metal3 under the tail capacitors |
| caps_low | tail resistors XR1 and XR2, tail capacitors XC1 and XC2, the four buffer input capacitors |
| caps_side, gate_side | tracks of the tails, the latch outputs, ib_div and the preset gate |
| NMOS row | tail devices at the ends, hold and sense pairs in halves, presets XM6 and XM7, dummies XM26 and XM27 |
| drain_side, load_side | tracks of the outputs, the sense and hold sources, vss and vdd |
| PMOS row | latch loads in halves, presets XM8 and XM9 and dummies XM28 and XM29, flipped |
| load_gates, load_caps | tracks of load_p, load_n, load_bias and en |
| caps_high | load resistors XR3 and XR4 and load capacitors XC3 and XC4 |
| clock_high | lo_p and lo_n on Metal3 over the load capacitors |

Each level lists its nets in track order in the script, a pair in one entry sharing a track, and an empty track
or a supply track separates two outputs of opposite phase. A net on several levels is joined by a Metal4 riser at an x given beside it. load_p and load_n never share
a level with each other's capacitor, and only meet end to end on the tracks they share in load_gates and load_caps.
The nets that leave the block (ib_div, div_preset, div_load_bias, en, vdd, vss and the four buffer gates) drop
on Metal4 risers in the middle of the block to Metal2 pads on its bottom edge. The ports div_ip, div_in, div_qp,
div_qn, lo_p and lo_n are labelled inside the block.

## Nets in the channel scheme

Every net outside the divider block is wired by the channel scheme: every pin leaves its device on a short
Metal2 stub into the channel above or below its row, a channel holds Metal3 tracks, one for each net where
their spans overlap, and vertical Metal4 trunks join a net's tracks across channels. Metal5 and TopMetal1 carry
only the MIM capacitors. Every trunk of the I side has its partner of the Q side at the mirrored position.

The LO nets are placed by hand within the scheme.

| Rule | Why |
|---|---|
| A net and its mirror partner take one track of a channel together, the I net at the left. | The Q side's track order is then the I side's, so lo_qp has lo_ip's neighbours. |
| The trunks of lo_ip and lo_in stand 0.9 um either side of the line between the ip and in amplifiers, the buffer gate trunks 2.7 um and the buffer load gate trunks 4.5 um either side. | lo_ip and lo_in then run equal lengths to their amplifiers, loads and quad, and each buffer's three nets mirror its partner's. |
| Every LO and buffer gate trunk keeps an empty place on either side. | buf_in_gate had run 100 um beside buf_in_load_gate, 20 fF that buf_ip_gate did not carry. |
| Where lo_ip and lo_in run side by side, they take two lanes of their own above the channel's other tracks, lo_in below lo_ip, with an empty track below, between and above. | Side by side on the packed tracks they carried 8 fF to each other and lo_ip 5 fF more of mixer nets. |
| The ip and in load resistors sit back to back. | Their output ends meet, so both lo nets end at the same place. |

## Matching

| Structure | How it is drawn |
|---|---|
| Latch sense pairs, cross-coupled pairs, PMOS loads | each device in two halves, A B B A |
| Switch quads | each switch in two halves of 12 fingers, A B C D D C B A |
| RF pairs | the four instances of each side interleaved, P N N P P N N P |
| Buffer amplifiers | each buffer's twelve 2.5 um devices as the twelve fingers of one device, the in amplifier the mirror image of the ip one, the Q amplifiers the mirror image of the I ones |
| I against Q | mixer Q, the Q buffers and the slave latch are mirror images of mixer I, the I buffers and the master latch, with mirrored trunks, risers and track order |
| Latch outputs | presets on the master outputs, matching dummies on the slave outputs in the mirrored places |

Not done yet: dummies at the ends of the matched rows (they would need shorted devices in the
schematic), and common-centroid mixer loads and CMFB input pairs. The loads' six fingers would split into
halves of three, while each CMFB input is one 24 um finger and would need two instances of 12 um.

## Resistors

Each rsil is drawn as an even number of equal series segments of the PCell, both ends at the bottom.
The schematic values and `b=0` are unchanged, and LVS merges the segments.

| Resistor | Length | Segments |
|---|---|---|
| divider XR1 to XR4 | 72 um | 6 of 12 um |
| buffer XR1 | 143 um | 4 of 35.75 um |
| buffer XR2 | 250 um | 8 of 31.25 um |
| mixer XRREF | 20 um | 2 of 10 um |
| mixer XRRF | 200 um | 8 of 25 um |
| mixer XRSP, XRSN | 115 um | 4 of 28.75 um |

## Changing a size

Each block's drawing function (`divider_block`, `divider_items`, `buffer_items`, `mixer_items`) starts with
its device sizes as named constants beside the schematic's value. Change the constant and the
schematic together, then run `make layout` and `signoff run signoff/rx_core.toml --only drc,lvs,pex`.

## Results

The figures below are from `signoff run signoff/rx_core.toml` in the clean-clone CI run of commit 6f7fae4, on
the extracted layout with the 14/0.26 um divider loads in four fingers, all five corners at 4.8 and 4.96 GHz.
The per-net figures after it were read before those loads were drawn, with the 7/0.13 um loads, and were not
read again.

| Check or figure | Result |
|---|---|
| DRC, LVS, extraction, spec, planted layout fault | pass |
| rx_core.area_um2 | 39349 (165.7 by 238.9 um in the script's outline) |
| rx_core.wiring_fF | 1663 |
| core_divide_by_two at tt, ss_hot, ss_cold, ff_cold, ff_hot | worst 1.99993, met at every corner and both frequencies |

The core is larger than the architecture's budget of 200 by 150 um (30000 um2). The mixer rows keep an empty
middle, and the divider block is a row of its own on top. Packing those rows was not tried.

Extracted wiring on the LO nets, from `signoff extract signoff/rx_core.toml rx_core` with coupling counted on
both nets:

| Net | Wiring (fF) | to vdd | to vss | Net | Wiring (fF) | to vdd | to vss |
|---|---|---|---|---|---|---|---|
| div_ip | 25.7 | 4.1 | 7.9 | div_qp | 25.2 | 4.3 | 7.9 |
| div_in | 28.8 | 4.4 | 9.9 | div_qn | 29.1 | 4.4 | 10.2 |
| buf_ip_gate | 23.2 | 3.5 | 9.3 | buf_qp_gate | 23.0 | 3.5 | 9.3 |
| buf_in_gate | 25.1 | 3.6 | 11.3 | buf_qn_gate | 24.9 | 3.6 | 11.2 |
| lo_ip | 34.7 | 10.7 | 13.2 | lo_qp | 34.5 | 10.6 | 13.0 |
| lo_in | 34.3 | 10.6 | 12.5 | lo_qn | 34.1 | 10.6 | 12.5 |

Each I net is within 0.5 fF of its Q partner. div_ip carries 4.3 fF to div_in and div_qp 4.1 fF to div_qn, and
all couplings between an I net and a Q net add up to 2.9 fF, all of it in the divider block where the outputs
cross to the other latch. lo_ip and lo_in carry 4.6 fF to each other and none to a Q net. The hold sources carry
17.3 fF each, the tail lines 14.1 fF each and the load lines 11.1 and 11.0 fF.

div_in and div_qn still carry about 3 fF more than div_ip and div_qp. They sit between vss and the hold sources
in drain_side, where div_ip and div_qp sit between vss and the sense sources. This is the same on both sides and
does not show as an I/Q error.

The whole chain on the extracted core, from
`signoff sim signoff/whippet_rx.toml chain --corner CORNER --samples 0 --out build/work/NAME -j 1`:

| Corner | Layout | Phase error (deg) | Conversion gain (dB) |
|---|---|---|---|
| tt | interleaved amplifiers | -6.0 | 22.6 |
| tt | grouped amplifiers, one row | -1.45 | 22.67 |
| tt | grouped amplifiers, two rows of six under each mixer's quad | -2.16 | 22.65 |
| ss_hot | grouped amplifiers, one row | -0.65 | 20.08 |
| ff_cold | grouped amplifiers, one row | -2.01 | 20.13 |
| tt | slave dummies drawn, divider halves mirrored | -0.94 | 22.67 |
| tt | and partner nets on one track | -0.51 | 22.67 |
| tt | and the lo lanes, trunks and gate trunks | -0.53 | 22.70 |
| tt | and the output stubs to one floor | -0.39 | 22.70 |
| tt | and the hold sources swapped in the middle | -0.42 | 22.70 |
| tt | and the tails and loads on shared tracks, as drawn | -0.43 | 22.70 |
| ss_hot | as drawn | -0.34 | 20.33 |
| ff_cold | as drawn | -0.50 | 20.17 |
| tt, schematic, with the dummies | | 0.00 | 23.88 |

The one-row grouping is the one drawn. The two-row variant put each buffer's outputs farther from its load
device in the middle of the quad row and its gate trunk beside its output trunk.

### LO phases

The phases at the rx_core ports come from a copy of the tt chain run's folder (run.sp, cells.spice and the
`.spiceinit`), with v(xdut.lo_ip) to v(xdut.lo_qn) and v(xdut.div_ip) to v(xdut.div_qn) saved and written, the
transient cut to 20 ns and a DFT at 2.44 GHz over 29 periods from 8 ns. On the layout as drawn, the latch
outputs give I leading Q by 89.70 degrees and the buffer outputs by 89.63 degrees, against a chain figure of
-0.43. The divider therefore gives about 0.3 degree of the remaining error, the buffers 0.07 and the mixers the
rest. div_ip and div_qp now match within 0.5 fF, so the rest of
the divider's share is in the drawing of the clock path and the latch devices, not in the output wiring.

### Still open

The chain's phase error with no mismatch is -0.43 degrees at tt, -0.34 at ss_hot and -0.50 at ff_cold, on the edge
of the half degree the drawn LO path may add, and the conversion gain is 1.2 dB lower than the schematic's.
ss_cold and ff_hot have not been run for the chain. lo_p and lo_n still cross on two tracks of clock_high, 20.0 and 19.9 fF. The
divider's 0.3 degree has not been traced to a device or a net.
