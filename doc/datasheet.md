# whippet-rx datasheet

whippet-rx is a 2.4 GHz zero-IF quadrature downconverter IP for an IEEE 802.15.4 receiver in IHP SG13G2, built
from its sg13_lv MOS devices, rsil resistors and cap_cmim capacitors. You feed it the antenna signal at `rf_in`
and a differential LO at twice the channel frequency, and it gives you I and Q outputs at zero IF. A single-ended cascode LNA with inductive degeneration drives one RF gate of each
of two double-balanced Gilbert mixers. A dynamic-load divide-by-two turns the 4.8 to 4.96 GHz LO into four
phases, and four PMOS common-source buffers with diode-connected NMOS loads carry them to the mixer switches.
Each mixer holds its output common mode at vdd/2 with its own CMFB amplifier. A mirror bias network, fed from
a 20 uA reference current and gated by `en`, biases every block.

```
             Lg      +-------+  lna_out  +---------+  if_ip/if_in
 rf_in o--||--UUU--->|  lna  |--+------->| mixer I |------------->  I
   (DC block)        | Ls,Ld |  |        +----^----+
                     +-------+  |             | lo_ip/lo_in (2.44 GHz)
                                |        +----+-----+      +-----------+
                                |        | lo_buffer| x4   |  divider  |<--o lo_p
                                |        +----+-----+<-----| two dyn.  |<--o lo_n
                                |             | lo_qp/lo_qn | latches   |  (4.88 GHz,
                                |        +----v----+       +-----------+   50 ohm)
                                +------->| mixer Q |------------->  Q
                                         +---------+  if_qp/if_qn
   iref o--> [ bias ] --> every block          en o--> [ bias ]
   |<---------- schematic -------->|<------- core rx_core ----------->|
```

The core cell `rx_core` (divider, LO buffers and both mixers) is drawn, and its figures below come from its
C-only extraction. The LNA, its three coils and the bias network are simulated on schematic. The coils are
lumped models with a Q of 10 and sit outside the drawn core.

## Ports

| Port | Direction | Level | Description |
|---|---|---|---|
| `rf_in` | in | -50 dBm available (2 mV peak behind 50 ohm) in the gain runs, up to the input 1 dB compression point | Antenna side, from a 50 ohm source. AC-coupled inside. |
| `lo_p`, `lo_n` | in | 200 mV peak on each side (400 mV differential) behind 50 ohm, 4.8 to 4.96 GHz | Differential LO at twice the channel frequency. AC-coupled inside. |
| `if_ip`, `if_in`, `if_qp`, `if_qn` | out | Common mode vdd/2, held by each mixer's CMFB | Zero-IF outputs. Each pair is loaded by the next IF stage, 0.25 pF to vss on each side and 20 kohm between them. |
| `iref` | in | 20 uA sunk into the IP | Reference current for every mirror. |
| `en` | in | High at vdd, low at vss | High enables. Low turns every mirror off and presets the divider. |
| `gain_low` | in | High at vdd, low at vss | High selects the low-gain mode, low the high gain. `en` low overrides it. |
| `vdd`, `vss` | supply | 1.08 to 1.32 V | Supply and ground. |

The upper end of the RF input range is the input 1 dB compression point, which comes from the model (see
Electrical characteristics). The specification asks for at least -25 dBm there in high gain. For larger inputs
you select the low-gain mode, which compresses at -7.4 dBm at worst (see Low-gain mode).

## Operating conditions

| Condition | Min | Typical | Max | Unit |
|---|---|---|---|---|
| Supply voltage | 1.08 | 1.2 | 1.32 | V |
| Temperature | -20 | 27 | 85 | C |
| LO frequency at `lo_p`, `lo_n` | 4.8 | 4.88 | 4.96 | GHz |
| LO amplitude, each side behind 50 ohm | | 200 | | mV peak |
| Reference current at `iref` | | 20 | | uA |
| RF channel | 2.40 | | 2.48 | GHz |

