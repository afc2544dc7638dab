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
within a few microns. The PMOS loads are flipped above the NMOS row with their drains facing it, 0.85 um further
from the middle than the NMOS halves, so that no PMOS drain of one output stands over an NMOS drain of the other.

The slave half is the exact mirror image of the master half about the block's middle line, with div_qp in the
place of div_ip and div_qn in the place of div_in. The dummies XM26 to XM29 stand where the presets XM6 to XM9
stand in the master half, and the right-hand resistors and capacitors are mirrored too. Where an I output and
its Q partner never overlap, they share one track, div_ip at the left and div_qp at the right, so they see the
same neighbours.

### The divider's own symmetry

The mirror is not the divider's own symmetry. A quarter LO period later the master is the slave with its clock
inverted, so div_ip becomes div_qp, div_qp becomes div_in, div_in becomes div_qn and div_qn becomes div_ip, and
wiring that breaks this symmetry adds an I/Q phase error. Copies of the extracted chain run at tt, with the
divider's wiring capacitors averaged over the symmetry and then 1 fF added in one place, show what counts.

| 1 fF added | Change of the I/Q phase error at tt (deg) |
|---|---|
| from div_ip or div_in to vss | -0.13 |
| from div_qp or div_qn to vss | +0.13 |
| between div_ip and div_in | -0.42 |
| between div_ip and div_qp | -0.26 |
| between div_qp and div_in | +0.26 |

So three sums must match. The I outputs must carry as much wiring to other nets as the Q outputs, div_ip and
div_in as much coupling to each other as div_qp and div_qn, and each I output as much coupling to the Q output of
its own polarity as to the Q output of the other. A difference between the P and N outputs of one latch costs
nothing to first order. The block keeps the three sums equal in these places.

| Where | What is drawn |
|---|---|
| caps_side | all four outputs on one track, each from its riser to its buffer capacitor over the same length. The two risers of a side stand 1.54 um either side of the middle of its two buffer capacitors. |
| gate_side | the outputs cross the middle to the other latch's gates on four full-width tracks, div_ip, div_in, div_qp and div_qn from the bottom. Each is one track from a vss track on one side and from the opposite output of its own latch on the other, and two vss tracks lie between div_in and div_qp. Every output's gate stub runs down to the lowest output track, so each output crosses the other three over the same length. |
| drains | the NMOS and PMOS drains meet in one channel. div_ip and div_qp share a track one track above vss, div_in and div_qn one track below vdd, with an empty track between. The hold sources run below them and swap tracks in the middle of the block, the master's on a Metal4 jog and the slave's under it on Metal2. |
| buffer capacitors | the tail resistors stand between the tail capacitors and the buffer capacitors, and the buffer capacitors stand 1.2 um further from the middle than the rest of the row would put them. div_ip's and div_qp's capacitors face each other across the middle, and the wider gap took 0.2 fF off the coupling between them. |
| clock_high | lo_p and lo_n swap tracks in the middle of the block, so lo_p's track over the load capacitors is the mirror image of lo_n's. |
| exit risers | the risers that leave the block stand in pairs about the middle line, load_bias opposite en and vss opposite vdd. en's track in load_gates runs as far right as left, so load_p's stubs cross it as load_n's do. |

| Level, bottom up | What it holds |
|---|---|
| clock_low | lo_p and lo_n on one Metal3 track under the tail capacitors |
| caps_low | tail capacitors XC1 and XC2, tail resistors XR1 and XR2, the four buffer input capacitors |
| caps_side, gate_side | tracks of the tails, the latch outputs, ib_div, the preset gate and vss |
| NMOS row | tail devices at the ends, hold and sense pairs in halves, presets XM6 and XM7, dummies XM26 and XM27 |
| drains | tracks of the outputs, the sense and hold sources, vss and vdd |
| PMOS row | latch loads in halves, presets XM8 and XM9 and dummies XM28 and XM29, flipped |
| load_gates, load_caps | tracks of load_p, load_n, load_bias and en |
| caps_high | load resistors XR3 and XR4 and load capacitors XC3 and XC4 |
| clock_high | lo_p and lo_n on Metal3 over the load capacitors |

