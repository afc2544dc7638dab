# whippet-rx

whippet-rx is a 2.4 GHz zero-IF quadrature downconverter IP for an IEEE 802.15.4 receiver in IHP SG13G2. A
single-ended cascode LNA with inductive degeneration drives one RF gate of each of two double-balanced Gilbert
mixers. A dynamic-load divide-by-two turns a 4.8 to 4.96 GHz differential LO into four phases, and PMOS
common-source buffers with diode-connected NMOS loads carry them to the mixer switches. Each mixer holds its
output common mode with a five-transistor CMFB amplifier. A mirror bias network, fed from a 20 uA reference
current and gated by `en`, biases every block.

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

## Results

The drawn core `rx_core` (divider, LO buffers, both mixers) is simulated from its C-only extraction, with the LNA
and the bias network on schematic. Magic's netlist gives every finger its own device, and `make extraction`
merges the fingers of each schematic instance back into one device repeated by `m`, which both configurations
simulate (`doc/design_notes.md`, section Extraction for simulation). Every figure below comes from the clean-clone run of `.ci/run` on commit
8303bfc (`signoff run signoff/whippet_rx.toml`), on that extracted core. The I/Q rows take 8 fixed-seed mismatch
draws at each corner, and the table gives the worst draw. The start-up rows give the worst of the eight start
states. The LNA rows are on the schematic, as the specification asks. The model rows come from the
real-number model, whose parameters the `model` bench takes from block runs at the same corner in both gain
modes.

| Row | Limit | tt | ss_hot | ss_cold | ff_cold | ff_hot | Bench |
|---|---|---|---|---|---|---|---|
| Quadrature IF, Q leading I (deg) | 60 to 120 | 89.84 | 89.89 | 89.90 | 89.83 | 89.83 | `chain` |
| Conversion gain, pin to I output (dB) | at least 18 | 23.05 | 21.97 | 22.02 | 20.44 | 21.95 | `chain` |
| I/Q phase error, worst of 8 draws (deg) | -3 to 3 | 1.34 | -1.12 | -1.13 | 1.76 | 1.45 | `chain` |
| I/Q gain imbalance, worst of 8 draws (dB) | -0.5 to 0.5 | -0.12 | 0.14 | 0.10 | -0.15 | -0.16 | `chain` |
| I/Q phase error, mean ± 3 sigma over 32 draws (deg, project row, ff_cold) | -3 to 3 | | | | -3.26 to 3.99, missed | | `chain` |
| I/Q gain imbalance, mean ± 3 sigma over 32 draws (dB, project row, ff_cold) | -0.5 to 0.5 | | | | -0.41 to 0.35 | | `chain` |
| Divide ratio, 4.8 to 4.96 GHz | 1.99 to 2.01 | 2.0000 | 2.0000 | 2.0000 | 2.0000 | 2.0000 | `divider` |
| LO I lead over Q, 4.8 to 4.96 GHz, farthest from 90 (deg) | 60 to 120 | 89.98 | 89.92 | 90.08 | 90.07 | 89.89 | `divider` |
| Latch swing, 4.8 and 4.96 GHz, least (V, project row) | at least 0.38 | 0.729 | 0.417 | 0.572 | 0.907 | 0.733 | `divider` |
| Divide ratio at half drive, from a forced latch state (project row) | 1.99 to 2.01 | 2.0001 | 2.0000 | 2.0001 | 2.0001 | 2.0002 | `divider` |
| S11, 2.40 to 2.48 GHz (dB) | at most -10 | -23.7 | -17.9 | -18.4 | -15.6 | -15.6 | `lna_ac` |
| LNA noise figure at 2.44 GHz (dB) | at most 4.5 | 2.26 | 2.89 | 2.15 | 1.91 | 2.53 | `lna_ac` |
| LNA stability factor K, least | above 1 | 44.8 | 37.5 | 52.6 | 55.3 | 36.6 | `lna_ac` |
| Supply current (mA) | at most 16 at tt | 11.58 | | | | | `chain` |
| CMFB step overshoot (%) | at most 10 | 0.37 | 0.62 | 0.42 | 0.33 | 0.35 | `cmfb_step` |
| Divider settling, worst state (ns) | at most 100 | 21.4 | 30.8 | 29.4 | 26.1 | 19.8 | `startup` |
| Common-mode error after start-up (mV) | at most 50 | 1.56 | 4.62 | 3.01 | 0.97 | 1.11 | `startup` |
| Model against transistors, conversion gain error, larger of the two gain modes (dB) | at most 1 | 0.050 | 0.085 | 0.076 | 0.048 | 0.007 | `model` |
| Division 3.6 to 6.0 GHz, from a forced latch state (stretch) | 1.99 to 2.01 | 2.0000 | 1.9998 | 2.0000 | 2.0000 | 2.0000 | `divider` |
| Input 1 dB compression, from the model (stretch, dBm) | at least -25 | -21.56 | -22.66 | -21.51 | -19.49 | -20.53 | `model` |
| Low-gain conversion gain (dB, project row) | 0 to 8 | 5.63 | 4.58 | 5.31 | 4.25 | 4.72 | `chain` |
| Low-gain Q leading I (deg, project row) | 60 to 120 | 89.99 | 89.95 | 89.94 | 89.99 | 90.06 | `chain` |
| Low-gain S11, 2.40 to 2.48 GHz (dB, project row) | at most -10 | -15.2 | -11.7 | -14.4 | -22.2 | -16.0 | `lna_ac` |
| Low-gain input 1 dB compression, from the model (dBm, project row) | at least -10 | -5.67 | -7.44 | -6.07 | -3.87 | -4.88 | `model` |
| Low-gain gain drop from -50 to -10 dBm available (dB, project row) | -1 to 1 | 0.43 | | | | | `compression` |
| LNA gain settled after a change of `gain_low` (ns, project row) | at most 2000 | 690 | 860 | 820 | 540 | 560 | `gain_mode` |