You select the gain with `gain_low` at any time while `en` is high. It is a static control, not a signal path.

The five corners cover this range. They are tt, ss_hot (ss, 1.08 V, 85 C, wcs passives), ss_cold (ss, 1.08 V,
-20 C, wcs), ff_cold (ff, 1.32 V, -20 C, bcs) and ff_hot (ff, 1.32 V, 85 C, bcs).

The divider divides with less than the specified LO drive, but not everywhere. The sensitivity curve under
Plots gives the least drive that divides on the extracted core. At half the drive (100 mV on each side) it misses
at ff_hot and 4.96 GHz, so you should give it the full 200 mV.

### Enable and start-up

Raise `en` only once the supply and the reference current are up. While `en` is low every mirror is off and one
divider latch is preset, so the divider always starts from a known state and gives I leading Q.

The divider settles to I leading Q within tens of ns of `en` at the five corners, as the start-up rows below
give. Over the 14 crossings of the supply, temperature and process ranges in `doc/records/crossings.txt`, every
power-up and re-enable settles within 23 ns of `en`, against the specification's 100 ns. The LNA takes
longer, because its 20 uA bias replica charges the LNA's gate network alone. In the recorded run
`make lna-enable` (`doc/records/lna_enable.txt`, LNA and bias network on schematic) the LNA's gain comes within
0.1 dB of its final value 1.02 us after `en` rises at tt, and 0.75 to 1.27 us over the five corners, the slowest
at ss_hot. Allow 1.3 us from `en` until the conversion gain has settled.

`gain_low` may be high or low when `en` rises, and `en` low forces the high-gain state of the switches while
every mirror is off. A change of `gain_low` while enabled settles the LNA's gain within 1 dB in 20 to 40 ns
towards low gain and 540 to 860 ns back to high gain, where the LNA re-biases as after `en` (`gain_mode`
row, LNA and bias network on schematic).

## Electrical characteristics

Each figure is the least (Min), typical (tt) and greatest (Max) over the five corners and, for the I/Q rows,
over the fixed-seed mismatch draws at each corner. The Source column says whether the figure comes from the
extracted core, the schematic or the model. The limits are the specification's, except the latch swing, half-drive and low-gain rows,
which are the project's own.

<!-- BEGIN characteristics, generated by doc/datasheet_tables.py -->
The tables below were generated by `doc/datasheet_tables.py` from the run of `.ci/run` on a clean clone of commit 8303bfc (`signoff run signoff/whippet_rx.toml` and `signoff run signoff/rx_core.toml`). Run the generator again rather than editing them. In a row marked extracted core, the LNA and the bias network are on schematic.

### Receive chain

| Parameter | Limit | Min | Typical (tt) | Max | Unit | Source | Bench |
|---|---|---|---|---|---|---|---|
| Quadrature IF, Q leading I, tt | 60 to 120 | 89.84 (tt) | 89.84 | 89.84 (tt) | deg | extracted core | `chain` |
| Quadrature IF, Q leading I | 60 to 120 | 89.83 (ff_cold) | 89.84 | 89.90 (ss_cold) | deg | extracted core | `chain` |
| Conversion gain, rf_in to differential I output, RF 2.46 GHz, LO 2.44 GHz | at least 18 | 20.44 (ff_cold) | 23.05 | 23.05 (tt) | dB | extracted core | `chain` |
| I/Q phase error with mismatch, untrimmed | -3 to 3 | -1.13 (ss_cold, draw 2) | -1.04 to 1.34 | 1.76 (ff_cold, draw 1) | deg | extracted core | `chain` |
| I/Q gain imbalance with mismatch, untrimmed | -0.5 to 0.5 | -0.16 (ff_hot, draw 1) | -0.12 to 0.10 | 0.14 (ss_hot, draw 3) | dB | extracted core | `chain` |
| Supply current, reference current included, tt | at most 16 | 11.58 (tt) | 11.58 | 11.58 (tt) | mA | extracted core | `chain` |
| I/Q phase error, mean - 3 sigma and mean + 3 sigma over 32 draws (project row) | -3 to 3 | -3.26 (ff_cold, 32 draws) | not run at tt | 3.99 (ff_cold, 32 draws) | deg | extracted core | `chain` |
| I/Q gain imbalance, mean - 3 sigma and mean + 3 sigma over 32 draws (project row) | -0.5 to 0.5 | -0.41 (ff_cold, 32 draws) | not run at tt | 0.35 (ff_cold, 32 draws) | dB | extracted core | `chain` |

