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

Every figure below is from the schematic (the core is not drawn yet), simulated by
`signoff run signoff/whippet_rx.toml` in `.ci/run` on a clean clone of this commit. The I/Q rows take 8
fixed-seed mismatch draws at each corner, and the table gives the worst draw. The start-up rows give the worst of
the seven start states.

| Row | Limit | tt | ss_hot | ss_cold | ff_cold | Bench |
|---|---|---|---|---|---|---|
| Quadrature IF, Q leading I (deg) | 60 to 120 | 89.85 | 89.86 | 89.94 | 89.92 | `chain` |
| Conversion gain, pin to I output (dB) | at least 18 | 23.89 | 23.00 | 22.58 | 21.41 | `chain` |
| I/Q phase error, worst of 8 draws (deg) | -3 to 3 | 1.90 | 2.09 | 2.54 | -2.06 | `chain` |
| I/Q gain imbalance, worst of 8 draws (dB) | -0.5 to 0.5 | -0.24 | -0.22 | -0.27 | -0.29 | `chain` |
| Divide ratio, 4.8 to 4.96 GHz | 1.99 to 2.01 | 2.000 | 1.9997 | 1.9997 | 2.000 | `divider` |
| LO I lead over Q, 4.8 to 4.96 GHz (deg) | 60 to 120 | 89.71 | 89.55 | 89.64 | 89.82 | `divider` |
| S11, 2.40 to 2.48 GHz (dB) | at most -10 | -26.9 | -16.0 | -16.7 | -16.7 | `lna_ac` |
| LNA noise figure at 2.44 GHz (dB) | at most 4.5 | 2.08 | 2.58 | 1.96 | 1.79 | `lna_ac` |
| LNA stability factor K, least | above 1 | 75.0 | 71.3 | 101.7 | 83.7 | `lna_ac` |
| Supply current (mA) | at most 16 at tt | 11.21 | 9.20 | 9.03 | 12.90 | `chain` |
| CMFB step overshoot (%) | at most 10 | 0.41 | 0.59 | 0.44 | 0.23 | `cmfb_step` |
| Divider settling, worst state (ns) | at most 100 | 23.2 | 32.5 | 29.4 | 22.2 | `startup` |
| Common-mode error after start-up (mV) | at most 50 | 1.50 | 2.96 | 2.34 | 1.17 | `startup` |
| Division 3.6 to 6.0 GHz (stretch) | 1.99 to 2.01 | met | 2.56 at 6.0 GHz | 2.68 at 6.0 GHz | met | `divider` |
| Model agreement, input compression | | not built | | | | `model` |

![Whole chain at tt](doc/chain_tt.png)

![Divider power-up at tt](doc/startup_tt.png)

![Input match at the four corners](doc/s11_corners.png)

The chain bench also prints, for the review, the LO buffers' current (1.81 mA for all four at tt) and the least
drain voltage of the driven RF devices over the fit window (0.308 V at tt, 0.239 V at ss_cold). Only the supply
current row is held at tt; the other corners are printed for information.

The noise figure is the LNA's alone, referred to a 290 K source. The mixers' noise is not in it, and a noise
figure of the clocked chain would be an estimate from .noise, because ngspice has no periodic noise analysis.

The I/Q phase error reaches 2.5 degrees in the worst draw against a 3 degree limit, so the matching of the LO
path has the least margin of any row. The divider also works in a narrow window between its hold gain at ff_cold
and its speed at ss_hot, as `doc/design_notes.md` describes.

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
| `benches/` | ngspice decks `chain`, `divider`, `startup`, `lna_ac`, `cmfb_step`, `core` (rx_core alone), and the IF-stage load `if_stage` |
| `whippet_rx/` | Measurements that the benches call as post scripts: sine fits, stability factor, divider crossings, settling and overshoot |
| `tests/` | Tests of the measurements, with their inputs in `tests/cases/`, and the planted faults in `tests/faults/` |
| `layout/` | The KLayout script that draws `rx_core` and the one that renders its picture, described in `doc/rx_core_layout.md` |
| `signoff/` | The two sign-off configurations, the locked limits, the crossing corners of `make crossings` and the pending list |
| `doc/` | The design review, the design notes, the recorded runs outside CI, and the plots with their generator `doc/plots.py` (`pip install -r doc/requirements.txt`, then `python3 doc/plots.py` after a whole run) |

## Running it

You need ngspice, KLayout, the IHP SG13G2 kit under `$PDK_ROOT`, Python 3.11 and `signoff`. `signoff` is a tool
the project needs but does not contain: it judges each figure against the specification's limits, and only a
last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in
`signoff/pending`.

The main job runs the whole chain at the typical corner on the extracted core and prints its figures:

```
make layout
make chain
```

The test command, which CI runs, tests the measurements with pytest, draws the core, and then runs
`signoff run` on both configurations: `signoff/whippet_rx.toml` (every row of the whole receiver, with the drawn
core extracted) and `signoff/rx_core.toml` (DRC, LVS, extraction and the divider of the drawn core alone):

```
make test
```

`.ci/run` installs the Python packages (numpy, scikit-rf, pytest) in `build/venv` and then runs `make test`.
scipy is not imported by the project's own code, but it comes in as a dependency of scikit-rf.

The runs too long for CI are make targets, and their output is kept in `doc/records/` with the command that
made it.

| Target | What it runs | Record |
|---|---|---|
| `make chain-mismatch` | the chain with 32 fixed-seed draws at tt | `chain_mismatch_tt.txt` |
| `make chain-probes` | the chain on the schematic at tt and ss_cold with the buffer current and RF drain probes | `chain_probes.txt` |
| `make sensitivity` | the least LO drive that divides from 3.6 to 6.0 GHz at the five corners, on the schematic | `sensitivity.txt` |
| `make crossings` | each block's shortest bench at the crossings of the supply, temperature and process ranges, on the schematic | `crossings.txt` |

## CPU time

Measured on this machine (8 cores, one ngspice thread a run) with `signoff sim ... --corner tt` for each bench
and with the whole CI run, on the schematic.

| Run | Simulated time | CPU time of one run |
|---|---|---|
| `chain` | 60 ns | 45 s |
| `divider` | 12 ns | 16 s |
| `startup`, state 0 (power-up) | 110 ns | about 66 s |
| `startup`, states 1 to 6 | 25 ns | about 17 s |
| `lna_ac` | AC, noise and S-parameters | 3.5 s |
| `cmfb_step` | 40 ns | 27 s |
| Whole `.ci/run` on a clean clone (pytest, then 36 chain, 28 divider, 28 start-up and 8 short runs) | | 53 to 57 CPU minutes, 7.1 to 7.7 minutes on 8 cores, over two clean-clone runs |

The whole top runs at about 0.75 CPU s per simulated ns, well under the 3 s of the plan.