signoff's summary lines call these rows met or missed "on the schematic", yet each run's `cells.spice` holds
the merged C-only extraction of `rx_core` (its header reads "extracted by the project"), so the figures here are
labelled by reading the run decks.

Every binding row is met at every corner, and so is the compression stretch row. The division stretch row is
met from the bench's forced latch state, but at ss_cold and 3.6 GHz the divider fails to divide when it is
started by `en` or from its balanced state. The project's swing row (`divider_swing`) holds the smaller of the
I and Q differential latch peaks at 0.38 V or more, the load budget that `make swing-budget` set on the
schematic (`doc/records/swing_budget.txt`). The project's own half-drive row (`divide_half_drive`, 0.1 V on
each side) is met at every corner from the bench's forced latch state. Started from its balanced state,
as when the LO arrives after `en`, the divider fails to divide at half drive at ff_hot and 4.96 GHz, so drive
the LO at the full 200 mV.

The project's 3-sigma rows judge the I/Q balance as a product, over 32 fixed-seed draws at ff_cold.
`iq_gain_3sigma` is met. `iq_phase_3sigma` is not: its mean plus 3 sigma reads 3.99 degrees against 3, and it
stands in `signoff/pending`. The records `phase_sensitivity.txt` and `phase_attribution.txt` put most of the
spread in the divider's sense tails, the mixers' driven RF devices and the latch loads, and
`doc/design_notes.md`, section I/Q phase spread, holds the attempts so far.

The LO path was redrawn to restore the divider's swing. The buffers sit against the latch outputs in the middle
of the core, with an 8 um coupling capacitor in place of 14 um, and the worst swing rose from 0.238 to 0.415 V
(ss_hot, 4.96 GHz). The LNA's damping resistor then came down from 274 to about 150 ohm, which moved the input
compression point from -24.9 to -22.6 dBm at worst. `doc/design_notes.md`, section Swing of the drawn
divider, holds the steps.

A low-gain mode, selected by `gain_low`, takes the largest inputs. M1 is off and its cascode's gate at vss, a
switch takes Cex out of the input match, and a capacitive path from M1's gate to `lna_out` is matched to 50 ohm
through the input coil. Its conversion gain is 4.25 to 5.63 dB at the five corners and 1.67 to 7.18 dB over the
14 crossings (`make crossings-low-gain`, `doc/records/crossings_low_gain.txt`), inside its 0 to 8 dB window. The
model puts its input 1 dB compression point at -7.44 dBm at worst (ss_hot), and the `compression` bench runs the
transistor chain at tt at -50 and -10 dBm available and finds the gain 0.43 dB lower at -10 dBm, where the
model gives 0.38 dB. The switches cost the high gain about 0.5 dB, so the chain in high gain now gives 19.03 dB
at the crossing of ss transistors, 1.08 V and 85 C with bcs passives, and 18.78 dB at the same crossing at
-20 C, against the specification's 18 dB (`doc/records/crossings.txt`).