### LNA

| Parameter | Limit | Min | Typical (tt) | Max | Unit | Source | Bench |
|---|---|---|---|---|---|---|---|
| S11, worst from 2.40 to 2.48 GHz, mixers as load | at most -10 | -23.7 (tt) | -23.7 | -15.6 (ff_hot) | dB | schematic LNA, extracted core as load | `lna_ac` |
| LNA noise figure at 2.44 GHz, 290 K source | at most 4.5 | 1.91 (ff_cold) | 2.26 | 2.89 (ss_hot) | dB | schematic LNA, extracted core as load | `lna_ac` |
| Stability factor K, least from 0.1 to 10 GHz | above 1 | 36.6 (ff_hot) | 44.8 | 55.3 (ff_cold) |  | schematic LNA, extracted core as load | `lna_ac` |

### LO divider

| Parameter | Limit | Min | Typical (tt) | Max | Unit | Source | Bench |
|---|---|---|---|---|---|---|---|
| Divide ratio, 4.8 to 4.96 GHz, 200 mV on each side | 1.99 to 2.01 | 2.0000 (ff_cold, 4.96 GHz) | 2.0000 | 2.0000 (ss_cold, 4.96 GHz) |  | extracted core | `divider` |
| LO I leading Q, 4.8 to 4.96 GHz | 60 to 120 | 89.89 (ff_hot, 4.88 GHz) | 89.98 to 90.01 | 90.08 (ss_cold, 4.88 GHz) | deg | extracted core | `divider` |
| Divide ratio of rx_core alone, 4.8 and 4.96 GHz | 1.99 to 2.01 | 2.0000 (ff_cold, 4.96 GHz) | 2.0000 | 2.0000 (ss_hot, 4.80 GHz) |  | extracted core alone | `core` |
| Divide ratio at half drive, from a forced latch state (project row) | 1.99 to 2.01 | 2.0000 (ss_hot, 4.96 GHz, 0.1 V) | 2.0001 | 2.0002 (ff_hot, 4.96 GHz, 0.1 V) |  | extracted core | `divider` |
| Latch swing, smaller of I and Q differential peaks, 4.8 and 4.96 GHz (project row) | at least 0.38 | 0.417 (ss_hot, 4.96 GHz) | 0.729 to 0.750 | 0.921 (ff_cold, 4.80 GHz) | V | extracted core | `divider` |
| Division 3.6 to 6.0 GHz, from a forced latch state (stretch) | 1.99 to 2.01 | 1.9998 (ss_hot, 6.00 GHz) | 2.0000 | 2.0000 (ff_cold, 6.00 GHz) |  | extracted core | `divider` |

### Start-up and common mode

| Parameter | Limit | Min | Typical (tt) | Max | Unit | Source | Bench |
|---|---|---|---|---|---|---|---|
| Output common-mode step overshoot | at most 10 | 0.33 (ff_cold) | 0.37 | 0.62 (ss_hot) | % | extracted core | `cmfb_step` |
| Divider settling after power-up, a forced state or a re-enable, worst state | at most 100 | 0.3 (ff_cold, state 1) | 0.3 to 21.4 | 30.8 (ss_hot, state 0) | ns | extracted core | `startup` |
| Output common-mode error at the end of start-up | at most 50 | 0.70 (ff_hot, state 6) | 0.98 to 1.56 | 4.62 (ss_hot, state 0) | mV | extracted core | `startup` |

