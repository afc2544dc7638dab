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
and the bias network on schematic. Every figure below comes from the clean-clone run of `.ci/run` on commit
1aacd16 (`signoff run signoff/whippet_rx.toml`), on that extracted core. The I/Q rows take 8 fixed-seed mismatch
draws at each corner, and the table gives the worst draw. The start-up rows give the worst of the eight start
states. The LNA rows are on the schematic, as the specification asks. The model rows come from the
real-number model, whose parameters the `model` bench takes from block runs at the same corner.

| Row | Limit | tt | ss_hot | ss_cold | ff_cold | ff_hot | Bench |
|---|---|---|---|---|---|---|---|
| Quadrature IF, Q leading I (deg) | 60 to 120 | 89.59 | 89.68 | 89.65 | 89.47 | 89.59 | `chain` |
| Conversion gain, pin to I output (dB) | at least 18 | 26.35 | 21.44 | 24.71 | 24.07 | 25.02 | `chain` |
| I/Q phase error, worst of 8 draws (deg) | -3 to 3 | 1.23 | 0.50 | 0.96 | 2.19 | 1.66 | `chain` |
| I/Q gain imbalance, worst of 8 draws (dB) | -0.5 to 0.5 | -0.24 | 0.23 | -0.20 | -0.31 | -0.24 | `chain` |
| Divide ratio, 4.8 to 4.96 GHz | 1.99 to 2.01 | 2.0000 | 1.9999 | 1.9999 | 2.0000 | 2.0000 | `divider` |
| LO I lead over Q, 4.8 to 4.96 GHz, farthest from 90 (deg) | 60 to 120 | 89.92 | 88.98 | 89.57 | 90.27 | 90.09 | `divider` |
| Divide ratio at half drive (project row) | 1.99 to 2.01 | 2.0000 | 1.2709 | 1.9999 | 2.0000 | 2.0003 | `divider` |
| S11, 2.40 to 2.48 GHz (dB) | at most -10 | -25.9 | -15.9 | -16.6 | -16.9 | -16.6 | `lna_ac` |
| LNA noise figure at 2.44 GHz (dB) | at most 4.5 | 1.91 | 2.40 | 1.78 | 1.62 | 2.15 | `lna_ac` |
| LNA stability factor K, least | above 1 | 50.7 | 49.3 | 68.5 | 54.8 | 38.3 | `lna_ac` |
| Supply current (mA) | at most 16 at tt | 11.42 | | | | | `chain` |
| CMFB step overshoot (%) | at most 10 | 0.41 | 0.66 | 0.50 | 0.21 | 0.35 | `cmfb_step` |
| Divider settling, worst state (ns) | at most 100 | 22.0 | 35.1 | 31.6 | 20.5 | 20.8 | `startup` |
| Common-mode error after start-up (mV) | at most 50 | 1.76 | 3.94 | 2.83 | 1.30 | 1.25 | `startup` |
| Model against transistors, conversion gain error (dB) | at most 1 | 0.029 | 0.031 | 0.045 | 0.007 | 0.013 | `model` |
| Division 3.6 to 6.0 GHz (stretch) | 1.99 to 2.01 | 1.9999 | 0.9991 | 1.9999 | 1.9999 | 1.9994 | `divider` |
| Input 1 dB compression, from the model (stretch, dBm) | at least -25 | -24.88 | -24.93 | -24.20 | -21.50 | -23.33 | `model` |

signoff's summary lines call these rows met or missed "on the schematic", yet each run's `cells.spice` holds
the C-only extraction of `rx_core` (its header reads "extracted by Magic"), so the figures here are labelled by
reading the run decks.

Every binding row is met at every corner. The project's own half-drive row (`divide_half_drive`, 0.1 V on each
side) misses at ss_hot and 4.96 GHz and stands in `signoff/pending`, because the larger divider loads that the
I/Q phase row needs at ff_cold cost that margin. The specification's stretch row for 3.6 to 6.0 GHz misses at
ss_hot at 5.4 and 6.0 GHz. The input compression point meets the stretch row by 0.12 dB at tt and 0.07 dB at
ss_hot, since the LNA's gain was raised to hold the conversion gain at the slow crossing below.

On the drawn core the divider's swing at ss_hot is little more than half the schematic's, because of the wiring
on the latch outputs, and that took 4.5 dB of conversion gain at ss_hot and left the ss, 1.08 V, 85 C crossing
with bcs passives at 15.1 dB. The LNA's damping resistor was raised from 127 to 274 ohm, which gives that
crossing 18.45 dB on the extracted core (`doc/design_notes.md`, section Gain at ss_hot on the drawn core, and
`doc/records/crossings.txt`).

The datasheet, with the electrical characteristics, the ports and their levels and every plot, is
[whippet-rx datasheet](doc/datasheet.md), remade by `make datasheet` and `make datasheet-tables`.

`doc/plots.py` drew the three plots below from the run folders of the clean-clone run of commit 1aacd16.

![Whole chain at tt](doc/chain_tt.png)

![Divider power-up at tt](doc/startup_tt.png)

![Input match at the five corners](doc/s11_corners.png)