The two-tone record `make linearity` (`doc/records/linearity.txt`, extracted core at tt) gives an IIP3 of
-13.9 dBm in high gain and +2.4 dBm in low gain, each from two input levels whose third-order products rise
2.94 to 2.98 dB per dB. The IIP2 over 8 fixed-seed mismatch draws is 14.4 dBm at worst in high gain and
30.6 dBm in low gain. Both are per tone, referred to the power available from the 50 ohm source.

The datasheet, with the electrical characteristics, the ports and their levels and every plot, is
[whippet-rx datasheet](doc/datasheet.md), remade by `make datasheet` and `make datasheet-tables`.

`doc/plots.py` drew the three plots below from the run folders of the clean-clone run of commit 5d82248.

![Whole chain at tt](doc/chain_tt.png)

![Divider power-up at tt](doc/startup_tt.png)

![Input match at the five corners](doc/s11_corners.png)

The drawn core is 165.7 by 244.0 um. `signoff run signoff/rx_core.toml` passes DRC and LVS on it and gives
`rx_core.area_um2` = 40199 and `rx_core.wiring_fF` = 1542 in the same clean-clone run. Its picture is below, and
`doc/rx_core_layout.md` describes the floorplan, the matching and the wiring. The LO nets carry this wiring in
that run's extracted netlist, with coupling counted on both nets:

| Nets | Wiring (fF) |
|---|---|
| Latch outputs `div_ip`, `div_in`, `div_qp`, `div_qn` | 24.8, 24.6, 24.5, 24.9 |
| Buffer gates, ip, in, qp, qn | 16.0, 13.7, 16.0, 13.7 |
| Buffered phases `lo_ip`, `lo_in`, `lo_qp`, `lo_qn` | 29.2, 29.5, 29.1, 29.4 |
| LO inputs `lo_p`, `lo_n` | 19.0, 18.9 |

![Drawn core](doc/rx_core_layout.png)

On the schematic (`make chain-probes`, `doc/records/chain_probes.txt`) the four LO buffers draw 2.09 mA at tt,
and the driven RF devices keep at least 0.178 V of drain voltage at ss_cold. Only the supply current row is held
at tt, and the other corners are printed for information.

The noise figure row is the LNA's alone, referred to a 290 K source. The model bench adds an estimate of the
mixers' noise from .noise with the LO frozen, because ngspice has no periodic noise analysis, and the datasheet
gives the Friis cascade from it. The model is described in `doc/model.md`.

## Ports

| Port | Direction | Description |
|---|---|---|
| `rf_in` | in | Antenna side, from a 50 ohm source. AC-coupled inside. |
| `lo_p`, `lo_n` | in | 4.8 to 4.96 GHz, 200 mV peak on each side behind 50 ohm. AC-coupled inside. |
| `if_ip`, `if_in`, `if_qp`, `if_qn` | out | Zero-IF outputs at a common mode of vdd/2, each pair loaded by the next IF stage. |
| `iref` | in | 20 uA reference current sunk into the IP. |
| `en` | in | High enables. Low turns every mirror off and presets the divider. |
| `gain_low` | in | High (vdd) selects the low-gain mode for the largest inputs, low (vss) the high gain. `en` low overrides it. |
| `vdd`, `vss` | supply | 1.08 to 1.32 V, -20 to 85 C. |

The core cell `rx_core` also brings out `lna_out`, the bias lines (`ib_mix`, `ib_div` and `ib_buf`, which the four
buffers share), the common-mode reference `vcm`, the four
divider latch outputs (`div_ip`, `div_in`, `div_qp`, `div_qn`) and the four buffered LO phases (`lo_ip`, `lo_in`,
`lo_qp`, `lo_qn`). The benches force and probe the latch outputs at these pins, so the same decks serve the
extracted core.