### Low-gain mode

| Parameter | Limit | Min | Typical (tt) | Max | Unit | Source | Bench |
|---|---|---|---|---|---|---|---|
| Conversion gain with gain_low high, rf_in to differential I output | 0 to 8 | 4.25 (ff_cold, low gain) | 5.63 | 5.63 (tt, low gain) | dB | extracted core | `chain` |
| Quadrature IF with gain_low high, Q leading I | 60 to 120 | 89.94 (ss_cold, low gain) | 89.99 | 90.06 (ff_hot, low gain) | deg | extracted core | `chain` |
| S11 with gain_low high, worst from 2.40 to 2.48 GHz, mixers as load | at most -10 | -22.2 (ff_cold, low gain) | -15.2 | -11.7 (ss_hot, low gain) | dB | schematic LNA, extracted core as load | `lna_ac` |
| LNA gain within 1 dB after a change of gain_low, the slower change | at most 2000 | 540 (ff_cold) | 690 | 860 (ss_hot) | ns | schematic LNA and bias | `gain_mode` |
| Low-gain conversion gain drop from -50 to -10 dBm available, tt | -1 to 1 | 0.43 (tt) | 0.43 | 0.43 (tt) | dB | extracted core | `compression` |
| Input 1 dB compression point with gain_low high | at least -10 | -7.4 (ss_hot) | -5.7 | -3.9 (ff_cold) | dBm | model | `model` |

### Model

| Parameter | Limit | Min | Typical (tt) | Max | Unit | Source | Bench |
|---|---|---|---|---|---|---|---|
| Model against transistors, conversion gain error, larger of the two modes | at most 1 | 0.01 (ff_hot) | 0.05 | 0.09 (ss_hot) | dB | model | `model` |
| Input 1 dB compression point (stretch) | at least -25 | -22.7 (ss_hot) | -21.6 | -19.5 (ff_cold) | dBm | model | `model` |

The I/Q rows hold 8 fixed-seed mismatch draws at each corner. Min and max are taken over every corner and draw, and the location of each is given in parentheses.

<!-- END characteristics, generated by doc/datasheet_tables.py -->

Every binding row is met at every corner, and so is the compression stretch row. The latch swing row is met.
The half-drive row and the division stretch row are met from a forced latch state only. Started by `en` or from
its balanced state, the divider fails to divide at half drive at ff_hot and 4.96 GHz, and at full drive at
ss_cold and 3.6 GHz. The 3-sigma phase row misses at ff_cold, as the section
I/Q balance over 32 draws gives. The noise figure row is the LNA's alone, referred to a 290 K
source. The conversion gain is a voltage gain from the `rf_in` pin to the differential I output, with RF at
2.46 GHz, 2 mV peak behind 50 ohm, and LO at 4.88 GHz.

### I/Q balance over 32 draws

The 8-draw rows show that the fixed draws pass. A product needs the spread, and the recorded run
`make chain-mismatch` (`doc/records/chain_mismatch.txt`, extracted core, commit 5d82248) takes 32 fixed-seed
draws at each corner. The project's 3-sigma rows judge the same draws at ff_cold in CI.