Each level lists its nets in track order in the script. A pair in one entry shares a track, an empty entry keeps
two nets apart, and a shield entry is a vss track with no pins. A net on several levels is joined by a Metal4 riser at an x given beside it. load_p and load_n never share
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

## Substrate ties

Each NMOS row has substrate ties (ptap1) at its ends, and the mixer rows have one between their halves too.
The kit's latch-up rule LU.b asks that every part of N+ Activ outside NWell lie within 20 um of a substrate
tie. The kit's deck, which signoff's DRC runs, flags only an N+ Activ shape that no grown tie touches,
so a long finger with a tie beside one end passes there. `make latchup` runs `layout/latchup.py`, which reads
the rule for each part and prints the farthest distance, and `make test` runs it before the sign-off.

Each CMFB input device is one 24 um finger, so the two ties beside each CMFB amplifier are drawn 24 um tall.
With 0.78 um ties the fingers' far ends lay 23.8 um from a tie. On the drawing as it stands the farthest N+
Activ lies 16.56 um from a tie, in the divider block's NMOS row (`make latchup`).

## Changing a size

Each block's drawing function (`divider_block`, `divider_items`, `buffer_items`, `mixer_items`) starts with
its device sizes as named constants beside the schematic's value. Change the constant and the
schematic together, then run `make layout` and `signoff run signoff/rx_core.toml --only drc,lvs,pex`.

## Results

The figures below are from `signoff run signoff/rx_core.toml` and the extracted netlist
`build/signoff/rx_core/netlists/rx_core.spice` of the clean-clone CI run of commit 63f680e, on the redrawn LO
path with the 22/0.4 um sense tails, all five corners at 4.8 and 4.96 GHz.