## Files

| Folder | Content |
|---|---|
| `circuits/` | One SPICE subcircuit a block: `whippet_rx` (top), `lna`, `coil`, `bias`, `rx_core`, `divider`, `latch`, `lo_buffer`, `mixer`, `cmfb_amp` |
| `benches/` | ngspice decks `chain`, `divider`, `startup`, `lna_ac`, `cmfb_step`, `core` (rx_core alone), the model bench's block decks `model_lna`, `model_lna_tran`, `model_mixer` and `model_mixer_noise`, the LNA enable run `lna_enable`, the gain-mode change run `gain_mode`, the two-tone run `two_tone`, and the IF-stage load `if_stage` |
| `whippet_rx/` | Measurements that the benches call as post scripts (sine fits, stability factor, divider crossings, settling and overshoot, gain-mode settling, two-tone products and intercepts), the model bench `model_bench` with the extraction of the model's parameters `model_params`, the low-gain compression bench `compression_bench`, and the finger merge of the extracted core `extraction` |
| `model/` | The real-number model `whippet_rx_model` and its power-sweep testbench `whippet_rx_tb`, for Icarus, described in `doc/model.md` |
| `tests/` | Tests of the measurements, with their inputs in `tests/cases/`, and the planted faults in `tests/faults/` |
| `layout/` | The KLayout script that draws `rx_core`, the one that renders its picture and the latch-up tie check `latchup.py`, described in `doc/rx_core_layout.md` |
| `signoff/` | The two sign-off configurations, the locked limits and the pending list |
| `doc/` | The datasheet, the model's description, the design review, the design notes, the recorded runs outside CI with the configurations and record scripts that made them (`doc/records/`, and scripts such as `doc/mismatch_record.py`, `doc/phase_sensitivity.py` and `doc/phase_attribution.py`), and the plots and datasheet tables with their generators `doc/plots.py` and `doc/datasheet_tables.py` (`pip install -r doc/requirements.txt`, then `make datasheet` after a whole run) |

## Running it

You need ngspice, KLayout, Icarus Verilog 13 (for the model), the IHP SG13G2 kit under `$PDK_ROOT`, Python 3.11 and `signoff`. `signoff` is a tool
the project needs but does not contain: it judges each figure against the specification's limits, and only a
last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in
`signoff/pending`.

The main job draws the core, extracts it, merges its fingers and then runs the whole chain at the typical corner
on the extracted core and prints its figures:

```
make chain
```

The test command, which CI runs, tests the measurements and the model with pytest, draws the core, checks that
every part of its N+ Activ lies within 20 um of a substrate tie (`make latchup`, the kit's rule LU.b read for each
part), extracts and merges the core, and then runs
`signoff run` on both configurations: `signoff/whippet_rx.toml` (every row of the whole receiver, with the drawn
core extracted) and `signoff/rx_core.toml` (DRC, LVS, extraction and the divider of the drawn core alone):

```
make test
```

Both commands set themselves up. Each builds the Python environment `build/venv` from `requirements.txt`
(numpy, scikit-rf, pytest) when it is missing or older than that file, and every make recipe, with the benches'
post scripts, runs with `build/venv/bin` first on PATH. `.ci/run` checks that the tools are there and runs
`make test`. `make test` runs the two configurations side by side, and prints the lines of
`signoff/rx_core.toml` with the prefix `rx_core:`. scipy is not imported by the project's own code, but it comes
in as a dependency of scikit-rf.

The runs too long for CI are make targets, and their output is kept in `doc/records/` with the command that
made it.