| Corner | Phase mean (deg) | Phase sigma (deg) | Phase worst (deg) | Phase mean ± 3 sigma (deg) | Gain mean (dB) | Gain sigma (dB) | Gain worst (dB) | Gain mean ± 3 sigma (dB) | Supply current (mA) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 0.16 | 0.95 | 2.08 | -2.69 to 3.00 | -0.03 | 0.105 | -0.226 | -0.34 to 0.29 | 11.58 |
| ss_hot | 0.01 | 0.58 | -1.39 | -1.74 to 1.75 | -0.01 | 0.075 | 0.159 | -0.24 to 0.21 | 9.79 |
| ss_cold | 0.14 | 0.81 | 1.75 | -2.28 to 2.56 | -0.03 | 0.103 | -0.203 | -0.34 to 0.28 | 9.83 |
| ff_cold | 0.37 | 1.21 | 2.60 | -3.26 to 3.99 | -0.03 | 0.127 | -0.291 | -0.41 to 0.35 | 13.22 |
| ff_hot | 0.15 | 0.93 | 1.79 | -2.64 to 2.93 | -0.01 | 0.106 | -0.228 | -0.33 to 0.31 | 12.93 |

The gain imbalance holds its 0.5 dB at 3 sigma at every corner. The phase error holds its 3 degrees at 3 sigma
at four corners, and at tt only just. At ff_cold about 2 % of parts would miss it, from a normal spread with that mean and sigma. If your radio calibrates
I/Q phase, the spread here is what the calibration must take; if it does not, treat ff_cold as the corner that
limits image rejection. The supply current is without mismatch, and the specification binds it at tt only.


The recorded run `make crossings` (`doc/records/crossings.txt`) takes 14 crossings of the supply, temperature
and process ranges that lie outside the five corners, on the extracted core. The chain gives at least 18.78 dB
there, at ss, 1.08 V, -20 C with bcs passives, and 19.03 dB at the same crossing at 85 C. Every divider, LNA,
CMFB and start-up figure there meets its row, the latch swing is at least 0.411 V, and every power-up and
re-enable settles within 23 ns of `en`. From the forced latch state, half drive misses at fs, 85 C, at both
supplies (ratio up to 3.12).

## Low-gain mode

With `gain_low` high, the LNA's input device M1 is off, its cascode's gate is at vss, and the input power goes
through a capacitive path from M1's gate to `lna_out`, which the input coil transforms to a 50 ohm match. The
mixers and the LO path are the same in both modes. The low gain is set by its window, 0 to 8 dB, not as a step
below the high gain, and it sits at 4.25 to 5.63 dB over the five corners in the clean-clone run, near the
middle of that window. The rows are in the Low-gain mode table above.

| Figure | tt | Over the five corners | Source |
|---|---|---|---|
| LNA noise figure with `gain_low` high, 290 K source (reported, not bound) | 6.89 dB | 6.55 to 7.67 dB | `model` bench, clean-clone run |
| Cascade noise figure with `gain_low` high, estimate | 23.8 dB | 23.8 to 25.7 dB | `model` bench, clean-clone run |
| Input 1 dB compression point with `gain_low` high | -5.7 dBm | -7.4 to -3.9 dBm | model, clean-clone run |
| Gain drop at -10 dBm available, against -50 dBm | 0.43 dB | tt only | `compression` bench, extracted core, clean-clone run |
| Supply current with `gain_low` high | 7.57 mA | 6.10 to 8.99 mA | `chain`, clean-clone run |

The model puts the input 1 dB compression point in low gain at -7.4 dBm at worst (ss_hot), and the transistor
chain at tt loses 0.43 dB at -10 dBm available against the model's 0.38 dB there. The mixers' RF pairs set it, as
in high gain, since the LNA's low-gain path loses only 0.08 dB at -6 dBm. The cascade noise figure is an estimate
from `.noise` with the LO frozen (see Noise cascade), and in low gain the mixers' noise dominates it, because
the gain from the pin to `lna_out` is about -1.4 dB.

### Choosing the mode

A radio would use the two compression points and the noise figures to choose the mode. High gain compresses at
-22.7 dBm at worst and low gain at -7.4 dBm, while the cascade noise figure is about 15 dB worse in low gain.
Select low gain when the input exceeds about -28 dBm, 5 dB below the high-gain compression point, and return to
high gain below about -34 dBm, so that the 6 dB between them keeps the mode from toggling on a fading input. At
-34 dBm a signal in a 2 MHz channel is still about 50 dB above the low-gain noise floor of -85 dBm (noise figure
25.7 dB, the estimate at ss_hot), so the low gain's extra noise does not limit reception there, and
IEEE 802.15.4 asks only -85 dBm of sensitivity, which the high gain serves. The LNA's gain settles within 860 ns of
each change of `gain_low` (`gain_mode` row), so change the mode between packets.