| Check or figure | Result |
|---|---|
| DRC, LVS, extraction, spec, planted layout fault | pass |
| rx_core.area_um2 | 39735 (165.7 by 241.2 um in the script's outline) |
| rx_core.wiring_fF | 1539 |
| Extracted MOS devices | 511 |
| core_divide_by_two at tt, ss_hot, ss_cold, ff_cold, ff_hot | 1.99997 to 2.00002, met at every corner and both frequencies |

The core is larger than the architecture's budget of 200 by 150 um (30000 um2). The mixer rows keep an empty
middle. Packing those rows was not tried.

Extracted wiring on the LO nets, with coupling counted on both nets:

| Net | Wiring (fF) | to vdd | to vss | Net | Wiring (fF) | to vdd | to vss |
|---|---|---|---|---|---|---|---|
| div_ip | 25.0 | 4.7 | 7.9 | div_qp | 24.5 | 4.8 | 7.9 |
| div_in | 27.8 | 4.8 | 9.6 | div_qn | 28.2 | 4.8 | 9.9 |
| buf_ip_gate | 16.3 | 1.8 | 5.4 | buf_qp_gate | 16.4 | 1.8 | 5.4 |
| buf_in_gate | 14.0 | 1.8 | 4.1 | buf_qn_gate | 14.0 | 1.8 | 4.1 |
| buf_ip_load_gate | 17.2 | | 7.3 | buf_qp_load_gate | 17.0 | | 7.3 |
| buf_in_load_gate | 16.4 | | 6.7 | buf_qn_load_gate | 16.3 | | 6.6 |
| lo_ip | 29.2 | 5.9 | 12.1 | lo_qp | 29.0 | 5.9 | 12.1 |
| lo_in | 29.5 | 5.9 | 11.9 | lo_qn | 29.4 | 5.9 | 11.8 |
| lo_p | 19.0 | 0.0 | 12.4 | lo_n | 18.9 | 0.0 | 12.5 |

Against the first floorplan, each buffer gate lost 7 to 11 fF and each lo net about 5 fF, and the whole core
about 125 fF. Each I net is within 0.5 fF of its Q partner. div_ip carries 3.7 fF to div_in and div_qp 3.5 fF to
div_qn, and all couplings between an I net and a Q net add up to 2.6 fF, all of it between the latch outputs in
the divider block. lo_ip and lo_in carry 4.8 fF to each other and lo_qp and lo_qn 4.8 fF. The hold sources carry
17.9 fF each, the sense sources 10.2 fF, the tail lines 14.4 and 14.3 fF and the load lines 12.8 and 12.7 fF.

The whole chain on the extracted core in the same CI run, with no mismatch:

| Corner | Phase error (deg) | Conversion gain (dB) |
|---|---|---|
| tt | -0.38 | 23.55 |
| ss_hot | -0.29 | 22.38 |
| ss_cold | -0.28 | 22.38 |
| ff_cold | -0.43 | 20.98 |
| ff_hot | -0.40 | 22.63 |

The steps that brought the first floorplan's phase error from -6.0 to -0.43 degrees at tt are in
`doc/design_notes.md`, section Drawn core, and those of the redraw in its section Swing of the drawn divider.

### Divider block drawn for its own symmetry

The divider block of the section above replaced one drawn as the mirror image alone, the block of commit
6eeeb18, which the Before columns show. The rest of the core is unchanged, except that the buffer gates start
1.2 um further out with their capacitors. The figures are from `make extraction` (build/merged/rx_core.spice),
`signoff run signoff/rx_core.toml -j 2` and `signoff sim signoff/whippet_rx.toml BENCH --corner CORNERS
--samples 0` with the options given.

| Check or figure | Result |
|---|---|
| DRC, LVS, extraction, spec, planted layout fault | pass |
| rx_core.area_um2 | 40199 (165.7 by 244.0 um in the script's outline) |
| rx_core.wiring_fF | 1542 |
| core_divide_by_two at the five corners, 4.8 and 4.96 GHz | 1.99999 to 2.00003 |
| divider swing at ss_hot, 4.8 and 4.96 GHz (`divider --at f_lo=4.8e9,4.88e9,4.96e9 --at lo_amp=0.2`) | 0.444 and 0.417 V |
| divider ratio and I lead at the five corners, 4.8, 4.88 and 4.96 GHz (same runs) | 2.0000 at every point, 89.89 to 90.08 degrees |

Wiring of the latch outputs, with coupling counted on both nets:

| Net | Before (fF) | to the opposite output | After (fF) | to the opposite output |
|---|---|---|---|---|
| div_ip | 24.98 | 3.66 | 24.76 | 4.97 |
| div_in | 27.83 | 3.66 | 24.59 | 4.97 |
| div_qp | 24.46 | 3.50 | 24.45 | 4.99 |
| div_qn | 28.21 | 3.50 | 24.93 | 4.99 |

| Sum that must match | Before (fF) | After (fF) |
|---|---|---|
| I outputs' wiring to other nets less the Q outputs' | -0.16 | +0.03 |
| div_ip to div_in less div_qp to div_qn | +0.15 | -0.02 |
| I to Q coupling of one polarity less that of opposite polarity | +0.62 | +0.02 |

The whole chain with no mismatch (`chain --corner tt,ff_cold --at gain_low=0`, extracted and with `--schematic`):

| Corner | Before (deg) | After (deg) | Schematic (deg) | Conversion gain after (dB) |
|---|---|---|---|---|
| tt | -0.380 | -0.156 | -0.047 | 23.05 |
| ff_cold | -0.437 | -0.174 | -0.066 | 20.44 |

### Still open

With the block above the chain's phase error with no mismatch is 0.11 degree from the schematic's at tt and
ff_cold. The other three corners, the start-up bench and the mismatch draws have not been rerun on it. A copy
of the tt run with the divider's wiring capacitors averaged over its own symmetry gives -0.131 degree, so about
0.025 degree of the rest is still the block's. It lies in nets other than the outputs and is not traced to one
of them.
The mixer rows' empty middle is unused area.