The drawn core is 165.7 by 238.9 um. `signoff run signoff/rx_core.toml` passes DRC and LVS on it and gives
`rx_core.area_um2` = 39349 and `rx_core.wiring_fF` = 1663 in the same clean-clone run. Its picture is below, and `doc/rx_core_layout.md` describes the floorplan, the matching and the
wiring.

![Drawn core](doc/rx_core_layout.png)

On the schematic (`make chain-probes`, `doc/records/chain_probes.txt`) the four LO buffers draw 1.89 mA at tt,
and the driven RF devices keep at least 0.246 V of drain voltage at ss_cold. That record was made before the
LNA's damping change and was not run again. Only the supply current row is held at tt, and the other corners are
printed for information.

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
| `benches/` | ngspice decks `chain`, `divider`, `startup`, `lna_ac`, `cmfb_step`, `core` (rx_core alone), the model bench's block decks `model_lna`, `model_lna_tran`, `model_mixer` and `model_mixer_noise`, the LNA enable run `lna_enable`, and the IF-stage load `if_stage` |
| `whippet_rx/` | Measurements that the benches call as post scripts (sine fits, stability factor, divider crossings, settling and overshoot), and the model bench `model_bench` with the extraction of the model's parameters `model_params` |
| `model/` | The real-number model `whippet_rx_model` and its power-sweep testbench `whippet_rx_tb`, for Icarus, described in `doc/model.md` |
| `tests/` | Tests of the measurements, with their inputs in `tests/cases/`, and the planted faults in `tests/faults/` |
| `layout/` | The KLayout script that draws `rx_core` and the one that renders its picture, described in `doc/rx_core_layout.md` |
| `signoff/` | The two sign-off configurations, the locked limits and the pending list |
| `doc/` | The datasheet, the model's description, the design review, the design notes, the recorded runs outside CI with the configurations that made them (`doc/records/`), and the plots and datasheet tables with their generators `doc/plots.py` and `doc/datasheet_tables.py` (`pip install -r doc/requirements.txt`, then `make datasheet` after a whole run) |

## Running it

You need ngspice, KLayout, Icarus Verilog 13 (for the model), the IHP SG13G2 kit under `$PDK_ROOT`, Python 3.11 and `signoff`. `signoff` is a tool
the project needs but does not contain: it judges each figure against the specification's limits, and only a
last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in
`signoff/pending`.

The main job draws the core and then runs the whole chain at the typical corner on the extracted core and
prints its figures:

```
make chain
```

The test command, which CI runs, tests the measurements and the model with pytest, draws the core, and then runs
`signoff run` on both configurations: `signoff/whippet_rx.toml` (every row of the whole receiver, with the drawn
core extracted) and `signoff/rx_core.toml` (DRC, LVS, extraction and the divider of the drawn core alone):

```
make test
```

Both commands set themselves up. Each builds the Python environment `build/venv` from `requirements.txt`
(numpy, scikit-rf, pytest) when it is missing or older than that file, and every make recipe, with the benches'
post scripts, runs with `build/venv/bin` first on PATH. `.ci/run` checks that the tools are there and runs
`make test`. scipy is not imported by the project's own code, but it comes in as a dependency of scikit-rf.

The runs too long for CI are make targets, and their output is kept in `doc/records/` with the command that
made it.

| Target | What it runs | Record |
|---|---|---|
| `make chain-mismatch` | the chain with 32 fixed-seed draws at tt | `chain_mismatch_tt.txt` |
| `make chain-probes` | the chain on the schematic at tt and ss_cold with the buffer current and RF drain probes | `chain_probes.txt` |
| `make sensitivity` | the least LO drive that divides from 3.6 to 6.0 GHz at the five corners, on the schematic | `sensitivity.txt` |
| `make crossings` | each block's shortest bench at the crossings of the supply, temperature and process ranges, on the schematic | `crossings.txt` |
| `make model-compression` | the chain at tt at -24 and -21 dBm available, beside the model sweep of a whole run | `model_compression.txt` |
| `make lna-enable` | the LNA and bias network from the rise of `en`, at the five corners, on the schematic | `lna_enable.txt` |

## CPU time

Read on this machine (8 cores, one ngspice thread a run) from single runs while the core was drawn, and from the
clean-clone CI run. The transient benches run on the extracted core,
whose netlist holds every finger as its own device, and take several times as long as on the schematic.

| Run | Simulated time | Wall time of one run, extracted core |
|---|---|---|
| `chain` | 60 ns | about 2 to 2.5 min |
| `divider` | 12 ns | about 1 min |
| `startup`, states 0 and 7 | 110 and 120 ns | about 4 to 8 min |
| `startup`, states 1 to 6 | 25 ns | about 1 min |
| `lna_ac` | AC, noise and S-parameters | a few seconds (schematic) |
| `cmfb_step` | 40 ns | about 2 to 3 min |
| `model` | AC and noise runs, four transients of 20 to 60 ns, the chain and the model | 10 to 12 min |
| Whole `.ci/run` on a clean clone of commit 1aacd16, empty HOME | | 483 CPU minutes, 82 minutes on 8 cores, while the five runs of `make lna-enable` shared the machine for its first 20 minutes |

The whole CI run is well over the 30 minutes that the plan aimed at, and within the 120 minutes that CI allows.