### Two-tone figures

`make linearity` (`doc/records/linearity.txt`) drives two RF tones at 2.460 and 2.465 GHz with the LO at
4.88 GHz, at tt on the extracted core, so that the IF tones fall at 20 and 25 MHz, the third-order products at 15
and 30 MHz and the second-order product at 5 MHz. Each figure is per tone and referred to the power available
from the 50 ohm source. IIP3 is the lower of the two third-order intercepts at the lower input level, and is
accepted only where both products rise 2.5 to 3.5 dB per dB between the two levels. IIP2 comes from mismatch in
a balanced mixer, so it is given over 8 fixed-seed mismatch draws at the upper level.

| Figure | High gain | Low gain | Unit |
|---|---|---|---|
| Input levels, each tone | -45 and -40 | -30 and -25 | dBm |
| IIP3, I and Q outputs | -13.8 and -13.9 | 2.4 and 2.5 | dBm |
| Third-order slope, I and Q outputs, both products | 2.94 to 2.97 | 2.95 to 2.98 | dB/dB |
| IIP2 without mismatch, I and Q outputs | 19.9 and 23.5 | 36.0 and 40.2 | dBm |
| IIP2 over 8 draws, worst (I, Q) | 15.5, 14.4 | 31.7, 30.6 | dBm |
| IIP2 over 8 draws, median (I, Q) | 19.0, 21.8 | 34.7, 38.3 | dBm |

The IIP3 in high gain lies 7.8 dB above the model's compression point at tt (-21.6 dBm), near the 9.6 dB that a
pure third-order limit would give. Without mismatch the extracted core already gives an IIP2 of about 20 dBm in high
gain, so its own drawn asymmetry sets a part of the second-order product, and the draws spread it by about
10 dB either way. The fit starts 50 ns into each run, because the IF phase settles for about 40 ns, and one-tone
runs give the floor at the product frequencies, 21 to 49 dB below every product. In two draws one output's
second-order product lies near that floor, and the record marks it, so those two figures are lower bounds and
set neither the worst nor the median.

## Noise cascade

The receiver's noise figure follows from Friis's formula, F = F1 + (F2 - 1) / G1, in which the mixers' noise
factor F2 counts less by the LNA's gain G1. The model bench uses the same formula in its form for voltage
densities. The mixers' input-referred noise at lna_out is divided by the voltage gain from the source to lna_out
and added in power to the LNA's added noise referred to the source, and the sum is set against the thermal noise
of the 50 ohm source at 290 K. The LNA's gain and noise come from AC and `.noise` runs with the mixers as load.

The mixers' noise is an estimate from `.noise` with the LO frozen in each of two opposite states, because
ngspice has no periodic noise analysis and its devices are silent in transient. With the LO frozen, the RF
devices' noise at the IF reaches the output directly, while a switching mixer moves it to the LO frequency and
folds down their noise from around the LO and its harmonics instead, so the estimate can err either way. The
mixers' noise figure in the table is referred to the real part of the impedance at lna_out. The LNA's voltage
gain to lna_out is modest, so the mixers' estimate dominates the cascade.

<!-- BEGIN cascade, generated by doc/datasheet_tables.py -->
The table below was generated by `doc/datasheet_tables.py` from the run of `.ci/run` on a clean clone of commit 8303bfc (`signoff run signoff/whippet_rx.toml` and `signoff run signoff/rx_core.toml`). Run the generator again rather than editing it.