| Target | What it runs | Record |
|---|---|---|
| `make chain-mismatch` | the chain with 32 fixed-seed draws at each of the five corners, with mean, sigma, worst draw and mean ± 3 sigma | `chain_mismatch.txt`, and `chain_mismatch_tt.txt` from the same target at tt alone, before the merged extraction |
| `make chain-probes` | the chain on the schematic at tt and ss_cold with the buffer current and RF drain probes | `chain_probes.txt` |
| `make sensitivity` | the least LO drive that divides from 3.6 to 6.0 GHz at the five corners, on the extracted core | `sensitivity.txt` |
| `make crossings` | each block's shortest bench at 14 crossings of the supply, temperature and process ranges, on the extracted core | `crossings.txt` |
| `make crossings-low-gain` | the chain, `lna_ac` and `gain_mode` with `gain_low` high at the same 14 crossings, on the extracted core | `crossings_low_gain.txt` |
| `make swing-budget` | the divider at ss_hot and 4.96 GHz with 0 to 40 fF on each latch output, on the schematic | `swing_budget.txt` |
| `make model-compression` | the chain at tt at -24 and -21 dBm available, beside the model sweep of a whole run | `model_compression.txt` |
| `make lna-enable` | the LNA and bias network from the rise of `en`, at the five corners, on the schematic | `lna_enable.txt` |
| `make linearity` | two tones at tt in both gain modes on the extracted core, at two levels for IIP3 and over 8 fixed-seed draws for IIP2, with a one-tone run for the floor | `linearity.txt` |
| `make phase-sensitivity` | the chain on the schematic at ff_cold and tt without mismatch, once more for each device role with its threshold raised by 5 mV and with its length raised by 2 nm, and each role's share of the phase variance | `phase_sensitivity.txt` |
| `make phase-attribution` | the chain over 16 fixed-seed draws with one device group's mismatch off at a time, on the schematic at ff_cold and tt and on the extracted core at tt, groups paired draw by draw over 8 draws at ff_cold, the extracted core's nominal phase at ff_cold with parts of its wiring removed, and the LO drive raised to 0.3 and 0.4 V at ff_cold as a probe | `phase_attribution.txt` |

Three more records hold runs made once while the LO path was redrawn, each with the commands that made it at
its head. `redraw_acceptance.txt` holds half drive at ss_hot and 4.8 GHz and the 3.6 GHz point, on the schematic
and the extracted core. `low_gain_compression.txt` holds the low-gain chain at -50 and -10 dBm available at three corners, on the
schematic. `step_check.txt` compares each bench's transient step and method with the 2 and 4 ps
gear runs, and `finger_check.txt` the extracted core before and after its fingers were merged, each for the chain
at tt and ss_hot and the divider at ss_hot.

## CPU time

Read on this machine (8 cores, one ngspice thread a run) from the clean-clone run of `.ci/run` on commit 5d82248
with an empty HOME, under `/usr/bin/time -v`. The time of one run is the span between its deck being written and
its log being closed, with up to eight runs sharing the 8 cores, and the `model` bench running up to nine of its
own beside them. The transient benches run on the merged extraction of the drawn core with the trapezoidal rule
at the step given, each ending half a step past its stop (`doc/records/step_check.txt`). Each row's runs were
entered in this table, with estimates, before the row was built.

| Run | Simulated time, step | Runs in CI | Time of one run | Sum |
|---|---|---|---|---|
| `chain`, no mismatch | 60 ns, 10 ps | 5 | 60 to 62 s | 5.1 min |
| `chain`, mismatch draws, 8 at each corner and 24 more at ff_cold (`iq_phase_3sigma`, `iq_gain_3sigma`) | 60 ns, 10 ps | 64 | 28 to 45 s | 36.6 min |
| `chain` with `gain_low` high (`low_gain_conversion_gain`, `low_gain_function`) | 60 ns, 10 ps | 5 | 26 to 32 s | 2.4 min |
| `divider` | 12 ns, 10 ps | 45 | 8 to 30 s | 10.1 min |
| `startup`, power-up (state 0) | 75 ns, 10 ps | 5 | 36 to 143 s | 6.6 min |
| `startup`, re-enable (state 7) | 75 ns, 10 ps | 5 | 39 to 129 s | 6.4 min |
| `startup`, states 1 to 6 | 10 ns, 10 ps | 30 | 6 to 19 s | 4.3 min |
| `cmfb_step` | 40 ns, 12 ps | 5 | 23 to 29 s | 2.1 min |
| `lna_ac`, both gain modes | AC, noise and S-parameters | 10 | 6 to 11 s | 1.3 min |
| `gain_mode` (`gain_mode_settling`), LNA and bias alone | 2.45 us, 40 ps at reltol 1e-3 | 5 | 44 to 45 s | 3.7 min |
| `model`, both gain modes | AC and noise runs, six LNA transients, two chains, the model | 5 corners | 2.9 to 4.0 min of wall time a corner | |
| `compression` (`low_gain_compression`) | two chains of 60 ns at 10 ps with `gain_low` high | 1 | 28 s of wall time | |
| `signoff/rx_core.toml` | DRC, LVS, extraction, `core` at 10 runs, one fault | | | about 1 min of its own wall time |
| Four planted faults, each on its shortest bench | | 4 | | 97 s of wall time |
| `make latchup` and its planted short tie in pytest, no simulation | | 2 drawings | | about 15 s of wall time |