| Figure | tt | ss_hot (worst cascade NF) | Unit |
|---|---|---|---|
| LNA voltage gain, rf_in pin to lna_out | 16.13 | 16.27 | dB |
| LNA noise figure | 2.27 | 2.92 | dB |
| Mixer voltage gain, lna_out to the I output at 20 MHz | 6.98 | 5.79 | dB |
| Mixer noise at lna_out, estimate with the LO frozen | 6.85 | 9.06 | nV/sqrt(Hz) |
| Mixer noise figure from the lna_out impedance, estimate | 15.24 | 17.16 | dB |
| Cascade noise figure (Friis), estimate | 8.51 | 10.71 | dB |
| IF pole of the output load, LO frozen | 173.01 | 142.14 | MHz |
| Conversion gain of the transistors | 23.05 | 21.97 | dB |
| Conversion gain of the model | 23.10 | 22.06 | dB |
| Low gain: LNA voltage gain, rf_in pin to lna_out | -1.35 | -1.22 | dB |
| Low gain: LNA noise figure | 6.89 | 7.50 | dB |
| Low gain: cascade noise figure (Friis), estimate | 23.76 | 25.66 | dB |
| Low gain: conversion gain of the transistors | 5.63 | 4.58 | dB |
| Low gain: conversion gain of the model | 5.63 | 4.57 | dB |

Every figure comes from the model bench's block runs at the corner named. Cascade files were found at 5 of the 5 corners.

<!-- END cascade, generated by doc/datasheet_tables.py -->

## Comparison with published receivers

The table below puts whippet-rx beside the two receivers with a divide-by-two LO of the master's thesis
"2.4/5.8-GHz Low-Power Low-Noise CMOS Direct Conversion Receivers" (National Chiao Tung University, 2010). The
first is the low-current mixer with a divide-by-two of section 3.8 (results in section 3.8.6) and the second the
receiver with a divide-by-two and flicker-noise improvement of section 3.9 (results, and the 2.4 GHz receiver
comparison, in section 3.9.5). Their figures are measured on silicon, while those of whippet-rx are simulated,
from the clean-clone run of `.ci/run` on commit 5d82248 on the extracted core with the LNA on schematic, or from
the model where the row says so.

| Figure | whippet-rx (simulated) | Thesis section 3.8, mixer (measured) | Thesis section 3.9, receiver (measured) |
|---|---|---|---|
| Blocks | LNA, divider, LO buffers, two mixers | Mixers, divider, LO buffers | LNA, mixers, divider, LO buffers, VGA |
| Process | IHP SG13G2, 130 nm, MOS only | 0.18 um CMOS | 0.18 um CMOS |
| Supply (V) | 1.08 to 1.32 | 1.8 | 1.8 |
| Current (mA) | 11.58 at tt, and 7.57 in low gain | 9.2 | 20 |
| Power (mW) | 13.9 at tt, 1.2 V | about 16.6 | 36 |
| Conversion gain (dB) | 20.44 to 23.05, voltage gain to the I output, and 4.25 to 5.63 in low gain | 22 | 43, at the highest VGA gain |
| Noise figure (dB) | LNA alone 1.91 to 2.89, cascade estimate 8.5 at tt | 17 (floor), 30 at 100 kHz | 3.7 (floor), 10.8 at 100 kHz |
| IIP3 (dBm) | -13.9 in high gain and 2.4 in low gain, at tt, extracted core | -5.5 | -28 |
| IIP2 (dBm) | 14.4 in high gain and 30.6 in low gain, worst of 8 draws at tt, extracted core | 2.5 | -2 |
| 1 dB compression (dBm) | -22.7 to -19.5 in high gain and -7.4 to -3.6 in low gain, input, from the model | -6, output | -40, input |
| I/Q imbalance | 0.16 dB and 1.76 deg, worst of 8 draws at 5 corners | 0.1 dB and 0.1 deg | 0.32 dB and 0.07 deg |
| RF (GHz) | 2.40 to 2.48 | 2.4 | 2.1 to 2.4 |
| LO input | 4.8 to 4.96 GHz, 200 mV on each side | not given in the text | not given in the text |

The thesis gives the section 3.8 mixer's current but not its power, so its power above is 9.2 mA at 1.8 V.
whippet-rx's I/Q imbalance is untrimmed and includes mismatch draws, while the thesis gives one measured part.

## Plots

Every plot is drawn by `doc/plots.py` (`make datasheet`) from the run folder named below. The clean-clone run is
the run of `.ci/run` on commit 5d82248.

| Plot | File | Drawn from | Netlist |
|---|---|---|---|
| Whole chain at tt | `chain_tt.png` | `chain/tt` of the clean-clone run | extracted core |
| Divider power-up at tt | `startup_tt.png` | `startup/tt_state_0` of the clean-clone run | extracted core |
| Input match at the five corners | `s11_corners.png` | `lna_ac/CORNER` of the clean-clone run | schematic LNA |
| LNA match and noise figure | `lna_corners.png` | `lna_ac/CORNER` of the clean-clone run | schematic LNA |
| Model gain compression | `model_compression.png` | `model/tt/sweep.dat`, `model/tt/sweep_low.dat` and `compression/tt` of the clean-clone run, and `doc/records/model_compression.txt` | model and extracted core |
| Divider sensitivity | `divider_sensitivity.png` | `doc/records/sensitivity.txt` of `make sensitivity` | extracted core |
| I/Q error of every draw | `iq_draws.png` | `values.csv` of the clean-clone run | extracted core |
| Drawn core | `rx_core_layout.png` | `make layout-png` | layout |

The LNA's input match and noise figure hold across the band at every corner, with S11 below -15.5 dB and the
noise figure below 2.9 dB in high gain.

![LNA match and noise figure at the five corners](lna_corners.png)

The model's gain against input power at tt is drawn in both modes, with the transistor chain's gain at -24 and
-21 dBm in high gain (`make model-compression`) and at -50 and -10 dBm in low gain (the `compression` bench of
the clean-clone run). The model stays within 0.1 dB of the transistors at each of these points, so its
compression points can be trusted to about that.

![Model gain compression at tt](model_compression.png)

The divider's sensitivity curve gives the least LO amplitude, on each side behind 50 ohm, that divides by two
from a forced latch state with I leading Q at every larger amplitude of the grid (50, 70, 100, 140 and
200 mV). It comes from the extracted core, drawn before the divider block was redrawn to its own symmetry.
There, at ff_hot, the divider needed 0.1 V at 4.8 GHz and more above it. The redrawn core divides at 0.1 V at
ff_hot and 4.96 GHz from a forced latch state in the clean-clone run named above, and fails to divide there
from its balanced state. The grey band is the specified LO range.

![Divider input sensitivity](divider_sensitivity.png)

The I/Q error of every draw at every corner sits inside the specification's box of 3 degrees and 0.5 dB.

![I/Q error of every draw](iq_draws.png)

The whole chain at tt, and the divider's power-up at tt, are shown below.

![Whole chain at tt](chain_tt.png)

![Divider power-up at tt](startup_tt.png)

## Layout

The drawn core is 165.7 by 244.0 um. In the clean-clone run of commit 5d82248, `signoff run
signoff/rx_core.toml` passed DRC and LVS on it and gave an area of 40199 square um and 1542 fF of extracted
wiring capacitance. The LO path runs down the middle of the core, the divider on top, the buffers under it and
the switch quads below them. The divider block is drawn to the divider's own I/Q symmetry, so each latch output
carries 24.4 to 24.9 fF of wiring, each buffer gate 13.7 to 16.0 fF and each buffered phase 29.1 to 29.5 fF,
summed from that run's extracted netlist. `doc/rx_core_layout.md` describes the floorplan.

![Drawn core](rx_core_layout.png)