The bias network's start-up drive added 14 devices to every transient, and the symmetric divider drawing changed
no device count. They were built before this table held them: the clean-clone runs below give their cost, with
the 24 draws of the 3-sigma rows, as 29 CPU minutes over the run of 96b1a63.

| Whole `.ci/run` on a clean clone, empty HOME | CPU time | Wall time on 8 cores |
|---|---|---|
| Commit 63f680e, the redrawn core | 183.3 min (10949 s user, 49 s system) | 26 min 34 s |
| Commit 8f64ac3, the same circuits and benches | 150.5 min (8991 s user, 40 s system) | 22 min 35 s |
| Commit 7ad8c3d, with the low-gain mode | 191.2 min (11423 s user, 49 s system) | 26 min 57 s |
| Commit aeabd96, the same circuits with LNA comments and fault patches remade | 172.1 min (10278 s user, 46 s system) | 24 min 21 s, every figure equal to the run of 7ad8c3d |
| Commit d6a7b5d, with the low-gain model and the compression bench, on Magic's netlist | 246.4 min (14783 s user, 61 s system) | 34 min 12 s, over both limits |
| Commit 96b1a63, the same circuits on the merged extraction | 76.2 min (4537 s user, 38 s system) | 10 min 52 s |
| Commit 43c1ef5, with the 3-sigma rows, the bias network's start-up drive and the symmetric divider drawing | 111.2 min (6622 s user, 47 s system) | 16 min 5 s, two fault builds failed |
| Commit 5d82248, the same circuits with the two fault patches remade | 105.4 min (6276 s user, 48 s system) | 14 min 58 s |
| Commit d49ada3, the same circuits with documents and a record script changed | 86.3 min (5139 s user, 40 s system) | 12 min 15 s, every row's figure equal to the run of 5d82248 |
| Commit d20c328, the same circuits with documents changed, timed by the shell's `time` | 51.9 min (3097 s user, 15 s system) | 7 min 27 s, every datasheet figure equal to the run of 5d82248 |
| Commit 654cfe2, the same circuits with documents changed | 52.5 min (3139 s user, 13 s system) | 7 min 26 s, every row's figure equal to the run of d20c328 |
| Commit 8303bfc, with the CMFB rows' taller substrate ties | 189.3 min (11284 s user, 73 s system) | 26 min 44 s, with the chain at tt taking 86 s of its own |
| Commit 4123698, the same circuits with the latch-up test and documents changed | 202.7 min (12086 s user, 77 s system), over the limit | 28 min 46 s, every datasheet and results-table figure equal to the run of 8303bfc |

The limits are 30 minutes on 8 cores and 200 CPU minutes. Two runs of the same circuits have differed by a fifth
in time on the same machine, and the run of 8303bfc took 3.6 times the CPU time of the run of 654cfe2, so plan
against the slower. On the machine of that run, the chain at tt run alone two at a time took 59.1 s on commit
17ccb93 and 57.3 s on 8303bfc, so the taller ties did not slow it. The low-gain model and compression runs took
the whole run over both limits on Magic's netlist, where `rx_core` simulated 511 MOS devices, one a finger.
Merging the fingers of each schematic instance back into one device brought `rx_core` to 139 devices and the
whole run to 76 CPU minutes (`doc/records/extraction_acceptance.txt`). The 3-sigma rows and the start-up drive
took it to about 105 to 111 CPU minutes, which left about 90 for the hard macro's runs. At the speed of the runs
of 8303bfc and 4123698 none is left: the run of 4123698 took 202.7 CPU minutes, over the 200 of the limit, with
the same simulations as the run of 8303bfc.
